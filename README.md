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

Every figure below comes from the clean-clone `.ci/run` at commit f6f0387, unless a section names another run. Its specification stage passed all 41 items, but two planted faults whose patches no longer applied stopped it, with SIGNOFF FAIL. The patches were rebased, and the clean-clone `.ci/run` at commit 2edd30f ended SIGNOFF PASS on all three configurations, with every planted fault caught and only a crossing case (below) in `signoff/pending`. It reproduced every figure of the specification's rows within 0.01 of the run at f6f0387, which differs from it only in the two patches, the pending list and documents. That run took 45.9 minutes on 8 cores, 37.0 of them for the specification's runs and 8.3 for the planted faults. This is over the 30 minutes that CI is meant to take, as the design notes explain.

The LNA core and the tank array are simulated from their drawn layouts, extracted with capacitance only. The core's netlist is Magic's flat extraction with its parallel fingers merged (`make pex`), which `signoff/lna_core.toml` matches to the schematic and simulates. Every other block is simulated from its schematic, with junction areas and estimated wire loads, and the wiring between the drawn cells and the inductors is an estimate in `spice/lna.spice`. So every row below that names the extracted core is judged there, as the specification asks. Rows are taken in high mode with q_en low, at the code that the test-mode search gives at each corner, and the search row holds that code to the tester procedure's pick. The procedure and the search run with q_en high, as the radio does, and so do the rows of the `iq` bench.

| Row | Limit | tt | Worst corner | From | Run |
| --- | --- | --- | --- | --- | --- |
| function_tt (whole channel works) | at least 28 dB | 35.58 dB | tt only | extracted core | `chain` |
| conversion_gain at 10 MHz IF | at least 28 dB | 35.58 dB | 33.39 dB (ss_hot) | extracted core | `chain` |
| s11, 2300 to 2400 MHz | at most -7 dB | -18.55 dB | -13.63 dB (ss_hot) | extracted core | `s11` |
| s11_stretch | at most -10 dB | -18.55 dB | -13.63 dB (ss_hot) | extracted core | `s11` |
| lna_nf at 2350 MHz | at most 4.5 dB | 2.63 dB | 3.47 dB (ss_hot) | extracted core | `lna_nf` |
| lna_nf_stretch | at most 3.5 dB | 2.63 dB | 3.47 dB (ss_hot) | extracted core | `lna_nf` |
| chain_nf, DSB at 1 MHz IF (an estimate from .noise at frozen LO phases) | at most 9 dB | 3.85 dB | 5.72 dB (ss_hot) | extracted core, schematic mixer | `chain_nf` |
| power | at most 28 mW | 21.44 mW | tt only | extracted core | `chain` |
| tuning, procedure's code against the tank gain peak, both with q_en high | at most 1 code | 0 | 1 (ss_hot) | extracted core | `detector` |
| tuning_mismatch, ten samples at tt | at most 1 code | | 0 (every sample) | extracted core | `detector` |
| pma_stability, differential phase margin | at least 45 deg | 65.1 deg | 62.4 deg (ff_cold) | extracted core | `stability` |
| cmfb_stability, CM phase margin | at least 45 deg | 64.8 deg | 61.2 deg (ff_cold) | extracted core | `stability` |
| startup, IF common mode after a supply ramp | 0.8 to 1.0 V | 0.9004 V | 0.9906 V (ff_cold), 0.8100 V (ss_hot) | extracted core | `startup` |
| iip3, chain model | at least -30 dBm | -21.94 dBm | -24.94 dBm (ff_cold) | model | `model` |
| model_gain, model against the transistor chain at 10 and 100 MHz IF | at most 1 dB | 0.31 dB | 0.37 dB (ss_hot) | model, extracted core | `model` |
| logic_bench, failures of the register's testbench | 0 | 0 of 95421 checks | no corners | RTL | `logic_bench` |
| logic_reset, unknown outputs after reset | 0 | 0 of 8192 output bits, in reset and after it | no corners | RTL | `logic_reset` |
| logic_route, DRC, antenna and routing violations | 0 | 0 | no corners | routed layout | `logic_flow` |
| logic_setup, worst setup slack, 5 % derate | at least 0 ns | | 1.540 ns (slow) | routed layout | `logic_flow` |
| logic_hold, worst hold slack, 5 % derate | at least 0 ns | | 0.167 ns (fast) | routed layout | `logic_flow` |

The project adds rows of its own in `signoff/bentune.toml`. Every one is met except the stretch row iq_gain_error_mismatch_stretch, which three of the ten samples miss:

