* three fingers of one device, the middle one drawn the other way round,
* a fourth with another length and a fifth with another gate
.subckt cell d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=10 l=0.15
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=3 pd=30 as=4 ps=40 w=10 l=0.15
X2 d g s vss sky130_fd_pr__nfet_01v8 ad=5 pd=50 as=6 ps=60 w=5 l=0.15
X3 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=1 ps=10 w=10 l=0.3
X4 d s s vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=1 ps=10 w=10 l=0.15
X5 d s vss sky130_fd_pr__res_high_po_0p35 l=19.125
Cw0 d g 1.5e-15
.ends cell
