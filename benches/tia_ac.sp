Magelin amplifier AC bench
* ------------------------------------------------------------------------------
* tia_ac.sp  Transimpedance to vo with the gain control set
* ------------------------------------------------------------------------------

.include ../spice/rx_core.spice

.param vdd=1.8
.param idc=0

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
ven   en    0 {vdd}
vfast fast  0 0

* ------------------------------------------------------------------------------
* Photodiode and pad
* ------------------------------------------------------------------------------
* a steady idc sets the gain control as data of that peak-to-peak value does
ipd   vdd   iin dc {idc} ac 1
cpd   vdd   iin 0.5p
cpad  iin   0   0.1p

* ------------------------------------------------------------------------------
* Receiver and loads
* ------------------------------------------------------------------------------
xcore iin outp outn en fast sd_raw vdd 0 rx_core
csd   sd_raw 0 5f
.include far_end.inc

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.ac dec 40 100k 10g

.control
run
let zt = vdb(xcore.vo)
meas ac zt_1m_dbohm find zt at=1e6
meas ac zt_20m_dbohm find zt at=20e6
meas ac zt_peak_dbohm max zt from=20e6 to=10e9
let peaking_db = zt_peak_dbohm - zt_20m_dbohm
let ztmid = zt_20m_dbohm - 3
meas ac f3db_hz when zt=ztmid fall=last
let f3db_ghz = f3db_hz / 1e9
print peaking_db f3db_ghz
.endc

.end