| Row | Limit | tt | Worst corner | From | Run |
| --- | --- | --- | --- | --- | --- |
| gain_step_mid, high minus mid mode | 10 to 14 dB | 12.29 dB | 11.98 dB (ss_hot), 12.49 dB (ff_cold) | extracted core | `chain` |
| gain_step_low, high minus low mode | 21 to 27 dB | 24.69 dB | 24.24 dB (ss_hot), 25.19 dB (ff_cold) | extracted core | `chain` |
| s11_modes, mid and low modes | at most -7 dB | -18.56 dB | -13.63 dB (ss_hot) | extracted core | `s11` |
| stability_modes, least PMA margin in mid and low modes | at least 45 deg | 64.8 deg | 61.2 deg (ff_cold) | extracted core | `stability` |
| iip3_low, chain model in low mode | at least -21 dBm | -8.73 dBm | -11.79 dBm (ff_cold) | model | `model_modes` |
| model_gain_modes, mid and low modes at 10 and 100 MHz IF | at most 1 dB | 0.18 dB | 0.31 dB (ss_hot) | model, extracted core | `model_modes` |
| iip3_slope, IM3 slope beside iip3 | 2.8 to 3.2 | 3.00 | 2.996 to 3.009 | model | `model` |
| iip3_low_slope, IM3 slope beside iip3_low | 2.8 to 3.2 | 2.99 | 2.937 to 3.032 | model | `model_modes` |
| search, test-mode search against the procedure's pick | 0 codes | 0 | 0 at every corner | extracted core | `detector` |
| search_mismatch, ten samples at tt | 0 codes | | 0 (every sample) | extracted core | `detector` |
| startup_code, tank code after reset with code 6 fused | 6 | 6 | 6 at every corner | RTL in the channel | `startup` |
| tuning_q_off, procedure's code against the tank gain peak with q_en low | at most 1 code | 1 | 1 at every corner | extracted core | `detector` |
| q_gain, Q conversion gain at 10 MHz IF | at least 28 dB | 34.66 dB | 32.89 dB (ss_hot) | extracted core | `iq` |
| iq_gain_error | at most 0.3 dB | 0.000 dB | 0.012 dB (ss_cold) | extracted core | `iq` |
| iq_gain_error_mismatch, ten samples at tt | at most 0.3 dB | | 0.276 dB (sample 8) | extracted core | `iq` |
| iq_gain_error_stretch | at most 0.2 dB | 0.000 dB | 0.012 dB (ss_cold) | extracted core | `iq` |
| iq_gain_error_mismatch_stretch | at most 0.2 dB | | 0.276 dB (sample 8), missed by samples 5, 8 and 9 | extracted core | `iq` |
| iq_phase_error | at most 2 deg | 0.030 deg | 0.090 deg (ss_cold) | extracted core | `iq` |
| iq_phase_error_mismatch, ten samples at tt | at most 2 deg | | 0.422 deg (sample 9) | extracted core | `iq` |
| iq_phase_error_stretch | at most 1 deg | 0.030 deg | 0.090 deg (ss_cold) | extracted core | `iq` |
| iq_phase_error_mismatch_stretch | at most 1 deg | | 0.422 deg (sample 9) | extracted core | `iq` |
| image_rejection | at least 30 dB | 71.67 dB | 59.61 dB (ss_cold) | extracted core | `iq` |
| image_rejection_mismatch, ten samples at tt | at least 30 dB | | 35.97 dB (sample 8) | extracted core | `iq` |
| image_rejection_stretch | at least 35 dB | 71.67 dB | 59.61 dB (ss_cold) | extracted core | `iq` |
| image_rejection_mismatch_stretch | at least 35 dB | | 35.97 dB (sample 8) | extracted core | `iq` |
| power_iq, q_en high | at most 40 mW | 33.81 mW | tt only | extracted core | `iq` |
| q_startup, Q IF common mode after q_en rises | 0.8 to 1.0 V | 0.9004 V | 0.9906 V (ff_cold), 0.8100 V (ss_hot) | extracted core | `iq` |
| q_off_current, Q path with q_en low | at most 10 uA | 0.434 uA | 0.649 uA (ss_hot) | extracted core | `iq` |
| model_gain_q, model's Q gain against the transistors in low mode | at most 1 dB | 0.02 dB | 0.19 dB (ff_cold) | model, extracted core | `model_modes` |

The seven planted faults are caught in the run at commit 2edd30f, each by a row at every corner where a corner applies.

