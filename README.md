# bentune

bentune is the I channel of a direct-conversion receiver for 2300 to 2400 MHz on SKY130. It takes a 100 ohm differential antenna signal and a 2350 MHz LO, and gives a differential IF at a 0.9 V common mode with at least 28 dB of conversion gain. Three gain modes, 12 dB apart, are set through a serial register. A production test mode lets a tester step the LNA's 3-bit tank code through the same register, read the tank amplitude on a DC pin, and fuse the best code.

```
 rf_p/n ─ DC block ─ Lg ─┤ lna_core ├─ Ld ‖ tune_array ─┬─ AC couple ─┤ mixer ├─ m_p/n ─┤ pma ├─ if_p/n
                        Ls to vss        (tank at vdd)  │             lo_p/n ┘                  └ CMFB to vcm
                                                        └─┤ detector ├─ buffer ─ test_out
 sck sdi csb rst_n fuse2..0 ─┤ test_register ├─ code to tune_array, gain to LNA steering and mixer shunt, test_en to detector and bias, sdo
 ibias ─┤ bias ├─ every bias voltage, vcm, and the LO gate bias per side
```

The LNA is a differential cascode with inductive source degeneration and a tank of lumped inductors (a Q of 8) and a switched MIM array. The mixer is a folded Gilbert cell with an NMOS transconductor and a PMOS switching quad, which keeps the quad's flicker noise low. A two-stage Miller amplifier in resistive feedback with continuous-time common-mode feedback drives 1 pF a side. One bench current biases every block through cascoded mirrors. In test mode a source-follower peak detector reads the tank through a hold capacitor and a buffer.

## Results

Every figure below comes from one `signoff run signoff/bentune.toml` in a clean clone by `.ci/run`, at commit ffb75e5, with the verdict SIGNOFF PASS (16.1 minutes for the whole of `.ci/run` on 8 cores), unless a section names another run. A clean-clone `.ci/run` at commit 13ff4da, where the `twotone` and `model` benches share their whole-channel deck, gave every row the same figure and SIGNOFF PASS on all three configurations in 18.0 minutes. The LNA core and the tank array are simulated from their drawn layouts, extracted with capacitance only. The core's netlist is Magic's flat extraction with its parallel fingers merged (`make pex`), which `signoff/lna_core.toml` matches to the schematic and simulates. Every other block is simulated from its schematic, with junction areas and estimated wire loads, and the wiring between the drawn cells and the inductors is an estimate in `spice/lna.spice`. So every row below that names the extracted core is judged there, as the specification asks.

| Row | Limit | tt | Worst corner | From | Run |
| --- | --- | --- | --- | --- | --- |
| function_tt (whole channel works) | at least 28 dB | 35.88 dB | tt only | extracted core | `chain` |
| conversion_gain at 10 MHz IF | at least 28 dB | 35.88 dB | 33.93 dB (ss_hot) | extracted core | `chain` |
| s11, 2300 to 2400 MHz | at most -7 dB | -18.56 dB | -13.66 dB (ss_hot) | extracted core | `s11` |
| s11_stretch | at most -10 dB | -18.56 dB | -13.66 dB (ss_hot) | extracted core | `s11` |
| lna_nf at 2350 MHz | at most 4.5 dB | 2.61 dB | 3.44 dB (ss_hot) | extracted core | `lna_nf` |
| lna_nf_stretch | at most 3.5 dB | 2.61 dB | 3.44 dB (ss_hot) | extracted core | `lna_nf` |
| chain_nf, DSB at 1 MHz IF (an estimate from .noise at frozen LO phases) | at most 9 dB | 3.76 dB | 5.44 dB (ss_hot) | extracted core, schematic mixer | `chain_nf` |
| power | at most 28 mW | 21.45 mW | tt only | extracted core | `chain` |
| tuning, detector code against the tank gain peak | at most 1 code | 0 | 1 (ss_hot) | extracted core | `detector` |
| tuning_mismatch, ten samples at tt | at most 1 code | | 0 (every sample) | extracted core | `detector` |
| pma_stability, differential phase margin | at least 45 deg | 65.0 deg | 62.3 deg (ff_cold) | extracted core | `stability` |
| cmfb_stability, CM phase margin | at least 45 deg | 64.7 deg | 61.1 deg (ff_cold) | extracted core | `stability` |
| startup, IF common mode after a supply ramp | 0.8 to 1.0 V | 0.9004 V | 0.9906 V (ff_cold), 0.8100 V (ss_hot) | extracted core | `startup` |
| iip3, chain model | at least -30 dBm | -22.47 dBm | -25.72 dBm (ff_cold) | model | `model` |
| model_gain, model against the transistor chain | at most 1 dB | 0.28 dB | 0.45 dB (ff_cold) | model, extracted core | `model` |
| logic_bench, failures of the register's testbench | 0 | 0 of 17504 checks | no corners | RTL | `logic_bench` |
| logic_reset, unknown outputs after reset | 0 | 0 over 1024 input patterns | no corners | RTL | `logic_reset` |
| logic_route, DRC, antenna and routing violations | 0 | 0 | no corners | routed layout | `logic_flow` |
| logic_setup, worst setup slack, 5 % derate | at least 0 ns | | 1.773 ns (slow) | routed layout | `logic_flow` |
| logic_hold, worst hold slack, 5 % derate | at least 0 ns | | 0.155 ns (fast) | routed layout | `logic_flow` |

