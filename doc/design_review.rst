Design review
=============

The plan was checked before any circuit was designed, from the requirements and the plan alone,
by working concrete cases through it by hand calculation. Nothing was simulated in that check. A
second reading of the plan and the specification later added one case (R8), and a reading of the
first circuit's netlists, waveforms and CI run added R9 to R19. Rows whose fix is not in the
design yet say so, with the figure that shows it. Each row gives the
failing case, its severity, the fix now in the design, and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At ss_hot, with a 10 MHz loop crossover and 60 degrees in phase 2, a two-pole loop needs
       8.35 time constants to reach 0.1 %, so with slew, the delayed phase, the DAC switch and the
       kick on the summing node the step takes 150 to 160 ns (179 ns at 57 degrees).
     - high
     - Loop crossover of at least 14 MHz at ss_hot with 65 to 75 degrees in phase 2 and at least
       60 degrees in phase 1, budgeted from a two-pole step. Second stage of at least 40 uA for
       slew, since the output moves (Ci + CL + Cc) times 0.4 V.
     - ``settling`` and ``ota_loop`` rows at every corner; ``ota_loop`` prints both phases'
       margins and crossovers, and ``pm_deg`` is the worse. Extracted: 96.7 ns at ss_hot, 69.4
       degrees at ff_hot. The crossover in phase 2 at ss_hot is 11.2 MHz with 85 degrees, below
       the 14 MHz first budgeted, since the larger Cc buys the margin that R18 asks for.
   * - R2
     - Trim units at the main pair's size are 2.3 um2 a side, so the 7 to 8 step has a sigma of
       0.53 mV (2 LSB) and a 20-seed set misses the trimmed-offset row in about 6 % of draws.
     - medium
     - Each unit keeps the pair's current density on at least 16 um2 a side, larger weights are
       repeated LSB units, and the units' drain capacitance is in the phase margin.
     - ``offset_trimmed`` over 20 seeds; the trim bench prints ``step_max_lsb``. Schematic, tt:
       worst 0.52 mV, largest step 1.28 LSB.
   * - R3
     - Charge injection of S3 and S4 adds about 0.6 mV at the modulator input that the OTA-only DC
       bench never sees, so a seed trimmed to 0.2 mV there sits near 0.9 mV at 125 C.
     - medium
     - The trimmed offset is the modulator's. The trim bench measures the switch term on the
       clocked integrator at -40, 27 and 125 C and adds it to the OTA's offset in the code search
       and in the figure. S3 and S4 carry half-size dummies on their charge-sensitive side.
     - ``offset_trimmed``; the trim bench prints ``switch_offset_mv`` (-0.38 to -0.58 mV over 20
       seeds, tt, schematic).
   * - R4
     - Twenty-three 272-cycle transistor runs, the 20-seed trim search, the flow and the layout
       checks come to 85 to 90 CPU-minutes, near CI's limit on a 2-core machine.
     - medium
     - CI is budgeted in CPU-minutes (at most 100) with a 272-cycle run of at most 2 minutes on
       one thread. Only the fault that must move a model figure reruns a long bench.
     - The recorded run times in the CPU-time section of the datasheet and the CI log's total.
   * - R5
     - The trim divider's current into ref06 lifts the cell's ref06 node by 0.43 mV through the
       bench's 50 ohm, and a bench that reads the offset against 0.6 V counts it as OTA offset.
     - low
     - The DC offset bench reads v(vg) against the cell's own ref06 node, and the divider draws at
       most 1 uA.
     - The trim bench's definition; ``offset_trimmed``.
   * - R6
     - tanh compression makes the 27 C step 0.972 of 0.267 mV, so the span is only +-3.89 mV.
     - low
     - Unit tail of about I_tail/73.
     - The trim bench prints ``span_mv`` (-3.92 to -4.12 mV over 20 seeds, tt, schematic). The
       tail is 72 equal fingers and each unit takes one, so the unit is I_tail/72.
   * - R7
     - At ss_cold the delay from clk rising to dout is about 29 ns, more near a tie, so dout
       cannot be valid 20 ns after the edge.
     - low
     - dout is valid before clk falls and until the next decision. The decimator samples it on
       clk falling.
     - The ones bench prints ``tdout_ns`` (32.4 ns at ss_hot, schematic, against 244 ns to the
       falling edge).
   * - R8
     - ``ota_ac`` measured the gain with the output tied to the summing node at 0.6 V, while the
       integrator works at 0.9 V and reaches 1.3 V. At ss_cold the second stage's load has only
       0.32 V across it at 1.3 V, so the gain can fall below 60 dB in use while every row passes.
     - medium
     - A bench source in series with the bias inductor sets the output at 0.5, 0.9 and 1.3 V,
       and ``gain_db`` is the lowest of the three.
     - ``ota_gain`` at every corner (``ota_ac`` also prints each level's gain). Schematic: lowest
       62.4 dB at 0.5 V out at ff_hot, 77.3 dB at 1.3 V out at ss_cold.
   * - R9
     - After a -0.4 V step at tt, vout is still 0.24 mV from its final value 100 ns after phase 2 rises: a component of about 65 ns at the edge of the 0.1 % band.
     - high
     - The pbias diode carries 10 uA (MB3 two units of MB1, MB4 four 10.95 um fingers), so pbias recovers in about 25 ns. A 3.4 pF bypass was tried first and dropped, because it slowed the recovery as much as it cut the kick. On the extraction the mirror and stage1 wiring (about 115 fF each) slowed the falling step to 117 ns at ss_hot, and Rz went from 30 to 34 um long, which brought it back under 100 ns.
     - ``settling`` at every corner. The probe run (settling_probe, tt, schematic) now finds pbias 0.05 mV off at 100 ns, against 0.84 mV before; the plot is in the failure note. settle_ns at ss_hot is 97.0 ns on the schematic and 96.7 ns extracted (settling, CI run on the compacted drawing), 118.9 ns at ss_cold extracted, the slowest corner. The figure is near the 100 ns wanted and moves by several ns with Cc and Rz (103 to 119 ns for Cc of 20 to 22 um and Rz of 28 to 38 um, settling, ss_hot, extracted), because the loop's ringing crosses the band edge.
   * - R10
     - The untrimmed sigma is above budget and the small nfet load mirror sets the flicker noise (100 nV/rtHz at 10 kHz).
     - medium
     - The load mirror is 14.4/6 um (was 3.6/3). Its share falls as 1/L, to about 0.37 mV against the pair's 1 mV (gm_n/gm_p = 0.74 at tt, sigma of the threshold difference about 0.51 mV). Its width keeps the mirror node low, so the pair has 0.37 V across it when fast and hot.
     - The trim bench over 20 seeds at tt, schematic: untrimmed sigma 1.02 mV (at most 1.2 wanted), worst trimmed offset 0.34 mV. ``ota_noise`` 52.6 nV/rtHz at tt (schematic), against 100 before. The share is a little above the third of the pair's wanted; a 7 um mirror brings it to 0.32 mV but settled in 121 ns at ss_hot, so it was not taken.
   * - R11
     - 62.4 dB of gain at ff_hot with vout at 0.5 V leaves 2.4 dB before extraction.
     - medium
     - M6 is 20/1.5 um (was 6/1), and the lower mirror node lets the pair and M6 stay saturated. The lowest gain moved from 0.5 V out at ff_hot to 1.3 V out at the fast, hot, low-supply crossing.
     - ``ota_gain`` at every corner and the crossings record. Extracted: lowest 76.2 dB at ff_hot and 74.1 dB at ff_hot at 1.62 V (ota_ac), which a row of the project's own now holds (``ota_gain_low_supply``). The model's DC sweep shows the dead band, about +-16 uV at 76 dB (the datasheet's dead-band plot, model, nominal parameters).
   * - R12
     - Wrong latch decisions are kept away only by time-step pacing, and nothing counts them.
     - medium
     - Every ones and transfer run reads vout against ref09 1 ns before p1 rises and counts the decisions whose dout contradicts it by more than 10 mV. Rows of the project's own hold the count to 0.
     - ``decision_errors_ones`` at every corner and ``decision_errors_transfer`` at tt: 0 on the schematic, the largest contradiction below threshold 6.8 mV (transfer, tt).
   * - R13
     - Every modulator run applies the references to an unpowered chip.
     - low
     - No circuit change. The datasheet gives absolute maximum ratings and the power-up order.
     - The datasheet.
   * - R14
     - A CI run took 148 CPU-minutes and one 272-cycle run 207 s alone; transfer was the critical path.
     - high
     - Breakpoints only around p1's edges, measured per corner in a pre-run; fine steps in the settling bench only while vout settles; trim integrator runs of 9 cycles in place of 17; time-outs that fit a 2-core machine.
     - A ones run at tt at 0.60 of the old pacing's CPU time side by side (about 124 s scaled, against 120 s, an open item). Settling at 0.135 and one trim seed at 0.66 of their old CPU time, side by side, with their figures within the numerical error of the old runs (settling and trim, tt, schematic). The CI log prints its total, since signoff's logs hold no CPU time per run: 157 CPU-minutes for the whole CI run on a clean clone with the model, decimator and flow, over the budget of 150 on the machine that ran it; after R20 and with the chop mode the CI run used 141 CPU-minutes on this machine, within it. The ones run stays an open item after three recorded attempts (pacing around p1's edges, kept; a 20 ns step limit, 3.5 % less CPU; three latch breakpoints in place of five, 3 % less CPU and one wrong decision).
   * - R15
     - A layout extracted finger by finger doubles the devices that every clocked run simulates.
     - high
     - The simulated extraction merges parallel fingers (233 MOSFETs to 64), through signoff's own-extraction key.
     - A 272-cycle ones run at tt on the merged extraction took 1.18 times the schematic's CPU time, side by side.
   * - R16
     - A circuit fault in ota.spice is hidden once the OTA is simulated from its layout.
     - high
     - The circuit fault patches the clock generator, which is still simulated as a schematic. The layout fault draws Rz a tenth as long.
     - The [[fault]] entries: the clock generator's phase 2 gated by the raw phase 1 fails ``nonoverlap`` (-5.4 ns at tt); the short Rz fails ``ota_pm`` (43.4 deg at ff_hot, extracted, CI run on the present drawing).
   * - R17
     - The OTA benches load the OTA with a copy of the integrator's network.
     - medium
     - One subcircuit, leotrim_network, holds the switches, Cs, Ci and the select gates; the integrator and the three OTA benches instantiate it.
     - ``ota_ac``, ``ota_loop`` and ``ota_noise`` on the shared network; the figures did not move (72.94 dB and 73.8 deg at tt, schematic).
   * - R18
     - The phase margin left for extraction and for a larger load mirror is a few degrees.
     - high
     - Cc is 0.88 pF and Rz 34 um long. The A and B trim units sit in rows of their own beside the load mirror, and the loop's trunks are kept apart.
     - ``ota_pm`` on the extraction at every corner. With 30 fF added on the mirror and stage1 nodes (ota_loop_wire, schematic) the lowest margin is 69.3 deg (ss at 1.62 V, low res and cap, 125 C) and 71.8 deg at ff_hot; the crossings record has every corner. Extracted: lowest 69.4 deg at ff_hot (ota_loop). Power 0.174 mW at tt (ones, schematic, Rz 30 um).
   * - R19
     - The model's locked rows cannot see a gain slip or a millivolt offset error.
     - medium
     - The model bench feeds the transistor run's own decisions to the model and compares the two integrator states at the end of every phase 2, accumulated over 256 cycles, so an offset error of x drifts g x a cycle. The planted circuit fault wires the low DAC level to ref06, which moves the density, as the numbers of this row suggest.
     - ``model_state`` at every corner (at most 25 mV, the drift of an offset 0.2 mV wrong), 1.5 to 6.1 mV (model, CI run, 6.1 mV at tt). With vos moved by +-0.5 mV in a copy of the tt parameters the difference was 69.6 and 57.5 mV (model bench, tt). The DAC fault gave 0.715 on the transistors against 0.688 on the model at tt and was caught by ``model_agreement`` (0.023 to 0.027 against 0.01 at every corner, CI run). It now targets the shorter ``model_step`` (R20).

Review of the built specification and of the chop-mode plan
-----------------------------------------------------------

Once every row was signed off, a reading of the netlists, scripts and documents, a CI run from a
clean clone and runs at cases outside the configuration added R20 to R26, R32 and R33. A reading
of the plan for the global chop mode against the landed circuit added R27 to R31. R32's stop is
mended, but its schematic tone run made one wrong decision, which stays in the list of open items.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R20
     - The planted DAC slip reran the whole model bench, with its 272-cycle transistor run, at five corners: about a fifth of CI's CPU.
     - high
     - A short bench of our own, ``model_step``, takes the model's parameters from the same block runs and compares the model's integrator state with a transistor integrator's over eight set steps at +0.2 V (D = 0111 0111). Its row holds the largest difference to 0.4 mV, half of what a model offset 0.2 mV wrong leaves. The DAC fault now targets it.
     - ``model_step`` at every corner: 0.049 to 0.078 mV, and 0.788 to 0.797 mV with vos moved by 0.2 mV (model_step, extracted core, before the chop logic). The DAC fault reads 100.0 mV at tt on the chop circuit. CI's log prints its CPU with the ones bench's beside it: 141 CPU-minutes in all, 244 s for the demo's ones run at tt (the datasheet's cost section).
   * - R21
     - The trimmed offset was measured at 1.8 V only, while S3 and S4's charge moves the switch term by about 0.15 mV toward each supply end.
     - medium
     - The trim bench keeps the code chosen at 27 C and 1.8 V and evaluates it at 1.62 and 1.98 V too, over -40 to 125 C, and ``offset_trimmed_mv`` is the worst over both ranges. With the old switches seed 1 reached 0.546 mV at 1.62 V, a margin under 0.3 mV, so S3 and S4 were rebalanced (R28).
     - ``offset_trimmed`` over 20 seeds: 0.218 mV worst over both ranges with the new switches (0.177, 0.194 and 0.218 mV worst at 1.62, 1.8 and 1.98 V), where seeds 1 and 2 gave 0.546 and 0.490 mV with the old ones (trim, tt, extracted core); the bench prints each supply's worst.
   * - R22
     - Coarse latch pacing let wrong decisions through at sf, 1.62 V, -40 C.
     - medium
     - A breakpoint every 0.25 ns from 2.5 ns before p1 rises to 1.25 ns after, and trtol=4, since at the default the clock generator's long-L stages let p1 drift by up to 3 ns from cycle to cycle and the window missed it. sf_cold and fs_hot are corners of ``make crossings``, where ``decision_errors_ones`` holds.
     - ones at sf_cold, fs_hot and ss_cold: no wrong decision, 0.750 (extracted core, chop circuit), and none at the five corners in the CI run. On the circuit before chop the old pacing gave no wrong decision at sf_cold either, with the worst contradiction 9.2 mV against 4.8 mV with the new pacing (schematic OTA). A 40-cycle ones run at tt costs 1.30 times the old pacing's CPU (two pairs side by side).
   * - R23
     - The datasheet's per-corner table of the model's parameters had no rows.
     - low
     - Filled from the model bench at each corner, each column naming its run.
     - The datasheet's model section, from the CI run.
   * - R24
     - The model's leak pulled toward the transistor run's own mean state.
     - low
     - vmid = 0.9 V, the level at which vos is measured.
     - ``model_state`` at every corner.
   * - R25
     - Two figures for the one planted layout fault.
     - low
     - One figure, from the fault's CI run on the present drawing.
     - The fault's entry in CI's log: 43.4 deg at ff_hot (5 corners from 43.4 to 50.8 deg), quoted in the README.
   * - R26
     - The plan said the load mirror is interdigitated, while it is drawn side by side, and the unit tails sit grouped 8-4-2-1.
     - low
     - The plan describes what is drawn. At the next redraw the mirror becomes ABBA only where its fingers stay in one width bin, and the unit tails are spread in the units' 3-2-3-1 order. The core is not redrawn in this work.
     - The datasheet's drawn-core section.
   * - R27
     - Without a dither the chopped first-order loop repeats its pattern, and the output steps by 0.77 mV.
     - high
     - The decimator adds a step of one or two trim LSB from a seeded 16-bit LFSR to the trim code at the start of each chop period, holds it through both states and saturates the sum at +-15.
     - ``decimator_bench``: the step, its hold through both states and the LFSR's sequence are checked at every clock, with codes at +-15 and +-14 among the runs (decimator, model). A dither that steps again at the swap gives 70,862 failures (decimator bench on a patched copy). The model's chopped sweep through the decimator (make chop-model, 1024 outputs a point, each corner's model bench parameters) shows what the dither does. Without it, at 0.9003 V and vos = 0 the outputs read 0.9000 V, a mean error of -296.9 to -300.0 uV at the five corners, and at vos = 385 uV the mean reads 339 to 387 uV high. With it, all 45 points lie within three standard errors once the gain error is taken out.
   * - R28
     - The two states' switch charge differs with the source impedance behind Cs's bottom plate.
     - high
     - S3 and S4 are mirror images: one 2 um nfet each, with a 0.5 um dummy on the floating plate. The lvt pfets are gone, because their charge split with the source impedance grew with a fast process and with temperature, which chop cannot cancel. The top-plate switches are single nfets, since they switch at 0.6 V, and S1 and S2 stay transmission gates.
     - ``offset_chop`` at every corner through 50 ohm and 1 kohm: at most 11.7 uV (ss_cold, CI run), against 69.8 uV at ff_hot through 1 kohm with the old switches (chop_offset, extracted core). ``offset_chop_seeds``: 6.3 to 16.4 uV over 20 seeds (trim, tt, CI run). The attempts are in the failure note on the switch charge.
   * - R29
     - A 5 uV model target sits under the gain error, the dead band and the spread of one chopped word.
     - medium
     - The model's chopped figure is the mean error of many outputs through the RTL decimator, judged against three standard errors (the outputs' spread over the square root of their number). The gain error, the slope between -0.2 and +0.2 V, is stated apart and taken out before the judgement. The model bench runs 40 outputs at 0.9003 V at each corner in CI, and ``make chop-model`` runs 1024 outputs a point outside CI.
     - ``model_chop_mean`` at every corner: 0.30 to 1.29 standard errors, and ``model_chop_runaway`` 0.20 to 0.31 V against 0.45 V (model, CI run, five corners, extracted core). ``make chop-model``: 45 of 45 dithered points within three standard errors at inputs of 0.9003 V and +-0.2 V with vos at each corner's value, 0 and 385 uV. One output spreads by 285 to 336 uV at 0.9003 V and by 99 to 115 uV at +-0.2 V, and the gain error at +0.2 V is -8.7 to -15.4 uV against -(g/A) x 0.2 V of -9.0 to -15.5 uV.
   * - R30
     - The drift measurement failed to centre in the swapped state and had its sign wrong.
     - medium
     - Both states in one clocked-integrator deck, the near DAC level in the swapped preamble, and ``offset_chop_uv`` = (drift_normal - drift_swapped)/(2 g), positive where the chopped output reads above the input. The integrator decks run at reltol 1e-4 with abstol 1e-14.
     - ``offset_chop`` and ``offset_chop_seeds``. Repeated at reltol 1e-5, the worst case of seed 1 (-40 C, 1 kohm) moved by 0.34 uV (trim, tt, extracted core).
   * - R31
     - The chop rows as first planned cost 46 to 158 CPU-minutes against 27 freed.
     - high
     - In CI the trim bench runs one integrator deck a temperature that steps through the three supplies and a swapped stretch, and chop_offset runs two 17-cycle decks a corner. The wide sweep is ``make chop-sweep``, outside CI.
     - CI's CPU in its log: 141 CPU-minutes for the whole run on a clean clone, with 2,819 s for the trim bench's 20 seeds in a separate run (the datasheet's cost section).
   * - R32
     - A long modulator run on the schematic stopped with "timestep too small".
     - medium
     - Two pacing sources put a corner at the same instant nine times a cycle. Past about 2 ms a double resolves less than ngspice's merging distance (5e-19 s at the 5 ns step limit), so the two corners stay apart and the step between them cannot advance time. The pacing now takes every instant from one source, with the same breakpoints inside the latch windows.
     - Late-started ones runs at tt, 300 cycles from 4 ms: the old pacing stopped on the schematic at 4.0811 ms with the same message, and the new pacing ran both netlists to the end (failure note on long-run breakpoints). ``make tone``, 8,192 cycles at tt, Hann window: 61.8 dB on the extracted core with no wrong decision, against 66.6 to 67.4 dB for the model over three noise seeds and 63.8 to 67.3 dB without noise. The schematic run completed but made one wrong decision (250 mV at cycle 1,703) and read 51.6 dB, which stays open. The ones bench keeps 0.750 and no wrong decision at tt, sf_cold and fs_hot (extracted core), and a ones run costs 0.99 times the old pacing's CPU (farm-bench, two pairs).
   * - R33
     - ``make demo``, the README's first command, failed on a fresh clone.
     - high
     - The demo builds the layout it simulates, and CI runs ``make demo`` and then ``make test`` on its fresh clone.
     - CI's log: ``make demo`` and then ``make test`` on a clean clone, both configurations SIGNOFF PASS.