| Planted fault (`tests/faults/`) | Caught by | Figure with the fault |
| --- | --- | --- |
| PMA Miller capacitors drawn 4 um square | pma_stability | 11.3 to 12.5 deg |
| PMA feedback resistors drawn 246 um long | iip3, on the model | -31.7 to -35.2 dBm |
| PMA feedback resistors drawn 2.46 um long | the PMA's 60 deg design target at ff_cold (`tests/faults/pma_margin_target.tcl`) | 46.22 deg |
| frame loaded on the falling edge of csb | logic_bench | 7525 failures |
| code loaded by every frame, test_en or not | logic_bench | 8048 failures |
| mixer shunt switched by gain0 alone | gain_step_low, rerunning `chain` | 12.14 to 12.69 dB |
| Q LO pair swapped at the top level | iq_phase_error, rerunning `iq` | 179.91 to 179.98 deg |

An open gate in the tank array's layout is caught by the LVS of `signoff/tune_array.toml` in the same run.

### Gain modes

| Figure, by mode | Min | Typ (tt) | Max | Run |
| --- | --- | --- | --- | --- |
| conversion gain, high, dB | 33.39 (ss_hot) | 35.58 | 37.82 (ff_cold) | `chain` |
| conversion gain, mid, dB | 21.41 (ss_hot) | 23.29 | 25.33 (ff_cold) | `chain` |
| conversion gain, low, dB | 9.15 (ss_hot) | 10.90 | 12.63 (ff_cold) | `chain` |
| worst S11, high and mid, dB | -18.55 (tt) | -18.55 | -13.63 (ss_hot) | `s11` |
| worst S11, low, dB | -21.07 (tt) | -21.07 | -14.36 (ss_hot) | `s11` |
| chain DSB noise figure at 1 MHz IF, high, dB (estimate) | 2.47 (ff_cold) | 3.85 | 5.72 (ss_hot) | `chain_nf` |
| IIP3 of the chain model, high, dBm | -24.94 (ff_cold) | -21.94 | -20.12 (ss_hot) | `model` |
| IIP3 of the chain model, mid, dBm | -23.85 (ff_cold) | -20.78 | -19.23 (ss_hot) | `model_modes` |
| IIP3 of the chain model, low, dBm | -11.79 (ff_cold) | -8.73 | -7.39 (ss_hot) | `model_modes` |
| input 1 dB compression of the chain model, high, dBm | -34.27 (ff_cold) | -31.54 | -29.62 (ss_hot) | `model` |
| input 1 dB compression of the chain model, mid, dBm | -33.05 (ff_cold) | -30.26 | -28.84 (ss_hot) | `model_modes` |
| input 1 dB compression of the chain model, low, dBm | -20.83 (ff_cold) | -18.17 | -16.90 (ss_hot) | `model_modes` |
| supply power, high, mW | 17.71 (ss_cold) | 21.44 | 24.87 (ff_cold) | `chain` |
| supply power, mid, mW | 17.70 (ss_cold) | 21.44 | 24.87 (ff_cold) | `chain` |
| supply power, low, mW | 17.72 (ss_cold) | 21.47 | 24.98 (ff_cold) | `chain` |

The `chain` bench reads the three modes in one transient at the searched code, with a 100 ns window in each mode set by a frame. Mid mode loads the mixer's output and leaves the LNA and the mixer's transconductor as in high mode. Its IIP3 and compression on the model still read 0.7 to 1.3 dB above high mode's, because `model_modes` fits the LNA with q_en high, where its gain to the tank is 0.7 to 1.0 dB lower than with q_en low, as `model` fits it. Low mode also steers three quarters of the LNA's current away from the tank, which moves the chain's IIP3 and compression up by about 12 dB from mid mode's. The current is steered, not switched off, so the power is the same in every mode. CI computes the chain noise figure in high mode only. The mid and low mode figures were last computed in the CI run at commit 7cd0ed0, before the Q path, at 6.87 to 13.08 dB (10.13 dB at tt) in mid mode and 18.06 to 24.98 dB (21.86 dB at tt) in low mode, and have not been taken on the channel with the Q path.

### Q channel

The `iq` bench finds the corner's code with the test-mode search, puts it on the fuse pins, and drives one tone at -50 dBm and 2360 MHz through the whole channel with both LOs running in quadrature. Reset leaves q_en low, and the Q path's current is read from 25 to 65 ns. A frame with test_en at 0 then sets q_en, and both IF outputs are read over one IF period that starts 478 ns after its rising csb, in high mode.

