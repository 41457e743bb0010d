# leotrim

leotrim is a first-order switched-capacitor delta-sigma modulator in SKY130 for the measurement
channel of an industrial sensor interface. It converts bridge and thermocouple signals in a 4 kHz
band, sampled at 2.048 MHz (OSR 256), from a 1.62 to 1.98 V supply over -40 to 125 C. Its
distinguishing figure is an input offset of at most 0.8 mV over that range after a single trim at
27 C. The trim DAC steps its input-referred offset by a ratio of two references and two currents,
so the step tracks the input pair's transconductance over temperature.

A global chop mode goes beyond that. With the `swap` pin high, Cs takes the DAC level in phase 1
and vin in phase 2, which changes the sign of the signal but not of the offset, and the DAC select
and dout are inverted to match. The mean of one word from each state cancels the offset of the
whole modulator, the OTA's and the switches' alike, to 16.4 uV or less over 20 mismatch seeds
(trim bench, tt, CI run). With swap held low the
modulator works as before. The decimator runs this mode when its `chop` input is high: it toggles
swap every 520 cycles, adds a dither step of one or two LSB to the trim code each chop period, and
gives the sum and the difference of the two states' words at about 1.97 kS/s.

```
 vin ───S1 pvin───┐                    ┌────── Ci 2 pF ──────┐
 ref13 ─S2 pdac·(D⊕s)─┤── Cs 1 pF ──┬── S4 φ2 ── vg ──(−)        │
 ref05 ─S2 pdac·¬(D⊕s)┘             └── S3 φ1 ── ref06 ─(+) OTA ─┴── vout ─(+) StrongARM ── SR ── D ─⊕ s── dout
                                                trim DAC ▲      ref09 ──(−)      ▲ φ1
 clk, swap ── non-overlapping clock generator ── φ1, φ2, pvin, pdac (φ1d and φ2d as s selects), s
```

## Results

Figures at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C), ff_cold
(1.98 V, -40 C) and ff_hot (1.98 V, 125 C), from the CI run of `signoff run` on a clean clone.
Where the value is the worst over the corners, the run names the corner that gave it. The OTA core
is drawn, and every bench that holds it simulates its extracted netlist. The network, comparator
and clock generator are schematics with estimated wire loads. Every figure is with swap held low
unless the row is a chop row.

