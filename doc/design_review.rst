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

4 Review of the first cut
=========================

The first cut met every locked row on the schematic, but a reading of its
netlists and waveforms found benches that could not fail and margins that the
later stages would use up. The faults are listed below with their fixes. Run F
is the whole of .ci/run on the final commit, whose spec table README.md quotes.
Runs named by a bench alone were made by `signoff sim` at the corner given, on
the day of this review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - SignalDetect did not release at ss and 105 C: 0.8 us of 14 uA, then
       4 uA, left sd_raw high 1.2 us later. The sd bench started with no
       swing, so sd_low judged only the assert level, and the hysteresis took
       3.5 dB of the 10.9 dB between the rows.
     - Blocks sd_low in use
     - The sd bench reaches levels under 9 uA from 14 uA and the others from
       no swing, from a preset filter state that agrees with a full run within
       0.4 mV on the pessimistic side (sd at ss and 105 C, 4 uA and 4.7 uA,
       preset and full). The hysteresis is 1.3 dB to 1.9 dB, the replica pairs
       and mirror units are larger, and the window was raised 2.7 dB for the
       reworked amplifier (failure notes 25 and 26).
     - sd_low, sd_high and both mismatch rows at every corner, and the own rows
       sd_assert_12u and sd_release_4u7 (run F)
   * - F2
     - startup_time counted only after the ramp and against its end value, so
       with the start-up device removed it read 0.0105 us, met.
     - The row could not fail
     - Timed from VDD reaching 1.62 V, against the operating points over the
       supply range and the end value, with a 100 us ramp added (failure notes
       21 and 22).
     - startup_time at every corner; the planted fault startup_leg (2.06 us to
       20.2 us with the leg removed, startup at tt, ss and -40 C, ff and 105 C)
   * - F3
     - wakeup_bias read the whole supply current, which a common 15% error on
       the constant-gm branches moves by 4.8%, and the offset loop started
       with nothing to acquire.
     - The rows could barely fail
     - The bench judges the constant-gm reference and the swing replica, which
       must also sit within 5% of its divider tap, starts the offset
       capacitors 80 mV apart, and runs to 9.3 us, five normal-mode time
       constants after fast falls. The clock stops at 3 us, after
       qualification, to save time.
     - wakeup at tt: 0.07 us and 0.76 us; with the start-up leg removed the
       bias row reads 9.1 us, with the offset loop's fast switches removed the
       offset row reads 4.58 us, and 13 pF on the constant-gm gate moves the
       bias row from 0.07 us to 0.30 us
   * - F4
     - The amplifier was starved at ss and -40 C: T1 carried 0.56 mA, the
       bleed sat 10 mV from triode, and the dark bandwidth was 0.40 GHz.
     - Endangers the 1.6 mA eye and the SignalDetect window
     - The bleed feeds the cascode node from a rail of swing and constant-gm
       current and is cut by the gain control's sense current, and the cascode
       bias rises (failure notes 27 to 30).
     - Operating point at ss and -40 C: T1 2.56 mA with 198 mV over its Vdsat,
       every device on vo's path 89 mV or more; own row tia_dark_bandwidth,
       0.91 GHz to 1.17 GHz (tia_ac, every corner)
   * - F5
     - From dark to 1.6 mA data at ss and -40 C, vagc was 0.137 V after
       500 ns and iin rose to 1.563 V.
     - Device over-voltage, errors after acquisition
     - A diode-connected overload clamp from iin to fb works with en high.
       The input stays inside the supply at every corner, but at tt and at ss
       and 105 C the first cut's pump still slews vagc too slowly for an
       error-free window 2 us after the light (20 and 28 errors, acq, before
       the change of row F8 was built).
     - Own rows acq_input and acq_errors at ss and -40 C and ff and 105 C
       (run F); tt and ss and 105 C in make acq-records
   * - F6
     - The 14 uA mismatch eye ended 0.6 us after the start, while the offset
       loop's time constant with limited data is several us.
     - The mismatch rows judged an unsettled loop
     - At 14 uA the eye bench runs twice for 0.25 us with the offset
       capacitors held at a trial value, takes the mean limiter 3 output, and
       starts the judged run from the secant solution.
     - In a mismatch draw at tt the preset state drifted 0.8 mV over 4 us,
       while the same deck from the operating point moved 7.9 mV towards it
       and was still 2.2 mV away (the eye deck of sample 2 run directly with
       a 6 us stop); eye mismatch rows at every corner (run F)
   * - F7
     - The isolated p-well junction on fb was missing from the schematic.
     - Optimistic bandwidth
     - 0.19 pF from fb to vdd and 0.11 pF from vss to vdd as MIM estimates,
       since the kit's well diodes stalled the time step (failure note 33).
     - tia_ac at every corner (run F)
   * - F8
     - The gain control settled to a duty cycle and the slicing level was the
       160 ns mean of vo, so both followed the mark density: eight errors at
       1.4 mA and ss and -40 C, and 0.25 UI of width lost at 14 uA.
     - Blocks real data patterns
     - A balance loop of two bottom detectors on the converter outputs, which
       sets the slicing level, and a gain control that integrates its own held
       bottom of vo were proposed, reviewed and built (section 6). They met the
       density rows at 14 uA, but broke wakeup_offset (row D8), so the first
       cut's converter reference and pump stay in the product for now and the
       fault is open (failure note 38).
     - Own rows on a pattern of 40% and 60% stretches with runs of 15: at
       14 uA no error and 0.838 UI at worst, and at 1.4 mA 0.035 UI of
       pulse-width distortion, all met, but 8 bit errors at 1.4 mA and ss and
       -40 C, open in signoff/pending (run F); other corners in make
       density-records
   * - F9
     - The eye script folded crossings into one UI and paired an edge only
       within half a UI (failure note 23).
     - A late edge read as early
     - Each transition takes its own crossing within 1 UI.
     - Three cases in the measurement's tests, which the old script fails
   * - F10
     - The documents disagreed with the netlists: the clamp divider (VDD/4 in
       one note), the detector replica (1/4 scale against the plan's 1/16 and
       0.8 mA), and startup_time reported met at 0 us by a bench that could not
       fail.
     - Slip
     - The note names both dividers, the replica's scale is recorded in row
       D9, and startup_time now comes from the bench of row F2.
     - This document and the failure notes