| Figure (`iq`, high mode) | Min | Typ (tt) | Max |
| --- | --- | --- | --- |
| Q conversion gain at 10 MHz IF, dB | 32.89 (ss_hot) | 34.66 | 36.73 (ff_cold) |
| I conversion gain in the same window, dB | 32.90 (ss_hot) | 34.66 | 36.72 (ff_cold) |
| I/Q gain error, dB | 0.000 (tt) | 0.000 | 0.012 (ss_cold) |
| I/Q phase error, deg | 0.018 (ff_cold) | 0.030 | 0.090 (ss_cold) |
| image rejection, dB | 59.61 (ss_cold) | 71.67 | 72.20 (ff_cold) |
| Q IF common mode after q_en rises, V | 0.8100 (ss_hot) | 0.9004 | 0.9906 (ff_cold) |
| Q path current with q_en low, uA | 0.085 (ss_cold) | 0.434 | 0.649 (ss_hot) |
| supply power with q_en high, mW | 27.51 (ss_cold) | 33.81 | 39.21 (ff_cold) |
| supply power with q_en low, mW (`chain`) | 17.71 (ss_cold) | 21.44 | 24.87 (ff_cold) |

The reading holds image rejection within 100 dB, so a pair in exact quadrature would read 100 dB. With q_en high the I gain is 0.5 to 1.1 dB below the q_en-low gain that `chain` reads at the same code. The power_iq row is held at tt only, and at ff_cold the channel draws 39.21 mW with both paths on, 0.79 mW under its limit.

Over the ten mismatch samples at tt the search picked code 4 every time, and the Q path's figures spread as follows:

| Figure (`iq`, ten samples at tt) | Least | Greatest | Samples that miss the stretch row |
| --- | --- | --- | --- |
| Q conversion gain, dB | 34.33 | 34.95 | |
| I/Q gain error, dB | 0.009 | 0.276 (sample 8) | 3 (samples 5, 8 and 9, above 0.2 dB) |
| I/Q phase error, deg | 0.023 | 0.422 (sample 9) | none |
| image rejection, dB | 35.97 (sample 8) | 51.52 | none |
| Q IF common mode after q_en rises, V | 0.8979 | 0.9020 | |
| Q path current with q_en low, uA | 0.432 | 0.437 | |
| supply power with q_en high, mW | 32.47 | 35.12 | |

Mismatch sets the balance far more than the corners do. The gain error of the worst sample is more than 20 times the worst corner's, and the lowest image rejection, 35.97 dB, is 0.97 dB above its stretch row.

### Linearity

The specification judges IIP3 on the chain model, and `make twotone` (`signoff run sweeps/twotone.toml`) holds the transistor chain itself to a design target of -27 dBm in high mode and -21 dBm in low mode. The `twotone` bench finds the corner's code with the test-mode search, puts it on the fuse pins, and drives two tones 2 MHz apart at 2360 and 2362 MHz through the whole channel, at -50 and -45 dBm each in high mode and at -40 and -35 dBm in low mode. It also drives the LNA alone in each mode, on even 10 ps steps. Its figures below come from `make twotone` on commit 02d1b54 (SIGNOFF PASS, 16.5 minutes on 4 cores), on the channel before the Q path, and have not been taken again since the Q mixer came onto the tank. The IIP3 at the mixer output equals the one at the IF pins, so the PMA does not limit. The mixer's transconductor, degenerated by 50 ohm across its split tail, sets the chain's IIP3.

| Figure | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| code on the fuse pins | 4 | 2 | 2 | 7 |
| IIP3 of the chain model, high mode, dBm (`model`, CI at 7cd0ed0) | -22.11 | -22.80 | -20.50 | -24.95 |
| IIP3 of the transistor chain, high mode, mean of both levels, dBm (`twotone`) | -22.24 | -23.07 | -20.89 | -25.01 |
| IM3 slope of the transistor chain, high mode | 2.98 | 2.97 | 2.96 | 2.98 |
| IIP3 of the chain model, low mode, dBm (`model_modes`, CI at 7cd0ed0) | -10.17 | -10.79 | -8.67 | -12.96 |
| IIP3 of the transistor chain, low mode, dBm (`twotone`) | -10.43 | -11.21 | -9.01 | -12.89 |
| IM3 slope of the transistor chain, low mode | 3.09 | 3.10 | 3.16 | 3.14 |
| IIP3 of the LNA alone at the tank, high and low mode, dBm (`twotone`) | -10.30, 0.79 | -6.13, 0.10 | -7.99, 2.39 | -12.91, -1.72 |
| IM3 slope of the LNA alone, high and low mode | 3.06, 2.97 | 3.01, 3.01 | 3.08, 2.90 | 3.15, 2.98 |

The model reads within 0.39 dB of the transistors in high mode and within 0.42 dB in low mode, at every corner. In low mode the LNA's gain is 12 dB lower ahead of the mixer's transconductor, which still sets the chain's IIP3, so the chain's IIP3 rises by about 12 dB, to about 8 dB above the plan's estimate of -18.5 dBm. The LNA alone reads -1.7 to 2.4 dBm in low mode.

### Chain model

