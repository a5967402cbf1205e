* pex: fingers of unequal width stay apart, a continuation line is joined
* ports: d g s vss
X0 d g s vss sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=1 ps=2 w=1 l=0.35
X1 d g s vss sky130_fd_pr__pfet_01v8 ad=2 pd=3
+ as=2 ps=3 w=2 l=0.35
X2 s g d vss sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=4 ps=5 w=1 l=0.35
