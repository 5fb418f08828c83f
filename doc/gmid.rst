gm/ID tables
============

The sizer looks transistors up in tables that ngspice sweeps from the kit's
``sky130.lib.spice`` (``libs.tech/combined`` under ``$PDK_ROOT/sky130A``). There is one
table for each of nfet_01v8 and pfet_01v8 at each process (tt, ss, ff) and each
temperature (-40, 27 and 85 °C), 18 in all, in ``gmid/tables/``, with the passives and
the switch tables of each specification corner beside them. A corner is always
looked up in its own table. ss at -40 °C is the table of slow_cold and ff at 85 °C the
table of fast_hot, and a pair that has no table is an error that names it.

``make -j8 gmid`` runs ``gmid/sweep.sp`` once for every table, each in its own folder
under ``build/gmid`` with one ngspice thread, joins each sweep's files into its table
with ``gmid/table.awk``, copies the tables into ``gmid/tables`` and draws the plots
below. It also runs ``gmid/passives.sp`` once at each corner (see Passives). On this
machine (8 cores) the 21 runs took 97 s (``make -j8 gmid`` on 2026-12-22). CI sweeps
again and signoff holds the new tables equal to the committed ones.

Sweep
-----

Each sweep holds one finger 10 µm wide at each of the lengths 0.15, 0.25, 0.5, 1, 1.5,
2, 3, 4, 8 and 16 µm, with the body on the source. VGS runs from 0 to 1.8 V in 10 mV
steps at VDS of 0.1, 0.2, 0.3, 0.45, 0.65, 0.9, 1.2, 1.5 and 1.9 V. The drains are
closer together below 0.65 V, where a long device leaves triode and gds changes
fastest. For a pfet every voltage and current is a magnitude. At each VDS one DC
sweep of VGS gives the operating points of every length, and one ngspice noise run
at 16 kHz and 1 MHz at each VGS step gives the noise.

===================  =========  ====================================================
column               unit       meaning
===================  =========  ====================================================
l, vds, vgs          µm, V, V   the swept point
id_w                 A/µm       drain current over width
gm_id                1/V        gm/ID
gds_id               1/V        gds/ID
vth, vdsat           V          from the model
cgg_w, cgd_w         F/µm       gate and gate-drain capacitance, overlaps included
cdg_w                F/µm       intrinsic drain transcapacitance −dQd/dVg
cdb_w                F/µm       drain junction, with no drain area drawn
ft                   Hz         gm/(2π Cgg)
sid_thermal_16k      A²/Hz/µm   drain current noise that is not flicker, at 16 kHz
sid_flicker_16k      A²/Hz/µm   flicker part of the drain current noise, at 16 kHz
sid_thermal_1m       A²/Hz/µm   the same at 1 MHz
sid_flicker_1m       A²/Hz/µm   the same at 1 MHz
===================  =========  ====================================================

The kit's ``cgg`` and ``cgd`` operating-point values leave out the overlap
capacitances, so the sweep adds ``cgso``, ``cgdo`` and ``cgbo``. The noise columns come
from ngspice's per-source noise summary, in which ``1overf`` is the flicker part. The
rest is almost all channel thermal noise. At the one point we compared (nfet, L = 1 µm,
VGS = 1.0 V, VDS = 0.5 V) the series and body resistances added 0.08 %.

Reading a table
---------------

``legar::gmid::Tables::get`` reads one table and checks its header, its kit, device,
process and temperature, and its sweep order (VDS rising, then VGS rising, then the
same lengths in the same order at every step). The header also declares the swept
grid in one line that ``gmid/sweep.sp`` writes from its own variables, for example
``# grid lengths 0.15 0.25 0.5 ... drains 0.1 0.2 ... vgs 0 1.8 0.01``. The table must
hold exactly that grid, so a table that lacks a length, a drain or a VGS step fails
and the message names the missing value. Any other comment lines above the column
header are free text.

