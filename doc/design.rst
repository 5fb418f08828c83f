===========
ambient_tia
===========

Servo loop
==========

The photodiode current leaves the summing node ``in``. A1 holds ``in`` at vrefi, so the
current flows through R4 and ``out`` rises by I·R4. A2 integrates ``out`` against vcm
and drives v9, which feeds current back into ``in`` through R3 until the DC part of the
photocurrent is cancelled. Above the servo corner A2 no longer follows, and the signal
sees the full R4. The loop is the one of A Photodetecting Device That Rejects Ambient
Light (section 2.1), and the ``servo`` module codes its analysis.

In the thesis's notation (figure 2.1) the integrator is non-inverting. R1 and C1 low-pass
``out`` into its + input, and R2 and C2 set its feedback. The thesis counts Id as the
current injected into the summing node, so the mid-band output is −Id·R4 (equation 16).
With ideal amplifiers the transfer is (equation 10) ::

  Vout/Id = −R4 · s / (s + (1/(R1 C2)) · (s C2 + 1/R2)/(s C1 + 1/R1) · R4/R3)

which with R1 = R2 = R and C1 = C2 = C becomes a first-order high-pass with its corner at
R4/(R3 · 2π R C) (equation 15). At DC, V9 = −Id·R3 (equation 17), so the largest
current rejected is the swing of V9 over R3. ``servo::Discrete::nodes_with_gain`` also
solves the loop with amplifiers of finite gain (equations 6 and 7 in place of 4 and 5).

Our servo is the switched-capacitor form of the thesis's section 4.3. C5 is switched at
500 kHz, so it stands for a resistor Req = T/C5, and C6 is the integrating capacitor.
Because ``out`` rests at vcm and ``in`` at vrefi, R4 always feeds (vcm − vrefi)/R4 into
``in``, and R3 only has to supply the rest of the photocurrent. At DC ::

  v9 = vrefi + R3 · (Iph − (vcm − vrefi)/R4)

At the plan's values for tt (R3 = 40 kΩ, R4 = 1 MΩ, C5 = 35 fF, C6 = 46 pF, 500 kHz,
vrefi = 0.2 V, vcm = 0.6 V) the module gives the figures below. The unit tests
``block_corner_at_the_plan_values`` and ``v9_at_no_light_and_at_20_ua`` hold them.

==========================  ===========
figure                      value
==========================  ===========
Req = T/C5                  57.14 MΩ
servo corner                1513 Hz
standing current of R4      0.40 µA
v9 at no light              0.184 V
v9 at 20 µA                 0.984 V
==========================  ===========

Thesis regression
-----------------

``tests/cases/thesis_discrete.sp`` builds the thesis's discrete circuit (R4 = 10 MΩ,
R3 = 10 kΩ, C1 = C2 = 0.01 µF) with voltage-controlled sources as amplifiers. It has
three cases: R1 = R2 = 1 MΩ with a gain of 10⁹, the built values R1 = 0.99 MΩ and
R2 = 1.01 MΩ with the same gain, and R1 = R2 = 1 MΩ with a flat gain of 2900 (the
thesis's LM6361 at low frequency). For each it prints Vout/Id at ten frequencies from
100 Hz to 1 MHz, the corner where ``|Vout/Id|`` falls to R4/√2, and V9/Id at DC. The test
``thesis_regression_against_the_ideal_deck`` holds every point against the equations
within 2 % as a complex difference, which bounds the magnitude to 2 % and the phase to
1.15°. The figures below come from ``cargo test --release servo -- --nocapture`` on
2026-12-22.

========================  ===============  ===============  ==================
figure                    equations        ngspice          worst of 10 points
========================  ===============  ===============  ==================
corner, matched           15.92 kHz        15.92 kHz        0.001 %
corner, built values      16.08 kHz        16.08 kHz        0.001 %
V9/Id at DC               −10.0 kΩ         −10.0 kΩ
transfer, gain 2900       (no corner)                       below 0.001 %
========================  ===============  ===============  ==================

The thesis's maximum rejected current is 4.85 V over 10 kΩ, which the module gives as
485 µA. A corner wrong by 3 % fails the comparison (and one wrong by 1 % passes), and
so does V9/Id with its sign swapped.

The case with a gain of 2900 shows why the amplifier's gain matters here. R3 to the
low-impedance v9 makes the TIA's feedback factor R3/(R3 + R4) = 1/1001 at mid band, so
the loop gain is only 2.9 and the mid-band transimpedance falls to 7.43 MΩ. The thesis
reads about 7 MΩ in its own CMOS simulation (section 4.2) for the same reason.

.. image:: thesis_transfer.png

``make thesis-plot`` draws the figure from the same deck and from ``legar thesis``.

The res_xhigh_po stand-in
=========================

The block's resistors are res_xhigh_po of the kit: Rz of both amplifiers and R3 now,
and later R4's ladder, the PTAT bias resistor and the reference string. The kit writes
the body of ``sky130_fd_pr__res_xhigh_po`` as a resistor whose value is an expression of
the voltage across it and of the substrate voltage. ngspice treats such a resistor as
behavioural and applies neither the tc1 and tc2 of its model card nor thermal noise. On
the kit alone a res_xhigh_po therefore follows its sheet corner but not its temperature,
and only its two contact heads make noise.

``models/res_xhigh_po.spice`` defines ``sky130_fd_pr__res_xhigh_po`` again with a plain
body. It keeps the kit's sheet resistance (the parameter
sw_sky130_fd_pr__res_xhigh_po_rs of the corner's set), the width and length offsets, the
heads, the tc1 and tc2 of the kit's body and head models, the mismatch terms and the
parasitic capacitance to the substrate. It drops the kit's voltage and substrate
coefficients. Both heads sit in one resistor on the r0 side, so that they share one
mismatch draw as the kit's heads do. ngspice keeps the first definition of a
subcircuit, so the file must be loaded ahead of the kit's models. ``legar bench NAME``,
which signoff runs for each amplifier bench, writes the deck as the bench's title line,
``.include models/res_xhigh_po.spice``, ``.include $SIGNOFF_HEADER``, ``.include
$SIGNOFF_NETLIST`` and the rest of the bench. ``legar predict-check`` writes its decks
the same way, ``gmid/passives.sp`` loads the stand-in ahead of the kit, and so do the
hand calculations in ``doc/handcalc`` that run ngspice. The passives tables therefore carry res_xhigh_po
at each corner's temperature.

The figures below come from ``python3 doc/handcalc/tia_position.py`` on 2026-12-23.
Each resistor is fed by 1 µA at the corner's sheet set and temperature, once with the
kit alone and once with the stand-in ahead of it, and its noise at 16 kHz is given
against 4kTR.

======================  ==========  ==========  ==========  ===================
one 1.41 × 20 µm unit   tt          slow_cold   fast_hot    noise at tt
======================  ==========  ==========  ==========  ===================
kit alone               29.59 kΩ    34.02 kΩ    25.15 kΩ    1.50 nV/√Hz, 0.068
stand-in                29.45 kΩ    40.18 kΩ    21.91 kΩ    22.09 nV/√Hz, 1.000
======================  ==========  ==========  ==========  ===================

At 27 °C the stand-in reads 0.5 % below the kit, which is its tc1 over the 2 K between
the models' nominal 25 °C and 27 °C. At slow_cold it reads 18 % above the kit alone
and at fast_hot 13 % below, which is the kit's tc1 and tc2 that ngspice did not apply.
R3, drawn as four units (see A1 in the TIA position), reads as follows in the same run.
The tables column is R3 computed from the committed passives tables, which the sizer
and the hand calculations use.

===========  ==========  ==========  ==========  =======  ===============
corner       kit alone   stand-in    tables      factor   noise of 4kTR,
                                                          kit / stand-in
===========  ==========  ==========  ==========  =======  ===============
tt           40.19 kΩ    40.00 kΩ    40.00 kΩ    1.000    0.116 / 1.000
slow_cold    46.19 kΩ    54.48 kΩ    54.48 kΩ    1.362    0.114 / 1.000
fast_hot     34.14 kΩ    29.78 kΩ    29.78 kΩ    0.745    0.114 / 1.000
===========  ==========  ==========  ==========  =======  ===============

The tests in ``src/bench/deck.rs`` hold the stand-in. ``standin_reads_as_the_kit_at_27_c``
holds one unit within 1 % of the kit at tt and 27 °C.
``standin_has_the_thermal_noise_of_its_resistance`` holds its noise within 1 % of
4kTR. ``standin_follows_the_kit_coefficients_to_minus_40_c`` holds the ratio of its
resistance at −40 °C and 27 °C within 0.5 % of the kit's body coefficients worked
out in closed form. ``standin_comes_ahead_of_the_header`` holds the order of the includes, and
``missing_bench_or_standin_fails`` the errors. ``cargo test --release --locked
standin`` passed all five on 2026-12-23.

The voltage and substrate coefficients are left out, and what they would add to R3 or
Rz at the block's voltages was not measured. Mismatch of the stand-in was not
simulated, because signoff runs no mismatch samples for the amplifier rows.

Effect on the amplifier rows
----------------------------

The table gives every amplifier row three times: the old sizes on the old benches, in
which R3 was a plain resistor with the kit's corner sheet and tc1 and tc2 and Rz had
no temperature coefficient (the CI run of 2026-12-22), the old sizes on the benches
with the stand-in (``signoff sim signoff/ambient_tia.toml tia_amp amp_tia servo_amp``
on 2026-12-23), and the new sizes on the benches with the stand-in (``signoff run
signoff/ambient_tia.toml --only drc,lvs,pex,spec -v`` on 2026-12-23). Every figure is on
the extracted netlist, and each cell gives tt / slow_cold / fast_hot. amp_tia_gain did
not exist in the first run.

=================================  ======================  ======================  ======================  =============
row                                old sizes, kit alone    old sizes, stand-in     new sizes, stand-in     limit
=================================  ======================  ======================  ======================  =============
amp_gain (dB)                      88.91 / 89.83 / 76.50   88.91 / 89.83 / 76.50   90.52 / 90.64 / 81.01   at least 70
amp_ugbw (MHz)                     3.951 / 2.677 / 5.386   3.934 / 3.182 / 4.729   3.683 / 3.053 / 4.385   at least 2
amp_phase_margin (°)               69.30 / 73.38 / 66.35   69.39 / 69.30 / 68.64   67.55 / 67.13 / 65.68   at least 60
amp_noise (nV/√Hz)                 29.11 / 29.43 / 27.87   29.11 / 29.43 / 27.87   29.64 / 29.81 / 28.40   at most 35
amp_supply (µA), tt                25.08                   25.08                   26.07                   at most 35
amp_gbw_16k (MHz), fast_hot        3.486                   3.486                   3.468                   at least 3.25
amp_tia_gain (dB)                  not measured            83.85 / 83.63 / 72.93   85.88 / 84.93 / 77.63   at least 70
amp_tia_phase_margin (°)           115.9 / 109.4 / 119.4   115.8 / 112.6 / 116.9   113.3 / 109.8 / 114.9   at least 50
amp_tia_noise (pA/√Hz)             1.005 / 0.761 / 1.268   1.006 / 0.762 / 1.266   1.017 / 0.769 / 1.284   at most 3
servo_amp_gain (dB)                63.95 / 63.76 / 54.14   63.95 / 63.74 / 54.15   63.95 / 63.74 / 54.15   at least 47
servo_amp_ugbw (MHz)               1.468 / 0.958 / 2.168   1.466 / 1.015 / 2.051   1.371 / 0.948 / 1.923   at least 0.85
servo_amp_phase_margin (°)         82.91 / 80.10 / 83.23   82.71 / 87.33 / 77.34   85.15 / 89.65 / 79.85   at least 60
servo_amp_noise (nV/√Hz)           35.56 / 35.84 / 33.61   35.56 / 35.84 / 33.61   35.56 / 35.84 / 33.61   at most 40
servo_amp_supply (µA), tt          20.29                   20.29                   20.29                   at most 24
servo_amp_source (µA), slow_cold   98.93                   98.93                   98.93                   at least 24.7
servo_amp_sink (%)                 1.85 / 1.27 / 2.97      1.85 / 1.27 / 2.97      1.85 / 1.27 / 2.97      at most 5
=================================  ======================  ======================  ======================  =============

The stand-in alone moves the bandwidths and margins, because Rz of both amplifiers now
follows its temperature. Rz is 18 % higher at slow_cold than on the kit alone, so the
nulling zero moves down, and 13 % lower at fast_hot, so it moves up. A1's UGBW at
slow_cold rises from 2.68 to 3.18 MHz and its margin falls from 73.38 to 69.30°, while
at fast_hot the UGBW falls from 5.39 to 4.73 MHz and the margin rises from 66.35 to
68.64°. A2's margin rises from 80.10 to 87.33° at slow_cold and falls from 83.23 to
77.34° at fast_hot. The gains, the noise, the supply and the DC currents move by 0.3 %
or less. R3 in the old benches already carried the kit's tc1 and tc2 and its thermal
noise. In ``benches/servo_amp.sp`` R3 was noiseless before and now carries the
stand-in's noise, and A2's input noise moved by less than 0.002 nV/√Hz at every corner,
so R3's noise is negligible there.

The new row amp_tia_gain read 72.93 dB at fast_hot with the old sizes, which meets the
70 dB row but not the sizer's new target of 75 dB for the same gain. With that target
and the new passives tables ``legar size`` chose new sizes for tia_amp (see tia_amp,
section Sizes). servo_amp keeps its transistors, and the sizer gave it a new Rz and Cc
(see servo_amp, section Sizes), so its DC rows are unchanged and its loop rows differ
from the middle column. Every row holds with the new sizes. The narrowest are A1's
margin at fast_hot (65.68° against 60°), A1's gain-bandwidth at 16 kHz at fast_hot
(6.7 % above its row) and A2's crossover at slow_cold (11.5 % above its row).

Sizing
======

``legar size designs/ambient_tia.toml build/ambient_tia/sizing.json`` picks every size
of tia_amp (A1) and servo_amp (A2) from the gm/ID tables in ``gmid/tables``. ``make
build`` runs it and then draws both cells from the sizing file with ``legar build``.
The design file holds the targets, the loads and the grid of choices. The sizing file
holds the sizes and the sizer's predicted figures for each amplifier at tt, slow_cold
and fast_hot.

Every transistor is drawn in fingers 10 µm wide, the width at which the tables are
swept. A table point then scales to a device by its finger count alone, and no width
has to be interpolated. The bias devices mb, mbn and mbp are single fingers at the bias
length (4 µm), and the tail and the sink are fingers of the same length, so their
currents are whole multiples of the 1 µA bias.

The amplifier model
-------------------

The model reads the tables of one corner at a time, at that corner's process and
temperature. Rz, Cc and R3 come from the passives tables of the same corner, which
carry res_xhigh_po with the stand-in (see The res_xhigh_po stand-in). The sink takes
the VGS of the bias diode at its own VDS, the output device carries the sink's current
plus whatever the load takes, and the tail takes the VSG of the PMOS diode. Every
other device is looked up by its current density and its VDS, and the node voltages
(n1, n2 and the tail) are iterated until they move by less than 0.1 mV.

The open-loop gain is solved from the nodal equations of n2, of the node between Rz
and Cc, and of ``out``. The first stage drives n2 through the mirror's pole-zero pair,
and the drain transcapacitance Cdg of the pair and of the mirror output adds its lag.
A1's open-loop figures are taken with the 10 pF of its own testbench on ``out``. In the
TIA, Cf in series with the diode is added to that load, and R4 and R3 in series (to
v9, through the summing node that A1 holds still) are added to the output conductance.
That gives the DC gain with R4 and R3 on ``out`` (loaded_gain_db), and the loop gain
is A·Yf/(Yf + Yin), with Yf = 1/R4 + jωCf and Yin = 1/R3 + jω(Cdiode + Cgate). In A2's
position it is A·C6/(C6 + Cinn + Cgate). The input noise is the drain noise of the pair
and the mirror at 16 kHz, thermal and flicker from the tables, over gm1². The supply
current is the bias current plus the currents of the turn, the tail and the output
device.

A2 is judged at its v9 with no light and at 20 µA, and the worse of the two counts.
That is the higher figure for the noise and for the bottom of the swing, and the lower
one for the gain, the bandwidths, the margins and the top of the swing. The supply is
taken at no light. A2's source current is that of the output device with its gate on
vss at v9 = vdd − 0.15 V, less the sink's. Its sink headroom is 0.14 V less the sink's
VDSAT at that v9.

Steps
-----

Each amplifier is sized on its own, in four steps.

1. First stages. For every tail count, every pair length and count and every mirror
   length and count on the grid, the input noise of the pair and the mirror is checked
   against the noise targets at every corner, and for A1 the TIA's input current noise
   too. The stages that pass are sorted by area.
2. Output stages. For every sink count and every output length and count, A2's source
   current at slow_cold and its sink headroom at every corner are checked. A1 has no
   target here, so all its output stages go on.
3. Joining. The tail and sink counts set the supply current, so the sizer works upward
   in their sum. At each sum it joins up to four of the smallest first stages, each with
   its own pair and mirror lengths, with up to four output stages. The targets that Cc
   and Rz do not move (gain, noise, supply and so on) are judged first with Rz at
   3/gm6 and Cc in the middle of its grid. Then Rz is set to 2, 3 and 4 times 1/gm6,
   with gm6 taken at tt with the output at rest. For each Rz the sizer finds the
   largest Cc on the grid that still meets the bandwidth targets (UGBW and the
   gain-bandwidth at 16 kHz) at every corner, by halving the grid, since the bandwidth
   falls as Cc grows and a larger Cc buys phase margin. The joined candidate is then
   judged on every target at every corner.
4. Choice. The first sum that gives any candidate meeting every target ends the
   search. Of its candidates we take the one with the least supply current at tt, and
   among equal currents the one with the least area (gates, Rz and Cc).

The rest point is vcm for A1 and the no-light v9 for A2. A2's output device carries
far more current when v9 rises, because R3 then draws the photocurrent through it, so
the same Rz is a different multiple of 1/gm6 at every v9. The sizer gave A2 an Rz of
17.5 kΩ, which is 2.0/gm6 at rest in the bench's operating point at tt (see the
servo_amp hand checks), the least factor on the grid.

