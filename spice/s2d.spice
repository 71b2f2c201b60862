* ------------------------------------------------------------------------------
* s2d.spice  Single-ended to differential converter
* ------------------------------------------------------------------------------

.subckt s2d vo outp outn en fast ib vdd vss

* ------------------------------------------------------------------------------
* Enable and fast inverters
* ------------------------------------------------------------------------------
xmpe  enb   en   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmne  enb   en   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpi  fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni  fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Tail, 1 mA
* ------------------------------------------------------------------------------
xmnr  ib   ib   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
* low Vdsat, since vo falls near 1.0 V at ff and 105 C under light
xmt   ns   ib   vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.3 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9

* ------------------------------------------------------------------------------
* Pair and loads
* ------------------------------------------------------------------------------
* gm/Id near 12 at 12.5 uA/um; 500 ohm loads give a gain of 3 and a 1 V pp limit
xmp   outp vo   ns  vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xmn   outn vref ns  vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xrlp  vdd  outp vss sky130_fd_pr__res_high_po w=4 l=4.9
xrln  vdd  outn vss sky130_fd_pr__res_high_po w=4 l=4.9

* ------------------------------------------------------------------------------
* Output common mode
* ------------------------------------------------------------------------------
xrcp  outp cm   vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrcn  outn cm   vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xccm  cm   vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* Detector tails
* ------------------------------------------------------------------------------
xmtp1 p1s  ib   vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmtp2 p2s  ib   vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmtp3 p3s  ib   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn1 n1s  ib   vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmtn2 n2s  ib   vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmtn3 n3s  ib   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Bottom detector on outp
* ------------------------------------------------------------------------------
xmp1a p1a  outp  p1s vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp1b p1b  holdp p1s vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrp1a vdd  p1a   vss sky130_fd_pr__res_high_po w=0.35 l=8.8
xrp1b vdd  p1b   vss sky130_fd_pr__res_high_po w=0.35 l=8.8
xmp2a p2a  p1a   p2s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2b p2b  p1b   p2s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrp2a vdd  p2a   vss sky130_fd_pr__res_high_po w=0.35 l=11.8
* the larger load holds the attack device 0.25 V off at zero overdrive
xrp2b vdd  p2b   vss sky130_fd_pr__res_high_po w=0.35 l=17.2
xmp3a vdd  p2a   p3s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3b holdp p2b  p3s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchp  holdp vss  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
* The integrator reads this hold at a tap a quarter of the way to cm, so the
* loop slices 7% of the swing below vo's midpoint. Under heavy gain control the
* amplifier's rising edges settle slower than its falling ones, and slicing at
* the midpoint gave 0.2 UI of pulse-width distortion at 1.4 mA.
xrhp  holdp hpt  vss sky130_fd_pr__res_high_po w=0.35 l=53.75
xrhq  hpt   cm   vss sky130_fd_pr__res_high_po w=0.35 l=161.25
xmfp  holdp fastb cm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Bottom detector on outn
* ------------------------------------------------------------------------------
xmn1a n1a  outn  n1s vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1b n1b  holdn n1s vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrn1a vdd  n1a   vss sky130_fd_pr__res_high_po w=0.35 l=8.8
xrn1b vdd  n1b   vss sky130_fd_pr__res_high_po w=0.35 l=8.8
xmn2a n2a  n1a   n2s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2b n2b  n1b   n2s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrn2a vdd  n2a   vss sky130_fd_pr__res_high_po w=0.35 l=11.8
xrn2b vdd  n2b   vss sky130_fd_pr__res_high_po w=0.35 l=17.2
xmn3a vdd  n2a   n3s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3b holdn n2b  n3s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchn  holdn vss  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xrhn  holdn cm   vss sky130_fd_pr__res_high_po w=0.35 l=215
xmfn  holdn fastb cm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Balance integrator bias
* ------------------------------------------------------------------------------
xmb1  vbp  ib   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
* fast mode adds 150 uA, so every integrator current rises four times
xmb1f vbp  ib   nbf vss sky130_fd_pr__nfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmbfs nbf  fast vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbp  vbp  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=2 nf=20 ad=29 as=29 pd=205.8 ps=205.8
xmbt  vbt  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xmbd  vbt  vbt  vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascode gate one Vsg under VDD less 50 uA in 5 kohm, so the pair drains sit
* 0.25 V or more under VDD with the sources out of triode at ss and -40 C
xmb2  vcp  ib   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrbc  vdd  nbc  vss sky130_fd_pr__res_high_po w=0.35 l=5.5
xmbc  nbc  vcp  vcp vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
* pull-down cascode gate, two diodes matched to the fold diode and the cascode,
* so the output mirror works at the fold diode's Vds
xmbn  vbn  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbk  vbn  vbn  nbk vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbf  nbk  nbk  vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb1 vbp  en   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Balance integrator
* ------------------------------------------------------------------------------
* Undegenerated pair, 2 uA a side, and outputs at half the fold current. Every
* current source is then referred to the input through the pair's full gm, so
* the mismatch of the folds and mirrors stays near 1 mV at the holds.
xmia  da   holdn st  vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmib  db   hpt   st  vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmta  st   vbt   vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS sources of 3 uA keep the pair drains near VDD - 0.25 V; folded cascodes
xmsa  da   vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsb  db   vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmca  fa   vcp   da  vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcb  fb   vcp   db  vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmfa  fa   fa    vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfb  fb   fb    nfb vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrfb  nfb  vss   vss sky130_fd_pr__res_high_po w=0.35 l=73
* output mirrors; the cascodes hold each mirror device at its diode's voltage
xmoa  nok  fa    vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmok  vref vbn   nok vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the up mirror's source resistors hold its drain 0.4 V under the diode's at ss and -40 C
xmob  up   fb    nob vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrob  nob  vss   vss sky130_fd_pr__res_high_po w=0.35 l=146
xmuc  up   vcp   nup vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmup  nup  up    vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmuo  vref up    vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpb2 up   en    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr1  vref vss   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr2  vref vss   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* vref rests at VDD in power-down, the nearer end to the dark vo
xmrs  vref en    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Fast mode ties vref to vo through 20 kohm (80 ns), since the integrator alone
* slews too slowly to settle before fast falls, and the offset loop would
* integrate the error in the meantime.
xrfv  vo   nfv   vss sky130_fd_pr__res_high_po w=0.35 l=21
xmfvn nfv  fast  vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfvp nfv  fastb vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xwop  outp vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xwon  outn vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xwhp  holdp vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwhn  holdn vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

.ends s2d
