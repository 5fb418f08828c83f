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
sink turns off when the pair saturates. The NMOS mirror is long (16 µm) because its
noise dominates the input noise.

Rz is 3.5 times 1/gm6, so the nulling zero lies in the left half plane near 1 MHz.
With 10 pF on ``out`` the output pole gm6/(2π CL) sits near 1.9 MHz, below the
unity-gain frequency. The phase margin therefore comes from the zero and not from
pole splitting alone, and it holds only while Rz stays well above 1/gm6.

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

The sizes are a first cut from the hand calculation below, and the gm/ID sizer will
replace them. W and L are per finger. The pair and the mirror are each drawn as A,
B, B, A with a dummy at each end, and the finger counts of their halves are given
once for each half.

============  =========================  ========  ========  ============
device        role                       W (µm)    L (µm)    fingers
============  =========================  ========  ========  ============
mb            bias diode (nfet)          2         4         1
mbn           NMOS-to-PMOS turn          2         4         1
mbp           PMOS bias diode            3         4         1
mt            tail (pfet)                3         4         14
m1a, m1b      input pair, inn side       20        2         4 each
m2a, m2b      input pair, inp side       20        2         4 each
md0, md1      pair end dummies           20        2         1 each
m3a, m3b      mirror diode (nfet)        4         16        1 each
m4a, m4b      mirror output (nfet)       4         16        1 each
md2, md3      mirror end dummies         4         16        1 each
m6            output (pfet)              5         0.7       2
m7            output sink (nfet)         2         4         10
rz            res_xhigh_po_1p41          1.41      20        1
cc            cap_mim_m3_1               60        60        1
============  =========================  ========  ========  ============

The pair dummies have every terminal on ``tail``. A mirror half of one finger starts
and ends in different nets, so the outer halves are drawn drain first and the
dummies share the drain of m3 (n1) with their gates and sources on vss, where they
stay off.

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
17,144 µm² (``signoff run signoff/ambient_tia.toml`` on 2026-12-22).

Hand calculation at tt
----------------------

The figures in this section come from ``python3 doc/handcalc/amp_tt.py``, run from
the repository root after ``make build`` on 2026-12-22. The script reads the built
netlist ``build/spice/tia_amp.spice`` and groups its devices by their connections
(the pair by its gates on ``inn`` and ``inp``, the mirror by its gate on the drain
of the inn side, and so on), so it follows whatever instance names ``legar build``
writes. It fails if a device has no role or if ngspice reports an error. It runs
the circuit of ``benches/tia_amp.sp`` at tt on the schematic netlist, with the bias
from ``build/spice/params.spice`` and 10 pF on ``out``, and works in
``build/handcalc/amp_tt``.

Operating point
~~~~~~~~~~~~~~~

Each row is a whole device with all its fingers. Voltages are magnitudes.

===================  ========  ========  ========  ========  ========  ==========  ========
device               ID (µA)   gm (µS)   gds (nS)  VGS (V)   VDS (V)   VDSAT (mV)  Cgg (fF)
===================  ========  ========  ========  ========  ========  ==========  ========
pair, inn side (m1)  6.95      119.6     270       1.021     0.346     66          1272
pair, inp side (m2)  6.92      119.2     174       1.020     0.532     66          1268
mirror diode (m3)    6.95      38.5      112       0.874     0.874     298         734
mirror output (m4)   6.92      38.4      128       0.874     0.688     298         736
output (m6)          9.96      119.2     397       1.111     1.200     142         36
sink (m7)            9.96      138.6     526       0.672     0.599     127         431
tail (mt)            13.87     128.7     204       1.201     0.580     181         852
===================  ========  ========  ========  ========  ========  ==========  ========

The pair runs at 0.043 µA/µm with a gm/ID of 17 per volt, and the mirror at a gm/ID
of 5.5 per volt. The same run reads Cc = 7.236 pF and Rz = 29.6 kΩ (at the DC level
of n2), against 1/gm6 = 8.39 kΩ.