The four planted faults are caught: the PMA's Miller capacitors drawn 4 um square (pma_stability, 10.9 to 12.1 deg), its feedback resistors drawn 246 um long (iip3, -32.5 to -37.3 dBm on the model), the frame loaded on the falling edge of csb (logic_bench, 1467 failures) and an open gate in the tank array's layout (LVS of `signoff/tune_array.toml`). `signoff/pending` is empty.

At ss_hot the band centre lies between codes 2 and 3. Their detector readings differ by 0.12 mV, and the procedure picks 3 where the tank gain peaks at 2, within the tuning row's one code.

### Linearity

The specification judges IIP3 on the chain model, and `make twotone` (`signoff run sweeps/twotone.toml`) holds the transistor chain itself to a design target of -27 dBm. The `twotone` bench finds the corner's best code with eight AC points, puts it on the fuse pins, and drives two tones 1 MHz apart at 2360 and 2361 MHz through the whole channel at -50 and -45 dBm each. It also drives the LNA alone at -40 and -35 dBm. It takes 40 CPU minutes over the four corners, so it runs outside CI. Its figures below come from `make twotone` on commit ffb75e5 (SIGNOFF PASS, 10.2 minutes on 4 cores). The CI run at commit 6f008f2, which still held the bench, gave figures within 0.03 dB of these on the same circuit. The IIP3 at the mixer output equals the one at the IF pins, so the PMA does not limit, and the LNA alone is 8.6 to 10.7 dB more linear than the chain. The mixer's transconductor, degenerated by 50 ohm across its split tail, sets the chain's IIP3. The chain figure carries about 0.3 dB of uncertainty from ngspice's default tolerances (see the design notes).

| Figure | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| code on the fuse pins (both benches) | 4 | 3 | 3 | 7 |
| IIP3 of the chain model, dBm (`model`) | -22.47 | -22.44 | -20.57 | -25.72 |
| IIP3 of the transistor chain at the IF pins, mean of both levels, dBm (`twotone`) | -22.92 | -23.23 | -21.25 | -25.45 |
| model against transistors, dB | +0.45 | +0.80 | +0.68 | -0.26 |
| IIP3 of the transistor chain at -50 and -45 dBm a tone, dBm | -23.16, -22.68 | -23.53, -22.94 | -21.84, -20.66 | -25.66, -25.25 |
| IM3 slope between the two levels, transistors (model) | 2.79 (3.00) | 2.74 (3.02) | 2.51 (2.99) | 2.80 (2.99) |
| IIP3 at the mixer output, transistors, dBm | -22.91 | -23.23 | -21.22 | -25.46 |
| IIP3 of the LNA alone, transistors, dBm | -14.11 | -12.53 | -12.32 | -16.89 |
| IF fundamental and IM3 at -50 dBm a tone, transistors, mV and uV | 89.2, 184.8 | 100.3, 226.1 | 69.2, 105.8 | 117.8, 433.3 |
| input 1 dB compression point of the chain model, dBm | -32.00 | -31.94 | -29.91 | -34.79 |

