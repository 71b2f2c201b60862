=============
Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and read only the specification, the plan and the locked limits. They
worked concrete cases by hand from the kit's model parameters. The changes made
while the first cut was designed (rows R8 to R11) were reviewed in the same way,
by a reviewer who read the specification, the plan and the changed netlists and
ran operating-point and AC decks of the changed blocks. Each row below gives
the failing case, its severity, the fix or the reason for none, and the test or
run that covers it. Run A is `signoff run signoff/magelin.toml` on commit
2419ced, and run E is the whole of .ci/run in a fresh clone of commit 7a0e802,
which runs the same sign-off; in both every block is simulated as its
schematic, with no layout extracted. The circuits and benches that the
figures below depend on did not change between the two, and run E repeated
run A's figures.

1 Review of the plan
====================

The plan's seven serious faults are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A constant-gm current goes as 1/(mu Cox R^2), so at ss and -40 C the
       CML tail fell to 5.1 mA to 7.0 mA (268 mV to 368 mV at the far end) and
       the follower's sink to 1.8 mA to 2.45 mA.
     - Blocks eye_height at ss and -40 C
     - The bias block adds a swing current, a fixed share of VDD across a
       res_high_po replica, for the CML tail and the follower's sink.
     - eye at ss and -40 C, 14 uA: 452 mV high, CML tail 9.0 mA from the outputs' DC drop (run E)
   * - R2
     - A signal-detect threshold made as an I.R drop of the constant-gm current
       moved to 14 uA to 17 uA at ff and 105 C.
     - Blocks sd_high at ff and 105 C
     - The threshold is a res_high_po divider of VDD on a replica rectifier.
     - sd: at ff and 105 C, 14 uA asserts with 58 mV over the threshold, and at ss and -40 C, 4 uA stays 30 mV under it; both mismatch rows met over 8 samples (run E)
   * - R3
     - At 1.4 mA data starts 6 dB away from the regulated state, and a 0.8 us
       converter reference left 0.09 UI to 0.16 UI of pulse-width distortion.
     - Blocks pwd at the ss corners
     - The reference integrator has a time constant of 160 ns, the long eye
       runs last 1.5 us, and the eye figures come from the last two PRBS7
       periods.
     - eye at ss and 105 C, 1.4 mA: v(ref) 2.1 mV below the window mean of vo; pwd 0.053 UI at worst, at ff and 105 C (run E)
   * - R4
     - Gain 3 at a 0.5 V pp limited swing needs gm/Id of 24, which no device
       size gives with 3.5 GHz of bandwidth.
     - Blocks main, eye_height and eye_width
     - Every stage after the amplifier runs at gm/Id near 12 with a 1 V pp
       limited swing.
     - la_ac: gain 2.52 to 2.85 and 2.78 GHz to 4.56 GHz, both open items; eye_height at ss and 105 C, 14 uA: 466 mV (run E)
   * - R5
     - Light during power-down drove iin above the supply, since the
       follower's sink was off.
     - Device over-voltage
     - An NMOS clamp holds iin to vss while en is low.
     - pd_light at 1.6 mA: iin peaks at 1.46 V at ss and -40 C and 1.19 V at ff and 105 C; the wake-up figures after the second release are 0.10 us and 0.41 us at ss and -40 C, 0.72 us and 2.39 us at ff and 105 C (run E)
   * - R6
     - Peaking referred to 1 MHz read the gain-control loop's high-pass.
     - False failure of stability_tia
     - peaking_db is referred to 20 MHz.
     - tia_ac at every corner: peaking 0.37 dB at most, at idc 0 and 1.6 mA (run E)
   * - R7
     - The CI time budget left out pd_current, the model command, the planted
       faults and the drawn cells.
     - Misses the 30-minute aim
     - Short eye runs at 14 uA, circuit faults on short benches, and a budget
       of 200 CPU minutes.
     - run A took 21 min 55 s on 8 cores and 130 CPU minutes; run D, the whole of .ci/run in a fresh clone of commit f6c15be, took 19 min 55 s and 128 CPU minutes, and run E 16 min 28 s and 119 CPU minutes

2 Changes made during the first cut
===================================

The first cut changed the amplifier, the gain-control detector and the swing
reference. The reasons are in the design failures document (items 4 to 10).

