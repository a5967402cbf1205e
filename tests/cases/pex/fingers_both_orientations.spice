* pex: four fingers drawn in both orientations, a shorted dummy and a capacitor
* ports: d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=0 ps=0 w=5 l=0.15
X2 d g s vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.5 ps=1 w=5 l=0.15
X3 s g d vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.25 ps=2 w=5 l=0.15
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=9 pd=9 as=9 ps=9 w=5 l=0.15
C0 d vss 1.5f
