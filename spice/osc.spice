* ------------------------------------------------------------------------------
* osc.spice  Offset-cancellation low-pass filter
* ------------------------------------------------------------------------------

.subckt osc inp inn osp osn fast vdd vss

* ------------------------------------------------------------------------------
* Fast-mode drive
* ------------------------------------------------------------------------------
xmpi  fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni  fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Positive side, 500 kohm and 10 pF
* ------------------------------------------------------------------------------
* open-loop corner near 32 kHz, so the closed loop stays under 200 kHz with a gain near 5
xr1p  inp  nmp  vss sky130_fd_pr__res_high_po w=0.35 l=483.7
xr2p  nmp  osp  vss sky130_fd_pr__res_high_po w=0.35 l=52.9
xcp   osp  vss  sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
* the inputs sit near VDD - 0.25 V, where only the PMOS conducts well
xmfnp inp  fast  nmp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfpp inp  fastb nmp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Negative side
* ------------------------------------------------------------------------------
xr1n  inn  nmn  vss sky130_fd_pr__res_high_po w=0.35 l=483.7
xr2n  nmn  osn  vss sky130_fd_pr__res_high_po w=0.35 l=52.9
xcn   osn  vss  sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xmfnn inn  fast  nmn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfpn inn  fastb nmn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends osc