If no size meets every target, the sizer stops and names each target that no judged
size met, with the best value reached and its corner, and then the targets that the
nearest candidates miss. With a copy of the design file in which A2's supply target is
12 µA, ``legar size`` stopped on 2026-12-23 with ``servo_amp: no size meets supply_ua
at most 12 (best 13.5628 at tt); the nearest misses gain_db at least 52 (40.4383 at
fast_hot), supply_ua at most 12 (15.4871 at tt)``.

The grid of the design file:

=========================  ===================  ===================
choice                     tia_amp              servo_amp
=========================  ===================  ===================
bias length (µm)           4                    4
pair lengths (µm)          1, 2, 4              1, 2, 4, 8
pair fingers per half      1 to 6               1 to 6
mirror lengths (µm)        4, 8, 16             4, 8, 16
mirror fingers per half    1 to 2               1 to 2
output lengths (µm)        0.5, 1, 2            0.5, 1, 2, 4
output fingers             1 to 4               1 to 6
tail fingers               4 to 24              2 to 20
sink fingers               2 to 20              1 to 12
Rz                         2, 3, 4 times 1/gm6  2, 3, 4 times 1/gm6
Cc side (µm)               20 to 80, by 2.5     10 to 60, by 2.5
=========================  ===================  ===================

Targets
-------

The sizer holds its predictions to the targets, and signoff holds the measured figures
to the rows, so each target sits inside its row. The gap is what a prediction may be
wrong by before a row fails. The prediction check (the predict_tia_amp and
predict_servo_amp rows) holds each prediction to the tolerance in the last column.

==========================  ===================  ===================  =========
tia_amp                     target               row                  tolerance
==========================  ===================  ===================  =========
DC gain                     at least 75 dB       at least 70 dB       ±3 dB
DC gain with R4 and R3      at least 75 dB       at least 70 dB       ±3 dB
UGBW                        at least 2.4 MHz     at least 2 MHz       ±25 %
phase margin                at least 66°         at least 60°         ±8°
gain-bandwidth at 16 kHz    at least 3.6 MHz     at least 3.25 MHz    ±25 %
                            at fast_hot          at fast_hot
input noise at 16 kHz       at most 30 nV/√Hz    at most 35 nV/√Hz    ±25 %
supply current at tt        at most 32 µA        at most 35 µA
TIA loop phase margin       at least 60°         at least 50°         ±8°
TIA loop crossover                                                    ±25 %
TIA input current noise     at most 2.5 pA/√Hz   at most 3 pA/√Hz     ±25 %
==========================  ===================  ===================  =========

==========================  ===================  ===================  =========
servo_amp                   target               row                  tolerance
==========================  ===================  ===================  =========
DC gain with R3             at least 52 dB       at least 47 dB       ±3 dB
UGBW in the integrator      at least 1.0 MHz     at least 0.85 MHz    ±25 %
phase margin, integrator    at least 66°         at least 60°         ±8°
input noise at 16 kHz       at most 36 nV/√Hz    at most 40 nV/√Hz    ±25 %
supply current at tt        at most 22 µA        at most 24 µA
source at slow_cold         at least 30 µA       at least 24.7 µA
sink at 0.14 V              headroom of at       shortfall of at
                            least 20 mV          most 5 %
==========================  ===================  ===================  =========

The gap is 5 dB on both gains against a tolerance of 3 dB, and 6° on the amplifier
margins against 8°. On the bandwidths (11 to 20 %) and on the noise (10 to 17 %) it is
narrower than the 25 % tolerance, so a prediction that errs by its whole tolerance in
the unlucky direction can still fail a row, and both that row and the prediction check
will then show it. The supply, source and sink targets have no prediction row, and they
sit 8 to 21 % inside their rows. The model does not compute the sink's shortfall, so a
headroom of 20 mV above VDSAT stands in for it. A sink exactly at VDSAT falls 8.7 to
14.4 % short (see the servo_amp hand checks), so the headroom must be kept positive
with room to spare.

The DC gain with R4 and R3 is read by ``benches/amp_tia.sp`` in the row amp_tia_gain
(see A1 in the TIA position), and the prediction check holds it as
predict_tia_amp_loaded_gain.

``make build`` prints the time the sizer takes. On 2026-12-23 it printed ``legar size:
tia_amp 581 and servo_amp 728 candidates judged in`` 0.77 to 1.66 s over four runs,
while other jobs shared the machine, and the whole ``make build`` took 0.9 to 1.7 s
with legar already compiled.

Predictions against the extracted cells
---------------------------------------

The predictions come from ``build/ambient_tia/sizing.json`` of ``make build`` on
2026-12-23, and the measured figures from ``signoff run signoff/ambient_tia.toml --only
drc,lvs,pex,spec -v`` on 2026-12-23, on the netlists that signoff extracts from the
layout. Each cell gives the prediction, the measurement, and in parentheses the figure
of the predict_* row, which is the ratio of the two or, for gains and margins, their
difference.

===============================  =======================  =======================  =======================  =========
tia_amp                          tt                       slow_cold                fast_hot                 tolerance
===============================  =======================  =======================  =======================  =========
DC gain (dB)                     90.55 / 90.52 (+0.03)    90.89 / 90.64 (+0.25)    82.07 / 81.01 (+1.06)    ±3 dB
DC gain with R4 and R3 (dB)      85.84 / 85.88 (−0.04)    84.99 / 84.93 (+0.06)    78.37 / 77.63 (+0.74)    ±3 dB
UGBW (MHz)                       3.870 / 3.683 (1.051)    3.219 / 3.053 (1.054)    4.574 / 4.385 (1.043)    ±25 %
phase margin (°)                 69.24 / 67.55 (+1.69)    69.24 / 67.13 (+2.11)    66.39 / 65.68 (+0.71)    ±8°
gain-bandwidth at 16 kHz (MHz)   2.533 / 2.423 (1.046)    1.727 / 1.653 (1.045)    3.645 / 3.468 (1.051)    ±25 %
input noise (nV/√Hz)             29.58 / 29.64 (0.998)    29.71 / 29.81 (0.997)    28.38 / 28.40 (0.999)    ±25 %
TIA loop phase margin (°)        111.92 / 113.33 (−1.41)  108.39 / 109.78 (−1.39)  113.32 / 114.87 (−1.55)  ±8°
TIA loop crossover (kHz)         182.1 / 175.5 (1.038)    128.5 / 124.5 (1.032)    259.9 / 250.1 (1.039)    ±25 %
TIA input noise (pA/√Hz)         1.015 / 1.017 (0.998)    0.767 / 0.769 (0.997)    1.286 / 1.284 (1.001)    ±25 %
===============================  =======================  =======================  =======================  =========

===============================  =======================  =======================  =======================  =========
servo_amp                        tt                       slow_cold                fast_hot                 tolerance
===============================  =======================  =======================  =======================  =========
DC gain with R3 (dB)             64.17 / 63.95 (+0.22)    63.83 / 63.74 (+0.09)    54.11 / 54.15 (−0.05)    ±3 dB
UGBW, integrator (MHz)           1.479 / 1.371 (1.079)    1.034 / 0.948 (1.091)    2.041 / 1.923 (1.061)    ±25 %
phase margin, integrator (°)     83.68 / 85.15 (−1.47)    88.87 / 89.65 (−0.78)    77.45 / 79.85 (−2.40)    ±8°
input noise (nV/√Hz)             35.51 / 35.56 (0.999)    35.71 / 35.84 (0.996)    33.61 / 33.61 (1.000)    ±25 %
===============================  =======================  =======================  =======================  =========

Every prediction holds its tolerance at every corner, and so does every amplifier row.
The two gains of A1 are predicted within 0.25 dB at tt and slow_cold, and 0.7 and 1.1 dB
high at fast_hot. Every bandwidth is predicted a few per cent high. A1's UGBW is 4 to
5 % high, its gain-bandwidth at 16 kHz 5 % and A2's crossover 6 to 9 %. Much of that is
the extracted wiring, which the sizer does not see. At tt the bench on the schematic
reads A1 at 3.842 MHz, 70.0° and 2.53 MHz (see the tia_amp hand calculation), within
0.7 % and 0.8° of the predictions. The extraction lowers the UGBW by 4.1 % and the
margin by 2.5°, which is why A1's margin is predicted 0.7 to 2.1° high. A2 at rest at tt
reads 1.430 MHz and 86.1° on the schematic (see the servo_amp hand checks), so the sizer
is 3 % high there and the extraction adds another 4 %. A2's margin is predicted 0.8 to
2.4° low.

