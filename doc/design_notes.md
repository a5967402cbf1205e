# Design notes

Each entry is a failure met while building the channel, with its cause and its fix. The figures that describe a failure come from development runs before its fix, made outside CI with `signoff sim signoff/bentune.toml BENCH --corner CORNER` or with a scratch deck of the block. The figures of the fixed design come from the CI run that the README's results name, unless a note says otherwise.

## LNA

**Noise figure near 4 dB with the planned input network.** The plan put about 0.9 pF of MIM (Cex) from gate to source so that Lg could stay near 2.8 nH. With Ct near 1 pF the input quality factor is only about 0.7, so the gate inductor and the source resistance see little voltage gain ahead of M1, and M1's channel noise dominated (about 39 % of the output noise). A first `.noise` run of the LNA gave 3.9 to 4.2 dB at tt. Cex was cut to about 0.34 pF (Ct near 0.45 pF, input Q near 1.5), with Ls at 0.8 nH and Lg at 9 nH to keep the real part at 50 ohm a side. The `lna_nf` bench now gives 2.61 dB at tt and 3.44 dB at ss_hot on the extracted core, inside the stretch goal. This departs from the plan's sizes: the larger Lg costs area outside the core but its loss at a Q of 8 is smaller than the noise it removes.

**LNA current 26 % low from a plain replica.** The first vb_lna replica was a single M1 slice at 80 uA with its drain on its gate, so it ran at about 0.5 V of Vds while M1 sits near 0.8 V under its cascode. Channel-length modulation at L = 0.15 um left M1 at 1.8 mA a side instead of 2.5 mA. The replica now has its own cascode (MRL2) biased from vcas, so both see the same Vds, and M1 runs at about 2.3 mA a side.

**S11 bench drove one side only.** The first match bench put the AC source on rf_p with rf_n grounded through 50 ohm, which measures a mix of differential and common-mode input impedance. The bench now drives the two sides in antiphase and computes S11 against 100 ohm differential.

**Tank peak at code 3 on the schematic.** With the fixed tank capacitor at 12.7 um square the gain peak at 2350 MHz fell on code 3 at tt, leaving the ss corners near code 1 before any extraction load. The fixed capacitor was cut to 11.6 um square (about 50 fF less across the tank). The `s11` bench now finds code 5 at tt, 3 at ss_cold and ss_hot, and 7 at ff_cold on the schematic. Extraction adds capacitance and moves every corner down, which is what this leaves room for.

**Input match off centre on the extracted core.** The drawn core adds about 21 fF from gate to source on each side, 15 fF of it between the plates of Cex outside the MIM area, as Magic extracts it. With Cex at 12.6 um the core's own bench (`signoff sim signoff/lna_core.toml lna_core`) gave a worst S11 of -16.9 dB at ss_hot on the schematic and -13.4 dB extracted, and in the first whole run on the extracted core (`signoff run signoff/bentune.toml`, made outside CI) S11 reached -12.0 dB and the LNA noise figure 3.59 dB at ss_hot, above the stretch goal. Cex is now 12.2 um, which recentres the input resonance with the extracted capacitance. `signoff sim signoff/bentune.toml s11 lna_nf` at the four corners then gave -13.7 dB and 3.44 dB at ss_hot.

**Cascode drains coupled to xp by the generator's metal.** The kit's transistor procedure draws full-height metal1 strips over every diffusion, so the M2 drains (dp, dn) ran beside the xp strips and extracted 18.7 fF to xp a side. M2 is drawn without those strips and strapped in metal2, which cuts dp to xp to 8.2 fF (`signoff extract signoff/lna_core.toml lna_core`).

**Extracted core simulated twice as slowly.** Magic extracts every finger of the core as a device, 116 in all with the dummies, against four in the schematic. The `chain` bench at tt took 8.5 minutes on that netlist against 4 minutes on the schematic, which would have put the whole sign-off run over 30 minutes. `make pex` extracts the core flat with Magic and merges the fingers that share gate, bulk, length, width and diffusion nets into one device with nf fingers and the junction area and perimeter of each net summed, and drops the dummies. In `signoff sim signoff/bentune.toml chain --corner tt`, run on both netlists with Cex at 12.6 um, the merged one gave 35.59 dB of conversion gain against 35.63 dB, detector readings within 0.4 mV, and took 4.4 minutes. Every coupling capacitance is kept (197.8 fF in both). The merged netlist also draws one mismatch sample for each device over its whole area, as the schematic does.

**Tank and vdd straps left open in the first split layout.** The split cascode's tank and vdd straps reach their metal4 stubs through stacked via2 and via3. With the via3 areas drawn 0.28 um wide, as the via2 areas are, Magic wrote no via3 cut, and `signoff extract signoff/lna_core.toml lna_core` reported dp, dn and vdd each lacking the drains of two devices. Magic needs 0.32 um for a via3 area (0.2 um cut and its enclosures), which the risers now have.

**Via2 enclosure at the M2a gate pads.** The vcas line runs in metal3 over the row's upper gate pads and drops to each M2a pad through stacked via1 and via2. Drawn exactly over the 0.33 um pads with 0.32 um metal2 landings, it failed KLayout's via2.5 and m3.4 and Magic's via2.4a at all ten M2a pads (`signoff run signoff/lna_core.toml --only drc`). The landings are now 0.4 um wide, and the line is 25 nm taller on each side and runs 0.3 um past the last pad.

**Mode change dipped vcas by up to 94 mV.** A gate line that turns on takes about 0.2 pF of charge from vcas, which the bias cell feeds from a 20 uA branch. Without decoupling in the steering cell, vcas dipped 77 mV at ss_hot and 94 mV at ff_cold, and at ff_cold the tank gain took 210 to 240 ns to settle within 0.02 dB. This came from a scratch copy of the `s11` deck on the extracted core, with low stepped up at 100 ns and down at 400 ns under a -40 dBm tone at 2350 MHz. Each line PMOS now has 0.8 pF of MIM on vcas, which holds the dip to 48 to 59 mV and settles the tank gain within 0.1 dB in 24 to 59 ns and within 0.02 dB in 105 to 140 ns at the four corners. The switched line itself follows vcas within 1 mV after 7 ns at most. Note that more decoupling is not better: 1.8 pF a line cut the dip to 33 to 41 mV but settled the gain to 0.02 dB no faster, because vcas still recovers through the same 20 uA branch.

