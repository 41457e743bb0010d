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

The runs recorded here are of the present circuit: load mirror at w = 14.4 um, l = 6 um, M6 at
w = 20 um, l = 1.5 um, the 10 uA pbias diode, Cc of 0.88 pF and Rz at l = 34 um. The OTA with its
trim DAC, Cc and Rz is the extracted core (the merged netlist of `make layout`), in its drawing
of 32,948 um2. The drawing was then compacted to 27,208 um2 (the same devices and rows, tighter
tracks) and these runs were not repeated on it; at the five sign-off corners the compaction moved
settling by at most 0.4 ns and the phase margin by 0.1 degrees (CI run). The comparator
and the clock generator are schematics. ota_ac and ota_loop were also run with the OTA as a
schematic, at the crossings and at the four other sign-off corners, and so was ota_loop_wire,
the loop bench with 30 fF more on each of the mirror and stage1 nodes, since the phase-margin
target with that wiring is set on the schematic.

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
   * - sf_cold
     - sf
     - 1.62 V
     - -40 C
     - high
     - skewed process, slow nfet at the cold, low-supply end
   * - fs_hot
     - fs
     - 1.98 V
     - 125 C
     - low
     - skewed process, slow pfet at the hot, high-supply end

Results
-------

The skewed corners were added with the chop circuit and have been run with the ones bench only,
after the latch pacing was made dense and trtol=4 (ones, extracted core, chop circuit, swap low):

.. list-table::
   :header-rows: 1

   * - figure
     - sf_cold
     - fs_hot
   * - ones density at +0.2 V
     - 0.750
     - 0.750
   * - wrong decisions of 273
     - 0
     - 0
   * - worst contradiction below the 10 mV threshold
     - 4.8 mV
     - 6.0 mV
   * - power
     - 0.155 mW
     - 0.210 mW

Before the chop circuit, the old pacing at sf_cold gave no wrong decision either, with a worst
contradiction of 4.2 mV on the extracted core and 9.2 mV with the OTA as a schematic (4.8 mV with
the dense pacing). The figures below are of the circuit before the chop mode.

Each figure is from one run of the bench named in its row at the corner of its column. The OTA's
gain is the lowest of vout = 0.5, 0.9 and 1.3 V, and its phase margin the lower of phases 1 and
2. The power row is a limit at tt only, so it is reported here and not held to 0.3 mW. Every row
holds at every crossing.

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
   * - OTA DC gain (dB)
     - at least 60 dB
     - 80.7
     - 74.1
     - 80.7
     - 77.0
     - 81.0
     - 76.2
     - ota_ac, extracted
   * - OTA DC gain (dB)
     - at least 60 dB
     - 80.8
     - 74.4
     - 80.8
     - 77.1
     - 81.1
     - 76.4
     - ota_ac, schematic
   * - phase margin (deg)
     - at least 55 deg
     - 90.4
     - 68.5
     - 75.5
     - 67.5
     - 91.0
     - 83.1
     - ota_loop, extracted
   * - phase margin (deg)
     - at least 55 deg
     - 94.7
     - 71.2
     - 78.6
     - 70.1
     - 94.8
     - 86.2
     - ota_loop, schematic
   * - phase margin with 30 fF more (deg)
     - 62 deg wanted
     - 93.8
     - 70.4
     - 77.8
     - 69.3
     - 93.7
     - 85.3
     - ota_loop_wire, schematic
   * - settling to 0.1 % of 0.4 V (ns)
     - at most 150 ns
     - 118.8
     - 97.5
     - 73.4
     - 102.1
     - 82.4
     - 94.9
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
     - 0.155
     - 0.165
     - 0.155
     - 0.161
     - 0.196
     - 0.212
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
the modulator are schematics there too. At the four other sign-off corners the schematic gives
ota_loop_wire margins of 82.9 (tt), 85.1 (ss_hot), 79.0 (ff_cold) and 71.8 degrees (ff_hot).

Missed row, and its repair
--------------------------

The first run of this record, on the first drawn core (load mirror 3.6/3 um, M6 6/1 um, Cc of
0.7 pF, Rz at l = 26 um), missed the gain row at ff_hot_low with 54.2 dB (ota_ac, extracted).
The input pair was left with 0.18 to 0.20 V across it, because the load mirror's large Vgs when
fast and hot held the mirror node at 0.80 V while the low supply lowered the tail. The failure
note on the gain at low supply gives the cause and the repair, a 14.4/6 um load mirror with M6
at 20/1.5 um, which gives 74.1 dB there now. The case is kept as the project's own row
``ota_gain_low_supply`` in the sign-off configuration (ota_ac at ff_hot with vdd = 1.62 V).

Design targets
--------------

The design review asks for at least 66 dB of gain at every corner over the swing (R11) and at
least 62 degrees of phase margin on the schematic with 30 fF more on the mirror and stage1 nodes
(R18). Both hold at every crossing: the lowest gain is 74.1 dB (ff_hot_low, extracted) and the
lowest margin with the added wiring is 69.3 degrees (ss_lowrc_hot, schematic). The lowest
extracted margin is 67.5 degrees, also at ss_lowrc_hot, where Cc and Rz are at their low corner
while the transistors are slow and hot. The review's settling target of 100 ns is set at ss_hot.
At the crossings the slowest step is 118.8 ns at ss_cold and 102.1 ns at ss_lowrc_hot, within
the row of 150 ns.

Run time
--------

One `make crossings` (66 runs, with `make layout`) used 2,900 s of CPU (2,872 s user and 28 s
system), six runs at a time on an 8-core machine that a few other simulations shared.
