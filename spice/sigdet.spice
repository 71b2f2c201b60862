* ------------------------------------------------------------------------------
* sigdet.spice  Rectifying signal detector
* ------------------------------------------------------------------------------

.subckt sigdet inp inn sd_raw en ib vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* ib diode
XMB1  ib       ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit, long for current match
XMB2  ib       ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMB3  ib       ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMB4  ib       ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit

* pmos bias
XMB5  pbias    ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMB6  pbias    pbias    vdd      vdd sky130_fd_pr__pfet_01v8    w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58    $ wide for low Vdsat at the comparator tail

* ------------------------------------------------------------------------------
* Signal rectifier
* ------------------------------------------------------------------------------
* input pair
XMS1  sig_on   inp      sig_tail vss sky130_fd_pr__nfet_01v8    w=3    l=0.3  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ largest area within the 15 fF input load
XMS2  sig_op   inn      sig_tail vss sky130_fd_pr__nfet_01v8    w=3    l=0.3  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ matched to XMS1
XRS1  vdd      sig_on   vss          sky130_fd_pr__res_high_po  w=1    l=32                                          $ 10.8 kohm, 0.4 V drop, gain near 4
XRS2  vdd      sig_op   vss          sky130_fd_pr__res_high_po  w=1    l=32                                          $ matched to XRS1

* tail
XMS3  sig_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMS4  sig_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMS5  sig_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMS6  sig_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMS7  sig_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMS8  sig_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit

* max follower
* The follower drains are opened in power-down. sig_avg is grounded there and
* the followers would otherwise source current into it.
XMS9  sig_drn  enb      vdd      vdd sky130_fd_pr__pfet_01v8    w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 10 mV drop at 12.5 uA
XMS10 sig_drn  sig_on   sig_src  vss sky130_fd_pr__nfet_01v8    w=6    l=0.3  ad=1.74  as=1.74  pd=12.58 ps=12.58    $ area for offset, light load on sig_on
XMS11 sig_drn  sig_op   sig_src  vss sky130_fd_pr__nfet_01v8    w=6    l=0.3  ad=1.74  as=1.74  pd=12.58 ps=12.58    $ matched to XMS10
XRS3  sig_src  sig_rect vss          sky130_fd_pr__res_high_po  w=1    l=36                                          $ 12 kohm, 0.15 V shift for comparator headroom
XMS12 sig_rect ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit

* averaging filter
XRF   sig_rect sig_avg  vss          sky130_fd_pr__res_high_po  w=0.35 l=46                                          $ 47 kohm, 90 ns with XCF and XRS3
XCF   sig_avg  vss                   sky130_fd_pr__cap_mim_m3_1 w=27   l=27                                          $ 1.5 pF

* ------------------------------------------------------------------------------
* Threshold divider
* ------------------------------------------------------------------------------
* Tap A sets the assert level and tap B the release level. Both are fractions
* of VDD and do not move with mobility or sheet resistance.
XRD1  vdd      refp     vss          sky130_fd_pr__res_high_po  w=1    l=61                                          $ sets replica common mode near VDD-0.25 V
XRD2  refp     div_mid  vss          sky130_fd_pr__res_high_po  w=1    l=2.93                                        $ 1.33 kohm unit, 15 mV at 11 uA
XRD3  div_mid  tap_b    vss          sky130_fd_pr__res_high_po  w=1    l=2.93                                        $ 1.33 kohm unit, 15 mV at 11 uA
XRD4  tap_b    tap_a    vss          sky130_fd_pr__res_high_po  w=1    l=2.93                                        $ 1.33 kohm unit, 15 mV at 11 uA
XRD5  tap_a    div_bot  vss          sky130_fd_pr__res_high_po  w=1    l=438                                         $ 143 kohm, 11 uA
XMD1  div_bot  en       vss      vss sky130_fd_pr__nfet_01v8    w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58     $ on-resistance well below one unit

* hysteresis select
XMH1  tap_a    sd_raw   refn     vdd sky130_fd_pr__pfet_01v8    w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58     $ switches a gate node, size uncritical
XMH2  tap_b    sd_rawb  refn     vdd sky130_fd_pr__pfet_01v8    w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58     $ switches a gate node, size uncritical