The model reads up to 0.80 dB above the transistors, inside the 1 dB that the two may differ, and on the optimistic side at every corner but ff_cold. The difference is the LNA's small-signal IM3. Its two-tone IIP3 of -12 to -17 dBm, added coherently to the mixer's, accounts for about 0.5 dB of the chain's, while the polynomial that the compression sweep gives the LNA is far more linear at small signals, because the LNA's gain first rises and turns in phase before it compresses near -9 dBm. The design notes give the details. Before the transconductor was degenerated, the `twotone` bench gave -29.0 dBm at ff_cold and -26.0 dBm at tt on the schematic core.

### Chain model

`model/bentune_chain.va` is a Verilog-A model of the channel that OpenVAF compiles in `make model`. Its input is the LNA's input admittance at the tone. The LNA drives a parallel RLC tank at the corner's tuned frequency and Q, the mixer multiplies the tank voltage by the LO's fundamental into a first-order output pole, and the PMA drives 1 pF a side through the output resistance that sets its closed-loop pole. The LNA and the mixer each carry an odd polynomial to the fifth order, with quadrature parts for AM-PM, and the PMA a real one. Each stage holds its input at the first turning point of its polynomial, so that it compresses and never folds back.

The `model` bench fits it at each corner from transistor block benches and then compares. It finds the tank code by the test-mode search, which picks the tester procedure's code (rows search and search_mismatch). It reads the LNA's small signal (tank response and input impedance), its third order from a two-tone test at -50 and -45 dBm a tone, and its compression from one tone at 2360 MHz, with the mixer held in one switching state and the detector as load. It reads the mixer and PMA's passband, input high-pass and poles with the quad held, and sweeps them with the LO running from a 50 ohm source into the mixer's 1 dB point. It runs the whole transistor channel at the same code, set on the fuse pins, for its conversion gain at -50 dBm at 10 and 100 MHz of IF. Then it simulates the model for its gain at both IFs, its compression and a two-tone test at -50 and -45 dBm. The `model_modes` bench does the same in mid and low mode, with the LNA's low-mode two-tone at -40 and -35 dBm.

| Fitted figure (`model`) | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| tank peak, MHz, and Q | 2362.5, 6.65 | 2307.5, 6.48 | 2307.5, 6.52 | 2350.0, 7.17 |
| input impedance at 2360 MHz, ohm | 100.9 + j14.7 | 104.9 + j31.2 | 93.9 + j32.2 | 110.6 - j9.8 |
| LNA gain, pins to tank, V/V, and its 1 dB point, dBm | 22.41, -9.73 | 20.87, -10.01 | 18.80, -10.01 | 26.43, -9.25 |
| mixer gain, tank to mixer output, V/V, and its 1 dB point, V at the tank | 0.996, 0.257 | 1.137, 0.237 | 0.910, 0.264 | 1.106, 0.211 |
| PMA gain, V/V, and closed-loop pole, MHz | 2.882, 230 | 2.891, 227 | 2.887, 175 | 2.876, 321 |
| conversion gain of the transistor chain, dB | 35.88 | 36.52 | 33.66 | 38.00 |
| conversion gain of the model, dB | 36.15 | 36.70 | 33.85 | 38.45 |

The model's gain is 0.19 to 0.45 dB high. The LNA's block bench holds the quad in one switching state, and the chain's tank gain with the LO running is 0.1 to 0.5 dB lower (`chain_lna_gain` against `lna_a1`). The bench also writes the model's two-tone over -60 to -24 dBm and its gain from 1 to 200 MHz of IF, which the datasheet plots.

### Test register

