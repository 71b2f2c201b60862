===============
Design failures
===============

Each failure met while designing the receiver is listed with its cause and fix,
in the order in which it was found. The figures come from hand runs of the
project's benches at the named corner (ngspice 45, models of the kit's combined
library), unless a sign-off run is named.

1. CML tail outside the model bins
==================================

The 11 mA tail of the output stage was drawn as one 1100 um device. ngspice
stopped with "could not find a valid modelname", since the kit bins
nfet_01v8 up to 1010 um. The tail is now two 550 um halves.

2. Pattern source stalled the time step
=======================================

The PRBS7 source used ngspice's PWL repeat (r=). A third of the way into the
second period the time step fell to 2.5e-23 s and the run stopped. The
generator now writes every period out, forty-six in all, enough for the longest bench.

3. Lossless line stalled the time step
======================================

With the 50 ohm, 200 ps output lines written as ngspice T elements, the 1.4 mA
eye run stopped at 171 ns with "Timestep too small". The lines are now five LC
sections each (cut-off near 8 GHz). Ten sections took 5 minutes for a 1.5 us
run, five took 3 minutes, and both gave the same eye within 0.3 mV.

4. No headroom for vo at ss and -40 C
=====================================

In the dark the follower holds the feedback node at the input, so the
amplifier output sits at Vgs1 + Vgs3. On this kit nfet_01v8 at L = 0.15 um
needs 0.78 V at 5 uA/um and 0.82 V at 10 uA/um at ss and -40 C, so vo sat at
1.60 V against a 1.62 V supply and the bleed and load had nothing left. A
100 uA pedestal current now flows from a PMOS into the input and through Rf,
so the feedback node sits 0.2 V below the input. The follower was widened to
400 um for 10 uA/um. The replica in the gain-control detector carries the same
pedestal. At ss, 1.62 V and -40 C the dark vo is now 1.42 V.

5. Swing reference lost regulation at ss and -40 C
==================================================

The swing loop set VDD/4 across its replica resistor. Its PMOS diode needed a
source-gate voltage of 1.34 V at ss and -40 C, which left the NMOS between
them in triode and the loop at its rail, with 60 uA in place of 90 uA. The
reference is now VDD/8 from eight equal resistor units, and the diode and its
mirrors are 64 um wide at L = 0.5 um. The loop now delivers 90 uA there and
99.7 uA at tt.

6. Amplifier loop peaking under full gain control
=================================================

With Rf shunted to 180 ohm or less the input pole rose above the pole at vo,
and the transimpedance peaked by 24 dB to 40 dB at 1.6 mA (tia_ac, tt). A PMOS
shunt from VDD to vo, as planned, cut the peaking only when it drew 5 mA to
11 mA, and at ff, 1.98 V and 105 C it drove T1 into triode and closed the eye
at 1.4 mA (pulse-width distortion 0.21 UI). The gain shunt is now 60 ohm in
series with a 20 pF MIM capacitor from vo to an NMOS switch to ground, so it
draws no DC current and acts above 130 MHz, near the loop's crossover. The
switch's gate is driven from a sense device beside the AGC device (gate vagc,
source and body on fb), so the gain falls as Rf does at every corner. A second
series capacitor across Rf, switched by another AGC device, adds lead at full
gain control. The peaking is now 0.4 dB or less from 0 to 1.6 mA at tt, at ss,
1.62 V and -40 C, and at ff, 1.98 V and 105 C.

7. Gain-control threshold moved with the corner
===============================================

The 1/16-scale replica put the threshold 0.29 V to 0.40 V below the dark vo in
place of 0.2 V, since its narrow pedestal device ran 30% high at ff and 105 C,
its sink had another channel length than its reference, and its Rf had another
width, so the resistor heads weighed differently with temperature. The replica
is now at 1/4 scale, every current comes from the same unit devices as the
amplifier's, and its Rf and load are four units of the amplifier's own
resistors in series. The threshold is now 0.20 V at tt, 0.22 V at ff, 1.98 V
and 105 C, and 0.17 V at ss, 1.62 V and -40 C.

8. Follower sink in triode under light
======================================

At ff, 1.98 V and 105 C the feedback node fell to 0.1 V under regulation, with
the pedestal at 150 uA, and the 400 um sink left saturation. The pedestal is
now 100 uA and the sink 800 um wide, with a replica sink of the same density.

9. Gain-control pump short of range at ss and -40 C
===================================================