5 Cases from a second reading of the plan
=========================================

A second reading of the plan, made without simulation, raised the four cases
below. Each held for the plan and the first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With SignalDetect high at 14 uA, the light falls to 4 uA. High Rf and a
       1.62 V supply lower the release level to about 4 uA, so the comparator
       can stay high where the specification asks for low, and no row judged
       release.
     - Blocks sd_low in use
     - As row F1.
     - As row F1
   * - P2
     - A link partner starts 1.4 mA data at a running, dark receiver. The
       amplifier output collapses, the follower turns off, and iin heads for
       2.8 V until the gain control has slewed, with the only clamp off while
       en is high.
     - Device over-voltage
     - As row F5. In the first cut the PMOS clamp stopped iin at 1.563 V.
     - As row F5
   * - P3
     - Offset in the converter pair or limiter 1 leaves a residual that drifts
       with limited data over about 3 us, while the 14 uA mismatch runs ended
       at 0.6 us, so the rows judged too little width loss.
     - Endangers eye_width_mismatch
     - As row F6.
     - eye_width_mismatch at every corner (run F)
   * - P4
     - The wake-up bench started the offset capacitors level and settled
       there in the dark, so the row passed with the fast switches removed.
     - The row could not fail
     - As row F3.
     - As row F3

6 Review of the mark-density change
===================================

