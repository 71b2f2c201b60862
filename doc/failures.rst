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