The narrowest rows are A1's gain-bandwidth at fast_hot and A2's crossover at
slow_cold. The measured 3.47 MHz stands 6.7 % above the 3.25 MHz row, where the sizer
expected 12 %, and the measured 0.948 MHz stands 11.5 % above the 0.85 MHz row, where
the sizer expected 22 %. The rows without a prediction check agree as closely. The
sizer gives 26.07 µA for A1's supply at tt and the bench reads 26.07 µA, for A2 20.30
against 20.29 µA, and for A2's source current at slow_cold 99.13 against 98.93 µA.

Hand check of the predictions
-----------------------------

``python3 doc/handcalc/sizer_check.py`` recomputes one prediction of each kind by
textbook formulas and prints it next to the sizer's figure from
``build/ambient_tia/sizing.json`` with their ratio. It calls no part of legar. It reads
the sizes from the sizing file, the loads and the bias from the design file, the
corners from the specification, and the device figures from the committed tables
(``gmid/tables/*.csv``) with its own lookup. A device is found on the swept curve of its
length by its current density, on a log scale of the current between gate steps and
linearly between the two swept drain voltages around its VDS. The currents follow the
mirror ratios (Ibias times the finger counts), so channel-length modulation, which the
sizer carries through VGS, is left out.

The amplifier figures use the textbook two-stage Miller amplifier with its nulling
resistor, as in the tia_amp hand calculation below. That is the dominant pole
(g1·g2)/(2π gm6 Cc), the output pole gm6·Cc/(2π (C1 C2 + Cc (C1 + C2))), the zero 1/(2π
Cc (Rz − 1/gm6)), the pole 1/(2π Rz C1), the mirror's pole gm3/(2π Cm) with its zero at
twice that frequency, and the right-half-plane zeros gm/(2π Cdg) of m2 and m4. The noise
is v² = Σ Sid/gm1² over the pair and the mirror, and the TIA's input current noise is
4kT/R3 + 4kT/R4 + v²·``|Yf + Yin|²``. The DC gain with R4 and R3 is gm1/g1 · gm6/(g2 +
1/(R4 + R3)), where g1 and g2 are the output conductances of the two stages. The TIA
loop is A·Yf/(Yf + Yin) with Cf in series with the input node added on ``out``. The
supply is Ibias times (2 + tail fingers + sink fingers). The swing stops at the VDSAT of
the sink and of the output device. A2's source is the table's current of its output
device at VSG = vdd and VSD = 0.15 V less the mirrored sink current, and its sink
headroom is 0.14 V less the sink's VDSAT at its mirrored current.

A hand figure holds when it lies within a factor of 1.4 of the prediction (gain in
V/V), or within 8° for a margin, so a factor of 2 cannot pass. The script stops with an
error if a prediction or a table point is missing, and it exits with a failure if any
kind misses. These figures are from the run on 2026-12-23 after ``make build``, with
PDK_ROOT unset.

==================================  ====================  ===========  ===========  ========  ======
figure                              amplifier, corner     hand         sizer        ratio     result
==================================  ====================  ===========  ===========  ========  ======
DC gain                             tia_amp, tt           90.22 dB     90.55 dB     0.962     holds
DC gain with R4 and R3              tia_amp, tt           85.51 dB     85.84 dB     0.963     holds
UGBW                                tia_amp, tt           3.829 MHz    3.870 MHz    0.989     holds
phase margin                        tia_amp, tt           68.77°       69.24°       −0.47°    holds
gain-bandwidth at 16 kHz            tia_amp, tt           2.575 MHz    2.533 MHz    1.017     holds
input noise at 16 kHz               tia_amp, tt           29.63 nV     29.58 nV     1.002     holds
TIA loop phase margin               tia_amp, tt           112.0°       111.9°       +0.07°    holds
TIA loop crossover                  tia_amp, tt           194.1 kHz    182.1 kHz    1.065     holds
TIA input current noise             tia_amp, tt           1.016 pA     1.015 pA     1.001     holds
supply current                      tia_amp, tt           26.00 µA     26.07 µA     0.997     holds
swing, bottom above vss             tia_amp, tt           69.0 mV      69.0 mV      0.999     holds
swing, top below vdd                tia_amp, tt           113.6 mV     113.7 mV     0.999     holds
source at vdd − 0.15 V              servo_amp, slow_cold  97.23 µA     99.13 µA     0.981     holds
sink headroom at 0.14 V             servo_amp, fast_hot   41.84 mV     44.46 mV     0.941     holds
==================================  ====================  ===========  ===========  ========  ======

No kind misses. The UGBW agrees within 1.1 %, because the script and the sizer both take
A1's open-loop figures with the 10 pF of its testbench alone on ``out``. The sink
headroom differs most, by 6 %, because the hand check takes the sink at its mirrored
current. At 0.14 V the sink carries a little less than that with the bias diode's VGS,
which is what the sizer looks up, so its VDSAT is a little lower.

The script also prints servo_amp's Rz against 1/gm6 of the output device at tt, by
mirror ratios, with ``out`` at the no-light v9 (0.184 V), at 20 µA (0.984 V) and at
vcm. Rz reads 17.50 kΩ, which is 2.06, 4.56 and 3.58 times 1/gm6 there. These lines
are not held against anything, because the sizing file does not record the factor the
sizer chose, but they show that the sized Rz sits on the grid's factor of 2 at rest
and on none of the factors at vcm.

The check does catch the errors it is meant for. With ``--sizing`` pointing at a copy
of the sizing file whose predictions are doubled (the gains raised by 6 dB and the
margins by 9°), every kind misses. With a copy in which A1's tail and A2's output
device have twice their fingers, the UGBW, the phase margin, the gain-bandwidth, the
crossover, the supply and the source miss. These runs were made on 2026-12-23 with
the sizing file of that build.

tia_amp
=======

``tia_amp`` is A1 of the block, the amplifier that holds the summing node at vrefi.
It is a two-stage Miller amplifier. A PMOS input pair feeds an NMOS current mirror,
and a PMOS common-source stage with an NMOS current sink drives ``out``. Cc is a MIM
capacitor in series with a res_xhigh_po nulling resistor Rz. The bias current enters
``ibias`` into a diode-connected NMOS, which sets the output sink directly and the
PMOS tail through a 1:1 NMOS-to-PMOS turn.

We use a PMOS pair because its flicker noise is lower and because the input common
mode sits at vrefi (0.155 to 0.239 V over the corners), which leaves the PMOS pair
in saturation. The PMOS output sources current on demand, which the servo path
needs at slow_cold (Legar architecture, section Rejection). The sink takes its
gate from ``ibias`` and not from the mirror node, so there is no state in which the
sink turns off when the pair saturates. The sizer chose the longest mirror on its grid
(16 µm), and the mirror still gives more than half of the input noise.

The sizer set Rz to four times 1/gm6, so the nulling zero lies in the left half plane
near 0.8 MHz. With 10 pF on ``out`` the output pole sits near 1.7 MHz, below the
unity-gain frequency of about 3.8 MHz. The phase margin therefore comes from the zero
and not from pole splitting alone, and it holds only while Rz stays well above 1/gm6.

Ports
-----

======  ====================================================
port    use
======  ====================================================
inp     non-inverting input
inn     inverting input
out     output
ibias   bias current in, 1 µA nominal (PTAT)
vdd     supply
vss     ground and substrate
======  ====================================================

Sizes
-----

``legar size`` chose these sizes from the targets and the grid of
``designs/ambient_tia.toml``, the gm/ID tables and the passives tables in
``gmid/tables``, and wrote them to ``build/ambient_tia/sizing.json`` (``make build`` on
2026-12-23). W and L are per finger. The pair and the mirror are each drawn as A, B, B,
A with a dummy at each end, and the finger counts of their halves are given once for
each half.

============  =========================  ========  ========  ============
device        role                       W (µm)    L (µm)    fingers
============  =========================  ========  ========  ============
mb            bias diode (nfet)          10        4         1
mbn           NMOS-to-PMOS turn          10        4         1
mbp           PMOS bias diode            10        4         1
mt            tail (pfet)                10        4         16
m1a, m1b      input pair, inn side       10        4         5 each
m2a, m2b      input pair, inp side       10        4         5 each
md0, md1      pair end dummies           10        4         1 each
m3a, m3b      mirror diode (nfet)        10        16        1 each
m4a, m4b      mirror output (nfet)       10        16        1 each
md2, md3      mirror end dummies         10        16        1 each
m6            output (pfet)              10        0.5       1
m7            output sink (nfet)         10        4         8
rz            res_xhigh_po_1p41          1.41      24.395    1
cc            cap_mim_m3_1               60        60        1
============  =========================  ========  ========  ============

The tail carries 16 µA and the sink 8 µA at the nominal bias. The sizes before the
stand-in had the pair at 2 µm with four fingers per half, seven sink fingers, Rz of
26.945 µm and Cc of 62.5 µm. With the target on the DC gain with R4 and R3 (see
Targets) the sizer took the 4 µm pair with five fingers per half and eight sink
fingers. The longer pair raises the first stage's gain at tt from 328.5
(``amp_tt.py`` on 2026-12-22) to 403.4.

A half of five fingers starts and ends in different nets, so the outer halves of the
pair are drawn drain first, and the pair dummies share the drain of the inn side (n1)
with their gates and sources on ``tail``, where they stay off. A mirror half of one
finger does the same, so the mirror dummies share the drain of m3 (n1) with their
gates and sources on vss.

Layout
------

The cell is drawn by ``legar build`` from the same device list as the netlist.
Transistors sit in rows. The pair and the mirror are each one chain on a single
diffusion at one poly pitch, dummies included, so the dummies protect the outer
fingers. Neighbouring devices of a chain share the source or drain region between
them, and each device has its own poly bar and gate contact above the row. The
other transistors each have a diffusion of their own. Each net runs on its own met2
bar to a met3 track in a channel on the left of the cell, and the ports are
labelled on those tracks. From the bottom there are the NMOS bias row and the sink
in a p-tap ring, the mirror in its own p-tap ring, the input pair in its own
n-well, and the PMOS row in an n-well with an n-tap ring. The pair's n-tap ring
inside the well is tied to ``tail`` and a p-tap guard ring runs outside the well.
Rz stands upright above the rows, with Cc to its right. The cell measures
18,199 µm² (``signoff run signoff/ambient_tia.toml --only drc,lvs,pex,spec -v`` on
2026-12-23, which passes DRC and LVS with 58 devices).

Hand calculation at tt
----------------------

The figures in this section come from ``python3 doc/handcalc/amp_tt.py``, run from
the repository root after ``make build`` on 2026-12-23 with PDK_ROOT unset (the script
then takes ``/opt/pdk``, as the Makefile does). The script reads the built
netlist ``build/spice/tia_amp.spice`` and groups its devices by their connections
(the pair by its gates on ``inn`` and ``inp``, the mirror by its gate on the drain
of the inn side, and so on), so it follows whatever instance names and finger counts
``legar build`` writes. It fails if a device has no role or if ngspice reports an
error. It runs the circuit of ``benches/tia_amp.sp`` at tt on the schematic netlist,
with the bias from ``build/spice/params.spice`` and 10 pF on ``out``, and works in
``build/handcalc/amp_tt`` unless ``--folder`` names another folder. Its decks load the
resistor stand-in ahead of the kit's library and include ``build/spice/r3.spice``, as
the decks of ``legar bench`` do.

Operating point
~~~~~~~~~~~~~~~

Each row is a whole device with all its fingers. Voltages are magnitudes.

===================  ========  ========  ========  ========  ========  ==========  ========
device               ID (µA)   gm (µS)   gds (nS)  VGS (V)   VDS (V)   VDSAT (mV)  Cgg (fF)
===================  ========  ========  ========  ========  ========  ==========  ========
pair, inn side (m1)  8.02      117.4     103       1.107     0.553     99          1785
pair, inp side (m2)  8.02      117.3     102       1.107     0.560     99          1784
mirror diode (m3)    8.02      68.2      189       0.753     0.753     205         1774
mirror output (m4)   8.02      68.2      189       0.753     0.746     205         1774
output (m6)          8.02      111.4     712       1.053     1.200     114         25
sink (m7)            8.02      166.5     623       0.568     0.600     69          1588
tail (mt)            16.04     223.2     242       1.122     0.493     108         2921
===================  ========  ========  ========  ========  ========  ==========  ========

The pair runs at 0.080 µA/µm with a gm/ID of 14.6 per volt, and the mirror at a gm/ID
of 8.5 per volt. The same run reads Cc = 7.236 pF and Rz = 35.91 kΩ (at the DC level
of n2), against 1/gm6 = 8.98 kΩ.

Gain, poles and zeros
~~~~~~~~~~~~~~~~~~~~~

The DC gain is gm1/(gds2 + gds4) · gm6/(gds6 + gds7) = 403.4 · 83.4, which is
33,660 or 90.54 dB. The singularities below are each taken from the operating
point. C1 = 58 fF is the capacitance at n2 (the gate of m6 and the drains of m2 and
m4), C2 = 10.03 pF that at ``out``, and Cm = 2.97 pF that at the mirror node.

==================  ======================================  ===========
singularity         expression                              value
==================  ======================================  ===========
dominant pole       (gds2 + gds4)(gds6 + gds7)/(2π gm6 Cc)  76.7 Hz
nulling zero (LHP)  1/(2π Cc (Rz − 1/gm6))                  0.817 MHz
output pole         gm6 Cc/(2π (C1 C2 + Cc (C1 + C2)))      1.74 MHz
mirror pole         gm3/(2π Cm), with its zero at twice it  3.65 MHz
Cdg zero of m4      gm4/(2π Cdg4), right half plane         17.9 MHz
Cdg zero of m2      gm2/(2π Cdg2), right half plane         32.4 MHz
pole of Rz          1/(2π Rz C1)                            76.2 MHz
==================  ======================================  ===========

We compare three models of the open-loop gain. The first has the dominant pole
alone, so the unity-gain frequency is gm1/(2π Cc) and the margin is 90°. The second
adds the output pole and the nulling zero. The third adds the mirror, the drain
transcapacitance Cdg of the long pair and mirror devices, and the pole of Rz.

Only half of the signal passes the mirror, so the mirror adds a pole at gm3/(2π Cm)
and a zero at twice that frequency. The kit's BSIM4 model gives the long devices a
drain charge that follows the gate, which makes the drain current lag the gate by
atan(2πf·Cdg/gm). At 3.85 MHz that is 6.8° on the pair and 12° on m4. Because m3 is a
diode, its own Cdg (negative) comes off the mirror node.

At 16 kHz every singularity but the dominant pole is far away, so all three models
give a gain-bandwidth there of gm1/(2π Cc) = 2.58 MHz.

Noise at 16 kHz
~~~~~~~~~~~~~~~

The same script splits the input noise by device. It runs ``.noise`` on the
circuit at 16 kHz and takes ngspice's contribution of every device, with the
flicker part (1overf) apart from the rest, which is channel thermal noise and the
thermal noise of the series resistances. Each part is referred to the input by the
bench's gain at 16 kHz. The rows below sum the fingers of each device.

=========================  ========  ========  ========  ========  ========
device                     thermal   flicker   share of  hand,     hand,
                           (nV/√Hz)  (nV/√Hz)  power     thermal   flicker
=========================  ========  ========  ========  ========  ========
mirror output (m4)         13.42     10.52     33.1 %    13.39     10.50
mirror diode (m3)          13.36     10.48     32.8 %    13.39     10.50
pair, inp side (m2)        10.73     5.79      16.9 %    10.73     5.78
pair, inn side (m1)        10.73     5.78      16.9 %    10.73     5.78
bias diode (mb)            0.73      0.88      0.15 %
NMOS-to-PMOS turn (mbn)    0.36      0.43      0.04 %
output and sink (m6, m7)   0.16      0.31      0.01 %    0.14      0.28
mt, mbp and Rz             0.26      0.12      0.01 %
all devices                24.28     16.99     100 %     24.26     16.95
=========================  ========  ========  ========  ========  ========

The simulated parts add up to 29.64 nV/√Hz, which is what the bench reads on the
schematic. The mirror gives 66 % of the noise power and the pair 34 %, and thermal
and flicker noise carry 67 and 33 % of it. The second stage, the tail, the bias and Rz
stay near 0.2 % together. Against the pair at 2 µm (``amp_tt.py`` on 2026-12-22), the
pair at 4 µm gives less flicker noise (5.8 against 8.9 nV/√Hz on each side) and more
thermal noise (10.7 against 9.9 nV/√Hz), because its gm is lower (117 against
128 µS).

The hand estimate takes the drain-current noise of one finger of each device at its
own operating point, from a separate one-finger ngspice run that splits thermal from
flicker noise in the same way. It scales that by the number of fingers and carries
it to the input as ::

  v² = (Sid1 + Sid2 + Sid3 + Sid4)/gm1²

because the noise current of the inn side and of m3 reaches n2 through the mirror
with a gain of 1. The tail is common mode and cancels. Cc holds ``out`` close to n2
at 16 kHz, so the noise of m6 and m7 appears at ``out`` as Sid/gm6 and is divided by
the gain of the whole amplifier. The bias branch is left out. The hand total is
29.60 nV/√Hz, 24.26 thermal and 16.95 flicker.

Note that the mirror's thermal noise is more than three times what the long-channel γ
of 2/3 would give. One 16 µm long finger of m3 reads γ = 2.18 at this bias in the kit's
thermal noise model (tnoimod = 1), against 0.81 for a pair finger. With the stand-in
the row of Rz holds the thermal noise of its body as well as its heads, 0.15 nV/√Hz at
the input.

Comparison with simulation
--------------------------

The simulated figures come from ``signoff sim signoff/ambient_tia.toml tia_amp amp_tia
servo_amp -j 3`` on 2026-12-23 at tt, on the extracted netlist. The hand figures come
from ``doc/handcalc/amp_tt.py`` and ``doc/handcalc/tia_position.py`` on the same day
and the same build (see A1 in the TIA position for the second script), and the supply
is Ibias times the mirror ratios (1 + 1 + 16 + 8). We hold a hand figure within 0.7
to 1.4 times the simulated one, and a phase margin within ±8° of it, so that a factor
of 2 cannot pass. The gain is compared in V/V.

=============================  ====================  ==========  ==============  ======
figure                         hand                  simulation  ratio           result
=============================  ====================  ==========  ==============  ======
gain                           90.54 dB              90.52 dB    1.003           holds
UGBW, one pole                 2.58 MHz              3.68 MHz    0.701           holds
UGBW, output pole and zero     5.29 MHz              3.68 MHz    1.44            miss
UGBW, with mirror and Cdg      3.85 MHz              3.68 MHz    1.05            holds
phase margin, one pole         90.0°                 67.5°       +22.5°          miss
phase margin, pole and zero    99.5°                 67.5°       +31.9°          miss
phase margin, mirror and Cdg   69.0°                 67.5°       +1.4°           holds
gain-bandwidth at 16 kHz       2.58 MHz              2.42 MHz    1.07            holds
input noise at 16 kHz          29.60 nV/√Hz          29.64 nV    1.00            holds
supply                         26.0 µA               26.07 µA    1.00            holds
=============================  ====================  ==========  ==============  ======

The nulling zero (0.82 MHz) lies at a fifth of the crossover and the output pole
(1.74 MHz) well below it. The zero lifts the gain far above the one-pole line, which
is why the first model puts the unity-gain frequency 30 % too low. It holds by a
hair at 0.701, and its margin of 90° misses. The second model lets the zero act until
the output pole at 1.74 MHz and nothing after it, so it puts the unity-gain frequency
44 % too high and the margin 32° too high. The mirror doublet takes 19° at the
crossover, the two Cdg lags about 12° and the pole of Rz 3°, and with them the third
model holds. We added the mirror and Cdg terms after comparing the second model with
the bench, so the third model is an explanation as much as a prediction. It has no
fitted factor. The three misses stay in the table because the sizer's amplifier model
must carry the mirror and Cdg terms to hold its predictions. With the sizes before the
stand-in the one-pole UGBW missed as well, at 0.66.

On the schematic netlist the bench reads 3.842 MHz, 70.0°, 2.53 MHz and 29.64 nV/√Hz
(``amp_tt.py`` runs it too). The extracted netlist reads the unity-gain frequency
4.1 % lower, the gain-bandwidth 4.2 % lower and the margin 2.5° lower.

A1 in the TIA position
----------------------

``benches/amp_tia.sp`` places tia_amp as A1 with the rest of the block replaced by
ideal parts, so that A1 can be judged in its own loop before the block exists.
Its bias and references are those of ``benches/tia_amp.sp``.

===============  ===========================================  =================
part             value                                        between
===============  ===========================================  =================
diode            25 pF and a current source (no light)        ``inn`` and vss
R4 and Cf        1 MΩ in parallel with 2.5 pF, as after trim  ``out`` and ``inn``
R3               the r3 cell, four drawn res_xhigh_po units   ``inn`` and v9
v9               fixed, placed by the control script          v9 and vss
load             10 pF                                        ``out`` and vss
inp              vrefi
===============  ===========================================  =================

R3 is the cell that ``legar build`` writes to ``build/spice/r3.spice`` from the r3
entry of the sizing file: four sky130_fd_pr__res_xhigh_po_1p41 units of 6.77 µm in
series, with their substrate on vss. Signoff includes the cell through its [spice]
includes, and the stand-in gives each unit its temperature coefficients and thermal
noise (see The res_xhigh_po stand-in). R3 reads 40.00, 54.48 and 29.78 kΩ at tt,
slow_cold and fast_hot, factors of 1.362 and 0.745 against tt. ``benches/servo_amp.sp``
uses the same cell.

The control script places v9 so that ``out`` rests at vcm with no light. R4 feeds
(vcm − vrefi)/R4 into ``inn``, so v9 = vrefi − R3·(vcm − vrefi)/R4, which is
0.184 V at tt. The script reads R3, sets v9 from vrefi, and then sets it once more
from the settled ``inn`` to take out A1's offset. A run in which ``out`` ends more
than 1 mV from vcm stops with an error.

The loop is broken at A1's output by a 0 V source in series and a current source
into ``out``, driven in two runs (Middlebrook's double injection). With
Tv = −v(amp)/v(out) from the voltage run and Ti = i(vprobe)/(1 − i(vprobe)) from
the current run, the loop gain is T = (Tv·Ti − 1)/(Tv + Ti + 2). The crossover is
where ``|T|`` falls through 1, and the margin is 180° plus the phase of T there.
``|Z|`` is ``|v(out)|`` for 1 A from the diode source, and the input current noise
is ngspice's input-referred noise with the diode source as input.

The bench also reads A1's DC gain with its load in the block, v(out)/v(inn) at 0.1 Hz
driven from the diode source with the loop closed. At DC the loop holds ``inn`` still,
so ``out`` drives R4 and R3 in series to v9, 1.04 MΩ at tt, against A1's own output
resistance 1/(gds6 + gds7) of 0.75 MΩ (see Hand calculation at tt). A voltage injected at the probe would not do here, because the
loop then holds ``out`` still and the load draws no signal current.

These are from ``signoff sim signoff/ambient_tia.toml tia_amp amp_tia servo_amp -j 3``
on 2026-12-23, on the extracted netlist.

=============================  ========  ==========  ==========  ===========
figure                         tt        slow_cold   fast_hot    limit
=============================  ========  ==========  ==========  ===========
R3 (kΩ)                        40.00     54.48       29.78
v9 (V)                         0.184     0.138       0.225
DC gain with R4 and R3 (dB)    85.88     84.93       77.63       at least 70
loop phase margin (°)          113.3     109.8       114.9       at least 50
crossover (kHz)                175.5     124.5       250.1
input current noise (pA/√Hz)   1.017     0.769       1.284       at most 3
``|Z|`` at 16 kHz (MΩ)         0.934     0.934       0.931
=============================  ========  ==========  ==========  ===========

The load costs 4.6 dB of gain at tt, 5.7 dB at slow_cold and 3.4 dB at fast_hot against
the open-loop figures of ``benches/tia_amp.sp`` (90.52, 90.64 and 81.01 dB). The
sizer predicts 85.84, 84.99 and 78.37 dB, within 0.74 dB at every corner (see Sizing).
The row amp_tia_gain holds at least 70 dB at every corner, and the sizer's target of
75 dB leaves it room for the ±3 dB tolerance of predict_tia_amp_loaded_gain. The
narrowest corner is fast_hot, 7.6 dB above the row.

The margin is far above the row because R3 to the fixed v9 keeps the feedback factor
near R3/(R3 + R4) until the zero of R4 and Cf (64 kHz), and the crossover lands
where the network adds phase lead. The noise is largest at fast_hot, where R3 is
lowest, so both its own noise and A1's voltage noise across it rise.

``python3 doc/handcalc/tia_position.py`` checks the bench in two ways. First it runs
the bench deck with a linear stand-in for tia_amp (1 mS into 10 MΩ and 63.66 pF,
a gain of 10⁴ with its pole at 250 Hz, behind 2 kΩ) and solves the same network in
closed form, with R3 as the bench reads it. The bench gives 186.45 kHz and 108.48° against
186.43 kHz and 108.48°, and ``|Z|`` (0.9349 MΩ) and the noise (0.6565 pA/√Hz) agree to
four digits, so a swapped injection or sign would show. Second it builds the loop gain
at tt from the third amplifier model above, with the output pole moved by the
network's load, and the feedback factor Yf/(Yf + Yin) with Yf = 1/R4 + jωCf and
Yin = 1/R3 + jωCin. The input noise is 4kT/R3 + 4kT/R4 + v²·``|Yf + Yin|²`` with the
hand v above, and the DC gain with the load is gm1/g1 · gm6/(g2 + 1/(R4 + R3)). R3 is
taken from the passives tables (see Finite gain and the trim range). The figures are
from the run on 2026-12-23, against the ``signoff sim`` run above.

=============================  ========  ==========  ===========  ======
figure at tt                   hand      simulation  ratio        result
=============================  ========  ==========  ===========  ======
crossover                      195 kHz   176 kHz     1.11         holds
loop phase margin              112.0°    113.3°      −1.3°        holds
loss of ``|Z|`` to A1's gain   3.51 %    3.88 %      0.90         holds
``|Z|`` at 16 kHz              0.937 MΩ  0.934 MΩ    1.004        holds
input current noise            1.015 pA  1.017 pA    1.00         holds
DC gain with R4 and R3         85.83 dB  85.88 dB    0.994        holds
=============================  ========  ==========  ===========  ======

The loss is ``|Z|`` of an ideal amplifier (0.970 MΩ) over the figure, less one. We
compare it apart from ``|Z|`` because ``|Z|`` alone would hide a factor of 2 in it. The
gain is compared in V/V.

Finite gain and the trim range
------------------------------

At 16 kHz A1 acts as an integrator, A ≈ GBW16/(jf), where GBW16 is ``|A|·f`` at
16 kHz. The transimpedance is then ::

  Z = 1/(Yf + (Yf + Yin)/A)

An ideal amplifier gives ``|1/Yf|`` = 0.970 MΩ, and a finite one divides that by
``|1 + (Yf + Yin)/(A·Yf)|``. The imaginary part of this term dominates. It is about
(R4/R3)·f/GBW16, which is 25 × 0.0066 = 0.165 at tt. GBW16 follows the PTAT bias and
1/R3 follows the resistor corner, so the loss changes little between corners. The
bench reads 3.9 % at tt, 3.9 % at slow_cold and 4.1 % at fast_hot.

The trim absorbs the loss by raising R4. We take the ladder of the plan, 0.700 MΩ
and 63 steps of 12.5 kΩ with two steps kept spare at each end (Legar architecture,
section Trim range), and let R4 follow the same resistor factor as R3. The script
takes the factor from the committed passives tables, as R3 of the r3 cell at the
corner over R3 at tt (1.362 and 0.745), which carry the sheet corner and the
stand-in's tc1 and tc2 together. Before the stand-in it worked the factor out of the
kit's sheet and tc1 and tc2 in closed form (1.366 and 0.743). The table gives the code at
which ``|Z|`` is 1 MΩ, first with an ideal A1 and then with GBW16 from the bench in
hold mode and in run mode, and the least GBW16 that keeps the hold-mode code at 61.
Run mode adds the admittance of an ideal servo, 1/(jω·Req·C6·R3), with the plan's
C5 = 35 fF at 500 kHz and C6 = 46 pF. The table comes from ``python3
doc/handcalc/tia_position.py --gbw tt=2.4227,slow_cold=1.6527,fast_hot=3.4676`` on
2026-12-23.

===========  ========  ===========  ===========  ==========  ===========  ===============
corner       factor    code, ideal  code, hold   cost, hold  code, run    least GBW16
===========  ========  ===========  ===========  ==========  ===========  ===============
tt           1.000     26.7         30.5         3.9 steps   27.1         0.78 MHz
slow_cold    1.362     4.7          7.4          2.8 steps   5.4          0.46 MHz
fast_hot     0.745     55.0         60.2         5.2 steps   54.6         3.14 MHz
===========  ========  ===========  ===========  ==========  ===========  ===============

A1's finite gain therefore costs 3 to 5 steps of the ladder in hold mode, 35 to 65 kΩ
of drawn resistance. It pushes the code away from the bottom at slow_cold and toward
the top at fast_hot, where code 60.2 leaves 0.8 steps above the two spare ones, so
the ladder of the plan holds, but only just. The servo admittance lowers the code in run mode, by 3.4 steps at tt, 2.0 at slow_cold and
5.6 at fast_hot in this calculation. Hold mode is therefore the harder case only at the
top end of the ladder (fast_hot). At slow_cold the code sits near the bottom, and run
mode brings it closer to the two spare steps there, to 3.4 steps above them. Mismatch
takes its share out of the spare steps at both ends.

A code holds only near the temperature at which it was chosen, because R4 follows the
temperature coefficient of res_xhigh_po, which puts it 18 % above the kit's
temperature-free body at slow_cold and 13 % below at fast_hot (see The res_xhigh_po
stand-in). The calibration of the plan therefore picks one at each corner, and a code
chosen at room temperature does not keep the transimpedance within ±3 % cold or hot.

We hold GBW16 at 3.25 MHz or more at fast_hot (row amp_gbw_16k). The row was set from
the 3.22 MHz at which the hold-mode code reached 61 with the hand-worked factor. With
the factor from the passives tables the bound is 3.14 MHz, so the row now keeps 3.4 %
in hand. At tt and slow_cold the ladder holds down to 0.78 and 0.46 MHz, far below what
the row amp_ugbw already asks, so no GBW16 row is held there. If the ladder is widened,
the bound follows. The bench reads 2.42, 1.65 and 3.47 MHz at tt, slow_cold and
fast_hot, so fast_hot stands 6.7 % above its row.

Figures after extraction
------------------------

These are from ``signoff run signoff/ambient_tia.toml --only drc,lvs,pex,spec -v`` on
2026-12-23, on the netlist that signoff extracts from the layout, with the bias at
0.58, 1 and 1.63 of nominal. Figures in parentheses are from the ``signoff sim`` run
above, at corners where their row is not held.

=============================  ========  ==========  ==========  ==============
row                            tt        slow_cold   fast_hot    limit
=============================  ========  ==========  ==========  ==============
amp_gain (dB)                  90.52     90.64       81.01       at least 70
amp_ugbw (MHz)                 3.68      3.05        4.39        at least 2
amp_phase_margin (°)           67.5      67.1        65.7        at least 60
amp_noise (nV/√Hz)             29.64     29.81       28.40       at most 35
amp_supply (µA)                26.07     (14.69)     (43.05)     at most 35
amp_gbw_16k (MHz)              (2.42)    (1.65)      3.47        at least 3.25
amp_tia_gain (dB)              85.88     84.93       77.63       at least 70
amp_tia_phase_margin (°)       113.3     109.8       114.9       at least 50
amp_tia_noise (pA/√Hz)         1.017     0.769       1.284       at most 3
=============================  ========  ==========  ==========  ==============

The supply row is held at tt only, because the PTAT bias scales it with the
corner. The narrowest rows are the margin at fast_hot, 5.7° above its row, and the
gain-bandwidth at 16 kHz at fast_hot, 6.7 % above. The same run reads 1216 fF of
extracted wiring and a cell of 18,199 µm².

Not run
-------

The hand calculation covers tt only. The TIA-position bench has no A2, no
references of its own and an ideal R4 and Cf, so its noise holds A1, R3 and R4
alone. The run-mode transimpedance is computed here from an ideal servo and is left
to the trim bench, which does not exist yet.

servo_amp
=========

``servo_amp`` is A2 of the block, the amplifier of the switched-capacitor servo
integrator. It has the topology and ports of tia_amp and is drawn by the same
generator, and ``legar size`` sizes it in the integrator (see Sizing).

In the block the + input sits at vrefi and C6 (46 pF) runs from the output v9 back to
``inn``. In every φ2, C5 (35 fF, clocked at 500 kHz) dumps its charge into ``inn``. v9
feeds the summing node ``in`` through R3, and A1 holds ``in`` at vrefi. With no light
v9 rests near 0.184 V at tt, and A2 sinks the 0.4 µA that R3 draws. At 20 µA v9 rests
near 0.984 V, and A2 sources 19.6 µA. At the v9 ceiling of 1.47 V at slow_cold it must
source 24.7 µA, and with no light its sink must stay saturated at v9 = 0.14 V (Legar
architecture, section Rejection, and Design review of the plan, finding R1).

Ports
-----

======  ====================================================
port    use
======  ====================================================
inp     non-inverting input, vrefi in the block
inn     inverting input, the integrating node of C6 and C5
out     output, v9
ibias   bias current in, 1 µA nominal (PTAT)
vdd     supply
vss     ground and substrate
======  ====================================================

Sizes
-----

``legar size`` chose these sizes from the targets and the grid of
``designs/ambient_tia.toml``, the gm/ID tables and the passives tables in
``gmid/tables``, and wrote them to ``build/ambient_tia/sizing.json`` (``make build`` on
2026-12-23). W and L are per finger, and the pair and the mirror give their counts once
for each half, as for tia_amp.

============  =========================  ========  ========  ============
device        role                       W (µm)    L (µm)    fingers
============  =========================  ========  ========  ============
mb            bias diode (nfet)          10        4         1
mbn           NMOS-to-PMOS turn          10        4         1
mbp           PMOS bias diode            10        4         1
mt            tail (pfet)                10        4         10
m1a, m1b      input pair, inn side       10        4         5 each
m2a, m2b      input pair, inp side       10        4         5 each
md0, md1      pair end dummies           10        4         1 each
m3a, m3b      mirror diode (nfet)        10        16        1 each
m4a, m4b      mirror output (nfet)       10        16        1 each
md2, md3      mirror end dummies         10        16        1 each
m6            output (pfet)              10        0.5       1
m7            output sink (nfet)         10        4         9
rz            res_xhigh_po_1p41          1.41      11.875    1
cc            cap_mim_m3_1               57.5      57.5      1
============  =========================  ========  ========  ============

The tail carries 10 µA and the sink 9 µA at the nominal bias. A pair half of five
fingers starts and ends in different nets, so the outer halves of the pair are drawn
drain first, and the pair dummies share the drain of the inn side (n1) with their
gates and sources on ``tail``, where they stay off. The mirror is drawn as in tia_amp.
Rz is twice 1/gm6 with v9 at rest (see Sizing). The transistors are those chosen
before the stand-in. With the new passives tables the sizer lengthened Rz from
11.82 µm and widened Cc from 55 µm. ``signoff run signoff/ambient_tia.toml --only
drc,lvs,pex,spec -v`` on 2026-12-23 passes DRC and LVS for servo_amp (53 devices),
with a cell of 17,906 µm² and 1098 fF of extracted wiring.

Testbench
---------

``benches/servo_amp.sp`` holds seven copies of servo_amp, each with its own copy of the
PTAT bias of ``benches/tia_amp.sp``. It reads no device inside the cell, so it works
for whatever sizes the sizer writes.

=================  ==============================================================
copies             use
=================  ==============================================================
open loop, 2       DC gain and input noise, at no light and at 20 µA
integrator, 2      loop crossover and phase margin, at no light and at 20 µA
source, 1          current into v9 = vdd − 0.15 V, ``inn`` 0.3 V below ``inp``
sink, 3            current at v9 = 0.14 V, vdd/2 − 0.3 V and vdd/2, ``inn`` 0.3 V
                   above ``inp``
=================  ==============================================================

The sizer's model uses the conditions below. v9 follows
v9 = vrefi + R3·(Iph − (vcm − vrefi)/R4) with R4 trimmed to 1 MΩ, and the bench
computes it from its own R3. R3 is the r3 cell of four drawn units with the stand-in,
as in ``benches/amp_tia.sp``, so it carries its temperature coefficients and its
thermal noise. R3 returns to vrefi, where A1 holds ``in``.

===========================  ========  ==========  ==========
condition                    tt        slow_cold   fast_hot
===========================  ========  ==========  ==========
vrefi (V)                    0.200     0.155       0.239
R3 (kΩ)                      40.00     54.48       29.78
v9 at no light (V)           0.184     0.138       0.224
v9 at 20 µA (V)              0.984     1.228       0.820
v9 for the source row (V)    1.65      1.47        1.83
v9 for the sink row (V)      0.14      0.14        0.14
===========================  ========  ==========  ==========

Every copy that runs at a v9 point carries R3 and 2.2 pF on v9. C6's bottom plate
(met3) goes on v9 and its top plate on ``inn``, so that the large parasitic lands on the
low-impedance node. C6 sits over A2, the ladder and the bias, whose met2 wiring runs
below it. With met2 under the whole plate, 23,000 µm² at the 86 aF/µm² that the kit's
extraction rules give for met3 over met2 make 2.0 pF, and we add 0.2 pF for the v9
wiring, the hold switch and the anti-windup comparator. Over bare field the same plate
would give 0.3 pF, so 2.2 pF is the upper end. The integrator copies add C6 as an
ideal 46 pF and 0.1 pF on ``inn`` for C5, its switches and the wiring.

C6 closes A2's own loop with a feedback factor of C6/(C6 + Cinn), where Cinn is the
0.1 pF plus A2's input (0.84 pF at tt). That is 0.980, so the integrator runs A2 at
unity gain at every frequency that matters for its stability, with Cinn in series with
C6 as a further load on v9. In hold mode C6 is shorted and the loop is the same with a
factor of exactly 1. We therefore measure the margin in the integrator, with the double
injection of ``benches/amp_tia.sp`` at A2's output, and the UGBW of the rows is the
crossover of that loop. The block's servo loop, which crosses near 1.5 kHz through A1,
is a different loop. The integrator has no DC operating point, so a slow servo sets it
through 1 TΩ into ``inn``, which is open above a few millihertz. The open-loop copies
are held at their v9 as in ``benches/tia_amp.sp``. A run in which any output ends more
than 1 mV from its v9 stops with an error.

The source copy pulls ``inn`` 0.3 V below ``inp``, as the integrator does when it winds
up against the ceiling, so the mirror pulls the gate of the output device to ground.
The sink copies push ``inn`` 0.3 V above ``inp``, which turns the output device off.
The sink figure is the shortfall of the current at 0.14 V below the line through the
currents at vdd/2 − 0.3 V and vdd/2, in per cent. The line takes out channel-length
modulation, which depends on the sink's length, and leaves the loss of saturation.

Each pair of copies prints its figures at no light and at 20 µA apart (``gain_rest_db``,
``phase_margin_full_deg`` and so on), and the row takes the worse of the two. The bench
also prints ``input_shift_mv``, the change of A2's input error between the two points,
and ``sink_drop_pct``, the current at 0.14 V against mid rail.

Bounds
------

The DC gain follows from the dc_shift row. In the plan's bottom-plate integrator C5
samples ``out`` − vcm against vrefi, so A2's input error enters the charge balance
exactly as ``out`` − vcm does. The change of that error from no light to 20 µA
therefore shows at ``out`` one to one, and it adds to dc_shift (20 mV). We give A2 a
quarter of the row, 5 mV. v9 swings most at slow_cold, by 1.090 V, so the gain must be
at least 218 (46.8 dB) along the whole swing, and the row asks 47 dB at both ends.

The UGBW follows from the run-mode transimpedance. The trim bench adds the admittance
of an ideal servo, 1/(jω·Req·C6·R3), to the measured hold-mode admittance, and the tran
bench must agree with its run-mode figure within 1 % (Legar architecture, section
Benches). A loop crossover fc turns the integrator's transfer by 1/(1 + jf/fc), which
at 16 kHz adds a real part of ``|Ys|``·16 kHz/fc to an input admittance of about
1 µS. ``|Ys|`` is 95 nS at tt and largest at fast_hot, 127 nS, where R3 is lowest. We
give A2 a quarter of the 1 %, which needs fc of 0.82 MHz at fast_hot, and the row asks
0.85 MHz at every corner. The servo loop itself needs far less, since a crossover of
87 kHz would take only 1° from its margin at 1.5 kHz. Settling of the φ2 transfers needs
little too, because what is unsettled at the end of φ2 stays on the integrating node,
and only the share on C5 (C5/C6 = 1/1310) is lost.

The phase margin row is 60°, the floor used for A1. It keeps the overshoot of each φ2
transfer and clock edge below 10 %, and it leaves room for the v9 load of the drawn
block, which is only estimated here.

The noise row is 40 nV/√Hz. At 16 kHz A2's input noise reaches v9 with a gain of
1/0.980 and ``in`` through R3. At 40 nV/√Hz that adds 1.0 pA/√Hz at tt and
1.34 pA/√Hz at fast_hot, where R3 is lowest. With the other sources of the noise
budget (Legar architecture, section Noise at 16 kHz, tt) the block then comes to about
2.2 pA/√Hz at fast_hot, against the 3 pA/√Hz of the input_noise row. The budget gave
A2 35 nV/√Hz, but the sizer cannot meet that together with the 12 µA below in fingers
of the tables' width. The row is held at every corner.

The supply row is 24 µA at tt. The supply budget gave A2 12 µA at rest (Legar
architecture, section Supply current at 20 µA rejected), and with fingers of 10 µm
the sizer gets no lower than 13.6 µA even with the 36 nV/√Hz noise target (see
Sizing). At 24 µA the block's budget at tt comes to about 84 µA, against the 150 µA of
the supply_current row. The row is read at no light with the bias current included.
The 0.4 µA that R3 draws comes from vrefi, so the figure is the quiescent current less
0.4 µA. Like amp_supply it is held at tt only, because the PTAT bias scales it with
the corner.

The source row is 24.7 µA at slow_cold, the review's figure for what R3 draws at the
ceiling there plus the R4 current. With this bench's R3 of 54.48 kΩ the same sum is
24.4 µA, so the row is slightly stricter. It is held at slow_cold only, where vdd, the
bias and the PMOS are weakest and R3 is highest. The other corners print the current at
their own ceiling.

The sink row is a shortfall of at most 5 % at 0.14 V. Single-finger runs of the sink
(below) put the shortfall at VDS = VDSAT at 10.9, 14.4 and 8.7 % at tt, slow_cold and
fast_hot, so 5 % or less means the sink sits above VDSAT at every corner. 0.14 V is the
review's point and the no-light v9 of slow_cold (0.138 V). At tt and fast_hot v9 rests
higher with no light (0.184 and 0.224 V), so there the row is stricter than the block
needs.

Figures after extraction
------------------------

These are from ``signoff run signoff/ambient_tia.toml --only drc,lvs,pex,spec -v`` on
2026-12-23, on the extracted netlist of the sized cell. Figures in parentheses are at
corners where their row is not held, from ``signoff sim signoff/ambient_tia.toml
tia_amp amp_tia servo_amp -j 3`` on the same day.

==========================  ========  ==========  ==========  ==============
row                         tt        slow_cold   fast_hot    limit
==========================  ========  ==========  ==========  ==============
servo_amp_gain (dB)         63.95     63.74       54.15       at least 47
servo_amp_ugbw (MHz)        1.371     0.948       1.923       at least 0.85
servo_amp_phase_margin (°)  85.2      89.7        79.9        at least 60
servo_amp_noise (nV/√Hz)    35.56     35.84       33.61       at most 40
servo_amp_supply (µA)       20.29     (11.34)     (33.71)     at most 24
servo_amp_source (µA)       (132.1)   98.9        (150.1)     at least 24.7
servo_amp_sink (%)          1.85      1.27        2.97        at most 5
==========================  ========  ==========  ==========  ==============

The ``signoff sim`` run gives the two points apart.

==============================  ===============  ===============  ===============
figure, no light / 20 µA        tt               slow_cold        fast_hot
==============================  ===============  ===============  ===============
DC gain (dB)                    63.95 / 71.17    63.74 / 71.52    54.15 / 65.46
loop crossover (MHz)            1.371 / 2.148    0.948 / 1.858    1.923 / 2.573
loop phase margin (°)           85.2 / 105.6     89.7 / 114.2     79.9 / 95.3
input noise (nV/√Hz)            35.56 / 35.51    35.84 / 35.72    33.61 / 33.51
input_shift_mv                  0.30             0.36             0.55
sink_drop_pct                   7.3              8.1              7.5
==============================  ===============  ===============  ===============

With no light after trim, v9 can sit at 0.139 V at slow_cold and lower with A1's
offset, which is below the 0.14 V where the sink row is read (third review, F3). The
bench therefore also holds v9 at 0.13 V with R3 to vrefi, so that A2 sinks R3's
current, and reads A2's open-loop gain there. The row ``servo_amp_gain_low`` asks for
at least 47 dB at slow_cold. ``signoff run signoff/ambient_tia.toml -v`` on 2026-12-23
read 63.51 dB there, with 0.47 µA sunk. ``signoff sim signoff/ambient_tia.toml servo_amp``
on the same day read 61.80 dB at tt with 1.75 µA, and 46.90 dB at fast_hot with 3.65 µA. At those corners v9
never comes down to 0.13 V (0.184 and 0.224 V at rest), so the row is not held there.

Every row is met. The three rows that the provisional hand sizes missed (the gain and
the sink at fast_hot, the noise at every corner) hold, and the input error moves by
at most 0.55 mV between the two points, a ninth of the 5 mV that A2 has of dc_shift.
The narrowest row is the crossover at slow_cold, 11.5 % above its 0.85 MHz. The source
current is four times its row. The sizer takes the output device of least area, one
finger of 10/0.5 µm, and a weaker one would gain nothing.

Hand checks
-----------

``python3 doc/handcalc/servo_amp_checks.py``, run from the repository root after ``make
build`` on 2026-12-23 with PDK_ROOT unset, checks the bench in three ways. Its decks
load the resistor stand-in ahead of the kit's models and include the r3 cell. It finds
the devices by their connections as ``doc/handcalc/amp_tt.py`` does, and it fails if
ngspice reports an error or a figure is missing. Its comparisons are with the bench on
the schematic, which it runs too. We use the tolerances of the tia_amp hand calculation,
0.7 to 1.4 times the simulated figure (the gain in V/V) and ±8° for a margin.

First it runs the bench with a linear stand-in for servo_amp (1 mS into 10 MΩ and
63.66 pF behind 2 kΩ, 100 kΩ of noisy resistance in series with ``inp``, 180 kΩ from
vdd to vss) and solves the same network in closed form. Every figure agrees to four digits,
so a swapped injection, sign or unit would show.

==================  ===========  ===========
stand-in at tt      hand         bench
==================  ===========  ===========
DC gain             79.58 dB     79.58 dB
loop crossover      2.371 MHz    2.371 MHz
loop phase margin   86.27°       86.27°
input noise         40.71 nV     40.71 nV
supply              11.00 µA     11.00 µA
source              1.499 A      1.499 A
==================  ===========  ===========

Second it works out A2 at rest at tt from the operating point of the open-loop copy.
With R3 on v9 the second stage has a gain of only 4.2 (gm6 = 114 µS against
1/R3 + gds6 + gds7 = 27.4 µS), and the first stage 379. The gain is the product. The
loop is 0.980 times the open-loop gain, first from the tia_amp model (output pole,
nulling zero, mirror doublet and Cdg) and then from the two stages solved node by node
with the same mirror and Cdg terms. The noise is the drain noise of single fingers at
their own bias, referred to the input as in the tia_amp hand calculation, and the
supply is the bias current scaled by the mirror ratios (1, 10 and 9) less the 0.4 µA
from R3.

===============================  ============  ============  ========  ======
figure at tt, no light           hand          bench         ratio     result
===============================  ============  ============  ========  ======
DC gain                          63.98 dB      63.95 dB      1.004     holds
loop crossover, tia_amp model    1.871 MHz     1.430 MHz     1.31      holds
loop margin, tia_amp model       82.3°         86.1°         −3.8°     holds
loop crossover, nodal            1.525 MHz     1.430 MHz     1.07      holds
loop margin, nodal               87.1°         86.1°         +1.0°     holds
input noise at 16 kHz            35.49 nV/√Hz  35.56 nV/√Hz  1.00      holds
supply                           20.6 µA       20.29 µA      1.02      holds
===============================  ============  ============  ========  ======

The tia_amp model puts the margin 3.8° low and the crossover 31 % high, because its
pole-splitting approximations assume a large second-stage gain. With the provisional
sizes, whose second stage had a gain of 2.2, the margin missed by 13°. With the gain of
4.2 of the sized cell it holds, but the nodal solution, which has no fitted factor,
stays the one to trust, and the sizer's amplifier model solves the two stages in the
same way. In the hand noise the mirror gives 17.6 nV/√Hz thermal and 11.4 nV/√Hz
flicker on each side and the pair 12.5 and 6.0, so the mirror carries 70 % of the
power. On the extracted netlist the bench reads the crossover 4 % lower and the margin
1.0° lower than on the schematic. Gains are compared in V/V.

Third it checks the source and sink figures with single fingers of the output device
and the sink, biased at the gate voltages that the bench's operating point gives. At
slow_cold one output finger at 1.47 V less nine sink fingers gives 99.00 µA, as the
bench does, and twice the overdrive (0.6 V) changes the bench's figure by 0.03 %, so
the output device is fully on. A sweep of one sink finger gives the shortfall at
0.14 V and the shortfall where VDS = VDSAT, which sets the bound above.

==========  ===========  ==================  =================  ==================
corner      VDSAT (mV)   shortfall, finger   shortfall, bench   shortfall at VDSAT
==========  ===========  ==================  =================  ==================
tt          69.0         1.85 %              1.85 %             10.85 %
slow_cold   46.4         1.27 %              1.27 %             14.42 %
fast_hot    95.5         2.96 %              2.97 %             8.68 %
==========  ===========  ==================  =================  ==================

The script also prints the voltage across the inp side of the pair in the open-loop
copies and the input error there. At fast_hot at rest they are 244 mV and 1.1 mV,
where the provisional sizes left the pair 30 mV and needed 60 mV of input error.

Not run
-------

The bench is a continuous-time model of the integrator. The clocked C5, its switches
and their charge injection, the hold switch and the anti-windup are left to the block's
benches, as are hold mode on its own and the drawn C6 with its extracted parasitic.
Mismatch, the crossings and supply rejection were not run for A2. The hand checks cover
tt, slow_cold for the source row and every corner for the sink row.

sc_servo
========

``sc_servo`` is the switched-capacitor servo of the block with A2 inside it. It
samples ``out`` against ``vcm`` on C5 and moves that charge into C6 at A2's inverting
input, so v9 integrates (out − vcm) with Req = T/C5. The integrator is the
stray-insensitive non-inverting one with bottom-plate sampling. In φ1 C5's driven
plate ``a`` sits on ``out`` and its other plate ``b`` on ``vrefi_raw``. In φ2 ``a``
goes to ``vcm`` and ``b`` to the integrating node ``ci``, which pulls
C5·(out − vcm) out of C6, so v9 rises while ``out`` sits above ``vcm``. The switches
on ``b`` open on early phases (φ1e, φ2e), so the charge that stays on C5 is fixed
before the switches on ``a`` open. ``b`` sits at vrefi in both phases, so the two
NMOS switches on it carry equal channel charge and their halves cancel in every
cycle.

A2 is placed inside the cell because the servo and its amplifier are one loop, and
the cell's extracted netlist then holds both. A2 is still signed off on its own as
``servo_amp``.

Ports
-----

==========  ==============================================================
port        use
==========  ==============================================================
out         TIA output, sampled in φ1
vcm         setpoint of ``out``, a low-impedance string tap
vrefi_raw   unfiltered string tap at vrefi's level, for C5, the hold switch and
            its driver
vrefi       filtered reference, A2's + input in run
vhold       hold level of v9, A2's + input in hold
v9          A2's output, the bottom plate of C6
clk         500 kHz clock, 0 to vdd
rst         1 holds the servo
ibias       bias current in, 1 µA nominal (PTAT), for A2, the comparators and the
            driver's replica
vdd         supply of A2, the plate switches and the driver
vddc        supply of the clock generator, the comparators and the replica
vss         ground and substrate
==========  ==============================================================

Modes
-----

In run (``rst`` = 0) ``ci`` is joined to A2's inverting input ``ai`` and A2's
+ input ``ap`` to ``vrefi``. In hold (``rst`` = 1) both clock phases stay low, ``ci``
goes to ``vrefi_raw``, ``ai`` to v9 and ``ap`` to ``vhold``, so A2 follows vhold and
C6 keeps (vhold − vrefi) across it. At release ``ci`` returns to ``ai``, which A2
holds at vrefi, so v9 stays at vhold to within A2's offset and the difference between
vrefi and vrefi_raw (Modes of the plan and the second review of the servo, S3).

``rst`` may also rise while light is present. A2 then pulls v9 down to vhold within
about 10 µs, and C6 gives up its charge through the hold switch ``shc``: 39 pC from
v9 at 1 V (20 µA at tt) and up to 76 pC from A2's ceiling, with C6 as extracted. The string tap alone
(67 kΩ with 10 pF in the bench) cannot supply it, and ``vrefi_raw`` and ``ci`` fell
to −0.36 V, where the n+ junctions under C6 start to conduct (review of the
switched-capacitor servo, C1, and review of the block steps, B5). That charge now
comes from vdd through ``drv``, a low-Vt NMOS follower onto ``vrefi_raw``, and
``shc`` is 2 µm wide, so ``ci`` stays within 13 mV of ``vrefi_raw``.

The follower's gate (``drive``) sits one Vgs of its replica ``mrr`` above ground. The
replica is one finger of the same size, diode-connected, and carries a copy of the
comparator bias (0.25 µA at tt). At rest the source of ``drv`` sits at vrefi, so
``drv`` carries its four fingers' share of the replica current reduced by
exp(−vrefi/nVT). vrefi is PTAT, so that factor is the same number of thermal voltages
at every corner, and the driver draws 0.9 to 3.0 nA at rest. This current lifts
``vrefi_raw`` by 67 kΩ times the current, which moves the offset at ``out`` and v9's
step at release one to one, so the row ``sc_servo_driver_rest`` holds it to 7.5 nA
(0.5 mV). When ``vrefi_raw`` falls to ground, ``drv`` carries four times the
replica's current, and below ground its current grows roughly tenfold for every
nVT·ln 10 (60 to 90 mV from slow_cold to fast_hot), so ``vrefi_raw`` stops 0.06 to
0.12 V below ground. A
gate on the filtered vrefi, as in the review's probe, does not work at slow_cold. There the
low-Vt threshold is near 0.5 V while vrefi is 0.155 V, and on the schematic a 20 µm
follower left ``vrefi_raw`` at −0.32 V on entry from the ceiling, and 960 µm at
−0.23 V (probes of our own, 2026-12-23). The replica also keeps the driver's gate off
the filtered vrefi, so that node sees no gate capacitance.

The filtered vrefi still dips on entry, by 5 to 9 mV, because ``vrefi_raw`` sits below
ground for several microseconds and draws on the filter, and it recovers through its
filter, whose time constant is 200 µs at tt and 1.5 times that at slow_cold. It is back
within 0.5 mV of its level before the entry 447 to 826 µs after ``rst`` rises (see
Figures after extraction). Hold must therefore last at least 1 ms, the plan's figure,
before release whenever ``rst`` was raised with light, and the row
``sc_servo_hold_recovery`` holds the recovery to that.

The anti-windup stops the φ2 transfer while A2 is pinned and ``out`` sits above
``vcm``. A2 is pinned when it can no longer hold its inverting input at vrefi, which
is where v9 meets its ceiling. The ``pinned`` comparator reads that as ``ai`` more than
nVT·ln 1.5 below ``vrefi_raw``, built in by a pair of three fingers on the reference
side against two on ``ai``. Its pair runs at a gm/ID near 17 /V, so nVT is about
57 mV at tt and the threshold about 23 mV. A first cut with a 2:1 pair tripped at
33 to 44 mV over the corners, where n = 1.3 had been assumed. The ``above`` comparator
reads ``out`` against ``vcm``. Their NAND feeds the φ2 gate of the clock generator, so a
blocked cycle leaves both φ2 switches open and φ1 runs on. Without the block each
transfer at 1.5 times the rejection limit pulls ``ai`` further down, toward the n+
junctions near −0.55 V (R6). With it ``ai`` stops about one comparator offset below
vrefi. Both comparators have PMOS pairs in wells of their own tied to their tails,
because at slow_cold ``vcm`` is 0.466 V on a 1.62 V supply.

The servo holds ``out`` at ``vcm``, where the 16 kHz signal swings it by ±1 mV, so
``above`` must stay still there. A first ``above`` with equal pair fingers and a
mirror load flipped at +1.00 and −0.90 mV on the extracted cell, and each flip coupled
20 to 33 µV into v9 (review of the block steps, B6). ``above`` now has a pair of three
fingers on ``out`` against two on ``vcm`` and a latch load, a diode of four fingers and a
cross-coupled device of five on each side. The latch flips once one side carries 5/4
of the other side's diode current, so ``above`` rises with ``out`` at nVT·ln(3/2 · 5/4)
above ``vcm``. Its second stage mirrors the ``vcm`` side's diode 2:1 against a tail's
current, so ``above`` falls again as soon as the pair is balanced, at nVT·ln 1.5. On
the extracted cell it rises at 35.0, 31.4 and 37.1 mV and falls at 20.9, 18.8 and
23.1 mV (tt, slow_cold, fast_hot), from ``python3 doc/handcalc/sc_servo_thresholds.py``
on 2026-12-23 at commit 1853ba8, which ramps ``out`` by 90 mV over 400 µs in hold. After an overload the
block lets φ2 run again once ``out`` is back within 19 to 23 mV of ``vcm``. The test
``comparator_finger_counts_are_pinned`` holds every count that sets a threshold or the
hysteresis.

The clock generator is the usual pair of cross-coupled NAND gates with four
inverters on each side. The first inverter gives the early phase, the third the
phase itself and the fourth its complement, which drives the PMOS of the plate gate
and closes the loop to the other NAND. The non-overlap is three gate delays and the
early phase leads by two, so the gate length sets both. In each NAND the
cross-coupled input sits next to the output and the clock below it. When the clock
turns its device off, the device above it is still on, so the node between them
follows the output. With the clock next to the output that node floated under the
edge and fell to −0.336 V at slow_cold on the extracted cell.

Sizes
-----

``legar size`` sizes the cell from the ``[sc_servo]`` section of
``designs/ambient_tia.toml`` and the passives tables (``make build`` on 2026-12-23).
C6 is 25 units of 30 µm, the count that gives 46 pF at tt. C5 is then the one square
unit whose capacitance at tt puts the corner at 1513 Hz with R3 as drawn and R4 trimmed
to 1 MΩ, which is 4.01 µm. The sizer then takes the narrowest switch and the shortest
gate length in the clock generator that meet the targets at every corner. It draws each
candidate for its wiring (see Predictions). Gates of 0.15 and 0.25 µm cannot be drawn,
because each nfet of a NAND stack has a gate bar of its own, which needs 0.33 µm for its
contact. The shortest length drawn, 0.5 µm, meets every target, with a non-overlap of
9.1 ns at fast_hot against the 2 ns target.
The hold switch, the driver and the comparators are taken as the design file gives them.

==================  ==========================================  ==========  ========
device              role                                        W (µm)      L (µm)
==================  ==========================================  ==========  ========
s1an, s2an          C5's driven plate, NMOS half                0.42        0.15
s1ap, s2ap          C5's driven plate, PMOS half                0.42        0.15
s1b, s2b            C5's bottom-plate switches                  0.42        0.15
src, sha            run switch and hold switch on ai            0.42        0.15
shc                 hold switch of ci onto vrefi_raw            2.0         0.15
srp, shp            A2's + input, vrefi in run, vhold in hold   1.0         0.15
drv                 nfet_01v8_lvt follower, 4 fingers           5           0.5
mrr                 its replica, nfet_01v8_lvt, 1 finger        5           0.5
mrb                 the replica's current, PMOS                 2.5         4
c5                  cap_mim_m3_1, one unit                      4.01        4.01
c6                  cap_mim_m3_1, 25 units                      30          30
gates               NAND and inverter NMOS / PMOS               0.42/0.84   0.5
ma, mb              comparator pairs, per finger                4           1
mna, mnb            ``pinned`` mirror                           1           4
mna, mnb, mxa, mxb  ``above`` latch, per finger                 0.42        1
ms                  second stage, per finger                    0.42        1
mcb, mcp, mt, ml    comparator bias, 0.25 µA each at tt         2.5         4
==================  ==========================================  ==========  ========

==============  =========  =========  ======  =====  ============
comparator      pair high  pair low   diode   cross  second stage
==============  =========  =========  ======  =====  ============
``pinned``      3          2          1       none   1
``above``       3          2          4       5      8
==============  =========  =========  ======  =====  ============

The pair's high side is ``vrefi_raw`` for ``pinned`` and ``out`` for ``above``.

Predictions
-----------

For each corner the sizer predicts Req = T/C5 and the corner
R4/(R3·2π·Req·C6) from the kit's area and edge terms of the MIM and R3 as drawn.
C5 and C6 move together with the cap corner, so the corner moves as 1/R3.

==================  ==========  ==========  ==========
prediction          tt          slow_cold   fast_hot
==================  ==========  ==========  ==========
Req (MΩ)            57.83       49.63       68.00
corner (Hz)         1514        1154        1955
offset at out (mV)  0           0           0
settling τ (ns)     0.427       0.697       0.288
non-overlap (ns)    11.28       16.94       9.09
early lead (ns)     5.75        8.74        4.63
==================  ==========  ==========  ==========

The offset is the first-order charge balance of the two bottom-plate switches, which
leave half their channels in each transfer, one into C6 and one on C5 against
``vrefi_raw``. They are one size and both sit at vrefi, so the balance is zero. The
bench also shows the offset that A2's input error adds, since the transfer charge is
C5·((out − vcm) + (ai − vrefi_raw)).

The last three figures depend on the layout, so the sizer draws each candidate and
estimates the capacitance of every net from the placer's metal (see Wiring under
Layout). A candidate takes about 0.25 s for its three corners.

The settling time constant is read the way the static testbench reads it. ``out``
steps with φ1 held, and the charge into ``vrefi_raw`` is timed from 50 to 90 % of its
final value and divided by ln 5. C5's plates ``a`` and ``b`` are the two nodes of the
network, between s1an and s1ap from ``out`` and s1b to ``vrefi_raw``. Each plate
carries its wiring, the junctions of its drawn diffusion and the capacitances of the
switches on it, and the wiring from ``out`` and ``vrefi_raw`` onto the plates is kept
apart, because it moves charge at the step. The switches' conductance is read from the
switch tables with s1an and s1ap at vcm and s1b at vrefi, so the body effect is in it
(gm/ID tables, section Switches and junctions). With its source at vcm and its body at
vdd, the pfet of the driven plate is nearly off, and the nfet carries the charge.

The non-overlap and the early lead come from the two paths through the clock
generator, integrated stage by stage in time. A falling clock ends φ1 and starts φ2
(clk, n1, p1e, q1, p1, x1, n2, p2e), and a rising one ends φ2 and starts φ1 (clk, clkb,
n2, p2e, q2, p2, x2, n1, p1e). Each stage is driven by the waveform of the stage before
it, so the input slope is carried along. The output node holds its wiring, the gates on
it and the drains with their junctions. Its coupling to its own input (wiring and the
gate-drain capacitance of its devices) is driven by the input, which is the Miller
charge, twice that of the same capacitance to ground over a full swing. The nfet on the
switching input is taken as the top of its stack, with the rest merged into one device
of their summed length and the node between them carried as a node of its own. The
currents come from the gm/ID tables over the whole swing. As in the bench, the
non-overlap is the lesser of p2e rising less p1 falling and p1e rising less p2
falling, and the early lead the lesser of p1 less p1e falling and p2 less p2e falling,
all at vdd/2.

The model leaves out the body effect in the stacks (the gm/ID tables hold VSB = 0), the
narrow-width effect of the 0.42 and 0.84 µm gate devices (the tables hold 10 µm
fingers), the bias dependence of the gate capacitance (read at mid-swing), and
switching on coupled nets other than the input, whose coupling counts as to ground.
With 0.5 µm gates the wiring carries most of each clock net's load, and the estimate
holds it to about 12 %.

Layout
------

The transistors sit in rows on the placer's channel, NMOS in p-tap rings on vss and
PMOS in one n-well for each bulk net (vdd for the plate gates, vddc for the clock
generator, the comparators and the replica's current source, and one well for each
comparator pair, tied to its tail). ``drv`` and ``mrr`` end the switch row, each chain
under its own lvtn (GDS 125/44) drawn 180 nm past its diffusion, which Magic extracts
as nfet_01v8_lvt. A2, drawn by the amplifier generator, is placed over the rows, and
its port tracks run straight into the cell's tracks for ``ap``, ``ai``, ``v9``,
``ibias``, ``vdd`` and ``vss``. The tracks beside A2's go to DC nets, so ``above`` and
``pass``, which switch with every overload, never run beside ``v9`` or ``ai``, and the
test ``anti_windup_outputs_keep_off_the_tracks_beside_the_integrator`` holds that
order. C5 sits right of the switch rows. C6's 25 units stand in three columns on one
met3 plate (v9), with met4 straps across their top plates (``ci``). The ``ci`` bar runs
from its three switches straight to C6 and never enters the channel. ``signoff run
signoff/ambient_tia.toml -v`` on 2026-12-23 at commit 1853ba8 passes DRC (KLayout and
Magic) and LVS for sc_servo (185 devices, 12 ports), with a cell of 214 × 322 µm
(68,873 µm²) and 5105 fF of extracted wiring. An earlier extraction (5062 fF in all)
found 2023 fF as the extractor's met4-over-met3 term between ``ci`` and ``v9`` over C6's
capm, on top of the MIM device, so the simulated C6 is about 4 % larger than the model's.

Wiring
~~~~~~

The placer lists the metal of every net as it draws it: the met1 risers, strips and
gate pads, the met2 bars with their via1 drops, the via2 onto each track and the met3
tracks. The taps, wires and plates that the cell draws onto the bars for C5 and C6 take
the net of the placer's shape they touch. A via3 over a capm lands on the MIM's top
plate, so each plate keeps its own net. The listing changes nothing that is drawn (the
GDS of all three cells compared equal with ``cmp -i 100``, which skips the date in the
GDS header, before and after the listing was added, on 2026-12-23). The placer also
lists every drawn source and drain region, for its junction.

``legar::layout::wiring::estimate`` turns the listing into a capacitance to ground for
each net and a coupling for each pair of nets, with the terms of Magic's extraction
rules in the kit's ``sky130A.tech``: area over the substrate or over the nearest lower
metal, the fringe of an edge down onto the lower metal beyond it or onto the substrate,
the fringe of a lower edge up onto metal above it, and the sidewall between facing
edges within the side halo of 8 µm, nearest first. A neighbour at a distance d leaves
2/π·atan(d/h) of an edge's fringe to the substrate, h being the metal's height. Poly,
li1 and diffusion are left out. The sizer adds the devices and the drawn junctions.

The estimate was compared once with the extracted netlist, after ``signoff extract
signoff/ambient_tia.toml sc_servo``, by ``legar wiring build/ambient_tia/sizing.json
build/extracted/sc_servo.spice`` (2026-12-23, 0.5 µm gates). Each figure is a net's whole
capacitance, to ground and to every other net.

=====  ===============  ================  ==========
net    estimate (fF)    extracted (fF)    ratio
=====  ===============  ================  ==========
clk    28.42            25.53             1.113
clkb   69.23            62.24             1.112
n1     67.74            60.30             1.123
p1e    82.29            74.02             1.112
q1     69.68            62.26             1.119
p1     86.33            78.01             1.107
x1     84.25            75.73             1.112
n2     76.60            69.04             1.110
p2e    95.81            86.92             1.102
q2     77.43            70.27             1.102
p2     98.32            89.23             1.102
x2     83.32            74.44             1.119
a      33.51            31.07             1.078
b      4.52             4.58              0.986
=====  ===============  ================  ==========

The estimate reads 10 to 12 % above the extraction on the clock nets, 8 % above on
``a`` and 1 % below on ``b``. With the 1.5 µm gates of the build before, the same
command gave ratios of 1.06 to 1.11 on the clock nets. Most of a clock net's
capacitance is coupling to the nets on the neighbouring bars and tracks, and little of
it goes to the substrate.

Testbench
---------

``legar bench sc_servo`` runs six decks one after another at each corner, on the
extracted cell with A2 inside it. The references come from PTAT sources through the
plan's impedances: ``vrefi_raw`` a string tap of 67 kΩ with 10 pF, ``vcm`` 300 kΩ with
10 pF, ``vrefi`` and ``vhold`` each through 10 MΩ into 20 pF. These are the kit's
res_xhigh_po (with the stand-in) and cap_mim_m3_1, sized for those values at tt in
``benches/sc_servo_bench.spice``, because in the block they will be such devices and
move with the corner. At slow_cold the vrefi filter is 13.7 MΩ into 22 pF. R3 runs from v9 to a stiff
source at vrefi's level, which stands for the summing node that A1 holds. ``out`` is a
source clamped to vdd.

================  ==========================================================================
deck              what it reads
================  ==========================================================================
sc_servo_static   C5 with φ1 held and C6 in hold, each as the charge through an ideal
                  ``vrefi_raw`` when ``out`` or vhold steps, less the driver's rest current
                  read on the same meter ahead of the step; the RC of C5's two switches
                  from 50 to 90 % of that charge; R3; A2's ceiling
sc_servo_run      two instances on one clock, ``out`` 10 mV above and below vcm, held and
                  released, then 100 periods: v9 in hold, its step at release, the slopes of
                  C6's voltage, the phases, the clock supply and the driver's rest current
sc_servo_windup   v9 at A2's ceiling and ``out`` 0.5 V above vcm for 100 periods, and a
                  second instance that enters hold from there after five periods, for the
                  lowest level of the cell's nets at reltol 1e-4
sc_servo_entry    ``rst`` rising with v9 at 1 V and, in a second instance, at A2's ceiling,
                  then 650 periods of hold for the filtered vrefi to recover
sc_servo_shift    1 ms with ``out`` 1 V above vcm, released from hold
sc_servo_signal   two instances at the offset that the run deck measured, released from
                  hold, one with a 1 mV, 16 kHz sine on ``out``; v9's 16 kHz component of
                  their difference over four signal periods (125 clock periods), and how
                  often ``above`` changes state
================  ==========================================================================

From the two slopes, Req = 20 mV/((s_up − s_down)·C6), the offset at ``out`` is
−10 mV·(s_up + s_down)/(s_up − s_down), and the corner is R4/(R3·2π·Req·C6) with R4
trimmed to 1 MΩ and R3 read in the deck. The bench compares each of the sizer's
predictions with its figure at the same corner. The driver's rest current is the
current that returns through the string tap, averaged over both instances, whose
transfers draw equal and opposite charges from the tap.

The signal deck's figure is held against the ideal integrator −jA/(jω·Req·C6), with A
the sine's amplitude and Req·C6 from the run deck's slopes. Each transfer moves the
sample taken at the end of φ1 into C6 right away, so v9 is a staircase that steps just
after each sample. The fundamental of such a staircase is the integral of ``out`` with
no delay, because the half period that the hold adds is taken back by the sum, which
counts each sample for the half period that follows it as well. The half-period delay
that the plan attaches to the ideal (Legar architecture, Modes) therefore does not apply
here. The bench prints the lag of the measured component behind the undelayed ideal as a
time, which is the non-overlap and A2's settling (25 to 112 ns with the 0.5 µm gates,
118 to 254 ns with the 1.5 µm gates before). Against an ideal delayed by half a period
(1 µs) the records of the run at 1853ba8 read 9.5 to 9.7 % off. The
deck runs at reltol 1e-4, which read v9's component within 0.2 % of reltol 1e-5 at tt on
the schematic, at half the time.

Figures after extraction
------------------------

These are from ``signoff run signoff/ambient_tia.toml -v`` on 2026-12-23 at commit
dd2fa23 (the driver, the quiet comparator, the 0.5 µm gates and the bench's string taps
and filters as kit devices), which took 8 min 46 s of wall time. The sc_servo bench took
7 min 34 s at tt, 8 min 24 s at slow_cold and 7 min 18 s at fast_hot on one thread each,
the three corners side by side. Of that the entry deck took about 100 s and the signal
deck about 100 s.

======================================  ========  ==========  ==========  =================
figure                                  tt        slow_cold   fast_hot    row
======================================  ========  ==========  ==========  =================
C5 (fF)                                 37.46     43.22       32.26
C6 (pF)                                 47.49     53.03       42.24
Req (MΩ)                                54.69     47.37       63.70
Req over T/C5                           1.024     1.024       1.027       0.95 to 1.05
corner (Hz)                             1532      1163        1986        1000 to 2200
offset at out (mV)                      0.21      0.86        −0.78       −5 to 5
A2's input error (mV)                   0.12      −0.63       1.06
v9 in hold less vhold (mV)              0.12      −0.63       1.20        −10 to 10
v9 step at release (mV)                 0.17      −0.59       1.11        −5 to 5
ai below vrefi in windup (mV)           26.9      24.0        28.4        at most 32
φ2 held off in windup (µs)              64        86          44          at least 10
lowest node (V)                         −0.211    −0.252      −0.181      at least −0.3
vrefi move over 1 ms (mV)               1.38      2.06        0.90        at most 2
hold entry from 1 V, lowest (V)         −0.076    −0.071      −0.084
hold entry from ceiling, lowest (V)     −0.113    −0.100      −0.127      at least −0.3
vrefi dip, from 1 V (mV)                5.87      5.18        6.37
vrefi dip, from the ceiling (mV)        7.66      6.43        8.58
vrefi back within 0.5 mV (µs)           575       826         447         at most 1000
driver at rest (nA)                     1.68      0.89        3.00        at most 7.5
v9 at 16 kHz (µV)                       3.887     4.020       3.749
ideal integrator (µV)                   3.830     3.960       3.697
v9 against the ideal (%)                1.63      1.90        1.43        at most 5
lag behind the ideal (ns)               62        112         25
changes of ``above`` in the record      0         0           0
non-overlap (ns)                        11.55     17.82       8.67        at least 1
early lead (ns)                         5.85      9.15        4.39
clock and comparator supply (µA)        1.86      (1.36)      (2.62)      at most 4 at tt
switch RC (ns)                          0.348     0.562       0.237
======================================  ========  ==========  ==========  =================

The lowest node is ``q2``, an inverter output of the clock generator, in run at every
corner, and ``g1_1``, inside the phase-1 NAND's stack, through the entry from the ceiling
at tt and fast_hot (−0.211 and −0.181 V). The recovery time is the longer of the two
entries, the one from the ceiling at tt and slow_cold (510 and 634 µs from 1 V) and the
one from 1 V at fast_hot (392 µs from the ceiling). Before the driver, the hold entry
from 1 V read −0.357, −0.247 and −0.337 V, and the lowest node, then inside a NAND
stack, −0.277, −0.336 and −0.238 V.

One row misses and stands in ``signoff/pending``. The filtered vrefi moves 2.06 mV at
slow_cold over 1 ms with ``out`` 1 V above vcm, against 2 mV. Each φ1 pushes
C5·(out − vcm), 43 fC at slow_cold, into ``vrefi_raw``, which is about 21.6 nA into the
string tap. Drawn as res_xhigh_po the tap is 91 kΩ at slow_cold, so ``vrefi_raw`` and
with it the filtered vrefi rise by about 2 mV. With the tap as an ideal 67 kΩ the same
row read 1.63 mV (the run at 1853ba8). The driver only sources current, so the load
cannot be taken off in the servo. The bias block's ``vrefi_raw`` tap must stay below
about 88 kΩ at slow_cold (64 kΩ at tt), or be buffered.

======================================  ========  ==========  ==========  ============
sizer against the bench                 tt        slow_cold   fast_hot    tolerance
======================================  ========  ==========  ==========  ============
Req, predicted over measured            1.057     1.048       1.068       0.9 to 1.1
corner, predicted over measured         0.988     0.993       0.984       0.85 to 1.15
offset, predicted less measured         −0.21     −0.86       0.78        −2 to 2 mV
switch RC, predicted over measured      1.275     1.288       1.270       0.5 to 2
non-overlap, predicted over measured    1.000     0.975       1.073       0.5 to 2
======================================  ========  ==========  ==========  ============

Req, the corner and the offset hold. Req reads 5 to 7 % under the sizer's, because the
extractor adds its met4-over-met3 term over C5's capm to the MIM device, as it does over
C6's. The corner holds within 1.7 %, because the same term raises C6 and the corner
follows Req·C6. Req over T/C5 stays within 3 % of 1, so the parasitics of the plates do
not set Req. The offset is A2's input error plus up to 1.8 mV of charge that the
first-order balance leaves (0.09, 1.48 and −1.84 mV).

The non-overlap and the switch RC hold. The sizer's non-overlap is within 3 % of the
bench at tt and slow_cold and 7 % at fast_hot. The non-overlap is 8.67 ns or more, far
above its 1 ns row. The switch RC reads 27 to 29 % above the bench. A copy of the static
deck at tt with a 10 ps step, without the C6 and ceiling instances, read 0.382 ns where
the bench read 0.340 ns with the 0.5 µm gates before the driver, so the bench's 20 ns
step takes about 11 % off the figure, and the sizer reads about 12 % above the finer
one.

Not run
-------

No mismatch sample of the offset, of the comparator thresholds or of the driver's rest
current was run, nor the crossings. The thresholds of ``above`` come from the ramp in
``doc/handcalc/sc_servo_thresholds.py``, not from the bench. The bench drives ``out``
from a source, so the loop through A1, R4 and R3 is left to the block's benches, as are
recovery after overload, the 20 µA step of S1 in the whole block and the startup bench
with light. The hold entry was run with the bench's string tap of 67 kΩ and 10 pF, not
with the bias block, which is not built. PSRR from ``vddc`` was not run. The 4 µA budget
of the clock generator and comparators is held at tt only, because their bias is PTAT
like the amplifiers'.
