Magelin converter AC bench
* ------------------------------------------------------------------------------
* s2d_ac.sp  Converter gain and bandwidth into limiter 1
* ------------------------------------------------------------------------------

.include ../spice/la_sub.spice

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vfast fast  0 0
* the constant-gm outputs, 50 uA each
ibs   vdd   ibs 50u
ibl   vdd   ibl 50u

* ------------------------------------------------------------------------------
* Amplifier output
* ------------------------------------------------------------------------------
* vo in the middle of its range, 0.35 V below the supply
vvo   vo    0 dc {vdd-0.35} ac 1

* ------------------------------------------------------------------------------
* Converter loaded by limiter 1
* ------------------------------------------------------------------------------
xdut  vo outp outn fast ibs vdd 0 s2d
vcm   cm    0 {vdd-0.28}
xla1  outp outn l1p l1n cm cm ibl vdd 0 la_sub
cl1p  l1p   0 20f
cl1n  l1n   0 20f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.ac dec 40 100k 20g

.control
run
let g = db(v(outp) - v(outn))
meas ac gain_db find g at=100e6
let mid = gain_db - 3
meas ac f3 when g=mid fall=1
let bw_ghz = f3 / 1e9
let gain = 10^(gain_db / 20)
print gain bw_ghz
.endc

.end