Gain, poles and zeros
~~~~~~~~~~~~~~~~~~~~~

The DC gain is gm1/(gds2 + gds4) · gm6/(gds6 + gds7) = 394.9 · 129.1, which is
51,000 or 94.15 dB. The singularities below are each taken from the operating
point. C1 = 80 fF is the capacitance at n2 (the gate of m6 and the drains of m2 and
m4), C2 = 10.01 pF that at ``out``, and Cm = 1.26 pF that at the mirror node.

==================  ======================================  ===========
singularity         expression                              value
==================  ======================================  ===========
dominant pole       (gds2 + gds4)(gds6 + gds7)/(2π gm6 Cc)  51.4 Hz
nulling zero (LHP)  1/(2π Cc (Rz − 1/gm6))                  1.04 MHz
output pole         gm6 Cc/(2π (C1 C2 + Cc (C1 + C2)))      1.86 MHz
mirror pole         gm3/(2π Cm), with its zero at twice it  4.85 MHz
Cdg zero of m4      gm4/(2π Cdg4), right half plane         24.1 MHz
Cdg zero of m2      gm2/(2π Cdg2), right half plane         50.3 MHz
pole of Rz          1/(2π Rz C1)                            67.6 MHz
==================  ======================================  ===========

We compare three models of the open-loop gain. The first has the dominant pole
alone, so the unity-gain frequency is gm1/(2π Cc) and the margin is 90°. The second
adds the output pole and the nulling zero. The third adds the mirror, the drain
transcapacitance Cdg of the long pair and mirror devices, and the pole of Rz.

Only half of the signal passes the mirror, so the mirror adds a pole at gm3/(2π Cm)
and a zero at twice that frequency. The kit's BSIM4 model gives the long devices a
drain charge that follows the gate, which makes the drain current lag the gate by
atan(2πf·Cdg/gm). At 3.6 MHz that is 4° on the pair and 9° on m4. Because m3 is a
diode, its own Cdg (negative) comes off the mirror node.

At 16 kHz every singularity but the dominant pole is far away, so all three models
give a gain-bandwidth there of gm1/(2π Cc) = 2.62 MHz.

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
mirror diode (m3)          9.56      10.46     29.8 %    9.63      10.53
mirror output (m4)         9.64      10.35     29.7 %    9.60      10.30
pair, inp side (m2)        9.44      6.84      20.2 %    9.43      6.84
pair, inn side (m1)        9.37      6.79      19.9 %    9.40      6.81
bias diode (mb)            0.73      1.46      0.4 %
NMOS-to-PMOS turn (mbn)    0.39      0.76      0.1 %
output and sink (m6, m7)   0.15      0.35      0.02 %    0.14      0.32
mt, mbp and Rz             0.22      0.19      0.01 %
all devices                19.02     17.67     100 %     19.03     17.61
=========================  ========  ========  ========  ========  ========

The simulated parts add up to 25.96 nV/√Hz, which is what the bench reads on the
schematic. The mirror gives 60 % of the noise power and the pair 40 %, and thermal
and flicker noise carry 54 and 46 % of it. The second stage, the tail and the bias
stay near 0.5 % together.

The hand estimate takes the drain-current noise of one finger of each device at its
own operating point, from a separate one-finger ngspice run that splits thermal from
flicker noise in the same way. It scales that by the number of fingers and carries
it to the input as ::

  v² = (Sid1 + Sid2 + Sid3 + Sid4)/gm1²

because the noise current of the inn side and of m3 reaches n2 through the mirror
with a gain of 1. The tail is common mode and cancels. Cc holds ``out`` close to n2
at 16 kHz, so the noise of m6 and m7 appears at ``out`` as Sid/gm6 and is divided by
the gain of the whole amplifier. The bias branch is left out. The hand total is
25.93 nV/√Hz, 19.03 thermal and 17.61 flicker.