At 1.6 mA and ss, 1.62 V and -40 C the charge pump's PMOS could not lift vagc
above 1.37 V, so the loop left regulation. The pump mirror is now 8 um wide.

10. Gain shunt half on in the dark at ff and 105 C
==================================================

Leakage of the sense mirror's PMOS at ff and 105 C held the shunt switch's
gate at 0.52 V in the dark, which cut the dark bandwidth from 0.60 GHz to
0.45 GHz. A 100 kohm resistor now holds the gate low.

11. Power-down leakage of the follower header
=============================================

At ff, 1.98 V and 105 C the macro drew 12.5 uA in power-down (pd_current, hand
run). The 120 um, 0.15 um PMOS header on the follower's drain leaked 10.5 uA
through T3, Rf and the input clamp, and the sense mirror of the gain shunt
another 2 uA. The header is now 400 um at L = 0.5 um, and the same run gives
1.9 uA.

12. Input above the supply at wake-up under light
=================================================

With 0.8 mA to 1.6 mA of light at wake-up, the input clamp opened before the
bias and the gain control were up, and iin rose to 2.68 V for about 25 ns
(tia and agcdet with the bias block, tt). A PMOS clamp from iin to ground,
with its gate then at VDD/4, held iin to 1.58 V at tt and 1.46 V at ff,
1.98 V and 105 C. It stays off below about 1.1 V, above the highest input level
in regulation. Its gate divider was later moved to VDD/5 (item 16).

13. Pedestal followed the constant-gm current
=============================================

The first pedestal came from the constant-gm reference, so it was 56 uA at ss,
1.62 V and -40 C with high resistors, where the headroom was needed, and
163 uA at ff and 105 C, where it pushed the follower's sink near triode. The
pedestal and the replica's threshold unit now come from the swing current.

14. Gain-control ripple read as overshoot
=========================================

At ff, 1.98 V and 105 C with low resistors, vagc moved only 27 mV when 1.4 mA
data started, and the pump's ripple of 14 mV made the overshoot figure 38.6 %
against its 25 % limit. The pump now steers 10 uA into 10 pF, with 1 uA of
discharge.

15. Eye bench simulated twice
=============================

A .meas card beside a .control block with run makes ngspice 45 run the
transient twice in batch mode. The eye bench's power measure is now inside
.control, which halves its time.

16. Input above the supply at ss and -40 C after power-down
===========================================================

With the overload clamp's gate held by a divider that was switched off in
power-down, the gate had to discharge from VDD when en rose, so the clamp was
late, and the input reached 1.85 V against the 1.62 V supply at ss and -40 C
(pd_light with 1.6 mA data, signoff sim). The gate now rests at vss in
power-down, the divider sits at VDD/5, and the clamp is 200 um wide. The input
now peaks at 1.46 V there and 1.19 V at ff, 1.98 V and 105 C (pd_light,
signoff sim, steady 1.6 mA).

17. Power-down bench too slow for CI
====================================

With the 1.6 mA PRBS7 pattern, the power-down bench ran 28 minutes for each
corner, since the pattern's edges held the time step small over all 721
transistors of the sequencer. It now applies a steady 1.6 mA, the peak of that
data, which loads both input clamps harder, and runs in under 4 minutes.

18. SignalDetect low at 14 uA at two corners
============================================

The detector asserted near 132 mV pp at its inputs, a threshold chosen for
18 kohm from iin to the first limiter's output. In the core that gain is
8.4 kohm at ss, 1.62 V and -40 C and 16.7 kohm at ss, 1.62 V and 105 C, so at
14 uA the detector stayed low at ss and -40 C (filter 8.6 mV under the
threshold) and at ff, 1.98 V and 105 C (1.6 mV under). The threshold divider's
units are now 1.33 kohm in place of 2 kohm, which puts assert near 88 mV pp,
between the 4 uA and 14 uA levels at every corner (sd, signoff sim, all
corners: 13 mV to 32 mV under the threshold at 4 uA, 38 mV to 80 mV over it at
14 uA).

19. Planted fault stopped applying
==================================

The pedestal fault was written as a patch against the amplifier before the
pedestal moved to the swing current. Once that line changed, the patch no
longer applied, and the fault check of run A stopped with an error in place of
a catch. The patch was made again against the present amplifier, and the
noise row then read 5.30 uA against 1 uA in the patched copy (run C of the
design review), and run E caught the fault.

20. SignalDetect ramp voided at ss and 105 C
============================================