`model/bentune_chain.va` is a Verilog-A model of the channel that OpenVAF compiles in `make model`. Its input is the LNA's input admittance at the tone. The LNA drives a parallel RLC tank at the corner's tuned frequency and Q, the mixer multiplies the tank voltage by the LO's fundamental into a first-order output pole, and the PMA drives 1 pF a side through the output resistance that sets its closed-loop pole. The LNA and the mixer each carry an odd polynomial to the fifth order, with quadrature parts for AM-PM, and the PMA a real one. Each stage holds its input at the first turning point of its polynomial, so that it compresses and never folds back.

The `model` bench fits it at each corner from transistor block benches and then compares. It finds the tank code by the test-mode search, which picks the tester procedure's code (rows search and search_mismatch). It reads the LNA's small signal (tank response and input impedance), its third order from a two-tone test at -50 and -45 dBm a tone, and its compression from one tone at 2360 MHz, with the mixer held in one switching state and the detector as load. It reads the mixer and PMA's passband, input high-pass and poles with the quad held, and sweeps them with the LO running from a 50 ohm source into the mixer's 1 dB point. It runs the whole transistor channel at the same code, set on the fuse pins, for its conversion gain at -50 dBm at 10 and 100 MHz of IF. The LNA's benches and the channel run with q_en low, the state in which the rows model_gain and iip3 are judged. Then it simulates the model for its gain at both IFs, its compression and a two-tone test at -50 and -45 dBm. The `model_modes` bench does the same in mid and low mode with q_en set, with the LNA's low-mode two-tone at -40 and -35 dBm. The model's Q output multiplies the mixer's polynomial by the quadrature LO with its own gain, which `model_modes` fits from a block bench of the Q mixer and PMA on their q_bias taps, and compares with the transistors' Q gain in low mode (row model_gain_q).

| Fitted figure (`model`) | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| tank peak, MHz, and Q | 2377.5, 6.45 | 2395.0, 5.99 | 2395.0, 5.94 | 2397.5, 6.96 |
| input impedance at 2360 MHz, ohm | 101.2 + j14.4 | 103.4 + j30.2 | 93.1 + j31.5 | 109.1 - j11.2 |
| LNA gain, pins to tank, V/V, and its 1 dB point, dBm | 21.29, -8.40 | 20.35, -9.04 | 18.15, -8.78 | 24.92, -8.82 |
| LNA IIP3 from its two-tone, dBm | -9.56 | -4.45 | -6.82 | -12.50 |
| mixer passband gain with the quad held, input high-pass and output pole, MHz | 2.04, 4.63, 377 | 2.37, 3.76, 318 | 2.10, 3.60, 292 | 1.99, 6.13, 507 |
| mixer switching gain, tank to mixer output, V/V, and its share of the held passband gain | 0.997, 0.489 | 1.141, 0.482 | 0.913, 0.435 | 1.107, 0.557 |
| mixer 1 dB point, V at the tank | 0.257 | 0.234 | 0.265 | 0.213 |
| PMA gain, V/V, and closed-loop pole, MHz | 2.882, 230 | 2.892, 227 | 2.887, 174 | 2.877, 321 |
| conversion gain of the transistor chain at 10 and 100 MHz IF, dB | 35.60, 34.38 | 36.39, 35.18 | 33.44, 32.06 | 37.70, 37.16 |
| conversion gain of the model at 10 and 100 MHz IF, dB | 35.70, 34.07 | 36.50, 35.14 | 33.58, 31.69 | 37.93, 37.17 |

The LNA's benches run with q_en low at the procedure's code, so the tank peaks 27.5 to 47.5 MHz above 2350 MHz. The model's gain is 0.11 to 0.23 dB above the transistors' at 10 MHz, and at 100 MHz it reads between 0.37 dB below and 0.01 dB above them. The bench also writes the model's two-tone over -60 to -24 dBm and its gain from 1 to 200 MHz of IF, which the datasheet plots.

In `model_modes` the model's gain is within 0.31 dB of the transistors' in mid and low mode at both IFs, the largest at ss_hot in mid mode at 100 MHz. Its Q gain in low mode reads 0.02 to 0.19 dB above the transistors' Q gain, which is 10.08 dB at tt.

### Test register

| Figure | Value | Run |
| --- | --- | --- |
| testbench checks: fused codes, every frame after a reset and every frame in turn, mode frames that keep the code, sdo read-back, short, exact and long frames, reset in mid-frame and with sck running and csb moving, seeded random frames | 95421, 0 failures | `logic_bench` |
| output bits over 1024 input patterns with reset asserted and after its release, x or z | 8192 and 8192, 0 | `logic_reset` |
| routed violations: detailed-route DRC, antenna, unrouted nets | 0, 0, 0 | `logic_flow` |
| setup slack at the slow and fast corners, ns | 1.540, 2.321 | `logic_flow` |
| hold slack at the slow and fast corners, ns | 0.438, 0.167 | `logic_flow` |