Note that the mirror's thermal noise is three times what the long-channel γ of 2/3
would give. One 16 µm long finger of m3 reads γ = 2.07 at this bias in the kit's
thermal noise model (tnoimod = 1), against 0.64 for a pair finger. The kit's
res_xhigh_po body is a behavioural resistor, which ngspice treats as noiseless, so
the row of Rz holds only its contact heads.

Comparison with simulation
--------------------------

The simulated figures come from
``signoff sim signoff/ambient_tia.toml tia_amp amp_tia -j 3`` on 2026-12-22 at tt,
on the extracted netlist. The hand figures come from ``doc/handcalc/amp_tt.py`` and
``doc/handcalc/tia_position.py`` on the same day and the same build (see A1 in the
TIA position for the second script). We hold a hand figure within 0.7 to 1.4 times
the simulated one, and a phase margin within ±8° of it (the tolerance of Legar
architecture, section Predictions against ngspice), so that a factor of 2 cannot
pass. The gain is compared in V/V.

=============================  ====================  ==========  ==============  ======
figure                         hand                  simulation  ratio           result
=============================  ====================  ==========  ==============  ======
gain                           94.15 dB              94.12 dB    1.004           holds
UGBW, one pole                 2.62 MHz              3.48 MHz    0.75            holds
UGBW, output pole and zero     4.45 MHz              3.48 MHz    1.28            holds
UGBW, with mirror and Cdg      3.64 MHz              3.48 MHz    1.04            holds
phase margin, one pole         90.0°                 71.7°       +18.3°          miss
phase margin, pole and zero    99.6°                 71.7°       +27.9°          miss
phase margin, mirror and Cdg   73.7°                 71.7°       +2.1°           holds
gain-bandwidth at 16 kHz       2.62 MHz              2.47 MHz    1.06            holds
input noise at 16 kHz          25.93 nV/√Hz          25.97 nV    1.00            holds
supply                         26 µA                 25.83 µA    1.01            holds
=============================  ====================  ==========  ==============  ======

The output pole and the zero alone explain why the unity-gain frequency lies above
gm1/(2π Cc), since the zero lifts the gain before the pole pulls it down again. They
do not explain the phase margin, which they put 28° too high. The mirror doublet
takes 16° at the crossover, the two Cdg lags about 8° and the pole of Rz 3°. We
added the mirror and Cdg terms after comparing the second model with the bench, so
the third model is an explanation as much as a prediction. It has no fitted factor.
The two misses stay in the table because the sizer's amplifier model must carry the
mirror and Cdg terms to hold its phase margin prediction.

On the schematic netlist the bench reads 3.64 MHz, 74.4°, 2.58 MHz and 25.96 nV/√Hz
(``amp_tt.py`` runs it too). The extracted netlist reads the unity-gain frequency and
the gain-bandwidth 4 % lower and the margin 2.8° lower.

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
R3               40 kΩ times the corner's resistor factor     ``inn`` and v9
v9               fixed, placed by the control script          v9 and vss
load             10 pF                                        ``out`` and vss
inp              vrefi
===============  ===========================================  =================