The ramp bench ended 0.1 us after the light did. At ss and 105 C the detector
released only 0.42 us after the light was gone, because the converter
reference's step as the mean falls reads as signal, so the release measure
found nothing and the run was voided with the figures that rested on it. The
ramp now rises over 2 us, falls over 1 us and stays dark for 0.5 us, and the
hysteresis, a quotient that the late release made meaningless, is no longer
computed.

21. Start-up time could not fail
================================

The start-up bench timed the reference only after the ramp had ended and
judged it against its own end value. With the start-up transistor removed the
reference stayed at zero, which is also its end value, so the row read
0.0105 us and passed while only the supply-current row failed. The settling is
now timed from the moment VDD reaches 1.62 V, the reference must also lie
within 5% of its operating points at 1.62 V and at the corner's supply, and a
100 us ramp runs after the 1 us one. With the leg removed the row reads
2.06 us to 20.2 us at tt, ss and -40 C, and ff and 105 C (startup, signoff sim
in a patched copy), and the leg's removal is now a planted fault.

22. Supply dependence read as slow start-up
===========================================

The first slow-ramp run judged the constant-gm reference against its end
value from the moment VDD passed 1.62 V. At ff, 1.98 V and 105 C the ramp goes
on for 18 us after that, and the reference moves from 128.6 mV to 139.7 mV
across Rs between 1.62 V and 1.98 V (8.6%), so the row read 6.3 us with the
bias fully started. The band now spans the operating points at both ends of
the supply range while VDD still ramps, and the end value is judged only once
the ramp is over (startup, signoff sim, every corner: 0 us).

23. Eye measurement folded late edges
=====================================

The eye script folded every crossing into one UI around the mean crossing
phase and paired an edge with its run only within half a UI. A crossing 0.7 UI
late therefore read as 0.3 UI early, and the width came out 0.7 UI in place of
0.3 UI. The rising edges of a waveform whose '1' runs were 0.6 UI short were
dropped from the pulse-width figure, and the script stopped. Each transition
of the sent pattern now takes the crossing of its own direction nearest its
boundary within 1 UI, crossings that no transition owns count against the
nearest boundary, and the three cases are tests that the old script fails.

24. Limiter gain-bandwidth, third attempt
=========================================

The limiter stage's own rows ask for a gain of 3 at 3.5 GHz with the next stage
as load. Widening the pair to 80 um (second attempt) reached 3.08 but cut the
bandwidth to 2.14 GHz at ss, 1.62 V and 105 C. The third attempt added
neutralising MIM capacitors of 2.7 um by 2.7 um (about 15 fF, near the pair's
Cgd) from each input to the output of the same side, which cancels most of the
Miller capacitance that the previous stage sees. The stage bandwidth rose from
2.78 GHz to 3.36 GHz at ss and 105 C and from 3.60 GHz to 4.12 GHz at tt, with
the gain unchanged at 2.85 and 2.66, but the capacitors load the third stage's
own outputs, and its bandwidth into the CML predriver fell from 3.95 GHz to
3.31 GHz, below the 3.5 GHz that it met before (la_ac, signoff sim, tt and ss
and 105 C). The gain-bandwidth product at ss and 105 C was 7.9 GHz in the first
cut and 9.6 GHz with neutralisation, against the 10.5 GHz that the rows ask,
near the pair's fT over the capacitance of a stage loaded by its twin. The
capacitors were not kept, and the two rows stay open with the first cut's
figures. The eye rows are met with them.

25. SignalDetect held asserted by a slow comparator
===================================================

After strong signal the comparator's first-stage output rested near a rail
and had to slew about 0.6 V back on the current that a few millivolts of
overdrive steer, so a run judged near the threshold ended on the wrong side.
In one run sd_raw stayed high with the filter 2.4 mV under the release
threshold. The second stage is now one 4/0.5 device and the input stage runs
at 25 uA.

26. Replica offset set the SignalDetect threshold spread
========================================================

The replica rectifier's 3/0.3 input pairs moved the threshold by up to 10 mV
across mismatch samples, the largest share of the window's spread. They are
now 9/0.9, at the same W/L, and the divider taps were moved to absorb the
4 mV systematic shift that came with them. Larger 12/0.6 followers were also
tried, but they cut the rectified 14 uA signal at ss and -40 C from 56 mV to
46 mV and were returned to 6/0.3.

27. Bleed on vo starved the amplifier at ss and -40 C
=====================================================

