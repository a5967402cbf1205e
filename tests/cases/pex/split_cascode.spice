* pex: three devices interleaved in one row on a shared source, with two drain nets and three gates, stay three
* ports: d v x ga gb gc vss
X0 d ga x vss sky130_fd_pr__nfet_01v8 ad=2 pd=4 as=3 ps=6 w=5 l=0.15
X1 x gb d vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=5 l=0.15
X2 d gb x vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=0 ps=0 w=5 l=0.15
X3 v gc x vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=3 as=0 ps=0 w=5 l=0.15
X4 x gc v vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.5 ps=1 w=5 l=0.15
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15
C0 d v 0.5f
