Model state lost in the first cycles after power-up
===================================================

The first replay of the transistor run's D through the model started from the state before the
first clk edge and left the model 222 mV above v(vout) after one cycle, with the difference then
flat for 271 cycles (model bench run by hand at tt, extracted, default reltol). The supply ramp
leaves vout at 0.02 V, where the OTA's output stage is cut off, so the first phase 2 moved vout by
78 mV against the 300 mV of g (vin - vdac), and the second and third cycles still lagged. The
model holds no such clipping. The bench now starts the model from the transistor state at the
end of the 16 warm-up cycles and replays and counts the 256 cycles after it, and the same run then
read 6.0 mV.