| Figure | Value | Run |
| --- | --- | --- |
| testbench checks: fused codes, every frame, sdo read-back, short and long frames, reset in mid-frame, 400 seeded random frames | 17504, 0 failures | `logic_bench` |
| input patterns driven through reset, outputs x or z after it | 1024, 0 | `logic_reset` |
| routed violations: detailed-route DRC, antenna, unrouted nets | 0, 0, 0 | `logic_flow` |
| setup slack at the slow and fast corners, ns | 1.773, 2.412 | `logic_flow` |
| hold slack at the slow and fast corners, ns | 0.488, 0.155 | `logic_flow` |

The flow is the stock OpenROAD flow on sky130hd, with sck clocked at 100 MHz and csb loading a frame every 50 ns, as the tester procedure drives them. Each corner (ss at 1.60 V and 100 C, ff at 1.95 V and -40 C) is timed alone on the routed netlist with a 5 % derate. Both corners read the flow's one parasitic extraction.

### Tuning on the extracted core

| Figure | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| code picked by the tester procedure (`chain`, `detector`) | 4 | 2 | 2, 3 | 7 |
| tank gain peak of the same channel (`detector`) | 4 | 2 | 2 | 7 |
| codes left below and above the pick (`detector`) | 4, 3 | 2, 5 | 3, 4 | 7, 0 |
| detector reading at the pick, V (`detector`) | 1.168 | 0.837 | 1.015 | 1.328 |
| downward shift of the tank that code 0 can still bring back, MHz (`s11`) | 310 | 195 | 205 | 435 |
| upward shift that code 7 can still bring back, MHz (`s11`) | 125 | 245 | 235 | -5 |

Extraction moved every corner down by about one code against the schematic core (5, 3, 3 and 7). Silicon is expected to move the tank's peak down further, and the array can follow a downward shift of at least 195 MHz at every corner, about three codes. At ff_cold the peak of code 7 lies at 2355 MHz, 5 MHz above the band centre (a 5 MHz sweep step), so the array reaches no higher there, but every downward shift is covered. The AC search of the `s11`, `lna_nf` and `chain_nf` benches, which leave the detector off the tank, finds code 5 at tt, where the tester procedure finds 4. The two codes' AC gains at 2350 MHz differ by 0.2 % there. The `model` and `twotone` benches load the tank with the detector as in normal mode, and their AC search finds 4.

### Other figures

The benches also print figures that no row judges. These come from the same CI run.

| Figure | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| supply power in normal mode, mW (`chain`) | 21.45 | 17.71 | 18.14 | 24.88 |
| detector supply current in normal mode, uA (`chain`) | 0.016 | 0.0004 | 0.033 | 0.003 |
| PMA input-pair tail Vds margin, V (`stability`) | 0.47 | 0.27 | 0.27 | 0.66 |
| CMFB tail Vds margin, V (`stability`) | 0.24 | 0.14 | 0.17 | 0.33 |
| PMA gain-bandwidth, MHz (`stability`) | 455 | 481 | 371 | 589 |
| IF common-mode error from vcm after start-up, mV (`startup`) | 0.38 | 0.19 | 0.04 | 0.60 |
| tank code after reset with code 2 on the fuse pins and no frame (`startup`) | 2 | 2 | 2 | 2 |
| chain_nf white, flicker and RF-side parts, dB (`chain_nf`) | 3.61, 0.34, 2.55 | 2.95, 0.25, 2.20 | 5.26, 0.57, 3.39 | 2.29, 0.18, 1.83 |

Over the ten mismatch samples at tt the procedure picked code 4 every time, with the detector reading between 1.157 and 1.180 V.

### Mismatch at the supply ends

`make mismatch` runs `signoff run sweeps/mismatch.toml`, 30 fixed-seed samples of `startup` at ss_hot (1.62 V) and at ff_cold (1.98 V), outside CI. Both rows met their window on commit 4ef167a (SIGNOFF PASS, 12.4 minutes on 4 cores). The `startup` bench and the blocks that it simulates are the same at the commit of the CI run.

