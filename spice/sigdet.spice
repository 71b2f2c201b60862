* ------------------------------------------------------------------------------
* sigdet.spice  Rectifying signal detector
* ------------------------------------------------------------------------------

.subckt sigdet inp inn sd_raw en ib vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* input mirror, 12.5 uA units
* Every unit on ib is 8/4 for less tail and sink mismatch between the two
* rectifiers, which carries part of the threshold offset.
xmb1  ib       ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmb2  ib       ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmb3  ib       ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmb4  ib       ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58

* pmos bias
xmb5  pbias    ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmb6  pbias    pbias    vdd      vdd sky130_fd_pr__pfet_01v8    w=8    l=1     ad=2.32  as=2.32  pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Signal rectifier
* ------------------------------------------------------------------------------
* input pair, 10.8 kohm loads
xms1  sig_on   inp      sig_tail vss sky130_fd_pr__nfet_01v8    w=3    l=0.3   ad=0.87  as=0.87  pd=6.58  ps=6.58
xms2  sig_op   inn      sig_tail vss sky130_fd_pr__nfet_01v8    w=3    l=0.3   ad=0.87  as=0.87  pd=6.58  ps=6.58
xrs1  vdd      sig_on   vss          sky130_fd_pr__res_high_po  w=1    l=32
xrs2  vdd      sig_op   vss          sky130_fd_pr__res_high_po  w=1    l=32

* tail, 75 uA
xms3  sig_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xms4  sig_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xms5  sig_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xms6  sig_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xms7  sig_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xms8  sig_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58

* max follower and level shift
* The follower drains open in power-down, because sig_avg is grounded there
* and the followers would otherwise source current into it.
xms9  sig_drn  enb      vdd      vdd sky130_fd_pr__pfet_01v8    w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xms10 sig_drn  sig_on   sig_src  vss sky130_fd_pr__nfet_01v8    w=6    l=0.3   ad=1.74  as=1.74  pd=12.58 ps=12.58
xms11 sig_drn  sig_op   sig_src  vss sky130_fd_pr__nfet_01v8    w=6    l=0.3   ad=1.74  as=1.74  pd=12.58 ps=12.58
xrs3  sig_src  sig_rect vss          sky130_fd_pr__res_high_po  w=1    l=36
xms12 sig_rect ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58

* averaging filter, near 50 ns
xrf   sig_rect sig_avg  vss          sky130_fd_pr__res_high_po  w=0.35 l=46
xcf   sig_avg  vss                   sky130_fd_pr__cap_mim_m3_1 w=19   l=19

* ------------------------------------------------------------------------------
* Threshold divider
* ------------------------------------------------------------------------------
* Tap a sets the assert level (7 units below refp) and tap b the release
* level (6 units). Both are fractions of VDD.
xrd1  vdd      refp     vss          sky130_fd_pr__res_high_po  w=1    l=135.7
xrd2  refp     div1     vss          sky130_fd_pr__res_high_po  w=1    l=4.1
xrd3  div1     div2     vss          sky130_fd_pr__res_high_po  w=1    l=4.1
xrd4  div2     div3     vss          sky130_fd_pr__res_high_po  w=1    l=4.1
xrd5  div3     div4     vss          sky130_fd_pr__res_high_po  w=1    l=4.1
xrd6  div4     div5     vss          sky130_fd_pr__res_high_po  w=1    l=4.1
xrd7  div5     tap_b    vss          sky130_fd_pr__res_high_po  w=1    l=4.1
xrd8  tap_b    tap_a    vss          sky130_fd_pr__res_high_po  w=1    l=4.1
xrd9  tap_a    div_bot  vss          sky130_fd_pr__res_high_po  w=1    l=1030.75
xmd1  div_bot  en       vss      vss sky130_fd_pr__nfet_01v8    w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

