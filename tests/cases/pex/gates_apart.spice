* pex: two fingers on the same diffusion nets with different gates stay apart, MIM and resistor pass
* ports: a b g1 g2 vss
X0 a g1 b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=1 l=0.15
X1 b g2 a vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=1 l=0.15
X2 a li_1_2# sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5
X3 li_1_2# b vss sky130_fd_pr__res_high_po_0p35 l=19.99
C1 li_1_2# vss 0.25f $ **FLOATING
