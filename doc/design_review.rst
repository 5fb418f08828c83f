Design review
=============

``ambient_tia`` is a photodiode TIA on SKY130 at 1.8 V whose DC photocurrent is cancelled through R3 by a switched-capacitor servo around A2, so that a 1 nA signal at 16 kHz can be read on 20 µA of ambient current. The plan was reviewed before any design work, and again as each group of cells was built. Each review worked concrete cases through the design at the worst corner, and every fault it found is kept here with its fix and the testbench or run that covers it.

First review
------------

The first review found eight faults, and the plan was fixed for all of them with no limit eased (Design review of the plan, findings R1 to R8). Today the two amplifiers ``tia_amp`` (A1) and ``servo_amp`` (A2) and the switched-capacitor servo ``sc_servo`` exist with their testbenches, but the block does not, so most of the covering tests are not built yet.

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
     - The row ``servo_amp_source`` (at least 24.7 µA at v9 = vdd − 0.15 V at slow_cold) and the sizer's ``source_ua`` target for servo_amp. The row ``servo_amp_sink`` holds the sink in saturation at v9 = 0.14 V. Not built yet: the reject bench and the block-level prediction of the rejection limit.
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
     - ``legar bench NAME`` runs the amplifier and sc_servo benches today, with no trim to calibrate. Not built yet: the calibration, the block benches and the prediction check of the block at the calibrated code.
   * - R6
     - At 1.5 times the limit for 3 ms each φ2 transfer pulls A2's inverting node toward −0.55 V, the switch junctions inject under C6 and recovery grows by about 2.3 ms.
     - medium
     - Anti-windup blocks the φ2 transfer while v9 is at its ceiling and ``out`` is above vcm. In ``sc_servo`` the ceiling is read where it matters, as A2's inverting input falling about 23 mV below vrefi_raw (see the review of the switched-capacitor servo below).
     - The sc_servo bench (``legar bench sc_servo``, deck ``benches/sc_servo_windup.sp``): with v9 at A2's ceiling and ``out`` 0.5 V above vcm for 100 periods, rows ``sc_servo_windup`` (how far ``ai`` falls, at most 32 mV, where the transfers alone take it 36.2 mV at tt, see C2 below), ``sc_servo_blocked`` (φ2 held off for at least 10 µs) and ``sc_servo_lowest``. Not built yet: the overload bench with the recovery time at tt and slow_cold.
   * - R7
     - gm/ID tables at 27 °C only. gm/ID is 29 % higher at −40 °C, beyond the ±25 % UGBW tolerance, and A1's tail would be credited 0.33 V of headroom where 0.235 V exists.
     - medium
     - Tables at tt, ss and ff, each at −40, 27 and 85 °C. A lookup is keyed by process and temperature, and a missing pair is an error that names it.
     - The 18 gm/ID tables and the reader tests ``missing_pair_is_named`` and ``table_of_another_corner_is_refused``. The sizer looks each corner up in its own tables (test ``missing_table_pair_is_named`` of the sizer), and the rows ``predict_tia_amp_*`` and ``predict_servo_amp_*`` hold its predictions against ngspice at tt, slow_cold and fast_hot. The fault ``pfet_table_for_nfet`` is caught by them.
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

Third review: amplifier budgets
-------------------------------