* hysteresis select
xmh1  tap_a    sd_raw   refn     vdd sky130_fd_pr__pfet_01v8    w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmh2  tap_b    sd_rawb  refn     vdd sky130_fd_pr__pfet_01v8    w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Replica rectifier
* ------------------------------------------------------------------------------
* Three slices of the signal rectifier in parallel, because the replica
* offset counts twice in the threshold and the extra slices average it down.
* input pairs
xmr1  ref_on   refp     ref_tail vss sky130_fd_pr__nfet_01v8    w=9    l=0.9   ad=2.61  as=2.61  pd=18.58 ps=18.58
xmr2  ref_on   refp     ref_tail vss sky130_fd_pr__nfet_01v8    w=9    l=0.9   ad=2.61  as=2.61  pd=18.58 ps=18.58
xmr3  ref_on   refp     ref_tail vss sky130_fd_pr__nfet_01v8    w=9    l=0.9   ad=2.61  as=2.61  pd=18.58 ps=18.58
xmr4  ref_op   refn     ref_tail vss sky130_fd_pr__nfet_01v8    w=9    l=0.9   ad=2.61  as=2.61  pd=18.58 ps=18.58
xmr5  ref_op   refn     ref_tail vss sky130_fd_pr__nfet_01v8    w=9    l=0.9   ad=2.61  as=2.61  pd=18.58 ps=18.58
xmr6  ref_op   refn     ref_tail vss sky130_fd_pr__nfet_01v8    w=9    l=0.9   ad=2.61  as=2.61  pd=18.58 ps=18.58
xrr1  vdd      ref_on   vss          sky130_fd_pr__res_high_po  w=1    l=32
xrr2  vdd      ref_on   vss          sky130_fd_pr__res_high_po  w=1    l=32
xrr3  vdd      ref_on   vss          sky130_fd_pr__res_high_po  w=1    l=32
xrr4  vdd      ref_op   vss          sky130_fd_pr__res_high_po  w=1    l=32
xrr5  vdd      ref_op   vss          sky130_fd_pr__res_high_po  w=1    l=32
xrr6  vdd      ref_op   vss          sky130_fd_pr__res_high_po  w=1    l=32

* tail
xmr7  ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmr8  ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmr9  ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmr10 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmr11 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmr12 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmr13 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmr14 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmr15 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmr16 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmr17 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmr18 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmr19 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmr20 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmr21 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmr22 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmr23 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmr24 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58

* max follower and level shift
xmr25 ref_drn  enb      vdd      vdd sky130_fd_pr__pfet_01v8    w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmr26 ref_drn  enb      vdd      vdd sky130_fd_pr__pfet_01v8    w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmr27 ref_drn  enb      vdd      vdd sky130_fd_pr__pfet_01v8    w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmr28 ref_drn  ref_on   ref_src  vss sky130_fd_pr__nfet_01v8    w=6    l=0.3   ad=1.74  as=1.74  pd=12.58 ps=12.58
xmr29 ref_drn  ref_on   ref_src  vss sky130_fd_pr__nfet_01v8    w=6    l=0.3   ad=1.74  as=1.74  pd=12.58 ps=12.58
xmr30 ref_drn  ref_on   ref_src  vss sky130_fd_pr__nfet_01v8    w=6    l=0.3   ad=1.74  as=1.74  pd=12.58 ps=12.58
xmr31 ref_drn  ref_op   ref_src  vss sky130_fd_pr__nfet_01v8    w=6    l=0.3   ad=1.74  as=1.74  pd=12.58 ps=12.58
xmr32 ref_drn  ref_op   ref_src  vss sky130_fd_pr__nfet_01v8    w=6    l=0.3   ad=1.74  as=1.74  pd=12.58 ps=12.58
xmr33 ref_drn  ref_op   ref_src  vss sky130_fd_pr__nfet_01v8    w=6    l=0.3   ad=1.74  as=1.74  pd=12.58 ps=12.58
xrr7  ref_src  ref_rect vss          sky130_fd_pr__res_high_po  w=1    l=36
xrr8  ref_src  ref_rect vss          sky130_fd_pr__res_high_po  w=1    l=36
xrr9  ref_src  ref_rect vss          sky130_fd_pr__res_high_po  w=1    l=36
xmr34 ref_rect ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmr35 ref_rect ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmr36 ref_rect ib       vss      vss sky130_fd_pr__nfet_01v8    w=8    l=4     ad=2.32  as=2.32  pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
* input stage, 25 uA for a quick recovery from the rail
xmc1  cmp_tail pbias    vdd      vdd sky130_fd_pr__pfet_01v8    w=8    l=1     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmc2  cmp_tail pbias    vdd      vdd sky130_fd_pr__pfet_01v8    w=8    l=1     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmc3  cmp_mir  sig_avg  cmp_tail vdd sky130_fd_pr__pfet_01v8    w=48   l=0.5   ad=13.92 as=13.92 pd=96.58 ps=96.58
xmc4  cmpo     ref_rect cmp_tail vdd sky130_fd_pr__pfet_01v8    w=48   l=0.5   ad=13.92 as=13.92 pd=96.58 ps=96.58
xmc5  cmp_mir  cmp_mir  vss      vss sky130_fd_pr__nfet_01v8    w=8    l=2     ad=2.32  as=2.32  pd=16.58 ps=16.58
xmc6  cmpo     cmp_mir  vss      vss sky130_fd_pr__nfet_01v8    w=8    l=2     ad=2.32  as=2.32  pd=16.58 ps=16.58