| row | limit | figure | run |
|---|---|---|---|
| OTA DC gain under the integrator's load, lowest of vout = 0.5, 0.9, 1.3 V | at least 60 dB | 76.2 dB | ota_ac, ff_hot |
| OTA DC gain at 1.62 V, fast and hot (own row) | at least 60 dB | 74.1 dB | ota_ac, ff_hot at 1.62 V |
| phase margin in the integrator's feedback, lower of both phases | at least 55 deg | 69.4 deg | ota_loop, ff_hot |
| integrator settling to 0.1 % of a 0.4 V step | at most 150 ns | 116.7 ns | settling, ss_hot |
| input offset after a 27 C, 1.8 V trim, -40 to 125 C and 1.62 to 1.98 V, 20 seeds | within 0.8 mV | 0.218 mV | trim, tt |
| untrimmed offset, sigma of 20 seeds | reported | 1.14 mV | trim, tt |
| ones density at +0.2 V over 256 cycles | 0.73 to 0.77 | 0.750 to 0.754 (0.754 at ss_hot) | ones |
| wrong comparator decisions (own rows) | 0 | 0 at every corner | ones, transfer, model, chop |
| worst density error at -0.3, 0 and +0.3 V | at most 0.02 | 0 | transfer, tt |
| power while converting | at most 0.3 mW | 0.178 mW | ones, tt |
| OTA input noise at 10 kHz, estimated from .noise (stretch) | below 40 nV/rtHz | 53.1 nV/rtHz at tt, 58.4 at ff_hot, not met | ota_noise |
| SNDR in 4 kHz at -6 dBFS, 1 kHz (model, each corner's parameters) | at least 60 dB | 64.8 dB (tt) | model |
| model against transistors, ones density at +0.2 V | within 0.01 | 0 at every corner | model |
| model state against the transistor run's, 256 cycles (own row) | at most 25 mV | 6.7 mV (ff_hot) | model |
| model state against a transistor integrator, eight set steps (own row) | at most 0.4 mV | 0.098 mV (ff_hot) | model_step |
| decimator: failed checks, unknown outputs after reset | 0, 0 | 0, 0 | decimator (Icarus, model bitstream) |
| routed decimator: violations, worst slack slow and fast | 0, at least 0 ns | 0; 0.86 ns and 0.26 ns (hold) | flow (OpenROAD, sky130hd) |
| non-overlap of the switch phases, both chop states (own rows) | 4 to 15 ns | 4.77 to 12.36 ns | clkgen, ff_cold and ss_hot |
| swap retiming errors (own row) | 0 | 0 at every corner | clkgen |
| chopped offset, no mismatch, vin through 50 ohm and 1 kohm (own row) | within 20 uV | 11.7 uV (ss_cold) | chop_offset |
| chopped offset, 20 seeds, kept code, -40, 27 and 125 C (own row) | within 20 uV | 16.4 uV | trim, tt |
| chopped run: density error in either state, recovery after the swap (own rows) | at most 0.02, at most 4 cycles | 0, 0 | chop, tt |
| chopped model through the decimator, 40 outputs at 0.9003 V: mean error in standard errors (own row) | at most 3 | 1.29 (ss_hot) | model |
| chopped model through the decimator: largest excursion of the integrator from 0.9 V (own row) | at most 0.45 V | 0.305 V (ss_hot) | model |

The model rows are figures of the model with each corner's parameters, taken from block runs on
the extracted OTA, and of the transistor run it is compared with. The decimator rows are of its
logic in Icarus and of its routed netlist. signoff's own table labels the rows of this
configuration "on the schematic", although the OTA in every one of these runs is the merged
extraction (the cells file of each run says so).

The drawn core alone (`signoff run signoff/leotrim_ota.toml`) passes DRC, LVS and the phase-margin
row at every corner, and is 27,208 um2 (0.027 mm2). Its planted fault, Rz drawn a tenth as long,
fails that row at every corner (43.4 deg at ff_hot, CI run). Phase margin on the extracted core
(ota_loop, CI run):

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| phase margin | 79.5 deg | 90.2 deg | 82.2 deg | 76.3 deg | 69.4 deg |

The planted circuit faults are caught as well: the clock generator's phase 2 gated by the raw
phase 1 (nonoverlap, -10.6 ns at ss_cold), the low DAC level wired to ref06 (model_step, 100.0 mV
at every corner), the DAC select not inverted in the swapped state (chop_recovery, 80 cycles), a
decimator difference one sample short (decimator_bench, 191 failures), and a dither that steps
again at the swap (decimator_bench, 70,862 failures).

The whole CI run used 9,610 s of CPU (160.2 CPU-minutes) in 3,518 s of wall time on 8 cores with
signoff at three jobs, over the budget of 150 CPU-minutes, which stands in the open items. The
ones bench at tt, run first by `make demo`, took 315 s of it, against 244 s in the CI run before
(141 CPU-minutes), which gives the scale for a machine of another speed.

The datasheet has the pins, the timing, the trim procedure and the chop mode. Every row that is
not met and every part not built yet stands in `signoff/pending`.

## Use

Two commands do all the set-up and work. The first runs the modulator on transistors at the
typical corner and prints its ones density and power; the second passes the tests.

```
make demo     # ones density at +0.2 V and power, tt
make test     # script tests, the drawn core, then signoff run on every configuration in signoff/
```

`make sim BENCH=settling CORNER=ss_hot` runs one bench at one corner while designing. `make layout`
draws the core into build/layout/, checks it against the schematic and writes the extracted
netlist that the benches simulate, and `make layout-png` draws doc/layout.png from it.
`make model-plots` redraws the model's spectrum and dead-band plots from a parameter file
(`MODEL_PARAMS=...`, by default the nominal tt file in tests/cases/). `make crossings` runs each block's shortest bench at the crossings of the supply, process,
temperature and passive ranges that no sign-off corner holds (outside CI, about 85 CPU-minutes),
and `make plots` redraws the datasheet's curves. The record "Crossings of the corners" gives the figures.
`make chop-model` runs the model in chop mode through the decimator, 1024 outputs a point at
0.9003 V and +-0.2 V, at the five corners' model-bench parameters, with vos at each corner's value,
0 and 385 uV, with and without the dither (outside CI, about 30 CPU-minutes and 40 more for the
model benches, or give CHOP_MODEL_PARAMS a folder that holds their parameter files), and redraws
doc/chop_model.png.
`make tone` runs a -6 dBFS 1 kHz tone for 8,192 counted cycles on the transistors at tt, on the
extracted and the schematic OTA side by side, beside the model on the same record (outside CI,
two to two and a half CPU-hours a netlist). It gave 61.8 dB on the extracted core against 66.6 to
67.4 dB for the model, and the schematic run's one wrong decision is an open item.
`make chop-sweep SWEEP_SAMPLES=20` runs the chopped offset over the three supplies, code 0 and the
kept trim code, both source impedances and three temperatures for each mismatch seed (outside CI,
about 16 CPU-minutes a seed), and lists every case in build/chop-sweep/cases.txt. Over the 20
seeds its 720 cases gave -5.2 to +18.0 uV (chop_sweep, tt, extracted core).

The project needs these tools on the machine: ngspice, Magic and netgen, Icarus Verilog 13,
Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout (`$PYTHON_EXE` with its
module), Python 3 with numpy (pytest for the tests, installed by `make setup`), the SKY130 PDK
under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run signoff/leotrim.toml` judges every row of the specification, and
`signoff run signoff/leotrim_ota.toml` the drawn core alone (DRC, LVS and the phase margin), and
its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed stands in `signoff/pending`, the list of open items.

## Layout of the project

| folder | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a file: ota, trimdac, network (switches, capacitors and the chop select), integrator, comparator, clkgen (with the swap retiming and phase muxes), leotrim (top level) |
| layout/ | the Magic Tcl script that draws the core leotrim_ota from the kit's device generators |
| model/ | the real-number model of the modulator (SystemVerilog, Icarus) and its testbench |
| rtl/ | the sinc2 decimator (synthesisable SystemVerilog) |
| flow/ | the script, configuration and constraints that take the decimator through the stock OpenROAD flow |
| benches/ | ngspice decks, one a bench, the shared bench environment `env.inc`, and the decimator's Icarus testbenches |
| tools/ | density, decision, settling, SNDR and trim-search scripts, the model bench and runner, the decimator and flow benches, the extraction merge and the plots (Python) |
| tests/ | tests of the scripts, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the limits (a locked copy), the configuration and the open items |
| crossings/ | the configuration of the crossing corners, run by `make crossings` |
| sweeps/ | the configuration of the chopped offset's wide sweep, run by `make chop-sweep` |
| doc/ | datasheet, design review, design failure notes |