R3 is a plain resistor with the kit's corner values, and not a kit res_xhigh_po.
The kit's res_xhigh_po body is a behavioural resistor, and ngspice applies neither
its temperature coefficients nor thermal noise to it. Four 10 kΩ kit units in
series read 40.0, 46.0 and 34.0 kΩ at tt, slow_cold and fast_hot (the sheet corner
alone), and their bodies add no noise, as ``doc/handcalc/tia_position.py`` shows.
The bench therefore takes the kit's sheet resistance at the corner (the parameter
sw_sky130_fd_pr__res_xhigh_po_rs) and the kit's tc1 and tc2, referred to 27 °C so
that R3 reads 40 kΩ at tt. That gives 54.6 kΩ at slow_cold and
29.7 kΩ at fast_hot, factors of 1.366 and 0.743. Every later bench with res_xhigh_po
in its signal path (R4's ladder, R3 and the reference string) must bring the
temperature coefficients and the noise in the same way.

The control script places v9 so that ``out`` rests at vcm with no light. R4 feeds
(vcm − vrefi)/R4 into ``inn``, so v9 = vrefi − R3·(vcm − vrefi)/R4, which is
0.183 V at tt. The script reads R3, sets v9 from vrefi, and then sets it once more
from the settled ``inn`` to take out A1's offset. A run in which ``out`` ends more
than 1 mV from vcm stops with an error.

The loop is broken at A1's output by a 0 V source in series and a current source
into ``out``, driven in two runs (Middlebrook's double injection). With
Tv = −v(amp)/v(out) from the voltage run and Ti = i(vprobe)/(1 − i(vprobe)) from
the current run, the loop gain is T = (Tv·Ti − 1)/(Tv + Ti + 2). The crossover is
where ``|T|`` falls through 1, and the margin is 180° plus the phase of T there.
``|Z|`` is ``|v(out)|`` for 1 A from the diode source, and the input current noise
is ngspice's input-referred noise with the diode source as input.

These are from ``signoff sim signoff/ambient_tia.toml tia_amp amp_tia -j 3`` on
2026-12-22, on the extracted netlist.

=============================  ========  ==========  ==========  ===========
figure                         tt        slow_cold   fast_hot    limit
=============================  ========  ==========  ==========  ===========
R3 (kΩ)                        40.0      54.6        29.7
v9 (V)                         0.183     0.137       0.224
loop phase margin (°)          111.7     106.1       113.9       at least 50
crossover (kHz)                179.7     118.5       276.7
input current noise (pA/√Hz)   0.946     0.732       1.186       at most 3
``|Z|`` at 16 kHz (MΩ)         0.935     0.934       0.935
=============================  ========  ==========  ==========  ===========

The margin is far above the row because R3 to the fixed v9 keeps the feedback factor
near R3/(R3 + R4) until the zero of R4 and Cf (64 kHz), and the crossover lands
where the network adds phase lead. The noise is largest at fast_hot, where R3 is
lowest, so both its own noise and A1's voltage noise across it rise.

``python3 doc/handcalc/tia_position.py`` checks the bench in two ways. First it runs
the bench deck with a linear stand-in for tia_amp (1 mS into 10 MΩ and 63.66 pF,
a gain of 10⁴ with its pole at 250 Hz, behind 2 kΩ) and solves the same network by
hand. The bench gives 186.46 kHz and 108.48° against 186.44 kHz and 108.48°, and
``|Z|`` (0.9349 MΩ) and the noise (0.6565 pA/√Hz) agree to four digits, so a
swapped injection or sign would show. Second it builds the loop gain at tt from the
third amplifier model above, with the output pole moved by the network's load, and
the feedback factor Yf/(Yf + Yin) with Yf = 1/R4 + jωCf and Yin = 1/R3 + jωCin.
The input noise is 4kT/R3 + 4kT/R4 + v²·``|Yf + Yin|²`` with the hand v above.

=============================  ========  ==========  ===========  ======
figure at tt                   hand      simulation  ratio        result
=============================  ========  ==========  ===========  ======
crossover                      198 kHz   180 kHz     1.10         holds
loop phase margin              110.4°    111.7°      −1.3°        holds
loss of ``|Z|`` to A1's gain   3.38 %    3.73 %      0.91         holds
``|Z|`` at 16 kHz              0.938 MΩ  0.935 MΩ    1.003        holds
input current noise            0.944 pA  0.946 pA    1.00         holds
=============================  ========  ==========  ===========  ======

The loss is ``|Z|`` of an ideal amplifier (0.970 MΩ) over the figure, less one. We
compare it apart from ``|Z|`` because ``|Z|`` alone would hide a factor of 2 in it.

Finite gain and the trim range
------------------------------

At 16 kHz A1 acts as an integrator, A ≈ GBW16/(jf), where GBW16 is ``|A|·f`` at
16 kHz. The transimpedance is then ::

  Z = 1/(Yf + (Yf + Yin)/A)

An ideal amplifier gives ``|1/Yf|`` = 0.970 MΩ, and a finite one divides that by
``|1 + (Yf + Yin)/(A·Yf)|``. The imaginary part of this term dominates. It is about
(R4/R3)·f/GBW16, which is 25 × 0.0065 = 0.16 at tt. GBW16 follows the PTAT bias and
1/R3 follows the resistor corner, so the loss hardly changes between corners. The
bench reads 3.7 % at tt, 3.8 % at slow_cold and 3.7 % at fast_hot.

The trim absorbs the loss by raising R4. We take the ladder of the plan, 0.700 MΩ
and 63 steps of 12.5 kΩ with two steps kept spare at each end (Legar architecture,
section Trim range), and let R4 follow the same resistor factor as R3. The table
gives the code at which ``|Z|`` is 1 MΩ in hold mode, first with an ideal A1 and
then with GBW16 from the bench, and the least GBW16 that keeps the code at 61. It
comes from ``python3 doc/handcalc/tia_position.py --gbw
tt=2.468,slow_cold=1.6068,fast_hot=3.7354`` on 2026-12-22.

===========  ========  ===========  ==============  ===========  ===============
corner       factor    code, ideal  code, with A1   cost         least GBW16
===========  ========  ===========  ==============  ===========  ===============
tt           1.000     26.7         30.4            3.8 steps    0.78 MHz
slow_cold    1.366     4.5          7.4             2.9 steps    0.45 MHz
fast_hot     0.743     55.2         59.9            4.7 steps    3.22 MHz
===========  ========  ===========  ==============  ===========  ===============

A1's finite gain therefore costs 3 to 5 steps of the ladder, 36 to 59 kΩ of drawn
resistance. It pushes the code away from the bottom at slow_cold and toward
the top at fast_hot, where code 59.9 leaves 1.1 steps above the two spare ones. The
ladder of the plan holds, but narrowly. In run mode the servo admittance lowers the
code (Legar architecture, section Benches), so hold mode is the harder case here,
and mismatch takes its share out of the two spare steps.

We hold GBW16 at 3.25 MHz or more at fast_hot (row amp_gbw_16k), which is the
3.22 MHz at which the code would reach 61, rounded up. At tt and slow_cold the
ladder holds down to 0.78 and 0.45 MHz, far below what the row amp_ugbw already
asks, so no GBW16 row is held there. If the ladder is widened, the bound follows.
The bench reads 2.47, 1.61 and 3.74 MHz at tt, slow_cold and fast_hot.

Figures after extraction
------------------------

These are from ``signoff run signoff/ambient_tia.toml --only spec -j 3`` on
2026-12-22, on the netlist that signoff extracts from the layout, with the bias at
0.58, 1 and 1.63 of nominal. Figures in parentheses are from the ``signoff sim``
run above, at corners where their row is not held.

=============================  ========  ==========  ==========  ==============
row                            tt        slow_cold   fast_hot    limit
=============================  ========  ==========  ==========  ==============
amp_gain (dB)                  94.12     94.44       85.97       at least 70
amp_ugbw (MHz)                 3.48      2.35        4.81        at least 2
amp_phase_margin (°)           71.7      77.7        66.9        at least 60
amp_noise (nV/√Hz)             25.97     27.41       24.31       at most 35
amp_supply (µA)                25.83     (14.69)     (42.47)     at most 35
amp_gbw_16k (MHz)              (2.47)    (1.61)      3.74        at least 3.25
amp_tia_phase_margin (°)       111.7     106.1       113.9       at least 50
amp_tia_noise (pA/√Hz)         0.946     0.732       1.186       at most 3
=============================  ========  ==========  ==========  ==============

The supply row is held at tt only, because the PTAT bias scales it with the
corner. ``signoff run signoff/ambient_tia.toml --only lvs,pex`` on the same build
reads 1022 fF of extracted wiring and a cell of 17,144 µm².

Not run
-------

The hand calculation covers tt only. The TIA-position bench has no A2, no
references of its own and an ideal R4 and Cf, so its noise holds A1, R3 and R4
alone. The run-mode transimpedance and the servo admittance are left to the trim
bench.