* gain stage
* xmc7 is small because cmpo rests near a rail while the signal is far from
* the threshold and must slew back on a few mV of overdrive. Its trip offset
* is divided by the gain of the input stage.
xmc7  cmp2     cmpo     vss      vss sky130_fd_pr__nfet_01v8    w=4    l=0.5   ad=1.16  as=1.16  pd=8.58  ps=8.58
xmc8  cmp2     pbias    vdd      vdd sky130_fd_pr__pfet_01v8    w=8    l=1     ad=2.32  as=2.32  pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Output logic
* ------------------------------------------------------------------------------
* sd_raw = nor(cmp2, enb)
xml1  sd_raw   cmp2     vss      vss sky130_fd_pr__nfet_01v8    w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xml2  sd_raw   enb      vss      vss sky130_fd_pr__nfet_01v8    w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xml3  nor_mid  cmp2     vdd      vdd sky130_fd_pr__pfet_01v8    w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xml4  sd_raw   enb      nor_mid  vdd sky130_fd_pr__pfet_01v8    w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58

* hysteresis control
xml5  sd_rawb  sd_raw   vss      vss sky130_fd_pr__nfet_01v8    w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xml6  sd_rawb  sd_raw   vdd      vdd sky130_fd_pr__pfet_01v8    w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
xmp1  enb      en       vss      vss sky130_fd_pr__nfet_01v8    w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp2  enb      en       vdd      vdd sky130_fd_pr__pfet_01v8    w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmp3  ib       enb      vss      vss sky130_fd_pr__nfet_01v8    w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp4  pbias    en       vdd      vdd sky130_fd_pr__pfet_01v8    w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* Both comparator stages park on the no-signal side and sig_avg is
* discharged, so sd_raw stays low while the filter settles after enable.
xmp5  sig_avg  enb      vss      vss sky130_fd_pr__nfet_01v8    w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp6  cmpo     enb      vss      vss sky130_fd_pr__nfet_01v8    w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp7  cmp2     en       vdd      vdd sky130_fd_pr__pfet_01v8    w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xcw1  inp      vss                   sky130_fd_pr__cap_mim_m3_1 w=1    l=1
xcw2  inn      vss                   sky130_fd_pr__cap_mim_m3_1 w=1    l=1
xcw3  ib       vss                   sky130_fd_pr__cap_mim_m3_1 w=1.5  l=1.5
xcw4  pbias    vss                   sky130_fd_pr__cap_mim_m3_1 w=1    l=1
xcw5  refp     vss                   sky130_fd_pr__cap_mim_m3_1 w=1    l=1
xcw6  refn     vss                   sky130_fd_pr__cap_mim_m3_1 w=1    l=1
xcw7  ref_rect vss                   sky130_fd_pr__cap_mim_m3_1 w=1    l=1
xcw8  en       vss                   sky130_fd_pr__cap_mim_m3_1 w=1.5  l=1.5
xcw9  enb      vss                   sky130_fd_pr__cap_mim_m3_1 w=1.5  l=1.5
xcw10 sd_raw   vss                   sky130_fd_pr__cap_mim_m3_1 w=1.5  l=1.5
xcw11 sd_rawb  vss                   sky130_fd_pr__cap_mim_m3_1 w=1    l=1

.ends sigdet
