# Crossings

The sign-off corners pair slow transistors with high resistors and capacitors at the low supply, and fast ones with low passives at the high supply. The crossings below take the other pairings that the specification's ranges allow, so that a block that only works because its corners line up is found. They run outside CI because they take 220 CPU minutes, an hour on 4 cores.

    make crossings

This runs `signoff run sweeps/crossings.toml`, whose corners and limits are in `sweeps/crossings.limits.toml`. It runs every bench of the channel at each crossing, the model, mode and two-tone benches included, with the LNA core and the tank array from their extracted layouts and every other block from its schematic. The rows are the specification's and the gain modes', the search row that holds the test-mode search to the tester procedure's pick, and a conversion gain of at least 31 dB, which the linearity change had to keep at every corner and crossing. The transistor IIP3 in high and low mode is printed as a stretch row.

## Corners

| Corner | Process | Supply | Temperature | Resistors and capacitors | Pairing |
| --- | --- | --- | --- | --- | --- |
| ss_cold_hv | ss | 1.98 V | -40 C | high | slow and cold at the high supply |
| ff_hot_lv | ff | 1.62 V | 85 C | low | fast and hot at the low supply |
| ss_hot_rclow | ss | 1.62 V | 85 C | low | slow transistors with low passives |
| ff_cold_rchigh | ff | 1.98 V | -40 C | high | fast transistors with high passives |
| sf_hot | sf | 1.62 V | 85 C | typical | slow NMOS, fast PMOS |
| fs_cold | fs | 1.62 V | -40 C | typical | fast NMOS, slow PMOS |

## Results

The full run on commit 17c5094 (61.6 minutes on 4 cores) ended SIGNOFF FAIL. The search row missed at ff_hot_lv, where the detector's readings of codes 6 and 7 lay 0.05 mV apart and the search's tone readings put them 0.04 mV apart the other way. `chain_nf` gave no value at four crossings, because the search's near-tie readings saved only their own nodes and the bench then lost the rest. Both were fixed on the way to commit 7cd0ed0 (see the design notes), and `signoff sim sweeps/crossings.toml detector chain chain_nf` at every crossing on that commit met every row of those benches, the search row included. The other benches take their code from the search, which gave the same codes on both commits at every crossing. With those runs every row was met at every crossing. The figures of `detector`, `chain` and `chain_nf` below come from the runs on commit 7cd0ed0, and the rest from the full run.

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_hot_rclow | ff_cold_rchigh | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- | --- | --- |
| conversion gain (`chain`), dB | at least 28, target 31 | 37.78 | 32.38 | 33.12 | 38.61 | 33.26 | 37.05 |
| code picked by the tester procedure (`chain`, `detector`) | | 2 | 6 | 6, 7 | 2 | 4 | 4 |
| code of the test-mode search (`detector`) | equal to the `detector` pick | 2 | 6 | 7 | 2 | 4 | 4 |
| detector pick against the tank gain peak (`detector`), codes | at most 1 | 1 | 1 | 0 | 1 | 1 | 0 |
| detector reading at the pick, V | | 1.152 | 1.170 | 1.025 | 1.315 | 1.182 | 0.834 |
| supply power (`chain`), mW | | 23.50 | 19.60 | 18.45 | 24.48 | 17.47 | 19.70 |
| worst S11, 2300 to 2400 MHz, high and mid mode (`s11`), dB | at most -7 | -14.55 | -19.10 | -19.29 | -14.66 | -17.28 | -18.11 |
| worst S11 in mid and low mode (`s11`), dB | at most -7 | -14.55 | -17.77 | -17.89 | -14.66 | -17.28 | -18.11 |
| LNA noise figure (`lna_nf`), dB | at most 4.5 | 2.20 | 3.10 | 3.10 | 2.05 | 3.25 | 2.01 |
| chain DSB noise figure, estimate (`chain_nf`), dB | at most 9 | 2.84 | 5.82 | 5.08 | 2.67 | 5.48 | 2.74 |
| gain step from high to mid mode (`modes`), dB | 10 to 14 | 12.38 | 12.02 | 12.18 | 12.31 | 12.19 | 12.25 |
| gain step from high to low mode (`modes`), dB | 21 to 27 | 24.72 | 24.52 | 24.49 | 24.82 | 24.41 | 24.71 |
| PMA differential phase margin (`stability`), deg | at least 45 | 66.8 | 66.6 | 63.0 | 68.0 | 65.4 | 66.0 |
| CMFB phase margin (`stability`), deg | at least 45 | 67.1 | 63.5 | 66.1 | 64.1 | 66.4 | 64.4 |
| least PMA margin in mid and low mode (`stability`), deg | at least 45 | 67.1 | 63.5 | 66.1 | 64.1 | 66.4 | 64.4 |
| IF common mode after start-up (`startup`), V | 0.8 to 1.0 | 0.9902 | 0.8106 | 0.8100 | 0.9907 | 0.8104 | 0.8103 |
| tank code after reset with code 6 fused (`startup`) | 6 | 6 | 6 | 6 | 6 | 6 | 6 |
| IIP3 of the chain model (`model`), dBm | at least -30 | -22.72 | -20.54 | -22.21 | -22.94 | -21.03 | -23.31 |
| model against transistors at 10 and 100 MHz IF (`model`), dB | at most 1 | 0.11 | 0.50 | 0.67 | 0.14 | 0.51 | 0.31 |
| IIP3 of the chain model in low mode (`model_modes`), dBm | at least -21 | -10.66 | -8.96 | -10.45 | -10.95 | -9.16 | -11.26 |
| model against transistors in mid and low mode (`model_modes`), dB | at most 1 | 0.23 | 0.21 | 0.38 | 0.21 | 0.19 | 0.10 |
| transistor IIP3 at the IF pins, high and low mode (`twotone`), dBm | stretch, at least -27 and -21 | -22.89, -10.91 | -20.55, -9.42 | -22.50, -11.06 | -23.06, -10.66 | -21.25, -9.53 | -23.51, -11.63 |
| downward shift of the tank that code 0 can still bring back (`s11`), MHz | | 190 | 415 | 425 | 195 | 320 | 275 |
| upward shift that code 7 can still bring back (`s11`), MHz | | 245 | 5 | 0 | 245 | 125 | 145 |