The sized amplifiers changed two of the plan's budgets. A2 could not meet 12 µA at rest and 35 nV/√Hz together with fingers of the tables' width, so its rows became at most 24 µA at tt and at most 40 nV/√Hz. One fresh reviewer read the requirements, the plan, its first review and the change, and worked the block's budgets through it with written calculations and single-device ngspice probes. Every budget held: the supply at 20 µA rejected comes to about 111 µA at fast_hot against the 150 µA row, the input noise to about 1.7 pA/√Hz at fast_hot against 3 pA/√Hz, the rejection limit from A2's headroom to 24.4 µA at slow_cold, and the dc_shift from A2's finite gain to below 5 mV. Three faults came back.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - ngspice applies neither temperature coefficients nor thermal noise to the kit's res_xhigh_po body. Replacing only R3 and R4 by plain resistors leaves the PTAT bias resistor temperature-flat, so the block would be simulated at 0.68 of its nominal bias at slow_cold and 1.40 at fast_hot, where the kit's coefficients give 0.57 and 1.61, and the supply row would read about 11 µA low at fast_hot. The reference string and the vrefi filter would be noiseless.
     - medium
     - Define the kit's res_xhigh_po base subcircuit once in a model file of the project, with a plain body that keeps the kit's sheet, heads, tc1, tc2 and mismatch terms, and include it ahead of signoff's header in every block bench. Each block bench prints one unit's resistance, its noise and ibias against hand values.
     - For the cells: ``models/res_xhigh_po.spice`` is loaded ahead of signoff's header by ``legar bench`` in the three amplifier benches and the sc_servo bench, and by the passive sweep (see the review of the sizer, K2). Not built yet: the block benches, which the pending row ``legar:kit:res_xhigh_po_ngspice`` holds.
   * - F2
     - The trim bench fits the sheet factor and Cf to one hold-mode point and extrapolates about 28 codes. A1's finite gain is folded into the fitted Cf, so at slow_cold with 1.4 to 1.75 MHz of gain-bandwidth at 16 kHz the chosen code lands 1.2 to 1.4 % low, and with the step size a sample can reach −2.1 % against the 3 % bound.
     - low
     - After the second measurement, refit at the chosen code and pick again, and measure the final code with the third AC point. Hold A1's gain-bandwidth at 16 kHz at slow_cold by a row as well.
     - Not built yet: the calibration and the trim bench (pending rows ``legar:calibration`` and ``legar:bench:trim``).
   * - F3
     - After trim at slow_cold, R4 is about 1.05 MΩ and R3 54.6 kΩ, so v9 at no light is 0.139 V, and an A1 offset of −3 mV puts it at 0.136 V, below the 0.14 V at which A2's sink is checked.
     - low
     - Check A2's sink with v9 held at 0.13 V at slow_cold, as a DC gain of at least 47 dB while sinking the current of R3.
     - The row ``servo_amp_gain_low`` (at least 47 dB at slow_cold, with v9 held at 0.13 V and A2 sinking R3's current from vrefi). It reads 63.51 dB with 0.47 µA sunk (``signoff sim signoff/ambient_tia.toml servo_amp --corner slow_cold`` on 2026-12-23, extracted, commit f5c1183). The sized A2's sink stands 94 mV above its VDSAT at 0.14 V at slow_cold in the sizer's prediction.

Review of the servo steps
-------------------------

Once both amplifiers were signed off as cells, a fresh review worked the next steps (the switched-capacitor servo, the trim ladder with its calibration, and the bias) through the amplifiers as built, with probes on their netlists at the worst corner (Design review of the plan, section Review of the servo steps against the built amplifiers). The plan was fixed for all four findings. S1, S3 and S4 touch what exists today.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - C5's reference plate switched against the filtered vrefi moves C5·(out − vcm) through the filter resistor at every transfer. At slow_cold with 10 MΩ into 20 pF a 20 µA step lifts vrefi from 0.155 to 0.473 V and v9 overshoots to 1.517 V.
     - high
     - C5's reference plate and every switch that needs vrefi's level go to the decoupled string tap ``vrefi_raw``. The filtered vrefi carries no DC or switched load, and vhold has its own tap and filter.
     - The sc_servo bench (deck ``benches/sc_servo_shift.sp``): the filtered vrefi over 1 ms in run with ``out`` 1 V above vcm, at every corner, row ``sc_servo_vrefi`` (at most 2 mV). Not built yet: the same figure during a 20 µA step of the whole block, and the overload bench.
   * - S2
     - Run-mode benches started v9 from the hold-mode point corrected by (out − vcm)·R3/R4. With 20 µA in hold A1 clips, so the correction is 48 to 60 mV where v9 must move 0.8 to 1.1 V, and ``out`` stays clipped for 1.8 to 2.4 ms.
     - high
     - Start v9 at vrefi + (Iph − (vcm − vrefi)/R4)·R3 with the sample's fitted R3, and fail the bench if ``out`` is not within 50 mV of vcm 20 µs after the start.
     - Not built yet: the reject, tran and offset benches.
   * - S3
     - A C6 shorted in hold releases with v9 at vrefi, so ``out`` drops by 0.29 to 0.43 V and needs about 0.3 ms to return within 20 mV.
     - medium
     - C6 stays charged in hold with its ``inn`` plate on ``vrefi_raw``, and release moves v9 by less than 5 mV.
     - The sc_servo bench (deck ``benches/sc_servo_run.sp``): v9 in hold against vhold and its step at release, at every corner, rows ``sc_servo_hold`` (within 10 mV) and ``sc_servo_release`` (within 5 mV). Not built yet: the startup bench.
   * - S4
     - The kit's res_xhigh_po has neither temperature coefficients nor thermal noise in ngspice with the models that signoff loads, so Rz of both amplifiers is simulated flat over temperature.
     - medium
     - Our own res_xhigh_po, loaded ahead of the kit's models (K2 below).
     - The amplifier benches and the passive sweep, as for K2. Not built yet: the block benches.

Review of the sizer
-------------------

A review of the sizer and its amplifiers reproduced signoff's figures with decks of its own and matched the gm/ID tables with a direct ``.op`` of one finger. It then looked for faults by reading, by probes and by a seeded draw of twelve single-line mutations of the code. Every fault below was mended on 2026-12-23. The figures after the fix come from ``signoff run signoff/ambient_tia.toml -v`` on that day.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - ``make`` on a fresh clone ended SIGNOFF FAIL, because the rebuilt check found no ``build/gmid/tables/*.csv``. Only ``make test`` swept the tables.
     - high
     - ``make`` sweeps the tables on every core (target ``tables``) before ``signoff run``, as ``make test`` does.
     - A run of ``make`` on a fresh clone (named in the closing note of the change), and CI, which runs ``make test``.
   * - K2
     - ngspice gave the kit's res_xhigh_po body neither tc1 and tc2 nor thermal noise. Rz of both amplifiers read 39.85 kΩ from −40 to 85 °C, and the sizer's passive table had the same omission, so the prediction check could not see it. With the coefficients A1's margin at slow_cold falls from 73.4 to 69.3° and A2's at fast_hot from 83.2 to 77.3° (the old sizes, ``signoff sim`` on 2026-12-23).
     - high
     - ``models/res_xhigh_po.spice`` defines the kit's base subcircuit with a linear body that keeps the kit's sheet, offsets, heads, tc1, tc2 and mismatch terms. ``legar bench NAME`` writes each amplifier bench around signoff's header with it first, because ngspice keeps the first definition of a subcircuit. The passive sweep loads it too, and R3 in the benches is four drawn units.
     - Tests ``standin_reads_as_the_kit_at_27_c`` (within 1 %), ``standin_has_the_thermal_noise_of_its_resistance`` (4kT/R within 1 %) and ``standin_follows_the_kit_coefficients_to_minus_40_c``. Every amplifier row and the ``predict_*`` rows now run on it.
   * - K3
     - A pfet table without its last VDS step (1,810 rows) was read without complaint. The sizer dropped every lookup error and said that the nearest size missed "nothing was judged".
     - high
     - Each table declares its grid in its header and the reader checks every length, VDS and VGS step against it. Lookups return a typed error. A candidate that leaves the swept range is passed over and counted, and the error names the first one with its table. A table that cannot answer inside its sweep stops the sizer.
     - Tests ``cut_short_table_stops_the_sizer_with_its_name``, ``unpredictable_sizes_name_the_table``, ``a_table_that_cannot_answer_stops_the_sizer`` and the grid tests of the reader.
   * - K4
     - Tests that could not fail: ``first_cut_tia_amp_at_every_corner`` only printed and turned an error into a line of output, two tests of a garbled sizing file asserted only an error, and the test of a failed ngspice run passed with ngspice absent.
     - medium
     - Each test asserts its message, a missing file is tested on its own, and the ngspice test asserts ngspice's own error line. The first-cut test now asserts that the first cut's A2 leaves the tables at fast_hot, which the old test had printed and passed over.
     - Tests ``first_cut_tia_amp_predicts_at_every_corner``, ``first_cut_servo_amp_leaves_the_tables_at_fast_hot``, ``missing_sizing_builds_nothing``, ``missing_sizing_file_fails``, ``failed_run_fails`` and ``missing_program_fails``.
   * - K5
     - Six mutants survived the tests: the error on an empty choice list removed, the check of servo_amp's design section skipped, ``celsius < 0`` made ``<=`` in table names, the last gate index of the source current moved by one, 4kT made 8kT in the resistor noise (the input-noise prediction moved by 19 %, inside the 25 % tolerance), and 2π made 4π in the TIA admittances (caught only by signoff).
     - medium
     - A test for each.
     - Tests ``empty_tia_amp_list_fails``, ``servo_amp_unknown_prediction_fails``, ``file_names_carry_the_sign_of_the_temperature`` (0 °C), ``source_current_is_read_at_the_top_gate_drive``, ``input_noise_of_the_resistors_alone`` (0.656 pA/√Hz for 40 kΩ and 1 MΩ at 300.15 K) and ``tia_loop_of_a_flat_amplifier_in_closed_form``. Each failed with its mutant applied to a copy.
   * - K6
     - With R4 on ``out``, A1's DC gain was 83.85 dB at tt and 72.93 dB at fast_hot, against 88.91 and 76.50 dB without it. That left 3 dB to 70 dB and sat below the sizer's 75 dB target, which only the unloaded gain had to meet.
     - medium
     - The TIA-position bench prints A1's DC gain with R4 and R3 on ``out``, and the sizer predicts it and holds it to 75 dB. The sizer chose a new A1 (sink of 8 fingers, pair 4 µm long), which reads 77.63 dB at fast_hot.
     - Rows ``amp_tia_gain`` (at least 70 dB) and ``predict_tia_amp_loaded_gain`` (within 3 dB), which reads 0.70 dB at fast_hot (``signoff sim signoff/ambient_tia.toml predict_tia_amp`` on 2026-12-23, extracted, commit f5c1183).
   * - K7
     - The test tables said on line 1 that ``make gmid`` generated them. This table said that only tia_amp existed, the sizer said swapped tables would predict the wrong corner, the design note said hold mode is the harder case for the trim (a probe put the run-mode code 2.7 steps lower at slow_cold, and the ideal-servo calculation of the design note gives 2.0), and the servo_amp bench repeated a paragraph of the TIA-position bench.
     - low
     - Each is reworded. R3 is one generated cell that both benches instantiate.
     - Reading the files.
   * - K8
     - Of 445 comment groups in ``src/`` and ``benches/``, 39 were bare labels.
     - low
     - Routine comments rewritten as labels or dropped, and each file opens with one short line at most.
     - Reading the files.

Review of the switched-capacitor servo
--------------------------------------

``sc_servo`` departs from the plan in five places: A2 is placed inside the cell, the anti-windup reads A2's inverting input in place of a v9 threshold, A2's + input is switched to vhold in hold with a series switch between C6 and A2's inverting input, the clock generator and comparators have a supply port of their own (``vddc``), and C6 is drawn from 25 units of 30 µm rather than from units of C5's size. A fresh review read the requirements, the plan and the cell and worked cases through the schematic at the corners with decks of its own (behavioural A1 with R4, Cf and the diode capacitance where the TIA was needed). It ran no extracted netlist and no Monte Carlo.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - ``rst`` asserted in run with v9 at 1.000 V (20 µA at tt). A2 becomes a follower and drives v9 down to vhold within microseconds, and the 37 pC that C6 gives up can only come through the hold switch from ``vrefi_raw``. With the string tap of 67 kΩ and 10 pF, ``vrefi_raw`` falls to −0.345 V and ``ci`` to −0.362 V, which forward-biases the n+ junctions under C6. The filtered vrefi drops by 11.4 mV and is still 9.3 mV low 60 µs later.
     - medium
     - A low-Vt NMOS follower from vdd onto ``vrefi_raw``, its gate one replica Vgs above ground so that it draws 0.9 to 3.0 nA at rest, and a hold switch of 2 µm (design note, section sc_servo, Modes). Hold must last at least 0.65 ms before release after an entry with light, for the filtered vrefi to recover.
     - The sc_servo bench reads the lowest voltage of ``vrefi_raw`` and ``ci`` when ``rst`` rises with v9 at 1.0 V and at A2's ceiling (row ``sc_servo_hold_entry``, −0.113, −0.098 and −0.130 V at tt, slow_cold and fast_hot on the extracted cell in ``signoff run signoff/ambient_tia.toml -v`` on 2026-12-23 at commit 1853ba8), the driver's rest current (row ``sc_servo_driver_rest``, 1.68, 0.89 and 3.00 nA) and the time for vrefi to recover (564, 601 and 615 µs).
   * - C2
     - The ``pinned`` threshold was 39.8, 33.3 and 44.3 mV (tt, slow_cold, fast_hot) where 18 to 28 mV had been claimed, because the 2:1 pair runs at gm/ID near 17 /V (nVT about 57 mV, not n = 1.3). In overload ``ai`` went as far as 50 mV below vrefi at tt.
     - low
     - The pair is now three fingers against two, for about 23 mV, and the design note gives the threshold as nVT·ln 1.5.
     - The sc_servo bench's ``windup_mv`` (row ``sc_servo_windup``, at most 32 mV). On the extracted cell at tt it reads 26.2 mV. With the anti-windup tied off (the ``pass`` input of the phase-2 NAND g2 replaced by ``rstb``, so that φ2 is never blocked) it reads 36.2 mV and the row misses. The row ``sc_servo_blocked`` still read 64.7 µs in that run, because it timed the comparators' NAND output ``pass`` and not φ2 itself, so it did not see a block that is cut after the NAND. Both runs are ``signoff sim signoff/ambient_tia.toml sc_servo --corner tt`` on 2026-12-23, on the circuit of commit f5c1183, the second in a scratch copy with that one change. The row now counts the periods whose ``p2e`` stays low in the middle of the clock-low half. The same two runs on commit c2bc997 read 64 µs on the cell and 0 µs with the block tied off, where the row misses as well.
   * - C3
     - The sizer's ``offset_mv`` was computed from two identical calls and read 0.0 at every corner, so it could never fail its target and could not catch a factor of 2 or a swapped sign.
     - low
     - The prediction is still the first-order charge balance of the two bottom-plate switches, which is zero for matched switches at one voltage. It now says so, and the bench parts the measured offset into A2's input error and the rest.
     - The row ``predict_sc_servo_offset`` (within 2 mV) catches an unmatched bottom-plate switch at tt, but not a factor of 2 in a millivolt-level offset. With s2b, C5's phase-2 bottom-plate switch, drawn as two fingers in the cell while the sizer still predicts 0, ``offset_mv`` reads 4.01 mV against −0.42 mV unpatched, a move of 4.43 mV, and ``offset_error_mv`` −4.01 against 0.42 mV, so the prediction row misses while ``sc_servo_offset`` (within 5 mV) still holds. Both runs are ``signoff sim signoff/ambient_tia.toml sc_servo --corner tt`` on 2026-12-23, on the extracted cell of commit f5c1183, the patched one in a scratch copy. The row had given the move as about 8 mV with no run behind it, and the other corners were not run.

The review found no fault in the anti-windup in overload and recovery (φ2 first blocked at v9 = 1.734 V at tt and 1.563 V at slow_cold, above the plan's ceilings, so the rejection limit is not reduced), in the comparators' common mode at slow_cold and fast_hot (the ``up`` tail keeps 0.13 V at slow_cold), in the budget (0.87, 0.48 and 1.46 µA from ``vddc``), in the leakage onto ``ai`` (under 0.6 pA at fast_hot), in the noise of the run switches (0.01 to 0.02 pA/√Hz added to the input noise totals), in A2 as a follower (phase margin 70.4° to 81.1°), in release (v9 moves by at most 1.41 mV) or in power-up in hold. It did not check extraction, mismatch, the run-mode loop of A2 with the series switch, recovery to within 20 mV after overload, PSRR from ``vddc``, or how ``vddc`` is joined in the top cell, which has no netlist yet.

Review of the block steps
-------------------------

With the amplifiers and ``sc_servo`` built, a further review read the requirements, the plan and the built cells (``tia_amp``, ``servo_amp`` and ``sc_servo``) and probed a partial block at tt, made of the extracted ``sc_servo``, the schematic ``tia_amp``, R3 from the resistor stand-in, and an ideal R4, Cf, diode capacitance and load. A second simulation of the extracted ``sc_servo``, with decks written apart from the project's, gave B5 and B6 (Design review of the plan, section Review of the block steps against the built servo). Each fix is in the plan, and most of what covers them is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - A run-mode bench that starts with ``.ic`` on v9 alone. In run ``ci`` and ``ai`` have no DC path, so the operating point leaves them near 2 mV. A2 then restores ``ai`` and pulls v9 up by 0.23 V (0.184 to 0.416 V with no light, 0.984 to 1.214 V at 20 µA), and ``out`` stays clipped low for 300 µs, so every run-mode bench fails its 50 mV start check.
     - high
     - The ``.ic`` sets ``ci`` and ``ai`` to the measured level of ``in`` as well as v9, and ``ci`` and ``ai`` are labelled in the top cell so that the ``.ic`` reaches them on the extracted block. With both plates set the probe read ``out`` at 0.5976 and 0.6020 V 20 µs after the start, against a vcm of 0.5999 V.
     - Not built yet: the corner, reject, offset and tran benches, whose start check (``out`` within 50 mV of vcm 20 µs after the start, S2) will hold it at every corner.
   * - B2
     - The 20 µA start leaves ``out`` within 50 mV of vcm only while v9 starts within 2.0, 2.7 and 1.5 mV of its settled level (tt, slow_cold, fast_hot), which needs R3 known to 0.25 % at fast_hot. R3 was to be inferred from the ladder's one-point fit, which is 1.2 to 1.4 % off (F2). With one R3 unit shorted and R3 taken as 40 kΩ, the 20 µA start puts ``out`` on the rail, so ``short_r3_segment`` would end in a crash and not in a catch.
     - high
     - The calibration's hold-mode session measures R4 and R3 at its corner, sample and code. R4 comes from Δout/ΔIph between 0 and 0.2 µA and R3 from R4·(in − v9)/(out − in) at no light, and v9 starts from the measured ``in``.
     - Not built yet: the start check of the corner, reject, offset and tran benches at every corner, and the ``short_r3_segment`` fault, which the corner and rejection-limit predictions must catch.
   * - B3
     - CI time. A block transient costs about 200 s per simulated ms on one core at reltol 1e-3 (the probe ran 0.1 ms in 20 to 22 s), twice what the plan allowed. The planned records (33.9 ms over three corners, 40 offset samples and the ``short_r3_segment`` fault) come to about 140 core-minutes with the sc_servo and AC benches, which is about 90 minutes on 2 cores against the 60-minute limit.
     - high
     - With B1 and B2 the records are cut to reject 2 × 0.2 ms, offset 0.1 ms, tran 2 × 0.25 ms and corner 0.6 ms, 11.8 ms in all and about 40 core-minutes. No corner or sample is dropped. Every bench is timed on the extracted block, and ``.ci/run`` prints the core count.
     - Not built yet: the block benches above. ``make test`` prints the time of each step, and ``.ci/run`` the core count and the total, so the budget can be read on 8 and on 2 cores once the block benches run.
   * - B4
     - The plan sent the fault half_miller_cap to ``spec:phase_margin`` or else to the UGBW prediction. With Cc halved the TIA loop keeps 93.8° (crossover 194 to 426 kHz) and the UGBW moves by 5.4 %, so neither catches it.
     - medium
     - The fault is caught at A1 by its own margin row (58.2° with 10 pF against the row's 60°, on the schematic at tt), and by the margin and gain-bandwidth predictions, which read the unpatched sizes. The block's margin is not cut to make ``spec:phase_margin`` catch it. For this reason the pending row ``legar:fault:half_miller_cap``, which waited for the block-level fault, is dropped.
     - The fault ``amp_half_miller_cap`` (row ``amp_phase_margin``) on every run, and with the same patch ``amp_half_miller_cap_margin_prediction`` (row ``predict_tia_amp_phase_margin``) and ``amp_half_miller_cap_gbw_prediction`` (row ``predict_tia_amp_gbw_16k``). With the patch, A1's margin reads 55.9, 57.9 and 51.5° at tt, slow_cold and fast_hot (67.5, 67.1 and 65.7° without it) and 58.2° at tt on the schematic. Against the unpatched predictions the margin is off by +13.3, +11.4 and +14.9° (bound ±8°) and the gain-bandwidth at 16 kHz reads 0.527, 0.526 and 0.533 of the prediction (bound 0.75 to 1.25). The predictions of the TIA loop's margin and crossover (rows ``predict_tia_amp_loop_phase_margin`` and ``predict_tia_amp_crossover``) miss at every corner as well, by +16.9, +12.4 and +20.3° and at 0.465, 0.472 and 0.472. These are ``signoff sim signoff/ambient_tia.toml tia_amp`` and ``predict_tia_amp`` on 2026-12-23, extracted except where the schematic is named, at commit f5c1183 in a scratch copy with the patch applied, and without it in a clean copy. ``signoff run signoff/ambient_tia.toml --only faults -j 3 -v`` on the same day found each of the three faults caught by its row.
   * - B5
     - ``rst`` rising with light present. A2 drives v9 from 1 V to vhold within microseconds, and C6's 37 pC can come only through the string tap, so ``vrefi_raw`` and ``ci`` fall to −0.36 V (C1).
     - medium
     - A driver on ``vrefi_raw`` that sources C6's charge from vdd and is off at rest, and a wider ``ci`` hold switch. In the probe a low-Vt follower with its gate on the filtered vrefi and a 2 µm switch gave −0.216, −0.236 and −0.167 V on the schematic (tt, slow_cold, fast_hot), so the driver is sized for 50 mV above the row. Release waits for the filtered vrefi to recover from its dip. Built as a low-Vt follower whose gate sits one replica Vgs above ground, because a gate on the filtered vrefi left ``vrefi_raw`` at −0.32 V on entry from the ceiling at slow_cold on the schematic (C1 above).
     - The row ``sc_servo_hold_entry`` (at least −0.3 V), the lowest of ``vrefi_raw`` and ``ci`` when ``rst`` rises with v9 at 1 V and with v9 at A2's ceiling, at every corner: −0.113, −0.098 and −0.130 V at tt, slow_cold and fast_hot, the dip of the filtered vrefi 7.8, 9.2 and 6.6 mV from the ceiling, and vrefi back within 0.5 mV after 564, 601 and 615 µs, so hold must last at least 0.65 ms (``signoff run signoff/ambient_tia.toml -v`` on 2026-12-23 at commit 1853ba8, extracted). Not built yet: the startup bench with light, and the entry with the bias block's string in place of the bench's 67 kΩ and 10 pF tap.
   * - B6
     - The anti-windup comparator on ``out`` flips at +1.00 and −0.90 mV on the extracted cell, so the 16 kHz signal toggles it, and each flip couples 20 to 33 µV into v9. v9's 16 kHz component read 5.75 µV where the ideal integrator gives 3.81 µV at tt, about 5 % of the signal at ``out``.
     - medium
     - The ``above`` comparator has a pair of three fingers on ``out`` against two on vcm and a latch load, so it rises at 35.0, 31.4 and 37.1 mV and falls at 20.9, 18.8 and 23.1 mV above vcm (tt, slow_cold, fast_hot, ``python3 doc/handcalc/sc_servo_thresholds.py`` on the extracted cell on 2026-12-23 at commit 1853ba8). The tracks of ``above`` and ``pass`` never run beside v9 or ``ai``, and ``ci`` has no track.
     - The new row ``sc_servo_signal`` (figure ``sc_servo.signal_error_pct``, at most 5 %): v9's 16 kHz component with a 1 mV, 16 kHz sine on ``out``, against the ideal integrator built from the bench's own Req and C6, which reads 1.65, 1.95 and 1.38 % with ``above`` changing state 0 times in each record (``signoff run signoff/ambient_tia.toml -v`` on 2026-12-23 at commit 1853ba8). The ideal carries no half-period delay. Each sample is moved into C6 right after it is taken, and the measured component lags the undelayed ideal by only 47 to 84 ns, while an ideal delayed by 1 µs would read 9.5 to 9.7 % off a circuit that works (design note, sc_servo, Testbench). The same holds for the servo admittance that the plan's trim bench adds (the second review's case), which the pending row ``legar:run_mode_transimpedance`` now records. Not built yet: the tran bench of the block.

Review of the repaired servo
----------------------------

The repair of ``sc_servo`` for B5 and B6 added a driver on ``vrefi_raw``, changed the ``above`` comparator, reordered the NAND inputs of the clock generator with 0.5 µm gates, and added the row ``sc_servo_signal`` with an ideal that has no half-period delay. One fresh reviewer read the requirements, the plan and its reviews and the cell at commit 1853ba8, ran the sc_servo bench on the extracted cell at the three corners (``signoff sim``) and decks of its own on the extracted and schematic netlists, and reported three faults.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The plan gives the servo path a half-period delay at 16 kHz (the second review's case, −0.0096 − j0.0953 µS at tt). The sample fixed when φ1e falls is moved into C6 at the start of φ2, so the sampled integrator's lead of T/2 and the staircase's lag of T/2 cancel, and only the time from sample to step is left (58, 84 and 47 ns at tt, slow_cold and fast_hot on the bench). At tt the servo admittance is then −0.0006 − j0.0957 µS, and a block trimmed to 1.000 MΩ in hold reads 1.035 MΩ in run rather than the plan's 1.044 MΩ. A calibration that adds the delayed admittance would leave the run-mode transimpedance near 0.99 MΩ, and the planned check against the tran bench within 1 % would fail at fast_hot (1.12 %) on that error alone. The figures are the reviewer's calculation with the hold-mode susceptance of tt at every corner, not a block simulation.
     - medium
     - The row ``sc_servo_signal`` compares with the undelayed ideal. The trim bench, when it is built, adds 1/(jω·Req·C6·R3) with the delay that the bench measures (``signal_delay_ns``), and the calibration's unit tests use that admittance.
     - The row ``sc_servo_signal`` at every corner. Not built yet: the trim bench and the calibration (pending row ``legar:run_mode_transimpedance``, which records the finding).
   * - V2
     - The note asked for a hold of at least 0.6 ms after an entry with light. The bench read vrefi back within 0.5 mV after 564, 601 and 615 µs, so the rule failed at slow_cold and fast_hot, and no row held it. The bench's filters were also ideal at every corner. With the plan's res_xhigh_po and MIM at slow_cold (13.65 MΩ and 22.3 pF) the entry from the ceiling read 776 µs on the extracted cell, and 660 µs with a 91 kΩ string tap and ``in`` falling to −0.5 V.
     - low
     - The string taps and filters of the bench are the kit's res_xhigh_po (with the stand-in) and MIM, sized for the plan's values at tt, so they move with the corner. The entry record is 1.3 ms long, the design note asks for the plan's 1 ms, and the row ``sc_servo_hold_recovery`` holds the recovery to it.
     - The row ``sc_servo_hold_recovery`` (at most 1000 µs) at every corner, which reads 575, 826 and 447 µs at tt, slow_cold and fast_hot (``signoff run signoff/ambient_tia.toml -v`` on 2026-12-23 at commit dd2fa23, extracted). The same change drew the string tap as res_xhigh_po, 91 kΩ at slow_cold, and there the row ``sc_servo_vrefi`` reads 2.06 mV against its 2 mV and stands in the pending list, with the tap impedance that the bias block must keep.
   * - V3
     - The design note's figures at commit 1853ba8 were from the build with 1.5 µm gates (non-overlap 38.8, 57.8 and 30.0 ns where the bench reads 11.56, 17.82 and 8.67 ns).
     - low
     - Commit 7b828c3 renewed the figures from the merged run at 1853ba8, and they were renewed again after the changes for V2.
     - Reading the design note against the run it names.

The reviewer found no fault in the driver's rest current (a hand estimate from the kit's mismatch term for nfet_01v8_lvt puts 3σ at about 3.9 nA at fast_hot against the 7.5 nA row), in the driver during run (C5's transfers and the signal move ``vrefi_raw`` by tens of µV), in the entry at slow_cold with a 91 kΩ tap (``ci`` at −0.119 V), in the anti-windup between the two thresholds of ``above`` (a pinned integrator stops by itself with ``ai`` about (out − vcm) below ``vrefi_raw``), in the thresholds of ``above`` in run (34.1 and 36.4 mV at tt and fast_hot) or against signal, ripple and offset (a 3σ rising threshold of 18.7 mV at slow_cold against ``out`` within about 6.2 mV of vcm), in ``pinned`` asserting in hold (harmless, because φ2 is held off) or in the leakage into ``ai`` (below 0.3 pA). On the entry from the ceiling it read ``g1_1`` at −0.24 to −0.26 V at reltol 1e-4 and 1e-5 and down to −0.32 V at 1e-3, so the windup deck now also reads every net through such an entry at 1e-4 for the row ``sc_servo_lowest``. It did not simulate power-up in hold, run no mismatch sample, no crossing and nothing at block level, and did not measure the falling threshold of ``above`` in run.
