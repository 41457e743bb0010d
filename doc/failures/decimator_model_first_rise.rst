Model stopped on an unknown swap at the first clock
===================================================

The first run of the decimator's testbench on the model with its new swap and trim pins stopped at
244 ns with "swap unknown" from the model. The bench starts clk low, so its first edge is a rise,
and the model retimes swap there, while the decimator sets swap only on its first falling edge in
reset. The bench now starts clk high, so that edge is a fall, and the model ignores a fall ahead
of its first decision. The normal runs' mean words are the same as before to the last digit
(decimator, model).