In the dark vo sits at Vgs1 + Vgs3 less the pedestal's drop, close to VDD at
ss, 1.62 V and -40 C, so a bleed PMOS on vo had 9 mV over its Vdsat and T1
got 0.56 mA. The bleed now feeds the cascode node n1 from a rail of swing and
constant-gm current, so T1's current no longer passes through the load. T1
carries 2.6 mA there, and the dark bandwidth is 0.92 GHz in place of 0.40 GHz
(tia_ac, signoff sim, ss and -40 C).

28. Bleed drove the cascode node to VDD under strong light
==========================================================

With the bleed on n1, T1 turned off between strong-light pulses, the bleed
pulled n1 towards VDD, and pulse-width distortion rose to 0.241 UI (eye,
1.4 mA, ss and -40 C). A 128/0.15 PMOS now injects four times the gain
control's sense current into the bleed rail, so the bleed switches off once
the gain control engages.

29. Pedestal gate coupled the input into its own mirror
=======================================================

The wider pedestal device's gate-drain capacitance coupled iin into its mirror
gate and put a 1.3 dB dip near 100 MHz into the transimpedance, which the
peaking figure read as peaking. A 40 um by 40 um MIM capacitor now bypasses
the mirror gate to VDD.

30. T1's output conductance took signal current
===============================================

With 0.15 V to 0.18 V across it, T1's output conductance (2.4 mS) took about a
fifth of its signal current away from the cascode. The cascode bias resistor
is now 10 um long in place of 5.5 um, which leaves T1 near 0.28 V.

31. Gain control engaged in the dark after a pedestal change
============================================================

The pedestal was raised while the replica kept the old one, so the replica's
threshold moved above the dark vo, the detector engaged in the dark, and the
transimpedance fell to 57 dB ohm at tt. Every amplifier change is now made in
the replica as well.

32. Diode clamp capacitance across Rf
=====================================

A 40/0.5 diode-connected overload clamp from iin to fb cost 8% of the dark
bandwidth through its gate capacitance, which sits across Rf. It is now
10/0.15. The well junction estimate, added at the same time, raised the
peaking at 1.6 mA from 0.6 dB to 1.33 dB at ss and -40 C before the later
changes brought it to 0.44 dB.

33. Well diodes stalled the time step
=====================================

The first estimate of the isolated p-well used the kit's parasitic diodes
(pw2dn from fb to vdd, ps2dn from vss to vdd). After the amplifier rework
pd_light stopped with "Timestep too small" just after en rose under 1.6 mA, at
168 ns at ss, 1.62 V and -40 C and 159 ns at ff, 1.98 V and 105 C. Until the
constant-gm core starts, the follower and its sink are off and fb hangs on Rf
alone, and in a transient the pw2dn model gives charge currents in steps of
tens of uA, which pumped fb to 1.59 V, above the input. The same diodes made the
trapezoidal step ring after the supply ramp in the start-up bench, which then
ran more than 5 minutes in place of 6 s. Both junctions are now linear MIM
estimates, 0.19 pF from fb to vdd and 0.11 pF from vss to vdd, their values
near the dark operating point. The input then peaks at 1.46 V at ss and -40 C
and 1.19 V at ff and 105 C (pd_light, signoff sim), and the start-up bench
runs in 6 s to 8 s a corner.

34. Balance integrator latched at the supply
============================================

The first balance integrator drove a PMOS diode load from an NMOS pair whose
gates sit at the converter outputs, 1.4 V to 1.6 V. At ss, 1.62 V and -40 C the
diode needs 1.27 V, so the pair kept 1 mV to 3 mV across it and the output sank
current whatever the sign of its input, and vref came to rest at 0.34 V with
the converter fully switched. The same fault starved the gain-control
integrator. Both are now folded cascodes with PMOS current-source loads, with
every device 50 mV or more above its Vdsat at ss and -40 C.

35. Uncascoded mirrors offset the balance loop
==============================================

The folded integrator's output mirrors sat far from their diodes' Vds, which
left 5 mV to 15 mV of systematic offset between the holds. The pull-down and up
mirrors now have cascodes biased from matched diode stacks, with source
resistors under the up mirror and finger-matched ratios, and the offset is
0.1 mV to 0.3 mV over the corners. A degenerated input pair, tried first,
referred the current sources' mismatch through a small Gm and gave 20 mV sigma
at the holds. The pair is now undegenerated with half-current outputs, about
2 mV sigma at the holds (10 seeds at tt).

36. Midpoint slicing distorted strong data
==========================================