The testbench runs the seven-bit frame with sck at a 20 ns period and a fixed random seed. The flow is the stock OpenROAD flow on sky130hd, with sck clocked at 100 MHz and csb loading a frame every 80 ns. Each corner (ss at 1.60 V and 100 C, ff at 1.95 V and -40 C) is timed alone on its own parasitic extraction with a 5 % derate.

### Tuning on the extracted core

| Figure | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| code picked by the tester procedure (`detector`) and by the search (`detector`, `chain`, `iq`) | 4 | 2 | 2 | 6 |
| tank gain peak of the same channel in normal mode with q_en high (`detector`) | 4 | 2 | 3 | 6 |
| tank gain peak with q_en low (`detector`) | 5 | 3 | 3 | 7 |
| codes left below and above the pick (`detector`) | 4, 3 | 2, 5 | 2, 5 | 6, 1 |
| detector reading at the pick, V (`detector`) | 1.165 | 0.837 | 1.012 | 1.321 |
| downward shift of the tank that code 0 can still bring back, MHz (`s11`) | 265 | 175 | 190 | 350 |
| upward shift that code 7 can still bring back, MHz (`s11`) | 150 | 255 | 245 | 45 |

Silicon is expected to move the tank's peak down, and the array can follow a downward shift of at least 175 MHz at every corner, about three codes. At ff_cold code 7 can still follow an upward shift of 45 MHz, the least of the four corners. At ss_hot codes 2 and 3 lie 0.19 % apart in normal-mode gain with q_en high, and the procedure picks 2, within the tuning row's one code of the peak at 3. With q_en low the tank's peak lies one code above the procedure's pick at every corner and in every mismatch sample, so the tuning_q_off row is met with no code to spare. Over the ten mismatch samples at tt the procedure and the search picked code 4 every time, with the detector reading between 1.154 and 1.172 V.

### Other figures

The benches also print figures that no row judges. These come from the same CI run.

| Figure | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| detector supply current in normal mode, uA (`chain`) | 0.017 | 0.0003 | 0.035 | 0.003 |
| IF common-mode error from vcm after start-up, mV (`startup`) | 0.38 | 0.18 | 0.04 | 0.60 |
| chain_nf white, flicker and RF-side parts, dB (`chain_nf`) | 3.70, 0.36, 2.57 | 3.06, 0.28, 2.22 | 5.53, 0.65, 3.43 | 2.35, 0.20, 1.84 |

### Mismatch at the supply ends

`make mismatch` runs `signoff run sweeps/mismatch.toml`, 30 fixed-seed samples of `startup` at ss_hot (1.62 V) and at ff_cold (1.98 V), outside CI. Both rows met their window on commit 4ef167a (SIGNOFF PASS, 12.4 minutes on 4 cores), on the channel before the Q path. The sweep has not been run again with the Q path, which is off during start-up.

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

`make crossings` runs every bench at six crossings of process, supply, temperature and passives, outside CI. Its last full run, on the channel before the Q path, is recorded in `doc/crossings.md`: after two fixes, every row was met at every crossing, and the lowest conversion gain was 32.4 dB (ff_hot_lv). The channel with the Q path has not been run through the whole sweep. Of its benches, `iq` ran at the six crossings with `signoff sim sweeps/crossings.toml iq` on commit f6f0387, where the Q gain read 31.29 (ff_hot_lv) to 37.54 dB, the I/Q gain error 0.003 to 0.033 dB, the phase error 0.009 to 0.227 deg, the image rejection 52.95 to 74.77 dB and the Q IF common mode 0.810 to 0.991 V, all within their rows. The Q path's current with q_en low read 0.083 to 0.652 uA at five crossings but 14.0 uA at ff_hot_lv (ff, 1.62 V, 85 C), which misses the q_off_current row's limit of 10 uA. Its cause has not been analysed, and the case is listed in `signoff/pending`. The figures are in `doc/crossings.md`.

### Drawn cells

| Cell | Area | DRC | LVS | Wiring capacitance | Own row |
| --- | --- | --- | --- | --- | --- |
| lna_core | 1092.4 um2 | no error (KLayout and Magic) | match | 255.9 fF | worst S11 of the core alone, at most -10 dB: -14.66 dB extracted (ff_cold) |
| tune_array | 2653.9 um2 | no error (KLayout and Magic) | match | 194.7 fF | worst array Q over the codes, at least 20: 28.2 extracted (ff_cold) |

