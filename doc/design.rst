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

tia_amp
=======

``tia_amp`` is A1 of the block, a two-stage Miller amplifier. A PMOS input pair
feeds an NMOS current mirror, and a PMOS common-source stage with an NMOS current
sink drives the output. Cc is a MIM capacitor in series with a res_xhigh_po nulling
resistor Rz. The bias current enters ``ibias`` into a diode-connected NMOS, which
sets the output sink directly and the PMOS tail through a 1:1 NMOS-to-PMOS turn.

We use a PMOS pair because its flicker noise is lower and because the input common
mode sits at vrefi (0.155 to 0.239 V over the corners), which leaves the PMOS pair
in saturation. The PMOS output sources current on demand, which the servo path
needs at slow_cold (the plan, section on the rejection limit). The sink takes its
gate from ``ibias`` and not from the mirror node, so there is no state in which the
sink turns off when the pair saturates. The NMOS mirror is long (8/16 um) because
its flicker noise dominates the input noise.

Ports
-----

======  ====================================================
port    use
======  ====================================================
inp     non-inverting input
inn     inverting input
out     output
ibias   bias current in, 1 uA nominal (PTAT)
vdd     supply
vss     ground and substrate
======  ====================================================

Sizes
-----

The sizes are a first cut from the hand calculation below. The gm/ID sizer will
replace them. W and L are per finger.

========  =======================  ========  ========  =======
device    role                     W (um)    L (um)    fingers
========  =======================  ========  ========  =======
mb        bias diode (nfet)        2         4         1
mbn       NMOS-to-PMOS turn        2         4         1
mbp       PMOS bias diode          3         4         1
mt        tail (pfet)              3         4         14
m1a, m1b  input pair, inn side     20        2         4 each
m2a, m2b  input pair, inp side     20        2         4 each
md0, md1  end dummies              20        2         1 each
m3, m4    mirror (nfet)            8         16        1 each
m6        output (pfet)            5         0.7       2
m7        output sink (nfet)       2         4         10
rz        res_xhigh_po_1p41        1.41      20        1
cc        cap_mim_m3_1             60        60        1
========  =======================  ========  ========  =======

Layout
------

The cell is drawn by ``legar build`` from the same device list as the netlist.
Transistors sit in rows, one finger beside the next on shared diffusion, with the
gates joined by a poly bar above the row. Each net runs on its own met2 bar to a
met3 track in a channel on the left of the cell, and the ports are labelled on
those tracks. From the bottom there are the NMOS bias row and the sink in a p-tap
ring, the mirror in its own p-tap ring, the input pair in its own n-well, and the
PMOS row in an n-well with an n-tap ring. The pair is placed as dummy, A, B, B, A,
dummy. Its n-tap ring inside the well is tied to ``tail`` and a p-tap guard ring
runs outside the well. Rz stands upright above the rows, with Cc to its right.

Hand calculation at tt
----------------------

The operating point comes from ``doc/handcalc/op_tt.sp`` (ngspice, tt, 27 C, the
schematic netlist, the bench's bias of 1 uA and 10 pF load). Per side the pair has
eight fingers.

=====================  ===========  ===========  ===========
device                 ID (uA)      gm (uS)      gds (nS)
=====================  ===========  ===========  ===========
pair, one side         6.95         119.6        174
m4                     6.92         39.1         133
m6                     9.96         119.2        397
m7                     9.96         138.6        526
=====================  ===========  ===========  ===========

The pair runs at about 0.04 uA/um, deep in weak inversion, so gm/ID is about 17 per
volt.

* Gain. The first stage gives gm1/(gds2 + gds4) = 119.6/0.307 = 390 and the
  second gm6/(gds6 + gds7) = 119.2/0.923 = 129, together 50,300 or 94.0 dB.
* UGBW. Cc is 60 x 60 um at 2.0 fF/um^2 plus 240 um of edge at 0.19 fF/um, which
  is 7.25 pF. gm1/(2 pi Cc) gives 2.63 MHz.
* Supply. The bias source (1 uA), the turn branch (1 uA), the tail (14 uA) and the
  sink (10 uA) add up to 26 uA.
* Noise. The thermal part referred to the input is
  2 x 4kT x 0.7/gm1 x (1 + gm3/gm1), which gives 16.0 nV/rtHz. The flicker part has
  no hand estimate yet.

Comparison with simulation
--------------------------

The simulated figures are from ``signoff run signoff/ambient_tia.toml`` on
2026-12-22 at tt, on the extracted netlist. We hold a hand figure within 0.7 to 1.4
times the simulated one, so that a factor of 2 cannot pass.

=========  ===========  =============  =======  =====================================
figure     hand         simulation     ratio    note
=========  ===========  =============  =======  =====================================
gain       94.0 dB      94.0 dB        1.00     within the band
UGBW       2.63 MHz     3.53 MHz       0.74     within the band, see below
supply     26 uA        25.83 uA       1.01     within the band
noise      16.0 nV      26.17 nV       0.61     miss: thermal part only
=========  ===========  =============  =======  =====================================

The UGBW reads higher than gm1/(2 pi Cc) because Rz (about 28 kOhm) is larger than
1/gm6 (8.4 kOhm), so the nulling zero lies in the left half plane near 1.1 MHz and
lifts the gain before the second pole (gm6/CL, about 1.9 MHz) pulls it down again.
The noise estimate misses the band because it holds the thermal part alone. We
have not yet split the simulated noise by source, so the flicker part stands as a
pending row until its hand figure is worked out.

Figures after extraction
------------------------

These are from the same ``signoff run`` on 2026-12-22, on the netlist that signoff
extracts from the layout, with the bias at 0.58, 1 and 1.63 of nominal.

===================  ========  ==========  ==========  ==============
row                  tt        slow_cold   fast_hot    limit
===================  ========  ==========  ==========  ==============
amp_gain (dB)        94.00     94.28       85.94       at least 70
amp_ugbw (MHz)       3.53      2.37        4.88        at least 2
amp_phase_margin     72.1      78.2        67.1        at least 60
amp_noise (nV/rtHz)  26.17     27.61       24.40       at most 35
amp_supply (uA)      25.83     not run     not run     at most 35
===================  ========  ==========  ==========  ==============

The supply row is held at tt only, because the PTAT bias scales it with the
corner. The extracted wiring adds 1010 fF, and the cell covers 13,259 um^2.
