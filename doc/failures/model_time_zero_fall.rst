Spurious phase 2 at time zero in the model
==========================================

The first run of the real-number model in Icarus (ideal parameters, +0.2 V, 8 cycles) wrote nine
states and nine decisions. The testbench sets clk to 0 at time zero, and the change from x to 0
is a negative edge, so the model ran a phase 2 before its first decision, with D still at its
reset value. The model now ignores a falling clk until it has made its first decision, and
tools/run_model.py checks that both records hold exactly one line a cycle, so a record one line
long or short fails the run.