* ------------------------------------------------------------------------------
* Replica rectifier
* ------------------------------------------------------------------------------
* Three slices of the signal rectifier in parallel. The replica offset counts
* twice in the threshold, and the extra slices average it down.
XMR1  ref_on   refp     ref_tail vss sky130_fd_pr__nfet_01v8    w=3    l=0.3  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ copy of XMS1
XMR2  ref_on   refp     ref_tail vss sky130_fd_pr__nfet_01v8    w=3    l=0.3  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ copy of XMS1
XMR3  ref_on   refp     ref_tail vss sky130_fd_pr__nfet_01v8    w=3    l=0.3  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ copy of XMS1
XMR4  ref_op   refn     ref_tail vss sky130_fd_pr__nfet_01v8    w=3    l=0.3  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ copy of XMS2
XMR5  ref_op   refn     ref_tail vss sky130_fd_pr__nfet_01v8    w=3    l=0.3  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ copy of XMS2
XMR6  ref_op   refn     ref_tail vss sky130_fd_pr__nfet_01v8    w=3    l=0.3  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ copy of XMS2
XRR1  vdd      ref_on   vss          sky130_fd_pr__res_high_po  w=1    l=32                                          $ copy of XRS1
XRR2  vdd      ref_on   vss          sky130_fd_pr__res_high_po  w=1    l=32                                          $ copy of XRS1
XRR3  vdd      ref_on   vss          sky130_fd_pr__res_high_po  w=1    l=32                                          $ copy of XRS1
XRR4  vdd      ref_op   vss          sky130_fd_pr__res_high_po  w=1    l=32                                          $ copy of XRS2
XRR5  vdd      ref_op   vss          sky130_fd_pr__res_high_po  w=1    l=32                                          $ copy of XRS2
XRR6  vdd      ref_op   vss          sky130_fd_pr__res_high_po  w=1    l=32                                          $ copy of XRS2

* tail
XMR7  ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMR8  ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMR9  ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMR10 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMR11 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMR12 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMR13 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMR14 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMR15 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMR16 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMR17 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMR18 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMR19 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMR20 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMR21 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMR22 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMR23 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMR24 ref_tail ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit

* max follower
XMR25 ref_drn  enb      vdd      vdd sky130_fd_pr__pfet_01v8    w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58     $ copy of XMS9
XMR26 ref_drn  enb      vdd      vdd sky130_fd_pr__pfet_01v8    w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58     $ copy of XMS9
XMR27 ref_drn  enb      vdd      vdd sky130_fd_pr__pfet_01v8    w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58     $ copy of XMS9
XMR28 ref_drn  ref_on   ref_src  vss sky130_fd_pr__nfet_01v8    w=6    l=0.3  ad=1.74  as=1.74  pd=12.58 ps=12.58    $ copy of XMS10
XMR29 ref_drn  ref_on   ref_src  vss sky130_fd_pr__nfet_01v8    w=6    l=0.3  ad=1.74  as=1.74  pd=12.58 ps=12.58    $ copy of XMS10
XMR30 ref_drn  ref_on   ref_src  vss sky130_fd_pr__nfet_01v8    w=6    l=0.3  ad=1.74  as=1.74  pd=12.58 ps=12.58    $ copy of XMS10
XMR31 ref_drn  ref_op   ref_src  vss sky130_fd_pr__nfet_01v8    w=6    l=0.3  ad=1.74  as=1.74  pd=12.58 ps=12.58    $ copy of XMS11
XMR32 ref_drn  ref_op   ref_src  vss sky130_fd_pr__nfet_01v8    w=6    l=0.3  ad=1.74  as=1.74  pd=12.58 ps=12.58    $ copy of XMS11
XMR33 ref_drn  ref_op   ref_src  vss sky130_fd_pr__nfet_01v8    w=6    l=0.3  ad=1.74  as=1.74  pd=12.58 ps=12.58    $ copy of XMS11
XRR7  ref_src  ref_rect vss          sky130_fd_pr__res_high_po  w=1    l=36                                          $ copy of XRS3
XRR8  ref_src  ref_rect vss          sky130_fd_pr__res_high_po  w=1    l=36                                          $ copy of XRS3
XRR9  ref_src  ref_rect vss          sky130_fd_pr__res_high_po  w=1    l=36                                          $ copy of XRS3
XMR34 ref_rect ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMR35 ref_rect ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit
XMR36 ref_rect ib       vss      vss sky130_fd_pr__nfet_01v8    w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 12.5 uA unit

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
* input stage
XMC1  cmp_tail pbias    vdd      vdd sky130_fd_pr__pfet_01v8    w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58    $ copy of XMB6, 12.5 uA
XMC2  cmp_mir  sig_avg  cmp_tail vdd sky130_fd_pr__pfet_01v8    w=48   l=0.5  ad=13.92 as=13.92 pd=96.58 ps=96.58    $ area for offset, weak inversion for headroom
XMC3  cmpo     ref_rect cmp_tail vdd sky130_fd_pr__pfet_01v8    w=48   l=0.5  ad=13.92 as=13.92 pd=96.58 ps=96.58    $ matched to XMC2
XMC4  cmp_mir  cmp_mir  vss      vss sky130_fd_pr__nfet_01v8    w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58    $ area for offset
XMC5  cmpo     cmp_mir  vss      vss sky130_fd_pr__nfet_01v8    w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58    $ matched to XMC4

