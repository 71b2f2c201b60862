Magelin amplifier alone, dark AC bench
* ------------------------------------------------------------------------------
* tia_alone.sp  Dark transimpedance and bandwidth of the amplifier alone
* ------------------------------------------------------------------------------

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply, bias and controls
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
ven   en    0 {vdd}
* the constant-gm and swing currents that the bias block gives
ibt   vdd   ib  50u
isw   vdd   isw 100u
* gain control parked, as in the dark
vagc  vagc  0   0

* ------------------------------------------------------------------------------
* Photodiode and pad
* ------------------------------------------------------------------------------
ipd   vdd   iin dc 0 ac 1
cpd   vdd   iin 0.5p
cpad  iin   0   0.1p

* ------------------------------------------------------------------------------
* Amplifier and load
* ------------------------------------------------------------------------------
xdut  iin vo vagc en ib isw vdd 0 tia
* gates of the converter pair and the detector's comparator
cvo   vo    0   60f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.ac dec 40 100k 10g

.control
run
let zt = vdb(vo)
meas ac zt_dbohm find zt at=20e6
let ztmid = zt_dbohm - 3
meas ac f3db_hz when zt=ztmid fall=last
let f3db_ghz = f3db_hz / 1e9
print zt_dbohm f3db_ghz
.endc

.end