| Figure (`startup`, 30 samples) | ss_hot | ff_cold |
| --- | --- | --- |
| IF common mode, least to greatest, V | 0.80735 to 0.81413 | 0.98775 to 0.99461 |
| IF common mode, sigma, mV | 1.61 | 1.63 |
| vcm, sigma, mV | 0.67 | 0.83 |
| common-mode error from vcm, sigma, mV | 1.41 | 1.32 |
| IF differential offset, least to greatest, mV | -28.7 to 27.1 | -33.4 to 27.9 |
| IF differential offset, sigma, mV | 13.5 | 13.5 |

The worst sample keeps 7.4 mV to the window at ss_hot and 5.4 mV at ff_cold. The differential offset comes from the mixer and the PMA, and is not held by any row.

### Crossings

`make crossings` runs every bench at six crossings of process, supply, temperature and passives, outside CI. Every row was met, and the lowest conversion gain was 32.4 dB (ff_hot_lv). The figures are in `doc/crossings.md`.

### Drawn cells

| Cell | Area | DRC | LVS | Wiring capacitance | Own row |
| --- | --- | --- | --- | --- | --- |
| lna_core | 932.7 um2 | no error (KLayout and Magic) | match | 195.6 fF | worst S11 of the core alone, at most -10 dB: -14.7 dB extracted (ff_cold) |
| tune_array | 2677.1 um2 | no error (KLayout and Magic) | match | 197.6 fF | worst array Q over the codes, at least 20: 33.9 extracted (ff_cold) |

These come from `signoff run signoff/lna_core.toml` and `signoff run signoff/tune_array.toml` in the same CI run, both SIGNOFF PASS. The pictures are made by `make plots` (`doc/plots/layout_png.tcl`, under a virtual display). Both cells are mirrored about the vertical differential axis, with dummy fingers at every row end of the core and each array unit's switch on the axis.

![lna_core layout](doc/plots/lna_core.png)

![tune_array layout](doc/plots/tune_array.png)

The datasheet, `doc/datasheet.md`, gives the ports, the register, the test procedure and the electrical characteristics with their plots.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| rf_p, rf_n | input | RF from a 100 ohm differential source, DC-blocked on chip |
| lo_p, lo_n | input | 2350 MHz square-wave LO, 1.2 V peak-to-peak a side from 50 ohm, AC-coupled on chip |
| if_p, if_n | output | differential IF at vdd/2, for 1 pF a side |
| test_out | output | buffered detector voltage for a 10 pF tester load, held at vss while test_en is low |
| ibias | input | 20 uA fed into the pin |
| sck, sdi, csb, rst_n | input | serial test port, 1.8 V CMOS |
| fuse2, fuse1, fuse0 | input | fused tank code (fuse2 is the MSB), applied from reset until the first serial frame |
| sdo | output | serial read-back |
| vdd, vss | supply | 1.62 to 1.98 V |

## Test register

A frame is six bits, {test_en, gain[1:0], code[2:0]}, sent MSB first. Bits are shifted on the rising edge of sck while csb is low, and the frame is applied on the rising edge of csb. A frame with test_en at 1 also loads its code into the tank, and a frame with test_en at 0 sets only test_en and the gain, so that a mode change leaves the fused code in place. rst_n is asynchronous and active low. It clears test_en, sets high gain and returns the tank to the fused code on fuse2 to fuse0 until the next frame with test_en at 1. An unfused part must tie the fuse pins to code 4 (fuse2 high), the nominal code. sdo reads back the MSB of the shift register. The datasheet has the timing, and a frame can be loaded every 70 ns.

## Gain modes

| gain[1:0] | Mode | LNA | Mixer output |
| --- | --- | --- | --- |
| 00 | high, after reset | M2a and M2b carry the whole current into the tank | open |
| 01 | mid | as in high mode | shunt closed, load resistance cut to a quarter |
| 10 | low | M2a carries a quarter of the current into the tank, M2c steers the rest to vdd | shunt closed |
| 11 | low | as 10 | shunt closed |

