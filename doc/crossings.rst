Crossings of the corners
========================

The five sign-off corners tie slow transistors to low supply and high passives, and fast
transistors to high supply and low passives. The specification's ranges also allow the crossings
of those, so each block's shortest bench is run once at them, outside CI. The crossings are
corners of crossings/leotrim_crossings.toml, which includes the sign-off configuration and adds
its own corners, so every bench and row of it applies unchanged. `make crossings` builds the
drawn core (`make layout`) and runs every bench below at every crossing, six at a time, with
`signoff sim`. It keeps one log for each run in build/crossings/, prints the figure lines at the
end, and fails when any run fails or misses a row.

The runs recorded here are of the circuit with the load mirror at w = 3.6 um, l = 3 um, M6 at
w = 6 um, l = 1 um, a 55 uA second stage, Cc of 0.7 pF, Rz at l = 26 um, and no bypass on pbias.
The OTA with its trim DAC, Cc and Rz is the extracted core (the merged netlist of
`make layout`). The comparator and the clock generator are schematics. ota_ac and ota_loop were
also run with the OTA as a schematic, since the phase-margin target is set on the schematic.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd
     - temperature
     - res and cap
     - crossing
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
     - slow and cold (the sign-off corner, as it is)
   * - ff_hot_low
     - ff
     - 1.62 V
     - 125 C
     - low
     - fast and hot at low supply
   * - ss_lowrc_cold
     - ss
     - 1.62 V
     - -40 C
     - low
     - passives against transistors
   * - ss_lowrc_hot
     - ss
     - 1.62 V
     - 125 C
     - low
     - passives against transistors
   * - ff_highrc_cold
     - ff
     - 1.98 V
     - -40 C
     - high
     - passives against transistors
   * - ff_highrc_hot
     - ff
     - 1.98 V
     - 125 C
     - high
     - passives against transistors

Results
-------

Each figure is from one run of the bench named in its row at the corner of its column. The OTA's
gain is the lowest of vout = 0.5, 0.9 and 1.3 V, and its phase margin the lower of phases 1 and
2. The power row is a limit at tt only, so it is reported here and not held to 0.3 mW.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 10 10 10 10 10 18

   * - figure
     - limit
     - ss_cold
     - ff_hot_low
     - ss_lowrc_cold
     - ss_lowrc_hot
     - ff_highrc_cold
     - ff_highrc_hot
     - run
   * - OTA DC gain
     - at least 60 dB
     - 75.7
     - **54.2**
     - 75.7
     - 65.0
     - 75.7
     - 61.5
     - ota_ac, extracted
   * - OTA DC gain
     - at least 60 dB
     - 75.9
     - **55.4**
     - 75.9
     - 65.5
     - 76.0
     - 62.4
     - ota_ac, schematic
   * - phase margin (deg)
     - at least 55 deg
     - 82.6
     - 60.4
     - 67.1
     - 56.1
     - 84.5
     - 73.9
     - ota_loop, extracted
   * - phase margin (deg)
     - at least 55 deg
     - 89.5
     - 64.7
     - 72.7
     - 60.3
     - 90.4
     - 79.5
     - ota_loop, schematic
   * - settling to 0.1 % of 0.4 V (ns)
     - at most 150 ns
     - 125.7
     - 70.6
     - 110.1
     - 138.0
     - 113.0
     - 141.5
     - settling, extracted
   * - ones density at +0.2 V
     - 0.73 to 0.77
     - 0.750
     - 0.750
     - 0.750
     - 0.750
     - 0.750
     - 0.750
     - ones, extracted
   * - power while converting (mW)
     - reported (0.3 mW at tt)
     - 0.160
     - 0.159
     - 0.161
     - 0.155
     - 0.200
     - 0.203
     - ones, extracted
   * - wrong latch decisions
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - ones, extracted
   * - non-overlap (ns)
     - at least 4 ns
     - 9.81
     - 9.57
     - 9.81
     - 12.27
     - 4.75
     - 7.09
     - clkgen, schematic
   * - largest non-overlap (ns)
     - at most 15 ns
     - 9.81
     - 9.59
     - 9.81
     - 12.29
     - 4.78
     - 7.12
     - clkgen, schematic
   * - bottom-plate delay (ns)
     - at least 1 ns
     - 4.67
     - 2.84
     - 4.67
     - 3.49
     - 1.74
     - 1.77
     - clkgen, schematic
   * - comparator decision at 1 mV (ns)
     - at most 10 ns
     - 1.54
     - 1.01
     - 1.54
     - 1.42
     - 0.70
     - 0.79
     - comparator, schematic