* gain stage
* XMC6 and XMC7 run at the current density of XMC5. The stage then trips with
* the input stage balanced and adds no systematic offset.
XMC6  cmp2     cmpo     vss      vss sky130_fd_pr__nfet_01v8    w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58    $ copy of XMC5
XMC7  cmp2     cmpo     vss      vss sky130_fd_pr__nfet_01v8    w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58    $ copy of XMC5
XMC8  cmp2     pbias    vdd      vdd sky130_fd_pr__pfet_01v8    w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58    $ copy of XMB6, 12.5 uA

* ------------------------------------------------------------------------------
* Output logic
* ------------------------------------------------------------------------------
* sd_raw = nor(cmp2, enb)
XML1  sd_raw   cmp2     vss      vss sky130_fd_pr__nfet_01v8    w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58     $ minimum logic
XML2  sd_raw   enb      vss      vss sky130_fd_pr__nfet_01v8    w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58     $ minimum logic
XML3  nor_mid  cmp2     vdd      vdd sky130_fd_pr__pfet_01v8    w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58     $ series pair, sized for a sub-ns rise
XML4  sd_raw   enb      nor_mid  vdd sky130_fd_pr__pfet_01v8    w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58     $ series pair, sized for a sub-ns rise

* hysteresis control
XML5  sd_rawb  sd_raw   vss      vss sky130_fd_pr__nfet_01v8    w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58     $ minimum logic
XML6  sd_rawb  sd_raw   vdd      vdd sky130_fd_pr__pfet_01v8    w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58     $ minimum logic, balanced

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
XMP1  enb      en       vss      vss sky130_fd_pr__nfet_01v8    w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58     $ minimum logic
XMP2  enb      en       vdd      vdd sky130_fd_pr__pfet_01v8    w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58     $ minimum logic, balanced
XMP3  ib       enb      vss      vss sky130_fd_pr__nfet_01v8    w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58     $ holds the mirrors off
XMP4  pbias    en       vdd      vdd sky130_fd_pr__pfet_01v8    w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58     $ holds the pmos sources off

* Both comparator stages are parked on the no-signal side and sig_avg is
* discharged. sd_raw then stays low while the filter settles after enable.
XMP5  sig_avg  enb      vss      vss sky130_fd_pr__nfet_01v8    w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58     $ empties XCF well within a power-down
XMP6  cmpo     enb      vss      vss sky130_fd_pr__nfet_01v8    w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58     $ minimum, node is unloaded
XMP7  cmp2     en       vdd      vdd sky130_fd_pr__pfet_01v8    w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58     $ minimum, node is unloaded

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
XCW1  inp      vss                   sky130_fd_pr__cap_mim_m3_1 w=1    l=1                                           $ 2.6 fF, input route
XCW2  inn      vss                   sky130_fd_pr__cap_mim_m3_1 w=1    l=1                                           $ 2.6 fF, input route
XCW3  ib       vss                   sky130_fd_pr__cap_mim_m3_1 w=1.5  l=1.5                                         $ 5.4 fF, bias route
XCW4  pbias    vss                   sky130_fd_pr__cap_mim_m3_1 w=1    l=1                                           $ 2.6 fF
XCW5  refp     vss                   sky130_fd_pr__cap_mim_m3_1 w=1    l=1                                           $ 2.6 fF
XCW6  refn     vss                   sky130_fd_pr__cap_mim_m3_1 w=1    l=1                                           $ 2.6 fF
XCW7  ref_rect vss                   sky130_fd_pr__cap_mim_m3_1 w=1    l=1                                           $ 2.6 fF
XCW8  en       vss                   sky130_fd_pr__cap_mim_m3_1 w=1.5  l=1.5                                         $ 5.4 fF, control route
XCW9  enb      vss                   sky130_fd_pr__cap_mim_m3_1 w=1.5  l=1.5                                         $ 5.4 fF, fans out across the block
XCW10 sd_raw   vss                   sky130_fd_pr__cap_mim_m3_1 w=1.5  l=1.5                                         $ 5.4 fF, output route
XCW11 sd_rawb  vss                   sky130_fd_pr__cap_mim_m3_1 w=1    l=1                                           $ 2.6 fF

.ends sigdet
