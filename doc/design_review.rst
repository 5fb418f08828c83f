Design review
=============

``ambient_tia`` is a photodiode TIA on SKY130 at 1.8 V whose DC photocurrent is cancelled through R3 by a switched-capacitor servo around A2, so that a 1 nA signal at 16 kHz can be read on 20 µA of ambient current. The design review of the plan worked concrete cases through it at the worst corner before any design work, and every fault it found is kept here with its fix and the testbench or run that covers it.

First review
------------

The first review found eight faults, and the plan was fixed for all of them with no limit eased (Design review of the plan, findings R1 to R8). Today only the amplifier ``tia_amp`` (A1) and its own testbench exist, so most of the covering tests are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A2 with an NMOS common-source output sources no more than its PMOS load, about 7 µA at slow_cold, so the rejection limit falls to about 6 µA against the 20 µA row.
     - high
     - ``tia_amp`` and ``servo_amp`` use a PMOS common-source output with an NMOS sink. ``servo_amp`` must source 24.7 µA at v9 = 1.47 V at slow_cold, and the sizer predicts the lesser of the headroom and source-current limits.
     - Not built yet: the reject bench, the prediction check and the ``servo_amp`` bench at slow_cold. ``tia_amp`` already has this output stage, and its testbench runs it at slow_cold and fast_hot with 0.58 and 1.63 times its bias current.
   * - R2
     - In hold mode A2 follows an unfiltered vhold tap, which R3 turns into about 4 pA/√Hz at ``in``, above the 3 pA/√Hz row.
     - high
     - One filtered vrefi feeds A1 and A2, so its noise cancels across R3. vhold is divided from it onto its own MIM capacitor, and both are held to 20 nV/√Hz at 16 kHz.
     - Not built yet: the noise bench and the per-source noise breakdown at tt.
   * - R3
     - A ramped DC current leaves (dI/dt)·R4·τ of lag at ``out`` (20 mV already at 0.14 µA/ms), so ``limit_ua`` and ``shift_mv`` read the ramp and ``short_r3_segment`` goes unseen.
     - high
     - The reject bench uses held steps only. The limit is read with A2 at its ceiling, with R3 taken from the settled 20 µA point, and checked once against a bisection of held steps at tt.
     - Not built yet: the reject bench, the bisection at tt and the ``short_r3_segment`` fault.
   * - R4
     - The R4 standing current had the wrong sign. A v9 start 32 mV high makes ``out`` clip and leaves a 6 mV tail at 16 kHz against the 1 mV signal.
     - high
     - Sign corrected (R4 feeds 0.4 µA into ``in``). Run-mode benches start v9 from their own hold-mode operating point and fit out∞ plus A·exp(−t/τ). The tran bench takes the difference of runs with and without the signal.
     - The ``servo`` unit test ``v9_at_no_light_and_at_20_ua`` pins v9 at 0.184 and 0.984 V at tt. Not built yet: the tran and offset benches, and one offset read against a run settled to 0.1 mV.
   * - R5
     - Benches at a fixed code measure the untrimmed block. The corner bench reads 1.67 kHz at mid code against 1.16 to 2.15 kHz trimmed, so the prediction check misses by −22 % and +44 %.
     - medium
     - Every block bench is ``legar bench NAME``, which calibrates at its own corner and sample first. Predictions are compared at the calibrated code.
     - Not built yet: the calibration, ``legar bench`` and the prediction check.
   * - R6
     - At 1.5 times the limit for 3 ms each φ2 transfer pulls A2's inverting node toward −0.55 V, the switch junctions inject under C6 and recovery grows by about 2.3 ms.
     - medium
     - Anti-windup blocks the φ2 transfer while v9 is at its ceiling and ``out`` is above vcm.
     - Not built yet: the switched-capacitor servo and the overload bench at tt and slow_cold.
   * - R7
     - gm/ID tables at 27 °C only. gm/ID is 29 % higher at −40 °C, beyond the ±25 % UGBW tolerance, and A1's tail would be credited 0.33 V of headroom where 0.235 V exists.
     - medium
     - Tables at tt, ss and ff, each at −40, 27 and 85 °C. A lookup is keyed by process and temperature, and a missing pair is an error that names it.
     - The 18 gm/ID tables and the reader tests ``missing_pair_is_named`` and ``table_of_another_corner_is_refused``. Not built yet: the prediction check at slow_cold and fast_hot.
   * - R8
     - Mismatch at tt alone never stresses the trim range (codes near 7 at slow_cold and 59 at fast_hot). Samples at every corner with 0.25 ms settling runs came to about 73 minutes on 2 cores.
     - medium
     - The transimpedance row runs 40 samples at each corner, and each sample's AC points share one ngspice session. Offset runs start from their own operating point and use a fit. Benches are shortened when they run long, never corners or samples.
     - The specification's transimpedance row already names all three corners. Not built yet: the trim bench. The CI step times that ``make test`` prints will show the 60-minute budget only once the block benches run.

Second review: run-mode transimpedance
--------------------------------------

A second review of the plan raised one more case (Cases from a second review of the plan, case 1). The trim bench calibrates and judges the transimpedance in hold mode, where v9 is fixed. In run mode the servo path through R3 adds about −j0.095 µS at 16 kHz to the input admittance, so the user sees about 1.044 MOhm at tt, above the 1.03 MOhm bound of the transimpedance row. As planned, the row would still pass because it reads hold mode, and ``signal_recovery`` would pass because it allows 1.05 nA. The case also reports that fast_hot exceeds 1.03 MOhm even with an ideal A1.

The servo admittance was recomputed in Python from the plan's component values (C5 = 35 fF, C6 = 46 pF, 500 kHz, R3 = 40 kOhm, a half-cycle delay of 1 µs). It gives −0.0095 − j0.094 µS and 1.043 MOhm at tt, which agrees with the case within rounding. No circuit was simulated.

The fix belongs to the trim bench (the plan, section Benches). The code choice must include the servo admittance, the bench must report the run-mode transimpedance for the transimpedance row, and that figure must be checked against the tran bench at each corner. The trim bench does not exist yet, so this is not built yet and stands as a row of the pending list until the bench is written.