A lookup takes L, VDS and one of gm/ID, ID/W or VGS, and returns every column at that
point. Between swept drains each VGS step is interpolated on its own. The drain
current follows a cubic through the two currents and their slopes gds (with Fritsch
and Carlson's limit, so that gds stays positive), which keeps gds right where a long
device bends out of triode, where a straight line between two drains would put it well
above the curve. Between swept lengths the lookup interpolates on a log scale of L,
with currents, capacitances, fT and noise on a log scale and the other columns
linearly. A lookup outside the swept L, VDS or value range is never extrapolated but
fails as ``LookupError::Outside``. An asked value that is not finite, or a point
without current or with a value that is not finite, fails as ``LookupError::Broken``.

The width dependence matters. The sky130 pfet has a strong narrow-width effect, so the
tables hold only for fingers 10 µm wide, and the sizer draws every device that it sizes
from the tables in fingers of that width. ``gmid/width.sp`` shows the size of the effect
at L = 1 µm and \|VDS\| = 0.9 V (run with ngspice-45 on 2026-12-22).

=========  ===========  ======================  ======================
\|VGS\|    finger W     nfet ID/W, gm/ID        pfet ID/W, gm/ID
=========  ===========  ======================  ======================
0.7 V      2 µm         1.93 µA/µm, 13.76       0.74 nA/µm, 21.54
0.7 V      10 µm        2.12 µA/µm, 13.87       0.26 nA/µm, 25.42
0.7 V      40 µm        2.14 µA/µm, 13.84       0.24 nA/µm, 25.62
1.0 V      2 µm         20.1 µA/µm, 4.50        163 nA/µm, 16.28
1.0 V      10 µm        21.6 µA/µm, 4.42        92 nA/µm, 16.96
1.0 V      40 µm        21.7 µA/µm, 4.42        86 nA/µm, 17.02
=========  ===========  ======================  ======================

The pfet_01v8 curves have a second hump of gm/ID in moderate inversion (see the plots),
so one gm/ID can be met at up to three VGS on the same curve. The reader then takes the
crossing at the highest VGS, which is the smallest device for that gm/ID. The nfet
curves are monotonic.

Second simulation
-----------------

Each table was checked against ngspice on one transistor alone: a 10 µm finger at tt,
27 °C and VDS = 0.5 V, at the table's point for a gm/ID of 15 per volt. The simulation
sweeps VGS in 0.1 mV steps and reads ID/W where gm/ID is 15, and gm/ID where ID/W is
the table's. The figures come from ``cargo test --release gmid -- --nocapture`` on
2026-12-22 (tests ``table_agrees_with_a_second_simulation_at_a_swept_length`` and
``..._between_lengths``).

==========  ===========  ==================  =====================  ============  ============
device      L            table ID/W          ngspice ID/W           ID/W ratio    gm/ID ratio
==========  ===========  ==================  =====================  ============  ============
nfet_01v8   1 µm         1.6421 µA/µm        1.6458 µA/µm           1.0023        1.0007
pfet_01v8   1 µm         0.27283 µA/µm       0.27358 µA/µm          1.0027        1.0005
nfet_01v8   0.75 µm      2.1287 µA/µm        2.1410 µA/µm           1.0058        1.0018
pfet_01v8   0.75 µm      0.35847 µA/µm       0.36118 µA/µm          1.0076        1.0013
==========  ===========  ==================  =====================  ============  ============

VDS = 0.5 V lies between the swept drains 0.45 and 0.65 V, so these rows also test the
interpolation in VDS.

The tests hold the ratios within 2 % at a swept length and 5 % at 0.75 µm. Note that
VGS interpolated between lengths is less exact than the currents. At 0.75 µm the pfet
meets a gm/ID of 15 at 1.0567 V, where the table gives 1.0523 V, so a headroom budget
that takes VGS between swept lengths should allow about 5 mV.

Bin edges
---------

The kit's models are binned in L and W, and a binned model can step at a bin edge. We
simulate one finger at 1 and 2 nm on both sides of every edge (L = 0.18, 0.25, 0.5, 1,
2, 4 and 8 µm at W = 10 µm, and W = 0.55, 1, 3, 5 and 7 µm at L = 1 µm), at tt, 27 °C,
\|VDS\| = 0.9 V and \|VGS\| of 0.5, 0.7, 1.0 and 1.3 V. The jump is the step across the edge
less the steps beside it, over the value below the edge, and the greatest over VGS is
kept. An edge counts as smooth while gm/ID jumps by at most 0.5 % and ID by at most 2 %.

Only one edge misses. At L = 0.18 µm nfet_01v8 jumps by +2.0 % in gm/ID and −9.7 % in
ID (at \|VGS\| = 1.0 V). That edge lies between the swept lengths 0.15 and 0.25 µm, so
lookups there interpolate across the step, and no nfet is sized there. The edge stands
as a listed miss in ``signoff/pending``. The largest of the other jumps are 0.27 % in
gm/ID (pfet, L = 0.18 µm) and 1.1 % in ID (pfet, L = 0.18 µm). These figures come from the
test ``bin_jumps_are_exactly_the_listed_misses`` (same run as above), which fails
where a jump is found that ``signoff/pending`` does not list, or a listed one is no
longer found.

Passives
--------

``gmid/passives.sp`` measures res_xhigh_po and cap_mim_m3_1 at each corner of the
specification in ngspice, with the corner's resistor and capacitor sets included as
signoff includes them. Two resistors of the extracted width (1.41 µm) and different
lengths give the body per µm and the two heads, and two square MIMs give the
capacitance per area and per edge. The deck loads the project's res_xhigh_po stand-in
ahead of the kit's models (ambient_tia, section The res_xhigh_po stand-in), so the
resistor carries the kit's tc1 and tc2 at the corner's temperature. The heads column
is the intercept of the fit, which is the two heads less the body over the kit's length
offset (0.0592 µm), so it moves with the sheet as well. The sizer reads
``passives_CORNER.csv`` for Rz, Cc and R3. ``make -j3
build/gmid/tables/passives_tt.csv build/gmid/tables/passives_slow_cold.csv
build/gmid/tables/passives_fast_hot.csv`` on 2026-12-23 gave the committed tables
unchanged:

===========  ============  ==========  ============  ============
corner       body (Ω/µm)   heads (Ω)   MIM (fF/µm²)  edge (fF/µm)
===========  ============  ==========  ============  ============
tt           1469.8        49.0        2.000         0.151
slow_cold    2007.3        30.2        2.230         0.277
fast_hot     1093.0        45.8        1.780         0.049
===========  ============  ==========  ============  ============

Switches and junctions
----------------------

The tables above hold the body on the source, but the switches of sc_servo have their
sources at vcm and vrefi, and the sizer also needs the junction of the drain
diffusion that the placer draws. ``gmid/switch.sp`` sweeps both at each corner of the
specification at the switch length (0.15 µm). For nfet_01v8 and pfet_01v8 fingers of
0.42, 0.84 and 1.26 µm it steps VSB from 0 to 1.4 V in 0.1 V steps and VGS from 0 to
2 V in 20 mV steps at VDS = 10 mV, and writes the conductance ID/VDS of the whole finger
to ``switch_CORNER.csv``. For 10 µm fingers it writes the drain junction per µm² of
drain and per µm of drain edge past the gate against the reverse bias (0 to 2 V) to
``junction_CORNER.csv``, from ``capbd`` with no drain drawn, with 10 µm² of drain and
with 20 µm of edge. The kit counts the gate edge in ``pd`` and puts its junction in
the table's ``cdb_w`` already. Both files of a corner come from one ngspice run that
``make gmid-tables`` starts, and the rebuilt check holds them like the other tables.
Between swept VSB and VGS the reader interpolates linearly, and outside them it fails.

A few points at tt show the size of the effect (``gmid/tables/switch_tt.csv``):

===================================  ============  ============
0.42/0.15 µm finger                  VSB = 0       VSB as in C5's switches
===================================  ============  ============
nfet, VGS = 1.2 V (s1an, VSB 0.6 V)  248 µS        190 µS
nfet, VGS = 1.6 V (s1b, VSB 0.2 V)   386 µS        367 µS
pfet, VGS = 0.6 V (s1ap, VSB 1.2 V)  1.43 µS       0.11 µS
===================================  ============  ============

The pfet half of the gate on C5's driven plate is nearly off with its source at vcm,
so the nfet carries the charge. At 0.9 V of reverse bias the junction is 0.95 fF/µm²
and 0.037 fF/µm for the nfet drain and 0.55 fF/µm² and 0.078 fF/µm for the pfet drain.

Plots
-----

Each figure shows L = 0.15, 0.5, 1 and 4 µm at VDS = 0.9 V, at tt and 27 °C (solid),
ss and -40 °C (dashed) and ff and 85 °C (dotted). ``gmid/plot.py`` draws them from the
committed tables.

.. image:: gmid/nfet_01v8.png

.. image:: gmid/pfet_01v8.png