Each step is about 12 dB. The LNA's input stage, and so its input match, is the same in every mode. The steering transistors' gate lines are switched outside the core by a PMOS from vcas and an NMOS to vss, each line decoupled by a MIM capacitor. The mixer's shunt is an NMOS switch across four copies of the load resistor a side. The figures of each mode are in the results above.

## Tuning procedure

The tester holds the LO off and drives a -30 dBm tone at 2350 MHz. It loads one dummy frame {1, 00, 000}, then {1, 00, code} for each of the eight codes, one frame every 250 ns, and averages test_out from 171 to 181 ns after each rising csb. The code with the highest reading is fused, the lowest code among readings within 0.5 mV of the highest, and a frame with test_en at 0 returns the part to normal mode. The `detector` bench runs this with the codes ascending and the `chain` bench with the codes descending, both through the register in one transient. The datasheet gives the steps and their times.

## Building and testing

You need the SKY130 PDK under `$PDK_ROOT`, xschem, Magic, ngspice 45 with its Icarus co-simulation bridge, Icarus Verilog, OpenVAF, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys and KLayout, Tcl, GNU make and `signoff`, the sign-off command of this project. `make datasheet-plots` also needs gnuplot (Debian's gnuplot-nox). Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`, which `make test` prints.

The main job builds the netlists, the layouts of the drawn cells, the core's extraction, the register and the chain model from source, and runs the whole channel at tt:

    make main

The tests run the measurement tests and then `signoff run` on every configuration in `signoff/`:

    make test

`.ci/run` installs what is missing and runs `make test` from a clean build. It runs `signoff/bentune.toml`, `signoff/lna_core.toml` and `signoff/tune_array.toml`, each with `-j` at twice the core count (`SIGNOFF_JOBS`). Each planted fault reruns its rows on an even share of `-j`, and twice the cores gives each of the six faults two, so that the `model` bench's four corners under its fault run two at a time. Every ngspice run is single-threaded.

Longer runs are make targets outside CI, and their results are recorded above and in `doc/crossings.md`:

| Target | What it runs |
| --- | --- |
| `make twotone` | the transistor chain's two-tone in high and low mode at the four sign-off corners (`sweeps/twotone.toml`), 54 CPU minutes |
| `make crossings` | every bench at six crossings (`sweeps/crossings.toml`), 260 CPU minutes |
| `make mismatch` | 30 mismatch samples of `startup` at each end of the supply (`sweeps/mismatch.toml`), 44 CPU minutes |
| `make plots` | the layout pictures in `doc/plots/`, which need `xvfb-run` |
| `make datasheet-plots` | the datasheet's plots in `doc/plots/`, from the last `signoff run signoff/bentune.toml` in `build/signoff/bentune` |
| `make pex` | the LNA core's flat extraction with its fingers merged, which the sign-off simulates |
| `make model` | the chain model, compiled by OpenVAF into `build/model/bentune_chain.osdi` |
| `make flow` | the register through the stock OpenROAD flow, as the `logic_flow` bench runs it, in `build/flow` |

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `xschem/` | leaf cells: lna_core, tune_array, mixer, pma, bias, detector |
| `layout/` | Magic scripts of the drawn cells, the core's flat extraction and its finger merge |
| `spice/` | ind_q8, lna and the whole channel bentune_rx |
| `rtl/` | the serial test register and its co-simulation wrapper |
| `tb/` | the register's self-checking Icarus testbench, its reset test and the scripts that run them |
| `flow/` | the register's OpenROAD flow configuration, constraints and script |
| `model/` | the Verilog-A chain model |
| `benches/` | one ngspice deck per bench, the command benches `twotone` and `model`, and the shared measurement code in `benches/measure/` |
| `signoff/` | the configurations of the channel and of the drawn cells, the copied limits and the pending list |
| `sweeps/` | the two-tone, crossing and mismatch configurations, outside CI |
| `tests/` | measurement, model-fit, finger-merge, plot-reading and flow-report tests with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, crossings and the plots |