**Low-mode tank peak a sixth of a code higher.** With M2b off, each tank node loses about 7.5 fF of M2b's drain capacitance and sees M2a's cascode output conductance alone, 536 uS against 126 uS in high mode at tt (an AC drive of dp in a scratch copy of the core's bench). The tank therefore peaks 2.5 to 10 MHz higher in low mode, and the gain step reads -12.2 to -12.5 dB rather than the width ratio's -12.04 dB. At tt, where codes 4 and 5 lie 0.05 dB apart in high mode, the AC search in low mode picks 5. The part keeps the code found in high mode and loses 0.05 dB of low-mode gain. Nothing was changed, because the shift comes with the steering itself.

## Tank array

**Unequal loads on dp and dn.** As first drawn in the schematic, the fixed capacitor had its bottom plate on dn, and each unit had its dp capacitor's top plate on dp but its dn capacitor's bottom plate on dn. The bottom plate carries the larger parasitic to the substrate, so dn saw more capacitance than dp. Both unit capacitors now have their bottom plates on the switch nodes, and the fixed capacitor is two antiparallel halves of 8.15 um square (the same total of about 278 fF with the perimeter term). The extracted rails carry 9.46 and 9.38 fF to vss. The halves are 7.3 um square since the Q mixer came onto the tank (below).

**Unequal switch junctions.** With nf 2 the switch's a node had one diffusion strip and its c node two, so the two sides of a unit had unequal junction capacitance. The switch is one finger of W 10 on the axis, which mirrors a and c exactly.

**Array Q lowest at code 0.** At tt and ff_cold the off units lose most through their 19 kohm bias resistors, so the array's Q is lowest at code 0 (23.9 at ff_cold on the schematic, 33.9 extracted, from `signoff sim signoff/tune_array.toml tune_array`). That is still three times the Q of the tank inductors, so the resistors were kept. The extracted Q is higher than the schematic's because extraction gives capacitance only and the wiring adds loss-free capacitance.

**Tank two codes low with the Q mixer on it.** The Q mixer's input, the same 1.6 pF couplings into a W 100 L 0.15 Gm pair as the I mixer's, moved the tank's AC peak down by 2.5 codes at tt, 2.1 at ss_cold, 2.0 at ss_hot and 2.8 at ff_cold, with both mixers on and the 8.15 um fixed pair. The fixed pair is now 7.3 um square, 0.224 pF across the tank (54 fF less), so that code 4 peaks at 2348 MHz at tt. The extracted array gives 279.4 fF at code 0 at tt, against 335.6 fF before. A size of 7.25 um was tried first. It put codes 2 and 3 within 0.06 % of each other at ss_cold, with the AC peak on 3, while 7.3 um keeps 2 ahead by 0.9 %.

These figures come from a scratch command bench run with `signoff sim --samples 0` through a scratch copy of `signoff/bentune.toml`. The bench is the front end of the `detector` bench's tank-gain deck with a second `mixer` and `pma` on dp and dn. The second mixer's quad is held from vb_lo_p and vb_lo_n, and its Gm and folding gates hang on vb_gm and vbp_mix (on) or on vss and vdd (off). The LNA core and the array are simulated from their extractions. The centre is the code at which the peak of the tank's differential gain over frequency crosses 2350 MHz, interpolated between codes. A near tie is one that the search settled with its tone readings.

| Corner | One mixer, 8.15 um: AC peak (centre) | Both on, 7.3 um: AC peak (centre) | Both on: test-mode search | Q off, 7.3 um: AC peak (centre) |
| --- | --- | --- | --- | --- |
| tt | 4 (4.42) | 4 (3.97) | 4 | 5 (4.87) |
| ss_cold | 2 (2.50) | 2 (2.35) | 2, near tie | 3 (3.10) |
| ss_hot | 3 (2.60) | 3 (2.54) | 2, near tie | 3 (3.19) |
| ff_cold | 7 (6.91) | 6 (6.03) | 6, near tie | 7 (7.16) |

The pick at ff_cold moves from 7 to 6. The Q mixer's load is mostly gate capacitance, which does not follow the MIM `cap` corners as the units and the fixed pair do, so it counts for more codes where the MIM capacitance is low (ff_cold) than where it is high (ss). The corners therefore lie 3.7 codes apart instead of 4.4, and a pair that kept 7 at ff_cold would put tt on 5. The array can now follow an upward shift at ff_cold, where code 7 peaks at 2306 MHz. Its downward reach, from 2350 MHz to the peak of code 0, falls at ss_cold from 186 to 173 MHz (263, 189 and 351 MHz at tt, ss_hot and ff_cold). With both mixers on, the tank's gain at its best code is 9.85 at tt, against 11.06 with the I mixer alone and 10.90 with the Q mixer off, so the chain loses about 1 dB ahead of the mixers.

**Tank shift between the q_en states near a code.** The plan expected the tank to move by under half a code when the Q path turns off. The same bench gives 0.90, 0.75, 0.65 and 1.14 codes at tt, ss_cold, ss_hot and ff_cold, upwards when the Q path is off (table above). Most of the shift is the Q Gm transistor's gate capacitance, which an operating point shows falling from 72 fF to 34 fF at tt when its gates drop to 0 V. The array is sized for q_en high, because the tester procedure runs that way. A part tuned with q_en high and then run with q_en low is one code from its peak at every corner. The array cannot remove the shift, which stays open for the Q path's off state.

**Array Q below 20 on the schematic at ff_cold.** The fixed pair is loss-free, and the off units' bias resistors lose as much as before, so the array's Q falls with the pair's capacitance. `signoff sim signoff/tune_array.toml tune_array` gives a worst Q of 35.9, 33.5 and 28.2 extracted at tt, ss_hot and ff_cold (43.1, 37.4 and 33.9 with the 8.15 um pair), and the same bench with `--schematic` gives 19.6 at ff_cold. The row is judged on the extracted array and holds. Longer bias resistors would restore the schematic's margin, and were left out of this change because they redraw every unit.

## Mixer

**Quad failed to netlist at L 0.15 um.** The kit's pfet_01v8_lvt has no model below L 0.35 um, so ngspice found no model for the planned quad. The quad is L 0.35 um, W 40 um.

**LO gate bias near X starved the quad.** With its body at vdd the lvt quad needs about 1.0 V of Vsg at 1 mA, so a gate bias near the quad source level X left the switched device nearly off. A sweep of the common gate bias in transients with the LO running, made outside CI at all four corners, put the best level at vdd/3 (0.54 V at 1.62 V, 0.66 V at 1.98 V), with about 0.8 dB of gain and 0.5 dB of noise figure lost over ±0.15 V. The bias block now makes vdd/3 from three matched 40 kohm units a side.

**Mixer and PMA below their share of the gain budget.** In a scratch operating point at tt the quad's gm was only 4.1 mS at 1 mA against about 0.44 pF on X, most of it the 490 um folding device, so about 53 % of the transconductor's RF current reaches the quad. A wider quad or a standard-Vt quad at L 0.15 um would raise that to about 60 %. The W 40 um lvt quad was kept because the LNA gives about 26.6 dB from the pins to the tank in the same scratch run, and the whole chain meets its gain row at every corner with at least 5.9 dB to spare (33.93 dB at ss_hot in the CI run, after the transconductor's degeneration below).

**Frozen-phase flicker weighting.** Averaging the noise power over the frozen LO phases counts the quad's slow noise in full, although it reaches the IF with opposite signs on the two LO half-periods. The `chain_nf` bench weights each mixer device's flicker by its phase-averaged transfer from an AC injection across that device. The quad's flicker is then 3.7 nV/rtHz at the IF at tt, against 107 nV/rtHz from a power average. The PMA's flicker (14 nV/rtHz at tt) is summed in amplitude over the phases without injections, which bounds it from above.

**Transconductor set the chain's IIP3.** The `twotone` bench on the whole transistor chain gave an IIP3 of -29.0 dBm at ff_cold and -26.0 dBm at tt, with the LNA alone near -21 dBm at ff_cold (development runs with `signoff sim` on a scratch configuration, before the change below). The IIP3 at the mixer output equalled the one at the IF pins, so the PMA does not limit. An operating point showed the Gm pair biased near threshold (Vgs - Vt of 0.07 V at tt and 0.00 V at ff_cold), so its transconductance is nearly exponential. The tail is now split into one 1.5 mA source a side with a 50 ohm res_generic_po across the two sources, which carries no DC. R2 in the PMA is 20 % longer to take back part of the gain. With 50, 80 and 120 ohm across the sources the ff_cold IIP3 was -25.0, -23.1 and -20.9 dBm for a conversion gain of 35.9, 34.5 and 32.9 dB, before R2 changed. 50 ohm keeps the gain above 31 dB at ss_hot with margin for the crossings. The chain_nf estimate rises by about 1 dB, mostly from the resistor's noise (5.44 dB at ss_hot in the CI run that the README names).

**Two-tone figures at the simulator's tolerances.** A cubic with a known IP3 read 0.35 dB high from tones at 2360 and 2361 MHz on 20 ps steps, because at ngspice's default reltol of 1e-3 each node carries about a microvolt of error, as large as an IM3 product 64 dB down. The LNA alone is therefore read at -40 and -35 dBm with reltol 1e-5, where its products are larger. The whole channel is read at IF with the default tolerances, because tighter ones tripled its run time. A run with reltol 1e-4 moved the chain's IIP3 by 0.16 to 0.34 dB at tt, ss_hot and ff_cold, and the IM3 slope from 2.7 to 2.9 (development runs of a copy of the bench). The chain figure carries that uncertainty.

**Output shunt step short with a 40 um switch.** The first shunt had four res_high_po units of W 5.73 L 4.5 a side and an nfet_01v8 switch of W 40 um. An operating point at tt showed the switch at 21 ohm on, because its source sits at the output common mode near 0.32 V and its threshold rises to about 0.77 V. A scratch bench of the mixer and PMA with the LO running, driven as the mixer sweep of the `model` bench drives them, gave a step of 10.96 dB at tt. Read back from that step, the mixer's output resistance at the IF is about 235 to 240 ohm, under the 256 ohm of R_L in parallel with R1. The switch is now W 160 um, 2.2 to 9.4 ohm on over the corners (under 6 % of the shunt), and each unit has the load resistor's own size (W 5.73 L 3.9), so the shunt tracks R_L over the res corners. The same bench then gave a step of 12.37, 12.41, 12.11 and 12.55 dB at tt, ss_cold, ss_hot and ff_cold. With the switch off, the shunt adds about 0.1 pF to each output, mostly the switch's junctions. In a scratch AC run with the quad held, the mixer's output pole moved from 406 to 386 MHz at tt (314 to 299 MHz at ss_hot), and the gain at 10 MHz did not move (1.8300 against 1.8299). With the shunt closed the pole is at 1.0 to 1.8 GHz. The `model` bench at tt gave the same IIP3 (-22.47 dBm), model gain error (0.28 dB) and chain gain (35.88 dB) as the CI run that the README names.

## PMA

**CMFB error amplifier at ss_cold.** A second reading of the plan expected an NMOS error-amplifier pair on a 0.81 V vcm to starve its tail at ss_cold. One operating point at ss_cold showed the lvt pair at L 1 um in weak inversion with its tail at 0.244 V and a common-mode error of -2.0 mV, so no level shift or PMOS pair is needed. The pair was widened from W 20 to W 40 um, which lifts the tail to 0.267 V.

**CM phase margin 46.7 deg at ff_cold.** The 0.2 pF CM Miller capacitors were small against the output pole and the 1 pF of M8 gate on the cmfb net. They went to 0.4 pF a side, which put the CM crossing at 10 to 19 MHz with 62.8 deg or more. They are now 0.8 pF (see the spread at the supply ends below).

**GBW 228 MHz at ss_hot.** The 0.8 pF Miller capacitors were too large. Cc is 0.4 pF, and the nulling resistor went from 300 to 620 ohm so that its left-half-plane zero restores the differential margin (62.3 deg or more, at ff_cold).

**Input pair in triode at ff, 85 C, 1.62 V.** Loop gain fell to 14.9 dB, because the lvt PMOS pair's Vsg dropped to 0.36 V while the NMOS loads held the first stage at 0.71 V. M3 and M6 are now nfet_01v8_lvt, which sets the first stage near 0.63 V, and the pair's body is on vdd. Loop gain is back to 29 dB, at the cost of the ss_cold tail margin (0.31 down to 0.25 V).

**Common-mode error near 2 mV.** The error amplifier's gain was only about 40 with its W 1 L 0.5 mirror load. A W 2 L 1 load cuts the error under 0.7 mV at every corner and raises the CM loop gain to about 57 dB. In a ten-sample mismatch run of the `stability` bench at tt, made outside CI, the error still spreads from -2.3 to +3.6 mV (sigma 2.0 mV), so the 4 mV target is not held with margin. A W 4 L 2 load cut sigma to 1.3 mV but lowered the CM margin at tt to 61 deg, and was taken back at the time. The load is now W 8 L 4, with larger CM Miller capacitors (see below).

**Stability bench coupled the two loops.** Injecting the differential and common-mode loops in the same sweeps coupled them under mismatch, and the differential DC loop gain read anywhere from 25 to 55 dB. Each loop now has its own pair of sweeps.

**Common-mode error spread at the supply ends.** Over 30 mismatch samples at ss_hot (`make mismatch` on the design with the mixer degeneration and the longer R2, before the change below) the IF common mode after start-up spread from 0.8032 to 0.8163 V, 3.2 mV inside the window. vcm spread by 2.0 mV and the CMFB's error from vcm by 3.4 mV (one sigma). In 30-sample runs of the `stability` bench's operating point the CM error had a sigma of 2.7 mV at ss_hot and 2.3 mV at ff_cold, most of it from the W 2 L 1 mirror load of the error amplifier. With the load at W 8 L 4 the sigma fell to 1.2 mV. A load at W 8 L 4 with the pair at W 80 L 2 gave 0.7 mV, but cut the CM phase margin to 30 deg at ff_cold. The load is W 8 L 4, and the CM Miller capacitors went from 0.4 to 0.8 pF, which puts the CM crossing near 7 MHz, below the pole of the larger load gates, with 61 deg or more. The vcm divider is W 1.41 L 260, 16 times the area of the first W 0.35 L 65 units.

**Stability bench measured copies of R2 and RS4.** The bench opened R2 and RS4 inside the PMA and closed each loop through copies written in the deck, so a change to R2 in the schematic left the bench reading the old loop. With R2 drawn 2.46 um long, that bench still read 65.1 deg at tt and 62.4 deg at ff_cold with an IF transimpedance of 719 ohm at tt, the figures of the correct design (`signoff sim signoff/bentune.toml stability` at the four corners on a patched copy). Each loop is now broken inside the cell by a zero-volt source, in series with R2 on each side and with RS4 at the error amplifier's gate, and the bench injects voltage through `alter` on those sources and current beside them. On the same slip it reads 49.3, 51.5, 51.7 and 46.2 deg at tt, ss_cold, ss_hot and ff_cold, and 102 ohm at tt. The copies also doubled the resistors' capacitance to the substrate, so the correct design now reads about 0.15 deg higher than before (65.16 against 64.99 deg at tt).

**No slip of R2 fails the margin row.** The PMA is nearly stable at unity feedback, so a short R2 cannot push the differential margin under the specification's 45 deg. With R2's W and L swapped (about 35 ohm) the margin was 49.5 deg at tt and 46.4 deg at ff_cold, and with R2 drawn 2.46 um long it was 46.2 deg at ff_cold. The planted short R2 is therefore caught by `tests/faults/pma_margin_target.tcl`, which holds the differential margin at ff_cold to the 60 deg that the nulling resistor was sized for.

**Stale margin after a loop with no crossing.** A failed `meas` keeps the value of an earlier call in the same plot. The bench finds three crossings in one plot, so a loop that never crosses 0 dB would have printed the previous loop's crossing and margin beside the error. `benches/measure/phase_margin.inc` now clears its outputs first, and the case `pm_second_loop_no_crossing` holds it.

## Bias

**All bias off in the first operating point.** The bench's 20 uA source was written to pull current out of ibias, while the reference diode must be fed into it. Every bias line sat near its rail and the channel drew 41 uA. The benches now push ibias into the pin, with 1 Mohm in parallel.

**LO gate bias and test-mode hold.** A transmission gate that passes vb_lo near vdd/2 would need lvt devices at ss_cold. Each side has its own vdd/3 divider (three 40 kohm units, 15 uA) instead, and test_en shorts the vb_lo_p divider to vss and the vb_lo_n divider to vdd through single switches. Separate dividers also keep LO kick-back off vcm.

## Q path bias

`q_bias` gives the Q mixer and the Q PMA the shared lines of `bias` (vb_gm, vbp_mix, vbn_pma, vbp_pma) through taps that carry no DC. Each tap is a res_high_po, an lvt transmission gate and a rail switch that holds the tap at its off level while q_en is low. The figures below come from scratch decks outside CI: a block deck of the LNA at a fixed code, both mixers, both PMAs, bias, q_bias and the detector, with q_en stepped at 300 ns under a quadrature LO and a -50 dBm tone at 2360 MHz, and a whole-channel deck that sets q_en with a frame. With q_en high every tap sits within 0.06 mV of its line and the Q folding, tail and PMA currents are within 0.08 % of the I path's at the four corners, averaged over 100 ns with the LO running. The I and Q conversion gains at 10 MHz differ by 0.04 dB at most (ff_cold). With q_en low the Q path draws at most 0.19 uA in an operating point and 0.29 uA back into vdd averaged with the LO running (both at ss_hot), and the Q IF pins sit at vss through the PMA's feedback resistors and the mixer's load, within 0.4 mV.

With q_en high the channel draws 33.8 mW at tt, 6.9 mA of it through `vsense_q` (the whole-channel deck, code 4). With q_en low its power does not move (21.44 mW at tt, against 21.43 mW before the Q path), but the Q mixer's input still loads the tank. At code 4 the I gain falls from 35.76 to 34.69 dB, and the tester procedure, which runs with q_en high, picks code 2, where `signoff sim signoff/bentune.toml chain --corner tt` gives 35.64 dB in normal mode with q_en low. The tank's fixed capacitance has to shrink by that load. The Q path also makes the `chain` bench at tt take 6.1 CPU-minutes instead of 3.9.

**Q gates charged from the shared lines.** In the first cut the taps alone charged the Q gates from their off levels when q_en rose. The 4.2 pF of Q folding gates took their charge from the 40 uA vbp_mix diode, which rose by 93 mV at tt and 107 mV at ss_cold, and vb_gm fell by 55 mV. The I folding sources were starved for about 100 ns. A timer (RKICK, CKICK) now holds kick high for 43 to 87 ns after q_en rises. During kick the taps are cut from their lines and charged from replicas of the bias diodes at four times their current, and the transmission gates close onto the lines when kick falls. The lines now move by 4 mV at most.

**Q IF common mode at 0.2 V after 250 ns.** Released from vdd, cmfb_q is slewed by the Q PMA's CMFB amplifier with its 7.4 uA tail through the 0.8 pF CM Miller capacitors, and 250 ns after q_en rose the Q IF common mode was still 0.21 to 0.27 V at tt. Holding cmfb_q at a replica of vbp_pma during the kick, the level at which M8 carries its operating current, did not help. With M8 at that current the outputs stay near vss, where M6 is in triode and carries the same current. During kick the CMFB tail is now fed from a copy of it at 80 uA (MBD), and the Q IF common mode enters 0.8 to 1.0 V 68 to 142 ns after q_en rises.

**Common-mode dip at the end of the boost.** When the boost stopped at once, the CMFB mirror load still carried the boosted current, cmfb_q rose and the Q IF common mode fell from 0.89 to 0.75 V at ss_hot before it recovered. vbn_pma_q now has 0.36 pF and a 100 kohm tap resistor, so the tail tapers back with a time constant of about 50 ns at tt (the I path's vbn_pma line rises by 6 mV meanwhile), and the kick was shortened from about 115 to 62 ns at tt (RKICK from 146 to 78 kohm).

**Narrow transmission gates at ss_cold.** The lines sit at 0.75 to 0.85 V on 1.62 V at ss_cold, where even lvt devices are weak. With W 2 gates the I gain was still 0.08 dB from its final value 250 ns after q_en rose at ss_cold, and with W 10 gates 0.03 dB (both before the precharge above was added). They are W 10.

**Replica levels off by 44 mV.** Each replica's enable switch sat in the source of its mirror and degenerated it, so the vbp_mix replica sat 44 mV above its line at ss_cold. The switches are now in the drains, lvt and W 8, and the replicas sit within 8 mV of their lines.

**Footswitch in the Q LO divider.** At W 4 the footswitch put vb_lo_q 2.1 mV above vb_lo, and the Q folding current 0.06 % below the I path's at tt with the LO at rest. At W 8 the folding current is 0.03 % below.

**Settling that q_bias does not set.** The Q mixer's own Gm gate bias (MBR, MGR and RSH, then RB and CIN of each gate) starts from 0.28 V and settles with a time constant of about 60 to 75 ns. While the Q tails leave triode their drains pull vb_gm_q up to 13 mV above its line at ss_cold, and the Q Gm gates load the tank differently until they settle. 250 ns after q_en rises the Q conversion gain is 0.10 to 0.12 dB below its final value at ss_cold and ss_hot, 0.06 dB above it at ff_cold and 0.009 dB below it at tt, and within 0.05 dB of it 350 ns after. The I gain is within 0.05 dB of its final value 250 ns after q_en rises (0.042 dB at ff_cold, 0.017 dB at ss_cold).

**I gain drifting for microseconds after q_en falls.** With q_en low the Q mixer's folding tap sits at vdd, so MBR stops feeding the Q Gm gate reference vgm, which then sank through MGR alone, from 1.07 V to 0.51 V in 1.6 us. The Q Gm pair's gates follow vgm through RB, and their loading of the tank followed too. In a scratch block deck at code 4 and tt the I gain read 33.51 dB 250 to 350 ns after q_en fell, 33.81 dB after 1.5 us and 34.70 dB with q_en held low. The `chain` bench, which clears q_en with its mode frame 300 ns before its gain window, would have read its row in that drift. The mixer has a gm_clear input and a minimum NMOS (MCLR) that pulls vgm to vss, driven by the complement of q_en for the Q mixer and tied to vss for the I mixer. The gates now discharge with the RB and CIN time constant of about 100 ns, and in `signoff sim signoff/bentune.toml chain --corner tt` the gain read 200 to 300 ns after the mode frame was 0.013 dB below the gain read 100 ns later.

**The tank one code higher with q_en low.** The Q Gm pair's gates load the tank with about 72 fF a side when on and 34 fF when off (gates at 0 V), against the plan's estimate of under half a code between saturation and triode. The peak moves up by 0.90 codes at tt, 0.75 at ss_cold, 0.65 at ss_hot and 1.14 at ff_cold between the two states. A part is tuned with q_en high, so with q_en low its tank sits up to one code from its own peak. Holding the off gates near their on level would need the vgm reference's 40 uA, four times the off-state budget, so the shift is kept and held by the tuning_q_off row, which reads the distance between the procedure's pick and the q_en-low AC peak at each corner. The `detector` bench reads it from the same part in the same run as the tuning row, so the row costs no transient of its own.

## Detector

**lvt PMOS at L 0.15 um.** The inverter and the two headers first used pfet_01v8_lvt at L 0.15 um, for which the kit has no model. They are L 0.35 um.

**Buffer headroom at ss_cold.** The hold node sits only 0.79 V above vss at ss_cold, so an nfet_01v8 or nfet_01v8_lvt follower left test_out at 0.1 to 0.2 V with no room for its sink. The buffer is a native nfet_03v3_nvt (Vgs near zero at 40 uA), which keeps test_out about 0.05 V below the hold node.

## Serial test register in ngspice

**One analysis per run.** The Icarus library under d_cosim runs once per ngspice process. A first `detector` bench took its eight AC points after the tester transient, and the AC run stopped with "This VVP simulation has already run" and mismatched co-simulation input counts, which void the run. The bench now reads the small-signal tank gain of its second LNA copy from a -50 dBm tone in the same transient, with the copy's code stepped 0 to 7 beside the frames.


**Frames scrambled in the whole channel.** In the `chain` bench the register loaded code 7 for a frame that carried code 3, and dropped test_en for code 1. The adc bridges had in_low at 0.35·vdd and in_high at 0.65·vdd, and a sample that lands between them is passed to Icarus as x. Verilog counts both 0 to x and x to 1 as a rising edge, so one sck edge could shift twice. With the small circuit of the first register check no time point landed in that band, so the fault showed only in the whole channel. The bridges now switch at a single threshold of vdd/2, and the `chain` run at tt loads every frame as sent.

**Fused code lost after a reset.** In the plan rst_n set code 4 and nothing brought back the fused code, so a part fused at code 2 would run two codes low in the radio after every power-up. The register now has a fused-code input (fuse2 to fuse0 at the IP) that drives the array from reset until the first frame with test_en set. The `startup` bench puts code 6 on the fuse pins, sends no frame and reads back code 6 at every corner.

**Flow constrained at half the tester's rate.** The first constraints clocked sck at 50 MHz, while the tester procedure in the `chain` and `detector` benches shifts at 100 MHz. Slack at 50 MHz says nothing about the procedure. sck now has a 10 ns period and csb a 50 ns frame that rises 5 ns after the last rising sck, as the benches drive it. Setup slack fell from 3.67 to 1.77 ns and hold slack from 0.27 to 0.16 ns (development runs of `flow/logic_flow.tcl`).

**Fused code read the same reversed.** The `startup` bench fused code 2 (binary 010), which reads the same with fuse2 and fuse0 swapped, and no row held the code that it read back. A fuse bus wired in reverse would have passed. The bench now fuses code 6 (binary 110), which reads as 3 reversed, and the row startup_code holds the read-back at 6 at every corner.

**Mode frames replaced the fused code.** With the four-bit frame every frame loaded the code, so the first frame after reset took the array off the fuse pins. A radio that changes gain must send a frame but cannot know its part's fused code, and a part fused at 1 and written with code 4 runs about 230 MHz off tune. A frame now loads the code only when its test_en bit is 1, and a frame with test_en 0 sets only test_en and the gain. The testbench fuses code 2, resets, sends a mode frame carrying code 4 and finds the array still at 2, then checks that a later mode frame leaves a loaded code in place. On a register that loads every frame, as the four-bit one did, `tclsh tb/logic_bench.tcl` reports 5386 failures out of 56746 checks. The reset value of the shift register is now all zeros, so a frame sent with no bits right after reset is a mode frame in high gain and keeps the fused code.

**Register testbench blind to some faults.** The testbench never reset the register with sck running or with csb moving, so a reset that let a clock edge through would have passed. It also counted no checks, so a loop cut short would still have ended with no failures, and it printed picosecond times labelled as ns. It now holds rst_n low across three sck edges at every point of a frame and releases it with sck running, raises and drops csb during the reset, and fails any group that makes fewer checks than its sequence must (56746 checks in all). Times print in ns.

**Both flow corners timed on one extraction.** The stock flow extracts the routed register once with the platform's own RC rules, and the slow and fast corners were both timed on that extraction. Each corner is now extracted again with the kit's OpenRCX rules, the maximum set at the slow corner and the minimum set at the fast one. On the same routed six-bit register the slow setup slack moved from 1.645 to 1.635 ns and the fast hold slack from 0.117 to 0.115 ns (a development run of `make flow`, then the former timing script on its routed layout).

## Chain model

The model in `model/bentune_chain.va` has four stages, each fitted by the `model` bench at its corner. The input admittance at the tone is a parallel R with C or L. The LNA is a transconductance into a parallel RLC tank at the tuned frequency and Q of the AC sweep. The mixer multiplies the tank voltage by twice the LO's fundamental into a first-order output pole, and the PMA drives 1 pF a side through an output resistance that sets its closed-loop pole. The LNA and the mixer each carry an odd polynomial to the fifth order with in-phase and quadrature parts, the latter for AM-PM. The PMA's polynomial is real. Every polynomial holds its input at its first turning point, so that it compresses and never folds back.

**Model IIP3 above the transistors'.** In the CI run at commit ffb75e5 the model's IIP3 reads 0.45 to 0.80 dB above the figures of `make twotone` on the same commit at tt, ss_cold and ss_hot, and 0.26 dB below at ff_cold. That is inside the 1 dB that the two are allowed to differ, but mostly on the optimistic side. The LNA's two-tone IM3 at -40 dBm gives an LNA IIP3 of -12 to -17 dBm, and added coherently to the mixer's it accounts for about 0.5 dB of the chain's. In development runs of the LNA sweep the LNA's gain first rose by up to 0.7 dB and turned by up to 9 degrees before it fell, and the fifth-order term that fits that shape leaves a small third-order term, which puts the polynomial's own IIP3 near -7 dBm. A complex fit that carries the LNA's AM-PM moved the model's IIP3 by less than 0.1 dB (development runs at tt and ss_hot). The rest of the gap is the LNA's small-signal IM3, which a single-tone sweep into compression does not resolve. The model now takes the LNA's third order from its own two-tone on even 10 ps steps, and reads within 0.39 dB of `make twotone` in high mode and 0.42 dB in low mode (the CI run at commit 7cd0ed0 against `make twotone` at commit 02d1b54).

**LNA block read without the detector.** The first LNA block bench loaded the tank with the mixer alone, and its gain read 0.34 dB above the LNA's gain inside the chain at tt. The detector's follower gates hang on the tank too. The block bench now has the detector with its own test_en held low, as in normal mode, and the model's gain error at tt fell from 0.35 to 0.20 dB (development runs). The rest is the quad, which the block bench holds in one switching state and the chain switches.

**Timestep too small in the model.** At reltol 1e-6 the model's transient stopped at its tank node within 30 ns. The model decks run at reltol 1e-5 and 5 ps steps, where a known cubic reads its IIP3 within 0.02 dB. Taking ddt of the cube and fifth power cost 0.2 dB on the same case at 5 ps steps, so the quadrature terms are written as 3u^2 and 5u^4 times the input's own derivative.

**A series input reactance stopped the transient.** The first input network was a series R, L and C, with L of zero or C of 1 F where the reactance took the other sign. With the quadrature terms the run failed with a timestep too small at 0.23 us. The input is now the admittance, a parallel R with C or L, the inductor's current carried on a node of its own.

**Breakpoint at the end of a run.** The mixer sweep stopped with a timestep too small at exactly its last time point, where the PWL envelope's final corner met the end of the run and an LO edge. Every envelope now runs 10 ns past its last window.

**OpenVAF reserved word.** A local variable named `root` failed to compile, because `$root` is a system identifier in Verilog-AMS.

**CI over 30 minutes.** With the `twotone` bench in CI and the model bench settling 400 ns, `.ci/run` took 40 minutes at commit 6f008f2. The faults run with a share of the cores each (two of eight for three faults), so the model bench ran twice in turn under its planted fault. `twotone` moved to `make twotone`, and the model bench's settling was cut to 250 ns for the chain (where the IF gain is within 0.003 dB of its value at 400 ns) and 30 ns between sweep levels, with the sweeps at the default tolerances. The bench then took about 2 minutes a corner in CI, and `.ci/run` 16.1 minutes at commit ffb75e5.

**CI over 30 minutes with the gain modes.** With the mode benches and six planted faults, the clean-clone `.ci/run` on which the gain modes landed took 82 minutes. The tuning row's 14 runs of the procedure, each 2620 ns at 20 ps on the whole channel, made up 40 % of the specification's CPU time, and the faults ran on one core each, so the planted PMA fault ran the `model` bench's four corners in turn. Three causes were found in `signoff sim` runs at tt. The register's co-simulation made ngspice cut trtol from 7 to 1 for the whole circuit, a setting meant for analog code models. The pulse LO set four breakpoints a period, after each of which the step fell to a tenth of the edge. And 20 ps steps under trtol 7 were not enough for the LO's mixing products. On a 60 ns whole-channel run with the LO running, trtol 7 cut the time from 13.8 to 8.7 s and a tanh-edged LO to 4.8 s. Against 5 ps steps (35.81 dB at 10 MHz and 34.25 dB at 100 MHz), 20 ps steps read 35.74 and 34.02 dB at trtol 1 and 35.74 and 33.84 dB at trtol 7, and 10 ps steps at trtol 7 read 35.80 and 34.17 dB in 55 s against 89 s for the old deck. trtol stays at 7 (`set xtrtol=7` in `[spice] init`), every LO is tanh-edged with the same 49 ps edges and exact period (`chain_nf` uses the same waveform), and the model benches' mixer sweep and chain tones take 10 ps steps. The procedure's readings, with the LO off, moved by at most 0.2 mV with trtol 7, while 40 ps steps moved them by 8 to 11 mV, so the procedure keeps 20 ps. `chain` reads its gain over one IF period from 300 ns after the LO starts (0.003 dB from its settled value), `detector` ends its run with the last reading, and `make test` runs signoff with twice the core count, which gives each fault two cores. At tt `model` went from 216 to 198 s, `model_modes` from 362 to 330 s with its more accurate steps, `chain` from 377 to 275 s, `detector` from 247 to 200 s, `modes` from 184 to 80 s and `startup` from 126 to 51 s (`signoff sim` at tt, one core each, seven benches at once, on commits a655ebf and 4ef167a). The clean-clone `.ci/run` at commit 7cd0ed0 took 28.2 minutes, 20.8 of them for the specification's runs and 7.0 for the faults. The `model_modes` runs, which only the project's own rows ask for, are started last and set the tail of the specification's runs.

**Planted faults stale after the mixer's new pin.** The mixer's gm_clear pin changed the mixer lines of `spice/bentune_rx.spice`, and the patches of shunt_on_gain0 and q_lo_swapped, written against the old lines, no longer applied. The clean-clone run at commit f6f0387 ended SIGNOFF FAIL on them with every specification row met. Both patches were rebuilt from the new netlist, and the run at commit 2edd30f caught all seven faults.

**CI over 30 minutes with the Q path.** The Q path made every whole-channel transient about 1.5 times slower (the old `chain` bench at tt took 6.1 CPU-minutes against 3.9), because its mixer, PMA and q_bias are simulated in every state, and the Q channel added the `iq` bench at four corners and ten samples. The first clean-clone run with the Q path in every bench (commit 3c7e53c, with `-j` at four times the cores) took 38 minutes for the specification's runs alone, and under four runs a core the `model` and `chain_nf` runs hit signoff's 30-minute limit for one run. Four changes came out of it. The procedure sends a frame every 190 ns in place of 250 ns, with every code still read 171 to 181 ns after its rising csb, because the reading can overlap the next frame's shifting. That shortens `detector` by a fifth. A test with frames every 130 ns and readings 110 ns after csb moved the readings by up to 0.68 mV at ss_cold, more than the 0.5 mV within which two readings count as equal, so the settling was kept. The `chain` bench no longer runs the procedure, which `detector` already runs at every corner and sample, and takes its code from the test-mode search that the search rows hold to the procedure's pick. It now carries the mode windows of the former `modes` bench in the same short transient. `chain_nf` estimates high mode only, since mid and low were judged by no row. And the Q gain comparison moved from `model`, where it had made the bench 8.2 CPU-minutes at tt, to `model_modes`, whose fits already run with q_en high. With these, the clean-clone run at commit f6f0387 took 33.6 minutes for the specification's runs and 6.3 for the five faults that it could apply, 40.3 minutes in all, and the run at commit 2edd30f, with all seven faults, took 37.0 and 8.3 minutes, 45.9 in all. That is still over the 30 minutes that CI is meant to take. The 14 runs of the procedure make up about a third of the CPU time, and the ten mismatch samples of both the tuning row and the I/Q rows are required, so the remaining cost was not cut further.

**Runs timed out on a slower host.** The clean-clone `.ci/run` at commit 9c3e206, whose circuits and benches are those of the passing run at d90f9b3, took 86 minutes for the specification's runs, against 40 in the run at d90f9b3, and 102 minutes in all. Every `detector` procedure took 56 to 58 minutes, where signoff allows 60, and the `detector` and `model` runs at ss_cold were stopped at the limit, so six rows gave no value and the PMA fault, whose row `iip3` then failed without it too, could catch nothing. The same runs on the same eight cores and the same `-j` took about twice as long as before; the host's processors ran at 2.0 GHz, and the machine counted about 43,000 CPU-seconds of user time over the run. `patience = 2` in `signoff/bentune.toml` doubles every time-out, so that a run on such a host finishes and is judged; no limit of a row changed. With it, the clean-clone run at commit 39f805a on the same host ended SIGNOFF PASS on all three configurations, with all 41 rows and 7 faults, in 113 minutes (96 for the specification's runs, 17 for the faults). CI's time on such a host is far over the 30 minutes it aims at, for the reasons of the note above.

**CI past its two-hour limit.** A later clean-clone `.ci/run` of the circuits and benches of the passing run at 39f805a, on a host of the same speed, had not finished its planted faults after 120 minutes, the time that CI is given. Every transistor run spends most of its time loading devices and factoring the matrix at each Newton step, and the step counts are held by the accuracy notes above (20 ps for the procedure, 15 ps for `iq`, 10 ps for the model's fits), so the solver was changed, not the steps. `.option klu`, set for every deck through `options` in `[spice]`, factors with KLU in place of Sparse 1.3. On 150 ns of the whole channel at ss_cold, with four runs at once, it took the transient from 92 to 75 s on the same 8330 time points. `signoff sim` of `chain` and `iq` at ss_cold gave every figure of their rows unchanged to the printed digit (conversion gain 36.366 dB, I/Q phase error 0.09 deg, image rejection 59.61 dB), as did `stability` at tt. ngspice's noise analysis has no KLU, so `chain_nf` and `lna_nf` set `.options sparse` in their decks. `.option bypass=1`, which skips a device whose terminal voltages moved less than the tolerances, took another quarter off the same run but moved the figures: at ss_cold the mid-mode gain step fell by 0.62 dB, the I/Q phase error rose from 0.09 to 0.62 deg and the Q-off current from 0.085 to 1.38 uA, so it is not used. `sweeps/crossings.toml`, `sweeps/mismatch.toml` and `sweeps/twotone.toml` set KLU too, but none of those sweeps has been run with it. The clean-clone `.ci/run` at commit eddd826, on the host of the 113-minute run at 39f805a, ended SIGNOFF PASS on all three configurations in 84 minutes, 70 of them for the specification's runs (4212 s against 5740 s) and 13 for the planted faults (783 s against 1014 s). The next clean-clone run, at commit 195e6f3, which adds only documents and the pending row for CI's time, also ended SIGNOFF PASS on all three configurations, in 91 minutes (4494 s for the specification's runs, 892 s for the faults), so the time varies by several minutes from run to run on that host. That is still far over the 30 minutes that CI aims at, which `signoff/pending` lists.

**Fault slip too small to show.** A mixer degeneration resistor drawn a tenth of its length (5 ohm) was the first choice of planted model fault. At ff_cold it moved the model's IIP3 from -25.5 to -29.1 dBm (a development run), still inside the limit, because the split tails keep some degeneration. The planted fault is now the PMA feedback resistor drawn ten times long, which raises the PMA's gain about eightfold and puts the model at -37.4 dBm at ff_cold.

**LNA's IM3 read from the step control.** The LNA's two-tone had read an IIP3 of -12 to -17 dBm at -40 and -35 dBm a tone, with an IM3 slope near 2.6. At -50 and -45 dBm the same bench at reltol 1e-5 read -23.5 and -19.2 dBm, a slope of 1.3, and the bins 10 and 15 MHz from the tones held products a quarter and a ninth of the IM3's, the harmonics of a rectified beat. Reading the tones on a uniform grid (`linearize`) changed nothing, so the error was in the solution. Where the step control shortens the steps on the beat's crests, the trapezoidal rule's phase error follows the 5 MHz beat and puts sidebands about 53 dB down on every tone, whatever its level. With the steps held at 10 ps, below what reltol 1e-4 asks for, the LNA read -10.2 and -10.4 dBm with a slope of 3.08, and at 5 ps with the default reltol -10.2 and -10.4 dBm again (development runs of a scratch copy of the LNA's two-tone at tt). Every two-tone run on transistors now takes even 10 ps steps. The LNA alone is about 4 dB more linear than the earlier readings said.

**A joint fit lost the LNA's small-signal gain.** With the third order held at the two-tone's value, a least-squares fit of the first and fifth orders to the compression sweep gave a first order of 19.5 against a small-signal gain of 22.0 at tt, because the fifth order cannot follow the LNA's gain as it rises and turns before it compresses. The first order now comes from the sweep's lowest level, and the fifth from the other levels, so the model's small-signal gain is exact and its large-signal shape is approximate near the LNA's own 1 dB point, 22 dB above the chain's in high mode.

**Mixer pole read on the skirt of its high-pass.** The held-quad gain at 1 MHz lies on the mixer's input high-pass (1.6 pF into about 20 kohm, a pole near 4.6 MHz), so the pole found from it was 2087 MHz at tt. The bench now reads the held-quad response as a two-pole band-pass from its peak and both -3 dB points, which gives a passband gain of 2.04, a high-pass at 4.63 MHz and an output pole at 377 MHz at tt (development run of the `model` bench). The model's gain at a 100 MHz IF is compared with the transistors' as well, 0.21 dB apart at tt.

**Low-mode LNA sweep ended before compression.** In low mode the tank swings a quarter as far, and the LNA's sweep to -6 dBm compressed by only 0.59 dB at tt, so the fit stopped. The low-mode sweep runs on to +3 dBm.

**Search and procedure apart at ss_hot.** With the extracted core the test-mode AC search picked code 3 at ss_hot, where the tester procedure picks 2. The two codes' AC gains lie 0.24 % apart with the detector on and 0.09 % apart with it off, and the procedure reads 1.0167 V at code 2 against 1.0154 V at code 3 (`signoff sim` of `detector` at ss_hot on commit 4ef167a). The detector's large-signal loading at -30 dBm tips the balance, which no AC analysis sees. The search now reads both codes of a near tie (within 2 %) with the procedure's tone on test_out, and picks 2 at ss_hot, as the procedure does. Rows search and search_mismatch hold the two to the same code.

**Pick decided by 0.05 mV at ff_hot_lv.** In `make crossings` on commit 17c5094 the ascending procedure of `detector` read code 7 0.05 mV above code 6 and picked 7, the descending procedure of `chain` picked 6, and the search's tone readings put code 6 0.04 mV above 7, so the search row failed there. A tester cannot resolve 0.05 mV, and the pick hung on the order read. Readings within 0.5 mV of the highest now count as equal, and the lowest of their codes is fused, in the procedure and in the search's near-tie readings alike.

**Low-mode LNA slope at the simulation's floor.** `make twotone` on commit 4ef167a read the LNA's low-mode IM3 slope as 2.72 at ss_hot, outside its 2.8 to 3.2, with its IIP3 near 0 dBm. At -50 dBm a tone the products lay 100 dB under the tones. The LNA's low-mode two-tone now reads at -40 and -35 dBm.

**Mode chain read with q_en low.** Once the Q path was in the channel, `signoff sim signoff/bentune.toml model_modes --corner tt` (commit 639844b) missed model_gain_modes with 1.727 dB at 100 MHz and 0.92 dB at 10 MHz. The LNA fits run in the front end with q_en high, while the mode chain followed reset with q_en low, and the Q transconductor's gates load the tank differently in the two states: the chain's tank gain in mid mode read 21.17 against the fit's 19.04. The mode chain now sets q_en with its first frame, as the `model` bench's chain does, and the same run gives 0.175 dB.

## Measurement

**A negative reading merged into its neighbour.** The code pick first built its vector with `compose ... values`, which parses its list as an expression, so `2.9 -1` became one element of 1.9 and the vector lost a code. A test with a negative reading caught it through the length check in `benches/measure/pick_code.inc`. Readings are now assigned element by element.

**Source noise at the wrong temperature.** An instance `temp=` on a resistor is taken relative to TNOM in ngspice 45 (a 50 ohm resistor at `temp=16.85` gave the noise of 317 K). The `lna_nf` bench makes its source resistors noiseless and adds 4kTR at 290 K through the measured tank gain instead.

**Register never loaded in the first twotone runs.** A command bench writes its own decks, and signoff fills in `$ROOT` only in plain decks. The register's `$ROOT/build/rtl/...` path therefore reached Icarus unfilled, the co-simulation printed "Unable to open input file" and ran with no register, and the code bits sat at the bridges' undefined level, half the supply. The tank's switches were half on, and the conversion gain read 4 dB under the `chain` bench's. The bench now copies the upper levels into its run folder with the path filled in, and stops on any "Unable to open", "Fatal" or missing-vector line.

**Cubic test case with no IM3.** A B source written as `v(x) - 100*v(x)^3` gave no third-order products, because ngspice's `^` does not keep the sign of a negative base. The test decks multiply the voltage out.

**Tuning compared two different parts.** The `detector` bench compared the pick of the channel under test with the AC gain peak of a second copy of the LNA, which drew its own mismatch in each sample. The bench now sweeps the same channel's code through the register after the procedure, with the tone at -50 dBm, and reads its tank gain 7 to 47 ns after each frame. The second copy is gone.

**Phasors read as integrals.** The model bench kept each tone's in-phase and quadrature integrals as its phasor, which is enough for a gain, a ratio of two readings in one window. The two-tone's third order multiplies three phasors, so the first LNA fit came out 10^13 too large. The readings are now scaled to volts.

**Placeholder shared by two meanings.** The first mode decks used @LOW@ both for the low-mode input of the LNA and for the lower tone of a two-tone, and `string map` took the first, so a tone ran at 0 Hz. The mode levels are now @STEER@ and @SHUNT@.

**Near-tie readings lost the search's vectors.** The first near-tie readings of the code search stopped the `detector` bench at ss_hot with "vector search_tone is not available" (`signoff sim` on commit 21983bf). After an AC run is destroyed, ngspice returns to the plot before it, which in `detector` is its operating point, so vectors made there vanished with the transient's plot. The search now returns to the constants plot after every analysis, and a test case runs it after an operating point.

**Near-tie readings ended save all.** In `make crossings` on commit 17c5094, `chain_nf` gave no value at four crossings ("no such vector lo_coupling"). The search's `save v(test_out) v(rf_p)` turned a bench that saved every node into one that saved two, so its later analyses lost the quad's gates. The search now uses `save all`, and a test case reads another node after it.

**Search results lost after an operating point.** A vector made with `let` belongs to the current plot. After an `op`, the code search's vector went into the operating point's plot, each AC run then wrote a vector of its own, and every tank gain read zero. The search include now works in the constants plot.

**I/Q phase read during the Q path's start-up.** The first `iq` bench sent the q_en frame at 110 ns and read its window from 258 ns after the frame's rising csb, as planned, and gave an I/Q phase error of 0.277 deg at tt (`signoff sim signoff/bentune.toml iq --corner tt` on commit 73606d1). A copy of the bench that read the phase over single IF periods up to 990 ns showed the Q path still settling: the error was -1.37 deg 108 ns after csb, -0.42 deg at 258 ns, -0.04 deg at 458 ns and -0.002 to +0.011 deg from 558 ns on at tt, with -0.45 deg 308 ns after csb and -0.03 deg at 558 ns at ss_cold. The phase settles with a time constant of 80 to 100 ns, as the Q path's bias does (268 ns after csb, vbn_pma_q and vb_gm_q were still 4.9 mV and 1.2 mV from their final levels at tt). Read that early, the start-up tail adds to every mismatch sample's error. The bench now starts its window 478 ns after csb and reads 0.015 deg at tt and 0.056 deg at ss_cold (commit 68579b3), at 137 s of CPU time at tt against 111 s. A faster start-up of the Q path's bias would let the window move back.

**Steps too long for the I/Q phase.** In a copy of the channel with a second mixer and PMA on the I path's own bias lines (commit 15b6a36, before q_bias existed), 20 ps steps read 0.06 to 0.16 deg of phase error between the two identical paths from one IF period to the next, and a Q gain 0.29 dB under the figure at 10 ps. At 15 ps and at 10 ps the error read 0.002 deg. On commit 73606d1 with the Q path in place, 15 ps and 10 ps steps gave the same phase and gain errors at tt and Q gains 0.05 dB apart, in 111 s against 156 s of CPU time. The `iq` bench runs on 15 ps steps.

**Model fitted in the wrong q_en state.** The rows model_gain and iip3 hold with q_en low, the state in which you run the part in the radio, but the `model` bench fitted the LNA and ran the transistor chain with q_en high, as the tester procedure does. The Q mixer's input loads the tank differently in the two states (see the tank one code higher with q_en low, above), so those rows judged a tank about 0.9 dB lower in gain and most of a code lower in frequency than the radio's. The `model` bench now fits the LNA and runs the chain with q_en low. A version that also compared the Q gain in the same bench, with a second model line for the q_en-high tank and a second window 450 ns after a q_en frame, took 8.2 CPU-minutes at tt against about 4.5, and under its planted fault the bench's four corners then ran past signoff's 30-minute limit for one run. The Q comparison (row model_gain_q) is made in `model_modes` instead, whose fits and chain already run with q_en high. It fits the Q mixer in the shunted modes from a block bench of the Q path on its q_bias taps and compares the Q gain in low mode, whose window opens 488 ns after the q_en frame.

In `signoff sim signoff/bentune.toml model --corner tt,ss_hot --samples 0` the tank moves from 2377.5 to 2335.0 MHz at tt (2395.0 to 2352.5 MHz at ss_hot) and its transfer at the tone falls by 0.83 dB (0.52 dB) when q_en rises. The results are below.

| Row | tt | ss_hot |
| --- | --- | --- |
| model_gain (dB) | 0.309 | 0.366 |
| iip3 (dBm) | -21.94 | -20.12 |
| iip3_slope | 2.996 | 2.996 |
| model_gain_q (dB) | 0.188 | 0.168 |

The bench took about 8.2 minutes of CPU time at tt, against 5.5 minutes before, and the chain's transient accounts for most of the increase (221 s against 85 s).
