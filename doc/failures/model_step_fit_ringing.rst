Step fit on a ringing response
==============================

The model bench's first run at ss_cold stopped with "the window holds 0 points on its tail". The
rising 0.4 V step at ss_cold rings about its final level five times within 55 ns and then leaves
a slow tail of 0.09 % of the step. The fit looked for one clean segment between two crossings of
the final level, and the last one before the tail spanned 5 ns with nothing above its floor. The
bench now takes the envelope's time constant from the last times that the error reaches 10 % and
0.05 % of the step when no clean segment is left. It gives 13.4 ns at ss_cold (model bench,
extracted), and the other corners keep their fitted values.