The changes were reviewed as listed below. The reviewer's corners were the
locked ones, with the resistor and capacitor corners of the kit, which the
first hand runs had left at typical.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - With Vgs1 + Vgs3 near 1.6 V at ss, 1.62 V and -40 C, vo had no
       headroom. The first fix, a pedestal current from the constant-gm
       reference, gave 56 uA at ss and -40 C and 163 uA at ff and 105 C, so
       at ss and -40 C the bleed was in triode, T1 carried 0.51 mA and the dark
       bandwidth fell to 0.35 GHz, and at 1.4 mA the eye was 0.51 UI wide.
     - Endangers eye_width at ss and -40 C and misses the 1.6 mA stretch row
     - The pedestal is now 100 uA of swing current, so it drops the same share
       of VDD across Rf at every corner, and the replica's threshold unit comes
       from the same current.
     - eye_width 0.90 UI at worst at 14 uA; the 1.6 mA stretch row is 0.50 UI wide at ss and -40 C, still missed (run E)
   * - R9
     - At ff, 1.98 V and 105 C with low resistors, vagc moved only 27 mV when
       1.4 mA data started, and its 14 mV of ripple made the overshoot figure
       38.6 %.
     - Blocks stability_agc at ff and 105 C
     - The pump's up current is 10 uA and the integrator 10 pF, which cuts the
       ripple four times.
     - stability_agc 5.3 % to 16.2 % over the corners (run E)
   * - R10
     - At ff and 105 C the feedback node fell to 0.154 V in '1' bits at 1.4 mA,
       21 mV above the sink's Vdsat, since the pedestal dropped 0.29 V there.
     - Slip, risk to the 1.6 mA stretch row
     - The swing-current pedestal drops 0.2 V at every corner.
     - eye at ff and 105 C, 1.6 mA: 0.84 UI wide with no bit error (run E)
   * - R11
     - The planned PMOS gain shunt from VDD to vo drew 5 mA to 11 mA and drove T1
       into triode at ff and 105 C.
     - Blocks pwd at ff and 105 C
     - An AC-coupled 60 ohm shunt whose switch follows a sense device beside
       the AGC device. The reviewer swept tia_ac over ten DC inputs from 0 to
       1.6 mA at the four corners and found 1.33 dB of peaking at most.
     - stability_tia 0.37 dB at most (run E)

3 First checks
==============

The first checks that the review asked for were run once each, with the
results below. Run B is an operating point at ss, 1.62 V and -40 C with high
resistors and capacitors, in the dark, made from the tia_ac deck of
`signoff sim signoff/magelin.toml tia_ac --corner ss_cold --schematic` with the
devices' voltages printed. Run C is `signoff sim signoff/magelin.toml noise
--corner tt` in a copy of the project with the planted fault applied.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Check
     - Result
   * - Headroom on vo's path at ss, 1.62 V and -40 C
     - Every device is saturated (run B). vo sits at 1.42 V. The bleed has the
       least margin, 0.194 V across it against a Vdsat of 0.184 V. T1 carries
       0.56 mA against the plan's 1.5 mA, since the bleed and the load share
       only 0.2 V, and this sets the dark bandwidth to vo at 0.40 GHz. The
       follower's sink has 0.63 V against 0.07 V, the converter's tail 0.54 V
       against 0.09 V.
   * - Eye at ss and -40 C, 14 uA, with the CML tail and the follower's sink
     - 452 mV and 0.90 UI with no bit error; CML tail 9.0 mA (run E); follower
       sink 3.09 mA in the dark (run B).
   * - Eye at ss and 105 C, 1.4 mA, with v(ref) minus the window mean of vo
     - -2.1 mV, pulse-width distortion 0.003 UI (run E).
   * - sd at ff and 105 C, 14 uA, and at ss and -40 C, 4 uA
     - Level 1.0 and 9.3e-9 of VDD (run E).
   * - la_ac at tt and at ss and 105 C
     - Gain 2.66 and 2.85, bandwidth 3.60 GHz and 2.78 GHz, both short of the
       plan's 3 at 3.5 GHz and listed as open items (run E).
   * - pd_light at ff and 105 C
     - iin peaks at 1.19 V against 1.98 V (run E).
   * - The planted fault
     - In run A the patch no longer applied to the amplifier and the fault
       check stopped with an error. With the patch made again, the noise row
       reads 5.30 uA against its 1 uA limit at tt (run C).