Slicing exactly between the held bottoms gave 0.20 UI of pulse-width
distortion at 1.4 mA and tt, because under heavy gain control the amplifier's
rising edges settle more slowly than its falling ones, and the level of zero
distortion lies near the mean of vo. A slower hold decay made it worse
(0.29 UI). The integrator now reads one hold at a tap a quarter of the way to
the common mode, which slices about 7% of the swing below the midpoint, and the
gain control regulates a smaller swing. Pulse-width distortion is 0.010 UI to
0.081 UI over the corners (eye, 1.4 mA, signoff sim).

37. Gain-control detector lost its tails at ff and 105 C
========================================================

With vo near 0.9 V at ff, 1.98 V and 105 C under 1.6 mA, the held-bottom
detector's tails and attack device fell out of saturation. The tails now come
from the swing current, and the loads drop 0.5 V. A decay tap 0.25 V above the
replica threshold left the tap's own source in triode at ss and -40 C and was
reduced to about 0.14 V.

38. Mark-density reference broke the wake-up offset
===================================================

The balance-loop reference of item 34 was tied to vo through 20 kohm in fast
mode, so that it settled before fast fell. When fast fell, the integrator's
up mirror went on sourcing its fast-mode current for tens of ns, which put
about 40 fC on vref (+4 mV to +7.5 mV), and the integrator's own offset left
its normal level 0.2 mV to 1.3 mV from the tied one. The offset loop moves
about 14 mV for each of those millivolts, so wakeup_offset read 3.02 us at ss,
1.62 V and -40 C and 2.91 us at ff, 1.98 V and 105 C against 2 us. A capacitor
that matched the lags of the two mirror paths brought ff and 105 C to 2.09 us,
but at ss and -40 C the tie from vref at VDD had pushed the offset loop 200 mV
away in fast mode, and it was still 15 mV off when fast fell (3.07 us). The
change was taken back out of the product, so the reference is again the
160 ns mean of vo and the density rows stay open. A fix must make the fast and
normal levels of vref agree within about 0.3 mV, or let the balance loop set
vref in fast mode without the tie.

39. SignalDetect stayed asserted at ss and 105 C after the amplifier rework
==========================================================================

The reworked amplifier raised the chain's gain to limiter 1 most at ss, 1.62 V
and 105 C (36.8 mV rms at 4 uA against 26.8 mV at ss and -40 C), so the window
sat low there: after 14 uA, 4 uA left the filter 3.8 mV over the release
threshold and 4.7 uA 11.2 mV over it, and sd_low and sd_release_4u7 failed
(sd, signoff sim, ss and 105 C). The divider's units are now 4.45 um long in
place of 2.93 um, with the bottom resistor shortened to keep the total and the
replica's input level, which raises both taps 2.7 dB. Release at 4 uA then has
16.7 mV of margin there nominally and 6.0 mV in the worst of eight samples.

40. First DRC run of the layout script
======================================

The first converter drawn by layout/core.py had two kinds of error. The mcons
of a source or drain column were spaced on their own pitch and ran 0.05 um
past the li column's end on fingers of 5 um (ct.4, KLayout deck), and the
body taps were 0.34 um wide, which leaves the licon 0.085 um of tap on each
side where licon.7 needs 0.12 um in one direction (Magic). The mcons are now
placed inside the li column's extent and the taps are 0.41 um wide. Both
checks of signoff/s2d.toml then passed.

41. Latch-up rule on the follower's sink
========================================

The sink xmsk is a single diffusion of 80 fingers, 48 um long, with body
taps only at its ends, so its middle lay more than 15 um from a p-tap and
Magic reported 31 LU.2 errors. Its row is now inside a p-tap guard ring on vss.

42. Amplifier bandwidth after extraction
========================================

The drawn amplifier's dark bandwidth alone (tia_alone, signoff sim on the
extraction) was 0.76 GHz at tt and 0.65 GHz at ss, 1.62 V and 105 C, against
1.15 GHz and 0.97 GHz for the schematic. Removing the extracted capacitors
one by one from the tt deck showed no single cause. The largest were 36 fF
between iin and fb (parallel tracks and trunks, which acts as extra
capacitance across Rf), 176 fF from the shunt array's bottom plates on nsh
(in series with 20 pF it loads vo whenever the switch is off), about 70 fF on
iin and 140 fF on fb to vss, mostly the metal between the source and drain
columns of the large multi-finger devices (xmoc, xmsk, xt3), and the wiring
on vo, nlf and nz. With every extracted capacitor removed the deck gave the
schematic's figure. Gathering every device on iin into one ringed row changed
nothing (0.76 GHz to 0.75 GHz). Three changes were then made and measured
(tia_alone):

