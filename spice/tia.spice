* ------------------------------------------------------------------------------
* tia.spice  Gain-controlled transimpedance amplifier
* ------------------------------------------------------------------------------

.subckt tia iin vo vagc en ib isw vdd vss

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
xmpi  enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmni  enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Local mirrors
* ------------------------------------------------------------------------------
* 50 uA reference from the constant-gm core
xmnr  ib   ib   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnm  npd  ib   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpd  npd  npd  vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpx1 npd  en   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bleed rail, 50 uA of swing current and 50 uA of constant-gm current. The swing
* half holds T1's current at ss and -40 C, the constant-gm half at ss and 105 C.
xmnb  nps  isw  vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb2 nps  ib   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmps  nps  nps  vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpx2 nps  en   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* 50 uA into a diode plus 10 kohm holds n1 near 0.3 V at ss and -40 C; T1's output
* conductance at 0.15 V of drain took a fifth of its signal current from T2
xmpc  vcas npd  vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrc   vcas nc   vss sky130_fd_pr__res_high_po w=0.35 l=10
xmnc  nc   nc   vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ------------------------------------------------------------------------------
* Gain stage T1, T2
* ------------------------------------------------------------------------------
* T1 carries the bleed and the load current, 2.6 mA in the dark at ss and -40 C
xt1   n1   iin  vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=29 pd=205.8 ps=205.8
* T2 carries the load current alone
xt2   vo   vcas n1  vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=17.4 pd=123.5 ps=123.5
* 500 ohm load: gain near 10 keeps the loop's Q under 1 at full gain with vo's pole near 0.9 GHz
xrl   vdd  vo   vss sky130_fd_pr__res_high_po w=4 l=4.9
* bleed into the cascode node, 3.6 mA at tt. Fed into vo it sat 10 mV from triode at ss
* and -40 C and left T1 0.56 mA; here its drain has 1.3 V, and vo only carries
* the load current.
xmbl  n1   nps  vdd vdd sky130_fd_pr__pfet_01v8 w=576 l=1 nf=16 ad=83.52 as=83.52 pd=580.6 ps=580.6

* ------------------------------------------------------------------------------
* Follower T3 and its sink
* ------------------------------------------------------------------------------
* body on source, as drawn in an isolated p-well; 10 uA/um keeps Vgs3 low for vo's headroom at ss and -40 C
xt3   nd3  vo   fb   fb  sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=40 ad=58 as=58 pd=411.6 ps=411.6
* header opens T3's drain in power-down, which would otherwise drive fb through Rf into the clamp
* long channel, since a 0.15 um header leaked 10 uA at ff and 105 C
xmhd  nd3  enb  vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6
* 4 mA sink from the 100 uA swing current, so it holds overload at every corner
* wide for a low Vdsat, since fb sits near 0.3 V under light at ff and 105 C
xmsd  isw  isw  vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsk  fb   isw  vss vss sky130_fd_pr__nfet_01v8 w=800 l=0.3 nf=80 ad=116 as=116 pd=823.2 ps=823.2