In the ones runs, "extracted" means the OTA core. The comparator and the clock generator inside
the modulator are schematics there too.

Missed row
----------

The OTA's gain misses its row at ff_hot_low. It is 54.2, 61.1 and 58.5 dB at vout = 0.5, 0.9
and 1.3 V (ota_ac, ff_hot_low, extracted) and 55.4, 62.1 and 59.4 dB on the schematic. At
ff_hot, the same transistors at 1.98 V, the lowest is 61.5 dB. Every other row holds at every
crossing. The modulator still converts there, with a density of 0.750 and no wrong decision.

To find the cause, we ran a copy of the ota_ac deck with an operating point in place of the AC
analysis, at ff_hot_low and at ff_hot on the schematic, in plain ngspice outside the make
target. The input pair's bulk is on vdd, so at 1.62 V its threshold is lower and the tail sits
at 1.00 V instead of 1.06 V. The load mirror holds the mirror node at 0.80 V at both supplies,
because it runs at a saturation voltage of 0.31 V when fast and hot. The pair is left with 0.18
to 0.20 V across it against a saturation voltage of 0.12 V, and its output conductance rises
from 1.8 to 4.0 uS, about ten times that of the load mirror. The first stage's gain falls from
31 to 15, which is 6.4 of the 7 dB lost against ff_hot. Two second-stage losses come on top of
that. At vout = 1.3 V, each M7 has 0.32 V across it against a saturation voltage of 0.135 V, and
its conductance is three times that at 1.98 V. At vout = 0.5 V the short M6 sets the second
stage's output conductance (6.6 uS against 0.7 uS for the four M7), as it does at ff_hot (case
R11 of the design review). The repair wants more headroom for the pair, which a load mirror with
a lower gate voltage would give, so the crossings must be run again once the load mirror is
resized.

Design targets
--------------

The design review asks for at least 66 dB of gain at every corner over the swing (R11) and at
least 62 degrees of phase margin on the schematic (R18). At the crossings:

.. list-table::
   :header-rows: 1

   * - target
     - met at
     - not met at
   * - gain at least 66 dB (ota_ac)
     - ss_cold, ss_lowrc_cold and ff_highrc_cold, with at least 75.7 dB
     - ff_hot_low (54.2 dB extracted, 55.4 dB schematic), ss_lowrc_hot (65.0 and 65.5 dB),
       ff_highrc_hot (61.5 and 62.4 dB)
   * - phase margin at least 62 degrees (ota_loop, schematic)
     - ss_cold, ff_hot_low, ss_lowrc_cold, ff_highrc_cold and ff_highrc_hot, with at least
       64.7 degrees
     - ss_lowrc_hot, 60.3 degrees in phase 1

The lowest margin on the extracted core is also at ss_lowrc_hot, 56.1 degrees in phase 1, which
holds the row of 55 by 1.1 degrees. There Cc and Rz are at their low corner while the
transistors are slow and hot. The phase-2 crossover is 17.3 MHz on the schematic, against the
14.6 MHz at ss_hot in the datasheet's performance table, and with Rz low and 1/gm2 at its
largest the zero of Rz and Cc moves further out. R18's case adds 30 fF on the mirror and stage1
nodes to the schematic. The bench has no such capacitors, so the schematic margins above are
without them.

Run time
--------

One `make crossings` (48 runs, with `make layout`) took 20 min 33 s of wall time and 5,112 s of
CPU (5,079 s user and 33 s system), six runs at a time on an 8-core machine that other
simulations shared. The ones and settling runs are the longest, at 6 to 14 minutes of wall time
each under that load.