1. Each channel's tracks and the trunks alternate fast nets (iin, fb, vo, n1,
   nlf, nsh, nz) with the supplies, so no two fast nets run side by side:
   0.75 GHz to 0.81 GHz at tt, and iin to fb fell from 36 fF to 20 fF.
2. The low-current side of the largest devices (xmsk, xmoc, xmcl, xmsw and
   T3's drain) is strapped on li alone along the finger: 0.81 GHz to
   0.82 GHz at tt.
3. Half and a quarter of the shunt array, tried on the extracted deck at ss,
   1.62 V and 105 C with its bottom-plate capacitance scaled alike: 0.70 GHz
   to 0.73 GHz and 0.75 GHz, so it was not drawn.

The remaining loss is the capacitance of a drawn layout of these device
sizes. Reaching 0.9 GHz at ss and 105 C would need about 30% more loop
gain-bandwidth, which means a new amplifier design. The row
tia_dark_bandwidth stays open with its best figure, 0.66 GHz at ss and 105 C
(tia_ac). The 14 uA eye at that corner kept 466 mV and 0.82 UI on the
extraction (eye, signoff sim).

43. Magic writes a transistor for every finger
==============================================

The amplifier's extraction held 319 transistors against the schematic's 74,
and the receiver decks grew accordingly. scripts/merge_fingers.py merges
fingers with the same model, length and nets into one device with nf, which
is how the schematic states them, and keeps every extracted capacitor. The
dark bandwidth of the amplifier alone moved from 0.819 GHz to 0.822 GHz at tt
(tia_alone), and signoff's pex check accepts the merged netlist as the
project's own.

44. Acquisition errors at ss and -40 C after extraction
=======================================================

Dark to 1.6 mA data at ss, 1.62 V and -40 C left 4 bit errors in the window
from 2 us after the first light on the extracted cells (acq, signoff sim),
where the schematic had none. The gain control had reached only 0.32 V by
2 us, and the amplifier's lower bandwidth (note 42) closes the partly
controlled eye sooner. A pump of twice the charge current, tried on a copy of
the detector and its layout, reached 0.72 V by 2 us and still left 2 errors,
so it was not kept. A pump and a discharge both four times the first cut's,
which keeps their ratio and so the trip level, reached 1.21 V by 2 us but
left 117 errors there and raised the 1.4 mA mark-density errors at that corner
from 7 to 11 (acq and eye_density on the extraction, signoff sim), so it was
not kept either. The row acq_errors stays open. Acquisition within 2 us
needs the gain control to settle to a level rather than a duty cycle, the
same change as the open density row.

45. SignalDetect missed 12 uA at ff and 105 C after extraction
==============================================================

On the extracted amplifier, detector and converter, 12 uA from no swing left
the filter 2.2 mV under the assert threshold at ff, 1.98 V and 105 C, so
sd_assert_12u failed there (run G), while release at 4.7 uA after 14 uA kept
12.1 mV of margin at ss, 1.62 V and 105 C. The divider's units are now 4.1 um
long in place of 4.45 um, with the bottom resistor lengthened to keep the
total, which lowers both taps 0.7 dB. The sd bench at ff and ss and 105 C,
with eight mismatch samples, then met every SignalDetect row, with 4.8 mV of
margin at 12 uA, 7.6 mV at 4.7 uA and 8.0 mV in the worst sample at 4 uA
(signoff sim).

46. Longer converter reference against the mark-density errors
==============================================================

Since the converter's reference is the mean of vo, a longer averaging time
follows a wandering mark density less. With the reference capacitor doubled
(320 ns), tried on a copy of the converter and its layout, the 1.4 mA
mark-density eye at ss, 1.62 V and -40 C had 5 errors against 7, but the
1.4 mA PRBS7 eye there reached 0.1004 UI of pulse-width distortion against
0.1 UI and wakeup_offset 3.04 us against 2 us (eye_density, eye and wakeup on
the extraction, signoff sim). With it four times as large (640 ns) one error
remained. Neither was kept, because the reference must settle within the
wake-up and after the gain control steps at the start of data. Together with
the balance-loop reference of notes 34 to 38 these are three attempts on
density_errors_1m4. The gain control has to settle to a level, not a duty
cycle, before the reference can be slowed.
