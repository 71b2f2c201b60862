Magelin mark-density eye bench
* ------------------------------------------------------------------------------
* eye_density.sp  Eye on stretches of 40% and 60% ones
* ------------------------------------------------------------------------------

.include ../spice/rx_core.spice
.include density.inc

.param vdd=1.8
.param ipp=14u
* the PRBS7 lead-in ends at 518 ns, and four stretches of 256 bits follow it
.param tstop=1.338u
.csparam tstop={tstop}
.param osp0=0
.param osn0=0
.csparam ipp={ipp}

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
ven   en    0 {vdd}
vfast fast  0 0

* ------------------------------------------------------------------------------
* Photodiode and pad
* ------------------------------------------------------------------------------
* the pattern rests at 0.5 before the data, so the run starts from the mean
bpd   vdd   iin i={ipp}*v(pat)
cpd   vdd   iin 0.5p
cpad  iin   0   0.1p

* ------------------------------------------------------------------------------
* Receiver
* ------------------------------------------------------------------------------
xcore iin outp outn en fast sd_raw vdd 0 rx_core
csd   sd_raw 0 5f

* ------------------------------------------------------------------------------
* Pads, lines and far-end loads
* ------------------------------------------------------------------------------
.include far_end.inc

* ------------------------------------------------------------------------------
* Power over the eye window
* ------------------------------------------------------------------------------
bpw   pw    0 v=-v(vdd)*i(vdd)*1000

* ------------------------------------------------------------------------------
* Converter outputs
* ------------------------------------------------------------------------------
* the slicing figures show how far the converter is driven towards its limit
.save v(xcore.s2p) v(xcore.s2n)

* ------------------------------------------------------------------------------
* Offset loop preset
* ------------------------------------------------------------------------------
* The offset capacitors start where the loop settles with data. Its time
* constant with limited data is several us, so from the no-swing operating
* point a short run would judge an unsettled loop. Two 0.25 us runs with the
* capacitors held at a trial value give the mean limiter 3 output there, and
* a secant step solves for the value that the low-pass would hold. At 140 uA
* and above the capacitors start at the operating point.
.ic v(xcore.osp)={osp0} v(xcore.osn)={osn0}
.save v(farp) v(farn) v(pat) v(xcore.vagc) v(pw) v(vdd) v(outp) v(outn) v(xcore.vo) v(xcore.xs2d.vref)
+ v(xcore.l3p) v(xcore.l3n) v(xcore.osp) v(xcore.osn)

* the power measure stays in .control, since a .meas card beside a .control
* run makes ngspice simulate twice
.control
op
let trial_p = v(xcore.osp)
let trial_n = v(xcore.osn)
set preset_p = "$&trial_p"
set preset_n = "$&trial_n"

if ipp < 100u
  set index = 1
  repeat 2
    alterparam osp0 = $preset_p
    alterparam osn0 = $preset_n
    reset
    tran 10p 0.25u 0 50p
    meas tran mean_p avg v(xcore.l3p) from=0.1484u to=0.25u
    meas tran mean_n avg v(xcore.l3n) from=0.1484u to=0.25u
    let trial = $preset_p - $preset_n
    let residual = (mean_p - mean_n) - trial
    set trial_$index = "$&trial"
    set residual_$index = "$&residual"
    let common = (mean_p + mean_n) / 2
    let next = trial + residual
    if $index = 2
      let slope = $residual_2 - $residual_1
      let usable = abs(slope) gt 1u
      let next = $trial_2 - usable * $residual_2 * ($trial_2 - $trial_1) / (slope + 1 - usable)
    end
    let next_p = common + next / 2
    let next_n = common - next / 2
    set preset_p = "$&next_p"
    set preset_n = "$&next_n"
    set index = 2
  end
  let preset_mv = ($preset_p - $preset_n) * 1e3
  let first_residual_mv = $residual_1 * 1e3
  print preset_mv first_residual_mv
end

alterparam osp0 = $preset_p
alterparam osn0 = $preset_n
reset
tran 10p $&tstop 0 20p
let window_end = time[length(time)-1]
let window_begin = window_end - 203.2e-9
meas tran power_mw avg v(pw) from=$&window_begin to=$&window_end

* CML tail from the DC drop on both outputs, each a nominal 50 ohm on chip beside 50 ohm
* at the far end
let tail = (2 * v(vdd) - v(outp) - v(outn)) / 25 * 1000
meas tran cml_tail_ma avg tail from=$&window_begin to=$&window_end

* slicing level against the midpoint of vo's top and bottom in the window, as a
* share of vo's swing there
meas tran vo_top max v(xcore.vo) from=$&window_begin to=$&window_end
meas tran vo_bottom min v(xcore.vo) from=$&window_begin to=$&window_end
meas tran vref_mean avg v(xcore.xs2d.vref) from=$&window_begin to=$&window_end
let vo_swing_mv = (vo_top - vo_bottom) * 1000
let slice_error_pct = (vref_mean - (vo_top + vo_bottom) / 2) / (vo_top - vo_bottom) * 100
print vo_swing_mv slice_error_pct

* converter output extremes against its 0.5 V limit on either side
let converter = (v(xcore.s2p) - v(xcore.s2n)) * 1000
meas tran converter_high_mv max converter from=$&window_begin to=$&window_end
meas tran converter_low_mv min converter from=$&window_begin to=$&window_end

* slicing level against vo's midpoint over the last 128 bits of each stretch
let stretch_begin = 518e-9
let stretch_length = 204.8e-9
let index = 0
repeat 4
  let span_end = stretch_begin + (index + 1) * stretch_length
  let span_begin = span_end - stretch_length / 2
  meas tran stretch_top max v(xcore.vo) from=$&span_begin to=$&span_end
  meas tran stretch_bottom min v(xcore.vo) from=$&span_begin to=$&span_end
  meas tran stretch_vref avg v(xcore.xs2d.vref) from=$&span_begin to=$&span_end
  let level = (stretch_vref - (stretch_top + stretch_bottom) / 2) / (stretch_top - stretch_bottom) * 100
  let swing = (stretch_top - stretch_bottom) * 1000
  if index = 0
    let slice_40a_pct = level
    let swing_40a_mv = swing
  end
  if index = 1
    let slice_60a_pct = level
    let swing_60a_mv = swing
  end
  if index = 2
    let slice_40b_pct = level
    let swing_40b_mv = swing
  end
  if index = 3
    let slice_60b_pct = level
    let swing_60b_mv = swing
  end
  let index = index + 1
end
let slice_shift_pct = (slice_60a_pct + slice_60b_pct - slice_40a_pct - slice_40b_pct) / 2
let swing_shift_pct = (swing_60a_mv + swing_60b_mv - swing_40a_mv - swing_40b_mv) / (swing_40a_mv + swing_40b_mv) * 100
print slice_40a_pct slice_60a_pct slice_40b_pct slice_60b_pct slice_shift_pct
print swing_40a_mv swing_60a_mv swing_40b_mv swing_60b_mv swing_shift_pct

let vdiff = v(farp) - v(farn)
let vagc = v(xcore.vagc)
set wr_singlescale
set wr_vecnames
wrdata eye.dat vdiff vagc pat
.endc

.end