* ------------------------------------------------------------------------------
* Feedback network
* ------------------------------------------------------------------------------
* Rf 2 kohm
xrf   iin  fb   vss sky130_fd_pr__res_high_po w=1 l=5
* AGC shunt in T3's p-well, so its body sits on fb and the gate drive holds at 1.62 V
xmagc iin  vagc fb   fb  sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74
* series R and C across Rf flatten the peaking
xrz   iin  nz   vss sky130_fd_pr__res_high_po w=1 l=2.1
xcz   nz   fb   sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
* a second series C whose R is an AGC device, so the lead grows as Rf falls
xclf  iin  nlf  sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xmlf  nlf  vagc fb   fb  sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Input pedestal
* ------------------------------------------------------------------------------
* 175 uA of swing current through Rf drops fb 0.35 V below iin, so the load keeps
* 0.4 mA at ss and -40 C; as VDD over a resistor it drops the same share of VDD at
* every corner
xmnw  npw  isw  vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpw  npw  npw  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmpx3 npw  en   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmped iin  npw  vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
* the mirror gate is bypassed, since through xmped's gate-drain capacitance iin
* otherwise moved the pedestal current and put a 1.3 dB dip near 100 MHz in the
* transimpedance. 40 um square as four units.
xcpw1 npw  vdd  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcpw2 npw  vdd  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcpw3 npw  vdd  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcpw4 npw  vdd  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ------------------------------------------------------------------------------
* Gain shunt
* ------------------------------------------------------------------------------
* 60 ohm on vo above 130 MHz, switched to ground by the AGC voltage. The series
* capacitor keeps it free of DC current, and it only has to act near the loop's
* crossover, so the loop's Q holds as Rf falls.
* 100 um square as 16 units, since a MIM plate over 40 um a side breaks capm.6
xcsh1  vo   nsh  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsh2  vo   nsh  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsh3  vo   nsh  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsh4  vo   nsh  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsh5  vo   nsh  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsh6  vo   nsh  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsh7  vo   nsh  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsh8  vo   nsh  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsh9  vo   nsh  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsh10 vo   nsh  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsh11 vo   nsh  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsh12 vo   nsh  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsh13 vo   nsh  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsh14 vo   nsh  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsh15 vo   nsh  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsh16 vo   nsh  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrsh  nsh  nsw  vss sky130_fd_pr__res_high_po w=20 l=2.4
xmsw  nsw  vsw  vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=23.2 pd=164.64 ps=164.64
* the switch's gate follows a sense device beside the AGC device (gate vagc, source and body
* on fb), so the gain falls only as Rf does, at every corner
xmse  nse  vagc fb   fb  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpse nse  nse  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmpsm vsw  nse  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
* four times the sense current into the bleed rail, so the bleed is gone once the
* gain control engages. Strong light turns T1 off between pulses, and a bleed left
* on drove n1 to VDD and cost 0.24 UI of pulse width at 1.4 mA, ss and -40 C.
xmpk  nps  nse  vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=16 ad=18.56 as=18.56 pd=132.6 ps=132.6
xmnd  vsw  vsw  vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds the switch off against the PMOS leakage at ff and 105 C, 107 um as five units
xrlk1 vsw  nlk1 vss sky130_fd_pr__res_high_po w=0.35 l=21.4
xrlk2 nlk1 nlk2 vss sky130_fd_pr__res_high_po w=0.35 l=21.4
xrlk3 nlk2 nlk3 vss sky130_fd_pr__res_high_po w=0.35 l=21.4
xrlk4 nlk3 nlk4 vss sky130_fd_pr__res_high_po w=0.35 l=21.4
xrlk5 nlk4 vss  vss sky130_fd_pr__res_high_po w=0.35 l=21.4

* ------------------------------------------------------------------------------
* Input clamp
* ------------------------------------------------------------------------------
* carries 1.6 mA of photocurrent in power-down with under 0.1 V
xmcl  iin  enb  vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS start-up clamp: off below about 1.0 V at ff and 105 C and 1.3 V at ss and
* -40 C, it holds the input inside the supply while the bias and the gain
* control come up under full light. Its gate rests at vss in power-down, so it
* is already on when en opens the NMOS clamp.
xmoc  vss  vgc  iin  vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=29 as=29 pd=205.8 ps=205.8
xmcp  nc0  enb  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc1  nc0  nc1  vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrc2  nc1  nc2  vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrc3  nc2  nc3  vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrc4  nc3  vgc  vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrc5  vgc  vss  vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xmcz  vgc  enb  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* overload clamp across Rf. When strong light meets a dark, running receiver the
* follower turns off and the sink pulls fb low, and this diode then carries the
* photocurrent into the sink until the gain control arrives. Its body sits on
* vss, so the body effect keeps it off while fb sits 0.4 V below iin at ff and 105 C.
xmdc  iin  iin  fb   vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends tia