The slicing level and the gain control of row F8 were first proposed in
writing, with runs of the detectors alone, and the proposal was read by one
reviewer who had no part in it. The change was then built on the first cut's
amplifier and merged with the reworked one, and it is kept in the history of
the project's repository (the merge of the branch work/slice2 and the commit
that takes it back out), since it broke the wake-up row (D8). The reviewer worked the cases by hand from the
netlists and ran short decks of the detectors with ideal tails and the dark
operating points of the first cut. The method was found sound in its detection,
headroom of the detector stages, hold over 15 equal bits, overload release,
offset budget (4.4 mV sigma at vo) and power-down. The faults found then, and
those met while building it, are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The balance integrator drove a PMOS diode from an NMOS pair with gates
       at 1.4 V to 1.6 V. At ss and -40 C the pair kept 1 mV to 3 mV, and vref
       latched at 0.34 V.
     - Blocks every data row
     - A folded cascode with PMOS current-source loads, cascoded mirrors and
       an undegenerated pair (failure notes 34 and 35). Systematic offset
       0.1 mV to 0.3 mV at the holds, about 2 mV sigma (10 seeds at tt).
     - Eye rows at 14 uA with mismatch at every corner and at 1.4 mA at
       ss and -40 C, on the merged change (the pass of row F6's bench
       on commit 4076286)
   * - D2
     - The gain-control integrator had the same fault, with 2.5 uS at ss and
       -40 C, so the 6 dB step took about 4 us and acquisition about 1.5 us.
     - Endangers acquisition and stability_agc
     - The same folded structure, with tails from the swing current.
     - Hand acquisition deck at ss and -40 C: vagc 0.85 V, 1.34 V and 1.49 V
       at 0.5 us, 1 us and 2 us, no error after 2 us; stability_agc 1.1% to
       2.2% (eye, 1.4 mA, every corner, on the first cut's amplifier)
   * - D3
     - The hold's decay tap was the midpoint of the replica load, whose
       distance to the threshold spreads 3.2 times over the corners.
     - Endangers stability_agc and the density rows at ff and 105 C
     - The tap is the replica threshold plus 25 uA of swing current in
       7.5 kohm, a fixed share of VDD, and the density rows run at ff and
       105 C.
     - density_errors and density_width at ss and 105 C and ff and 105 C:
       no error, 0.865 UI and 0.895 UI, on the merged change
   * - D4
     - At 1.4 mA the converter was expected to clip and park vref at the edge
       of a dead zone. Built, the converter stayed linear (+181 mV and -262 mV
       at ss and -40 C), but slicing at the midpoint gave 0.20 UI of pulse-width
       distortion at tt, since the amplifier's rising edges settle slowly under
       heavy gain control.
     - Blocks pwd
     - One hold is read a quarter of the way to the common mode, which slices
       7% of the swing below the midpoint, and the regulated swing is smaller
       (failure note 36).
     - pwd 0.010 UI to 0.081 UI on the first cut's amplifier and 0.070 UI at
       ss and -40 C on the merged change; density_errors_1m4 read 8 errors
       there on the merged change, with pwd 0.013 UI
   * - D5
     - Four 20 um by 40 um MIM units make 6.4 pF, not the 10 pF planned.
     - Slip
     - Four units of 25 um by 50 um, 10 pF.
     - The netlist
   * - D6
     - Nothing defined vref while en was low, and no run checked that the
       loop starts.
     - Slip
     - vref is pulled to VDD while en is low. Dark starts in normal mode from
       VDD settle within 4.5 mV at 2 us (ss and -40 C, ff and 105 C). From vss
       at ss and -40 C the loop slews at 0.17 V/us and does not latch, a state
       that power-down never leaves.
     - Hand decks at ss and -40 C and ff and 105 C
   * - D7
     - The proposal's CPU estimate came from the detectors alone.
     - Endangers the CI budget
     - None in the circuit. A 1.4 mA eye run at tt took 228.6 s against
       155.5 s before, 1.47 times, and the new rows run at their worst corners
       only.
     - Hand decks at tt, 1.4 mA
   * - D8
     - Built, the new reference broke wakeup_offset, which reads 3.02 us at ss
       and -40 C and 2.91 us at ff and 105 C: in fast mode vref was tied to vo
       through 20 kohm, and when fast fell it stepped about 5 mV to the balance
       loop's own level, which the slow offset loop then had to follow.
     - Blocks wakeup_offset
     - A 0.5 pF capacitor that gave the integrator's down path the lag of its
       up path cut the step to 0.2 mV to 1.1 mV, and the row to 2.09 us at ff
       and 105 C, but at ss and -40 C the offset loop was still 15 mV from its
       end when fast fell (3.07 us), because the 80 ns tie from vref at VDD
       pushed it 200 mV away in fast mode. The offset loop moves 14 mV for each
       mV between the fast and normal levels of vref, and the integrator's own
       offset (0.2 mV to 1.3 mV) already exceeds the 0.3 mV that allows. The
       change was therefore not landed (failure note 38).
     - wakeup at ss and -40 C and ff and 105 C, on the built change
   * - D9
     - The detector's replica is at 1/4 scale, not the plan's 1/16, and the
       detector draws 2.63 mA at tt in the dark (agcdet supply current in an
       operating point of the tia_ac deck) against the plan's 0.8 mA. The
       smaller replica's threshold moved with the corner (failure note 7).
     - Slip, power
     - Kept. The typical power stays within its row.
     - power (run F)

7 Runs at the crossings of the ranges
=====================================

Each block's shortest bench was run once at corners that the locked set does
not hold, from records/crossings.toml (`make crossings`): ss, 1.62 V and -40 C
with low resistors and capacitors, ff, 1.62 V and 105 C with low ones, and ff,
1.98 V and 105 C with high ones, beside ss and -40 C with high ones. The limiter,
offset-loop and start-up benches ran on commit ed237fa, with the first cut's
amplifier in the core. The limiter, offset-loop and bias blocks have not
changed since. The amplifier and SignalDetect benches ran on commit 4076286,
whose amplifier and detector are the final ones but whose gain-control detector
and converter were those of the change that was later taken back out (row D8).
No block stopped working at these corners, and no row failed that does not fail
at the locked corners.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Bench
     - Result at the four crossing corners
   * - la_ac
     - Stage gain 2.48 to 2.58 (lowest at ff, 1.62 V and 105 C) and bandwidth
       3.01 GHz to 4.35 GHz, open as at the locked corners; limiter 3 into the
       CML predriver 4.20 GHz to 6.24 GHz, met
   * - osc_step
     - Overshoot 0.15% to 0.99%, time constant 1.17 us to 2.04 us
   * - startup
     - 0 us at both ramps
   * - tia_ac
     - Peaking 1.79 dB at most, dark bandwidth 0.915 GHz to 1.14 GHz
   * - sd
     - 4 uA after 14 uA released with 20 mV to 47 mV of margin, 14 uA
       asserted with 15 mV to 49 mV
   * - eye
     - Not run in this first pass

The same runs were repeated on commit d332fac (`make crossings`), with the
amplifier, detector and converter simulated as their merged extractions and
the other blocks as schematics. No block stopped working, and no row failed
there that is met at the locked corners. The amplifier's dark bandwidth is
open at every corner (failure note 42).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Bench
     - Result at the four crossing corners, on the extractions
   * - la_ac
     - Unchanged blocks, the same figures as above
   * - osc_step
     - Overshoot 0.15% to 0.99%
   * - startup
     - 0 us, 21.5 mA to 35.3 mA
   * - tia_ac
     - Peaking 1.98 dB at most (ss, 1.62 V and -40 C with low resistors),
       dark bandwidth 0.66 GHz to 0.83 GHz
   * - sd
     - 4 uA after 14 uA released with 21 mV to 49 mV of margin, 14 uA
       asserted with 9.7 mV to 38 mV
   * - eye
     - 14 uA: 454 mV to 597 mV and 0.82 UI to 0.87 UI, no bit error

8 Review of the drawn core
==========================

The amplifier, its gain-control detector and the converter are drawn by
layout/core.py (`make layout`) in rows of devices. Every terminal drops a
vertical M3 stub into a channel of M2 tracks under its row, and nets that
reach several channels rise on M3 trunks beside the rows. The layout gives
the matching that the plan asks for:

* the converter pair and the detector's comparator pair are each one
  diffusion in A B B A order, two fingers a unit, with dummy poly at both
  ends;
* the replica's four load units and four Rf units each lie in a row of equal
  units with a dummy unit at each end, both of whose heads are on vss;
* T3 and the devices on its body (xmagc, xmlf, xmse) sit in a p-well in deep
  n-well tied to fb, with an n-well ring and n-tap on vdd, and the replica's
  follower xr3 likewise on rfb;
* the input devices and the follower's sink lie inside p-tap guard rings on
  vss;
* MIM capacitors are units of at most 40 um on a side (shunt 16 of 25 um,
  pedestal bypass 4 of 20 um, detector integrator 4 of 35.5 um), and
  resistors longer than about 22 um are series units, both repeated as
  instances in the schematics.

Each cell has a configuration of kind analog (signoff/tia.toml,
signoff/agcdet.toml, signoff/s2d.toml) with one row on it alone, and each
passed DRC (the kit's KLayout deck and Magic's full rules), LVS and its row in
run H, the whole of .ci/run on the final commit (README, section 3). The planted
layout fault follower_well, the follower row drawn without its isolated
p-well, was caught by LVS in the same run. The receiver's rows simulate the
extractions through the models configuration. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Row
     - Finding
     - Severity
     - Fix
     - Covered by
   * - L1
     - The amplifier's dark bandwidth alone fell from 1.15 GHz to 0.76 GHz at
       tt and from 0.97 GHz to 0.65 GHz at ss and 105 C on the first
       extraction. The capacitance is spread over many nets (failure note 42).
     - Misses tia_dark_bandwidth
     - Shielded tracks and trunks and li straps brought tt to 0.82 GHz. The
       row stays open at 0.66 GHz (tia_ac, ss and 105 C). The 14 uA eye at
       that corner kept 466 mV and 0.82 UI.
     - tia_alone, tia_ac and eye at ss and 105 C (signoff sim)
   * - L2
     - Magic writes a transistor for every finger, 319 in the amplifier
       against 74 (failure note 43).
     - Run time
     - scripts/merge_fingers.py merges them, within 0.4% of the unmerged
       bandwidth.
     - tests/test_merge_fingers.py; pex of each configuration (run H)
   * - L3
     - The comparator pair's drains sit at VDD and at the pump's PMOS diode,
       so the short channel's drain-induced barrier lowering balances the
       pair 92 mV to 127 mV below rvo. Against the pump's 1:10 ratio the
       detector trips between 6 mV below and 44 mV above rvo over the
       corners (agc_dc, extraction).
     - Moves the held swing up to a quarter
     - Kept, and held within 50 mV by the row agc_threshold. A matching
       diode on the other drain would move the held swing of every
       gain-control row, so it was not made at this stage.
     - agc_threshold (run H)
   * - L4
     - The converter's bandwidth into limiter 1 was 2.79 GHz on the schematic
       and 2.20 GHz on the first extraction at tt, with 8.5 fF between the
       outputs from their adjacent bars.
     - Converter's share of the chain's bandwidth
     - The tail's bar now lies between the outputs, and the loads sit beside
       the pair: 2.47 GHz at tt, 1.95 GHz at ss and 105 C. The plan's block
       figure of 3.5 GHz stays printed as a stretch row.
     - s2d_bandwidth (run H)
   * - L5
     - The follower's sink, one diffusion of 48 um, failed Magic's latch-up
       rule LU.2 (failure note 41).
     - DRC
     - Guard ring.
     - drc of tia (run H)
   * - L6
     - Dark to 1.6 mA data at ss and -40 C left 4 bit errors after 2 us on
       the extractions, none on the schematic (failure note 44).
     - Misses acq_errors
     - A pump of twice the current left 2 errors, and a pump and discharge
       of four times left 117. Neither was kept, and the row stays open.
     - acq at ss and -40 C (signoff sim)
   * - L7
     - The 1.4 mA mark-density eye at ss and -40 C kept 7 errors on the
       extractions, 8 on the schematics (failure note 46).
     - Misses density_errors_1m4
     - A reference of 320 ns left 5 errors but broke pwd and wakeup_offset,
       and one of 640 ns left 1. Neither was kept, and the row stays open
       after three attempts with the change of section 6.
     - eye_density, eye and wakeup at ss and -40 C (signoff sim)

Four locked rows kept less margin on the extractions than on the schematics
(run H against run F): wakeup_offset 1.82 us at ss and 105 C against 0.93 us
at worst, stability_tia 1.95 dB at ss and -40 C against 1.78 dB, pwd
0.094 UI at ss and -40 C against 0.054 UI, and stability_agc 18.3% against
12.6%, all within their limits. Why the offset loop settles later at ss and
105 C has not been traced.

Run H ran every row named in sections 4 and 5 again with the drawn cells
extracted, and its figures are those of README section 3. Run G, the whole of
.ci/run on commit 43c8b8d, failed one row that was not on
the open list, sd_assert_12u at ff and 105 C (failure note 45), and was
repeated as run H after the SignalDetect window was lowered.

The receiver's worst corners were then run on the extractions, one bench at
a time (signoff sim, on the commit of this section): the 14 uA eye at ss and
105 C (466 mV, 0.82 UI, no error), the 1.4 mA eye at ss and -40 C (no error,
pulse-width distortion 0.094 UI, stability_agc 18.3%), the mark-density eye at
14 uA at ss and 105 C (no error, 0.76 UI), pd_light at ff and 105 C (iin
inside the supply), wakeup at ss and
-40 C (0.087 us and 0.95 us), sd at ss and -40 C (all four rows met), noise at
ss and 105 C (0.316 uA), stability_offset at ss and -40 C (0.79%) and
stability_tia at ss and 105 C (1.79 dB).

9 Sequencer power-up
====================

A reading of the sequencer's RTL found the power-up case below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - pd low through power-up. A state with qualified set and fast_q set or
       en_q clear is never left, because only reset clears qualified, so
       fast stays high.
     - Endangers pwd
     - The port table holds pd high while VDD ramps
     - No bench