The lowest conversion gain, 32.4 dB at ff_hot_lv, sits 1.4 dB above the 31 dB target. Fast transistors at 85 C run the mixer's transconductor at its lowest transconductance, and the low capacitors push the tank to the top codes.

At ss_hot_rclow the peak of code 7 lies at 2350 MHz, so the array has no range left above the band centre there. Silicon moves the peak down, into the range.

At ss_hot_rclow the old `chain` bench, which read the codes from 7 down to 0, picked 6 where `detector` and the search picked 7. Its dummy frame loaded code 0, so its first reading, at code 7, followed a step from code 0's level, and it lay 0.47 mV above code 6's, inside the 0.5 mV within which readings count as equal. The conversion gain at code 6 is the one in the table. The `chain` bench no longer runs the procedure, so this case is gone, and `detector`, which does, loads the first code read with its dummy frame.

## Q channel

The table above is the channel before the Q path, and the sweep has not been run whole since. The `iq` bench, the shortest bench of the Q path's bias cell `q_bias`, ran at the six crossings with `signoff sim sweeps/crossings.toml iq --samples 0`, on the commit of the README's CI run. Every I/Q row was met, and the Q-off current was not.

| Figure (`iq`) | Limit | ss_cold_hv | ff_hot_lv | ss_hot_rclow | ff_cold_rchigh | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- | --- | --- |
| code from the test-mode search | | 2 | 6 | 6 | 2 | 4 | 3 |
| Q conversion gain, dB | at least 28 | 36.65 | 31.29 | 32.11 | 37.54 | 32.29 | 36.02 |
| I/Q gain error, dB | at most 0.3 | 0.007 | 0.014 | 0.003 | 0.033 | 0.005 | 0.003 |
| I/Q phase error, deg | at most 2 | 0.123 | 0.227 | 0.009 | 0.143 | 0.012 | 0.016 |
| image rejection, dB | at least 30 | 58.8 | 53.4 | 74.8 | 53.0 | 71.0 | 73.4 |
| Q IF common mode after q_en rises, V | 0.8 to 1.0 | 0.9902 | 0.8106 | 0.8100 | 0.9907 | 0.8104 | 0.8103 |
| Q path's current with q_en low, uA | at most 10 | 0.08 | 14.00 | 0.65 | 0.32 | 0.53 | 0.34 |
| supply power with q_en high, mW | | 36.76 | 30.83 | 29.12 | 38.56 | 27.78 | 30.71 |

At ff_hot_lv the Q path draws 14.0 uA with q_en low, above its 10 uA budget, while it draws at most 0.65 uA at every other crossing and corner. Its cause has not been analysed. The case is listed in `signoff/pending`.

The CMFB tail keeps its smallest margin at fs_cold, with the slow PMOS raising the error amplifier's mirror level. No block stopped working at any crossing.
