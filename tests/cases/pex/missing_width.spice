* pex: a finger without its width must fail
* ports: d g s vss
* expect fail
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 l=0.15
