# Crossings

The sign-off corners pair slow transistors with high resistors and capacitors at the low supply, and fast ones with low passives at the high supply. The crossings below take the other pairings that the specification's ranges allow, so that a block that only works because its corners line up is found. They run outside CI because they take 260 CPU minutes, over half an hour on 8 cores.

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

Every row was met at every crossing, and the run ended in SIGNOFF PASS. The figures come from one `make crossings` run on the design of commit 74b40da (64 minutes on 8 cores, run beside the mismatch sweep).

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_hot_rclow | ff_cold_rchigh | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- | --- | --- |
| conversion gain (`chain`), dB | at least 28, target 31 | 37.59 | 32.37 | 33.08 | 38.51 | 33.29 | 37.13 |
| code picked by the tester procedure (`chain`) | | 3 | 7 | 7 | 3 | 5 | 4 |
| supply power (`chain`), mW | | 23.22 | 19.79 | 18.26 | 24.83 | 17.82 | 19.27 |
| worst S11, 2300 to 2400 MHz (`s11`), dB | at most -7 | -14.54 | -19.60 | -19.24 | -14.71 | -17.67 | -18.34 |
| LNA noise figure (`lna_nf`), dB | at most 4.5 | 2.17 | 3.04 | 3.07 | 2.01 | 3.16 | 1.99 |
| chain DSB noise figure, estimate (`chain_nf`), dB | at most 9 | 2.80 | 5.69 | 5.05 | 2.60 | 5.31 | 2.74 |
| detector pick against the tank gain peak (`detector`), codes | at most 1 | 1 | 0 | 0 | 1 | 1 | 0 |
| detector reading at the pick, V | | 1.147 | 1.170 | 1.023 | 1.314 | 1.183 | 0.827 |
| PMA differential phase margin (`stability`), deg | at least 45 | 66.6 | 66.5 | 62.9 | 67.8 | 65.3 | 65.9 |
| CMFB phase margin (`stability`), deg | at least 45 | 67.0 | 63.4 | 66.1 | 63.9 | 66.2 | 64.3 |
| PMA tail Vds margin (`stability`), V | | 0.51 | 0.42 | 0.31 | 0.62 | 0.28 | 0.40 |
| CMFB tail Vds margin (`stability`), V | | 0.29 | 0.19 | 0.16 | 0.33 | 0.20 | 0.14 |
| IF common mode after start-up (`startup`), V | 0.8 to 1.0 | 0.9902 | 0.8106 | 0.8100 | 0.9907 | 0.8104 | 0.8103 |
| tank code after reset with code 2 fused (`startup`) | | 2 | 2 | 2 | 2 | 2 | 2 |
| transistor IIP3 at the IF pins (`twotone`), dBm | stretch, at least -27 | -23.30 | -21.41 | -23.20 | -23.55 | -21.83 | -24.06 |
| IIP3 of the LNA alone (`twotone`), dBm | | -12.16 | -13.94 | -14.57 | -13.67 | -13.64 | -14.93 |
| IM3 slope of the chain (`twotone`) | | 2.67 | 2.72 | 2.62 | 2.74 | 2.64 | 2.74 |
| downward shift of the tank that code 0 can still bring back (`s11`), MHz | | 200 | 430 | 440 | 205 | 335 | 290 |
| upward shift that code 7 can still bring back (`s11`), MHz | | 240 | 0 | -10 | 240 | 115 | 135 |

The lowest conversion gain, 32.4 dB at ff_hot_lv, sits 1.4 dB above the 31 dB target. Fast transistors at 85 C run the mixer's transconductor at its lowest transconductance, and the low capacitors push the tank to code 7.

At ss_hot_rclow the peak of code 7 lies 10 MHz above 2350 MHz, so the array cannot quite reach the band centre there (the upward shift is negative). The gain at code 7 is within a few tenths of a dB of the peak's, and silicon moves the peak down, into the range. At ff_hot_lv the peak of code 7 sits at 2350 MHz.

Three crossings pick a code one step from the tank gain peak. At each of them the band centre lies between two codes whose detector readings differ by under 0.1 %, and the picked code's tank gain is within 0.12 dB of the peak's.

The CMFB tail keeps 0.14 V of Vds at fs_cold, its smallest margin, with the slow PMOS raising the error amplifier's mirror level. No block stopped working at any crossing, so no case had to be mended and none is listed as pending.