These come from `signoff run signoff/lna_core.toml` and `signoff run signoff/tune_array.toml` in the CI run at commit 2edd30f, both SIGNOFF PASS. The pictures are made by `make plots` (`doc/plots/layout_png.tcl`, under a virtual display). Both cells are mirrored about the vertical differential axis, with dummy fingers at every row end of the core and each array unit's switch on the axis.

![lna_core layout](doc/plots/lna_core.png)

![tune_array layout](doc/plots/tune_array.png)

The datasheet, `doc/datasheet.md`, gives the ports, the register, the test procedure and the electrical characteristics with their plots.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| rf_p, rf_n | input | RF from a 100 ohm differential source, DC-blocked on chip |
| lo_p, lo_n | input | 2350 MHz square-wave LO, 1.2 V peak-to-peak a side from 50 ohm, AC-coupled on chip |
| lo_q_p, lo_q_n | input | the Q LO, as lo_p and lo_n but lagging them by 90 degrees, held still while q_en is 0 |
| if_p, if_n | output | differential I IF at vdd/2, for 1 pF a side |
| if_q_p, if_q_n | output | differential Q IF at vdd/2 with q_en at 1, for 1 pF a side, at vss with q_en at 0 |
| test_out | output | buffered detector voltage for a 10 pF tester load, held at vss while test_en is low |
| ibias | input | 20 uA fed into the pin |
| sck, sdi, csb, rst_n | input | serial test port, 1.8 V CMOS |
| fuse2, fuse1, fuse0 | input | fused tank code (fuse2 is the MSB), applied from reset until the first frame with test_en at 1 |
| sdo | output | serial read-back |
| vdd, vss | supply | 1.62 to 1.98 V |

## Test register

A frame is seven bits, {test_en, q_en, gain[1:0], code[2:0]}, sent MSB first. Bits are shifted on the rising edge of sck while csb is low, and the frame is applied on the rising edge of csb. A frame with test_en at 1 also loads its code into the tank, and a frame with test_en at 0 sets only test_en, q_en and the gain, so that a mode change or the Q path's switching leaves the fused code in place. rst_n is asynchronous and active low. It clears test_en and q_en, sets high gain and returns the tank to the fused code on fuse2 to fuse0 until the next frame with test_en at 1. An unfused part must tie the fuse pins to code 4 (fuse2 high), the nominal code. sdo reads back the MSB of the shift register. The datasheet has the timing, and a frame can be loaded every 80 ns. A tester program written for the earlier six-bit frame must be rewritten, because its bits land one place lower.

## Q channel

The Q path is a second `mixer` and `pma`, the same cells as the I path's, on the same tank through their own input couplings, driven by lo_q_p and lo_q_n. q_en at 1 turns it on. Both paths' folding, tail and PMA gates hang on the same diode node of each bias line, and the `q_bias` cell connects the Q path to RC taps of those lines through lvt transmission gates, which carry no DC, so that the two paths match as closely as their own devices do. When q_en rises, replicas of the bias diodes charge the taps for about 60 ns and boost the Q PMA's common-mode loop, and the Q path settles within about 450 ns. With q_en at 0 the taps sit at their off levels, the Q LO gate dividers are cut off, the Q PMA's cmfb line is held at vdd, the Q Gm gate bias is cleared, and the Q path draws under 1 uA at the CI corners and more than 10 uA at fast process and 85 C (14.0 uA at the ff_hot_lv crossing, listed as pending), with its IF pins at vss. For a tone above the LO, the Q IF leads the I IF by 90 degrees.

## Gain modes

| gain[1:0] | Mode | LNA | Mixer output |
| --- | --- | --- | --- |
| 00 | high, after reset | M2a and M2b carry the whole current into the tank | open |
| 01 | mid | as in high mode | shunt closed, load resistance cut to a quarter |
| 10 | low | M2a carries a quarter of the current into the tank, M2c steers the rest to vdd | shunt closed |
| 11 | low | as 10 | shunt closed |

Each step is about 12 dB. The LNA's input stage, and so its input match, is the same in every mode. The steering transistors' gate lines are switched outside the core by a PMOS from vcas and an NMOS to vss, each line decoupled by a MIM capacitor. The mixer's shunt is an NMOS switch across four copies of the load resistor a side. The figures of each mode are in the results above.

## Tuning procedure

The tester holds both LOs off and drives a -30 dBm tone at 2350 MHz, with q_en at 1 as the radio runs. It loads one dummy frame {1, 1, 00, 000}, then {1, 1, 00, code} for each of the eight codes, one frame every 190 ns, and averages test_out from 171 to 181 ns after each rising csb, before the next frame is applied. The code with the highest reading is fused, the lowest code among readings within 0.5 mV of the highest, and a frame with test_en at 0 returns the part to normal mode. The `detector` bench runs this through the register in one transient, with the codes ascending. The datasheet gives the steps and their times.

