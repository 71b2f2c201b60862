.subckt cell d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20
+ w=10 l=0.15
.ends cell