## Building and testing

You need the SKY130 PDK under `$PDK_ROOT`, xschem, Magic, ngspice 45 with its Icarus co-simulation bridge, Icarus Verilog, OpenVAF, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys and KLayout, Tcl, GNU make and `signoff`, the sign-off command of this project. `make datasheet-plots` also needs gnuplot (Debian's gnuplot-nox). Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`, which `make test` prints.

The main job builds the netlists, the layouts of the drawn cells, the core's extraction, the register and the chain model from source, and runs the whole channel at tt:

    make main

The tests run the measurement tests and then `signoff run` on every configuration in `signoff/`:

    make test

`.ci/run` installs what is missing and runs `make test` from a clean build. It runs `signoff/bentune.toml`, `signoff/lna_core.toml` and `signoff/tune_array.toml`, each with `-j` at three and a half times the core count (`SIGNOFF_JOBS`). Each planted fault reruns its rows on an even share of `-j`, which gives each of the seven faults four runs at once, so that the `model` bench's four corners under its fault run together. The long benches get 60 minutes a run (`minutes` in `signoff/bentune.toml`), because each runs on a share of a core, and `patience = 2` in the same file doubles every time-out, so that they get 120 minutes and the others 60. The clean-clone run at commit 9c3e206, on a host where the same runs took about twice as long as before, stopped the `detector` and `model` runs at ss_cold at the 60-minute limit and ended SIGNOFF FAIL after 102 minutes, with no figure of the circuit in question. With the doubled time-outs, the clean-clone run at commit 39f805a, on the same host, ended SIGNOFF PASS on all three configurations after 113 minutes, 96 of them for the specification's runs and 17 for the planted faults. CI is given 120 minutes, and a later clean-clone run of the same circuits and benches did not finish its planted faults within them. Every deck now factors its matrix with KLU (`options` in `[spice]` of `signoff/bentune.toml`), except `chain_nf` and `lna_nf`, whose noise analysis needs ngspice's Sparse solver. On the same host the clean-clone run at commit eddd826 then ended SIGNOFF PASS on all three configurations after 84 minutes, 70 of them for the specification's runs and 13 for the planted faults, and reproduced to the printed digit the worst figures of the 20 rows compared in the tables above. That is still over the 30 minutes that CI aims at, as `signoff/pending` says. Every ngspice run is single-threaded.

Longer runs are make targets outside CI, and their results are recorded above and in `doc/crossings.md`:

| Target | What it runs |
| --- | --- |
| `make twotone` | the transistor chain's two-tone in high and low mode at the four sign-off corners (`sweeps/twotone.toml`), 53 CPU minutes before the Q path |
| `make crossings` | every bench at six crossings (`sweeps/crossings.toml`), 220 CPU minutes before the Q path |
| `make mismatch` | 30 mismatch samples of `startup` at each end of the supply (`sweeps/mismatch.toml`), 44 CPU minutes before the Q path |
| `make plots` | the layout pictures in `doc/plots/`, which need `xvfb-run` |
| `make datasheet-plots` | the datasheet's plots in `doc/plots/`, from the last `signoff run signoff/bentune.toml` in `build/signoff/bentune` |
| `make pex` | the LNA core's flat extraction with its fingers merged, which the sign-off simulates |
| `make model` | the chain model, compiled by OpenVAF into `build/model/bentune_chain.osdi` |
| `make flow` | the register through the stock OpenROAD flow, as the `logic_flow` bench runs it, in `build/flow` |

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `xschem/` | leaf cells: lna_core, lna_steer, tune_array, mixer, pma, bias, q_bias, detector |
| `layout/` | Magic scripts of the drawn cells, the core's flat extraction and its finger merge |
| `spice/` | ind_q8, lna and the whole channel bentune_rx |
| `rtl/` | the serial test register and its co-simulation wrapper |
| `tb/` | the register's self-checking Icarus testbench, its reset test and the scripts that run them |
| `flow/` | the register's OpenROAD flow configuration, constraints and script |
| `model/` | the Verilog-A chain model |
| `benches/` | one ngspice deck per bench, the command benches `detector`, `chain`, `iq`, `model`, `model_modes` and `twotone` with their Tcl helpers, and the shared measurement code in `benches/measure/` |
| `signoff/` | the configurations of the channel and of the drawn cells, the copied limits and the pending list |
| `sweeps/` | the two-tone, crossing and mismatch configurations, outside CI |
| `tests/` | measurement, model-fit, finger-merge, plot-reading and flow-report tests with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, crossings and the plots |
