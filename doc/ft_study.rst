.. ------------------------------------------------------------------
.. ft_study.rst   fT of the npn13G2 unit, hand values and sweep
.. ------------------------------------------------------------------

======================
fT of the npn13G2 unit
======================

The unity current gain frequency fT of one ``npn13G2`` unit (``Nx`` = 1, 2
and 4) is worked out by hand from its ngspice operating point and compared
with the simulated common-emitter current gain \|h21\|. The hand values
follow the thesis "SiGe-Based Broadband Integrated Circuits and Systems for
Millimeter-Wave & THz Radar Applications", section 2.2.1. The intrinsic
value is equation 2.9,

    fT,i = gm / (2π (Cπ + Cμ)),

and the value with the series term is equation 2.12,

    1 / (2π fT,s) = (Cπ + Cμ) / gm + (rE + rC) Cμ.

The simulated fT is read in two ways. The study adopts the usual
extraction, \|h21\|·f at 20 GHz, where \|h21\| falls at −20 dB/decade
(equation 2.11 of the thesis, and the extrapolation the same section
describes). The frequency at which \|h21\| crosses 1 (equation 2.2) is
kept beside it for comparison. It lies 11 to 26 % higher, because in this
model \|h21\| no longer falls at −20 dB/decade near the crossing
(section 5).

Every figure in this document was made by ``make ft-study``, which runs
``python -m aloft_cells.analysis.ft_study`` with the kit's typical HBT
section (``hbt_typ``). The code is ``aloft_cells/analysis/ft.py`` and the
bench is ``benches/ft_sweep.sp``.

1. Hand analysis
----------------

1.1 Capacitances
~~~~~~~~~~~~~~~~

gm and the capacitances are read from the VBIC operating point of
``q.xq.qnpn13g2`` after the ``op`` analysis. The table below lists the
quantities ngspice offers and where each one sits in the model.

=========  ====================================================  ============
Quantity   Charge in VBIC                                        Used in
=========  ====================================================  ============
``gm``     transport current against the intrinsic VBE           gm
``cbe``    intrinsic B-E junction and forward diffusion charge   Cπ
``cbex``   extrinsic B-E junction (zero on this card, WBE = 1)   Cπ
``cbc``    intrinsic B-C junction, between BI and CI             Cμ
``cbcx``   extrinsic epi charge between BI and CX (about 0)      Cμ
``cbep``   B-E junction of the parasitic pnp, between BX and BP  Cμ
``cbcp``   B-C junction of the parasitic pnp, BP to substrate    neither
=========  ====================================================  ============

Cπ is ``cbe + cbex``. Cμ is ``cbc + cbcx + cbep``, because the emitter of
the parasitic pnp is the extrinsic base and its base is the collector, so
``cbep`` is the extrinsic base-collector junction of the npn. It is the
larger part of Cμ (0.88 of 1.28 fF at the Nx = 1 peak). ``cbcp`` is the
collector-substrate junction and is left out of Cμ. So is the subcircuit's
fixed ``c.xq.csub`` (23 fF − 1.5 fF per Nx), which sits on the same
collector-substrate path, between the VBIC substrate node and ``bn``. With
the collector AC-shorted and ``bn`` grounded, both return their current to
ground and not through the base.

The model card also carries fixed overlap capacitances, ``cbeo`` (B-E) and
``cbco`` (B-C, 0.59 fF at Nx = 1), which ngspice connects between the
external terminals. They are not among the operating-point quantities and
are not in Cπ or Cμ. Sections 4 and 5 show how they act on the sweep.

1.2 Series resistances
~~~~~~~~~~~~~~~~~~~~~~

rE is RE and rC is RCX + RCI, read from ``showmod`` on the device, which
prints the card evaluated at its ``Nx``. Each is scaled to the ambient
temperature by (T/Tnom)^x with both temperatures in kelvin, as VBIC does.
The card values at Nx = 1 are given below. All three scale as 4/Nx.

==========  ==========  ======================
Resistance  Nx = 1 (Ω)  Temperature exponent
==========  ==========  ======================
RE          28.52       ``xre`` = −0.42
RCX         52.0        ``xrcx`` = 0.245
RCI         51.6        ``xrci`` = 0
==========  ==========  ======================

The hand value takes the resistances at the ambient temperature, not at the
self-heated device temperature, because the rise is not known on paper.
gm and the capacitances include the rise, since they come from the same
operating point as the sweep.

1.3 Paper check
~~~~~~~~~~~~~~~

At low current gm should be close to Ic/VT. The check below is for Nx = 1 at
20 µA, 1.2 V and 27 °C, with VT taken at the device temperature (0.3 K of
self-heating). NF is 1.018 on the card.

============================  =========
Quantity                      Value
============================  =========
VT at the device temperature  25.888 mV
Ic/VT                         0.7726 mS
Ic/(NF VT)                    0.7589 mS
gm simulated                  0.7491 mS
gm against Ic/VT              −3.0 %
gm against Ic/(NF VT)         −1.3 %
============================  =========

At the fT peak of Nx = 1 (1.2 V, 27 °C) both hand values can be worked out
from the parts below. High injection has already pulled gm to two thirds
of Ic/VT there.

===============================  ================
Quantity                         Value
===============================  ================
Ic                               2.703 mA
gm                               60.26 mS
Ic/VT at the device temperature  93.07 mS
Cπ = cbe + cbex                  16.33 fF
Cμ = cbc + cbcx + cbep           1.277 fF
of which cbep                    0.884 fF
cbcp (not in Cμ)                 1.16 fF
c.xq.csub (not in Cμ)            21.5 fF
rE                               28.52 Ω
rC = RCX + RCI                   103.60 Ω
self-heating rise                36.9 K
(Cπ + Cμ)/gm                     0.2922 ps
(rE + rC) Cμ                     0.1687 ps
fT intrinsic                     545 GHz
fT with series term              345 GHz
fT, \|h21\|·f at 20 GHz          352 GHz
slope at 20 GHz                  −19.88 dB/decade
fT, \|h21\| = 1                  420 GHz
===============================  ================

2. Testbench
------------

The bench drives the unit in common emitter. A DC voltage source sets VCE
and holds the collector at AC ground, an ideal current source feeds the DC
base current with an AC current of 1 A on top, and emitter and ``bn`` are
grounded. A current-controlled voltage source turns the AC current in the
collector source into a voltage, so ``vdb(h21)`` is 20 log \|ic/ib\|. The
``ac dec 100`` sweep runs from 1 GHz to 3 THz. ``meas ac ft when
vdb(h21)=0`` interpolates the crossing between the two points that bracket
0 dB, and three ``meas ac ... find vdb(h21)`` read \|h21\| at the
extrapolation frequency fx and half an octave either side. fx is set by a
``.csparam`` line, which the study code writes for each run, and the bench
prints the three frequencies it used.

The extrapolated fT is \|h21(fx)\|·fx. The slope is taken between fx/√2
and fx·√2, and a point whose slope lies more than 1 dB/decade from
−20 dB/decade has no extrapolated fT. The code raises ``ft.OffSlope`` on any
use of it, so such a point can enter no comparison and no peak. The
tolerance is tight enough for the purpose: a slope of −19 dB/decade caused
by the beta pole alone leaves \|h21\|·f 2.5 % below the single-pole fT.
fx is 20 GHz, well above the beta pole and well below the crossing. From
0.1 mA per unit of Nx upwards every point of the table lies between −19.59
and −19.95 dB/decade. Below that the crossing approaches fx. The slope is
−19.44 and −19.49 dB/decade at about 0.05 mA per unit of Nx, and Nx = 4 at
0.1 mA (0.025 mA per unit) fails the check at −18.42 dB/decade, so that
point has no extrapolated fT. The slope of every point is in the table of
section 3.4.

The collector current is set by searching the DC base current. The study
code reruns the bench with a secant step on log Ib until the device's Ic is
within 0.1 % of the target, in at most 15 runs. The ``op`` that gives the
hand values and the ``ac`` that gives the sweep run in the same ngspice
process, so both see the same operating point. The self-heating of the
kit's subcircuit stays on, and the rise is read from its thermal node. Its
time constant (11 ns at Nx = 1) puts the thermal pole near 14 MHz, far
below the start of the sweep, so the sweep sees the isothermal small-signal
model, as the hand values do.

The peak is found from nine currents from 0.25 to 5 mA per unit of Nx,
followed by a golden-section search in log Ic down to a 2 % bracket. It is
searched twice, once on the extrapolated fT and once on the crossing,
because the two peak at different currents. The table currents are 0.1 mA
and 0.02 to 1.5 times the peak current of the extrapolated fT.

3. Results
----------

3.1 Peak fT
~~~~~~~~~~~

The peak of each extraction, searched on its own, is listed below for
every condition swept. The extrapolated value is the fT the study adopts.
The slope is that of \|h21\| at 20 GHz at the extrapolated peak.

=====================  ==========  =====================  =================  ====================  =================
Condition              Ipeak (mA)  fT extrapolated (GHz)  Slope (dB/decade)  Ipeak, crossing (mA)  fT crossing (GHz)
=====================  ==========  =====================  =================  ====================  =================
Nx = 1, 1.2 V, 27 °C   2.70        352                    −19.88             2.44                  421
Nx = 1, 0.8 V, 27 °C   2.35        337                    −19.92             2.18                  405
Nx = 1, 1.2 V, 125 °C  2.72        298                    −19.77             2.54                  350
Nx = 1, 0.8 V, 125 °C  2.04        275                    −19.86             1.92                  326
Nx = 2, 1.2 V, 27 °C   5.39        352                    −19.88             4.82                  428
Nx = 4, 1.2 V, 27 °C   10.67       352                    −19.87             9.56                  434
=====================  ==========  =====================  =================  ====================  =================

The extrapolated peak is 352 GHz for Nx = 1, 2 and 4 alike at 1.2 V and
27 °C, and its current scales with Nx (2.7 mA per unit of Nx), as every
current of the card does, about 1.2 times the high-injection knee IKF of
2.25 mA per unit. The crossing peaks 6 to 11 % lower in current and 17 to
23 % higher in frequency. At 125 °C the peak falls to 298 GHz (1.2 V) and
275 GHz (0.8 V), mostly because TF on the card grows as T^0.7 and gm at a
given current falls as VT rises.

3.2 Hand values against both extractions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The range of the ratio of hand to simulated value between 0.3 and 1.0
times the peak current is listed below for each condition. The value with
the series term is held to ±25 % of the extrapolated fT (section 6). The
other three ratios are not held to a limit.

=======================  ====================  ======================  ===============  ==================
Condition                Series/extrapolated   Intrinsic/extrapolated  Series/crossing  Intrinsic/crossing
=======================  ====================  ======================  ===============  ==================
Nx = 1, 1.2 V, 27 °C     0.981 to 1.022, pass  1.457 to 1.548          0.818 to 0.832   1.185 to 1.296
Nx = 1, 0.8 V, 27 °C     0.974 to 1.022, pass  1.463 to 1.601          0.811 to 0.831   1.191 to 1.335
Nx = 1, 1.2 V, 125 °C    0.987 to 1.031, pass  1.383 to 1.465          0.839 to 0.860   1.153 to 1.247
Nx = 1, 0.8 V, 125 °C    0.980 to 1.037, pass  1.379 to 1.522          0.828 to 0.866   1.151 to 1.286
Nx = 2, 1.2 V, 27 °C     0.981 to 1.022, pass  1.458 to 1.548          0.806 to 0.821   1.170 to 1.278
Nx = 4, 1.2 V, 27 °C     0.981 to 1.023, pass  1.458 to 1.549          0.793 to 0.810   1.155 to 1.259
=======================  ====================  ======================  ===============  ==================

Equation 2.12 tracks the extrapolated fT. Over 0.3 to 1.0 times the peak
current it lies within −2.6 % and +3.7 % of it in every condition, and
within −4.1 % and +3.7 % up to 1.5 times the peak current. Against the
crossing it reads 13 to 21 % low. Equation 2.9 tracks neither: it lies 38
to 60 % above the extrapolated fT and 15 to 34 % above the crossing. Below
0.3 times the peak current equation 2.12 rises above the extrapolated fT,
by 4 to 6 % at 0.2 times the peak current and by 13 to 15 % at the lowest
current of each condition that has an extrapolated fT. Section 5 gives the
reasons.

3.3 Peak fT against the kit's figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The README of the IHP Open Source PDK (section "SG13G2 Process Node") states
``npn13G2`` transition frequencies of up to 350 GHz with no condition. The
SG13G2 Process Specification, Rev. 1.2, gives the condition. Section 3.1
(npn13g2) lists NPN13G2_FT with a minimum of 300 GHz and a target of
350 GHz for an emitter area of 4 × (0.07 × 0.9 µm²), which is Nx = 4, and
Attachment A (condition A.s) measures \|h21\| over VBE at VCE = 1.2 V and
40 GHz and extrapolates fT at −20 dB/decade from the 40 GHz value,
de-embedded, taking the maximum over VBE. No temperature is stated. The
study repeats that extraction on the model at 40 GHz for Nx = 4, 1.2 V and
27 °C, as listed below beside the study's two figures for the same device.

==============================  =================================================  ====================  ========
Source                          Extraction (slope at the peak)                     Ic (mA)               fT (GHz)
==============================  =================================================  ====================  ========
process specification, minimum  \|h21\| at 40 GHz, extrapolated at −20 dB/decade   at the peak over VBE  300
process specification, target   \|h21\| at 40 GHz, extrapolated at −20 dB/decade   at the peak over VBE  350
``hbt_typ``, 27 °C              \|h21\|·f at 40 GHz (−19.88 dB/decade)             10.77                 353
``hbt_typ``, 27 °C              \|h21\|·f at 20 GHz (−19.87 dB/decade)             10.67                 352
``hbt_typ``, 27 °C              \|h21\| = 1                                        9.56                  434
==============================  =================================================  ====================  ========

Extracted as the kit specifies, the model's peak is 353 GHz, 1 % above the
kit's target, and the study's 20 GHz extraction gives 352 GHz. The
crossing, 434 GHz, lies 24 % above the target and is not the kit's
definition. The project's unit (Nx = 1 at 1.2 V and 27 °C) peaks at the
same 352 GHz at 2.70 mA. The general information of the same
specification (section 1) quotes 300 GHz, the minimum.

3.4 Comparison over collector current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every table current of every condition is listed below. The rise is the
self-heating of the device, and gm, Cπ and Cμ are the operating-point
values that enter both hand values. The slope is that of \|h21\| at
20 GHz, and a point that fails the slope check shows "off slope" in place
of its extrapolated fT.

.. csv-table::
   :file: ft_study.csv
   :header-rows: 2

3.5 Figure
~~~~~~~~~~

The figure shows both simulated values and both hand values against
collector current for each condition. The shaded band is 0.3 to 1.0 times
the peak current, and the open circle marks the extrapolated peak. The
curves also pass through the peak-search currents, so they reach 5 mA per
unit of Nx, beyond the table.

.. figure:: ft_study.png

   fT of the npn13G2 unit, made by ``make ft-study``.

4. Capacitance check
--------------------

To check the choice of Cπ and Cμ apart from the series term, the bench was
also run at each peak current with RE, RCX, RCI, RBX, RBI and RBP set to
10 mΩ (the least value ngspice keeps for a VBIC resistance) and CBEO and
CBCO set to zero, by ``altermod`` in the control section. Such runs with
parts of the card removed are the only ones in the study that depart from
the kit's card. The table below gives the intrinsic hand value of that
device against both of its simulated values.

=====================  =======  =======  =======  ==================  =====================  =================  ======================  ==================  =========================
Condition              Ic (mA)  Cπ (fF)  Cμ (fF)  fT intrinsic (GHz)  fT extrapolated (GHz)  fT crossing (GHz)  Intrinsic/extrapolated  Intrinsic/crossing  Without cbep/extrapolated
=====================  =======  =======  =======  ==================  =====================  =================  ======================  ==================  =========================
Nx = 1, 1.2 V, 27 °C   2.70     16.32    1.22     547                 544                    548                1.006, pass             0.998               1.057
Nx = 1, 0.8 V, 27 °C   2.35     15.18    1.31     544                 542                    546                1.004, pass             0.997               1.063
Nx = 1, 1.2 V, 125 °C  2.72     15.46    1.25     439                 434                    440                1.011, pass             0.997               1.066
Nx = 1, 0.8 V, 125 °C  2.04     12.87    1.37     425                 423                    427                1.006, pass             0.995               1.078
Nx = 2, 1.2 V, 27 °C   5.39     32.22    2.44     547                 544                    549                1.006, pass             0.998               1.058
Nx = 4, 1.2 V, 27 °C   10.67    63.33    4.87     548                 544                    549                1.006, pass             0.998               1.059
=====================  =======  =======  =======  ==================  =====================  =================  ======================  ==================  =========================

Equation 2.9 with Cπ = ``cbe + cbex`` and Cμ = ``cbc + cbcx + cbep``
reproduces the stripped device within 1.1 % by either extraction, so the
choice of capacitances holds. With the series parts gone the two
extractions agree within 1.4 %. Leaving ``cbep`` out of Cμ puts the hand
value 5.7 to 7.8 % above the extrapolated fT (last column), past the 3 %
limit of this check.

The parts of the card were then removed step by step at the Nx = 1 peak
(2.703 mA, 1.2 V, 27 °C), as listed below.

===========================  ===============  =====================  =================  ===================  ===============
Removed from the card        fT series (GHz)  fT extrapolated (GHz)  fT crossing (GHz)  Series/extrapolated  Series/crossing
===========================  ===============  =====================  =================  ===================  ===============
nothing                      345              352                    420                0.981                0.822
RE                           377              404                    444                0.934                0.850
RCX                          407              417                    584                0.976                0.697
RCI                          404              370                    443                1.092                0.913
CJCP                         345              352                    441                0.981                0.783
CBEO, CBCO                   345              381                    405                0.906                0.854
RE, RCX, RCI                 547              521                    660                1.050                0.828
RE, RCX, RCI and base        547              520                    526                1.051                1.040
all of these and CBEO, CBCO  547              544                    548                1.006                0.997
===========================  ===============  =====================  =================  ===================  ===============

The overlap capacitances were also removed at the lowest current of the
same condition, as listed below beside the peak.

=======  ===============  =====================  ======================  ===================  ================
Ic (mA)  fT series (GHz)  fT extrapolated (GHz)  without overlaps (GHz)  Series/extrapolated  without overlaps
=======  ===============  =====================  ======================  ===================  ================
0.100    109.9            97.1                   113.5                   1.132                0.968
2.703    345.3            351.9                  381.2                   0.981                0.906
=======  ===============  =====================  ======================  ===================  ================

5. Where the hand values depart
-------------------------------

5.1 The crossing
~~~~~~~~~~~~~~~~

The crossing lies above the extrapolated fT because \|h21\| flattens as
it nears 1. RBX and RBI stand in front of the intrinsic base, so at high
frequency part of the base current flows from the extrinsic base through
``cbep`` and the overlap ``cbco`` straight into the shorted collector.
That current is counted in \|h21\| although it has no gain, and it grows
with frequency, so \|h21\| falls more slowly than −20 dB/decade as it
nears 1. The derivation in the thesis drops it by taking gm ≫ ωCμ. With
RE, RCX and RCI removed the crossing still lies 27 % above the
extrapolated fT (660 against 521 GHz). Removing the base resistances as
well brings it to within 1.2 % (526 against 520 GHz), while the
extrapolated fT does not move. The extrapolated fT is thus independent of
rB, as the thesis states for fT, and the crossing is not. The crossing
also answers to parts that barely touch the transit time. Removing RCX
raises it by 39 % against 18 % for the extrapolated fT, and removing CJCP
raises it by 5 % and leaves the extrapolated fT unchanged.

5.2 The series term
~~~~~~~~~~~~~~~~~~~

From 0.3 to 1.0 times the peak current the value with the series term
lies within 4 % of the extrapolated fT, but only because two errors of 8
to 10 % cancel there.

The first error is an overstated series term. Equation 2.12 charges all of
Cμ through RCX + RCI, but in VBIC only ``cbc`` (about a third of Cμ) is
charged through RCI. ``cbep`` sits between the extrinsic base and BP,
which joins CX through RBP, so RCI does not act on it. Removing RCI from
the card raises the extrapolated fT by 5 %, against 17 % in the hand
value. Removing RCX raises both by 18 %. Removing RE raises the
extrapolated fT by 15 % and the hand value by 9 %, for a reason this
study did not resolve.

The second error has the opposite sign. The overlap capacitances ``cbeo``
and ``cbco`` are left out of Cπ and Cμ, yet they cost 8 % of fT at the
peak (381 GHz without them against 352 GHz). With the overlaps removed
from the card the hand value reads 9 % low at the peak, which is the
first error alone.

At low current the overlaps weigh more, because Cπ is small. At 0.1 mA
the card's 0.21 fF of CBEO and 0.59 fF of CBCO add 0.8 fF to the 4.7 fF
of Cπ + Cμ, and the value with the series term reads 13 % above the
extrapolated fT. Removed from the card, they take it to 3 % below
(section 4). This is why equation 2.12 rises above the extrapolated fT
below 0.3 times the peak current (section 3.2).

The intrinsic value leaves out the series term altogether and lies 38 to
60 % above the extrapolated fT in the band. The thesis puts the series
term at 15 to 20 % of the intrinsic fT in advanced HBTs. Here it is 37 %
at the Nx = 1 peak (0.169 of 0.461 ps), so equation 2.9 alone tracks
neither extraction.

5.3 High injection, quasi-saturation and self-heating
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

High injection pulls gm well below Ic/VT (65 % at the Nx = 1 peak), and
above the peak the Kirk effect raises the transit time (the ITF, XTF and
VTF terms of the card). Both enter the hand values through gm and ``cbe``
of the operating point, so the hand curves turn over with the sweep.
Cπ/gm falls to 0.271 ps at the Nx = 1 peak and rises again to 0.294 ps at
1.5 times the peak current. A textbook hybrid-π with gm = Ic/VT and a
fixed diffusion capacitance gm·TF would not turn over and would approach
1/(2π TF) = 765 GHz at 27 °C (TF = 0.208 ps). The diffusion charge also
depends on the internal VBC, which the hybrid-π leaves out and ngspice
does not list, but the capacitance check bounds its effect at the peak to
1.1 %.

At VCE = 0.8 V the voltage across RCI pushes the internal B-C junction
toward forward bias as the current rises (quasi-saturation). Cμ grows from
1.44 fF at the peak to 1.64 fF at 1.5 times the peak current at 27 °C, and
from 1.58 to 1.99 fF at 125 °C, against 1.28 to 1.35 fF at 1.2 V and
27 °C. The peak moves to a lower current, and fT drops fast beyond 1.5
times the peak current (figure). The intrinsic value, which has no series
term to follow Cμ through RCI, departs most there, up to 1.66 times the
extrapolated fT. The value with the series term follows the drop to within
4.1 %.

Self-heating raises the device by 19 to 42 K at the peak and by up to 63 K
at 1.5 times the peak current. It lowers hand values and sweep alike,
because both use the same operating point. It enters the comparison only
through the resistances, which the hand value takes at the ambient
temperature. A rise of 50 K at 125 °C changes rE + rC by less than 1 %,
because RE falls as RCX rises.

6. Acceptance test
------------------

``tests/test_ft.py`` runs in CI. It searches the peak of the extrapolated
fT of Nx = 1 at 1.2 V and 27 °C, sweeps 0.3, 0.5, 0.7 and 1.0 times the
peak current, and requires every point to pass the slope check and the
value with the series term to lie within ±25 % of the extrapolated fT at
every one of them. A factor of 2 in either direction is a ratio of 2 or
0.5, an error of 100 % or 50 %, and fails. The value with the series term
sits within −2.6 % and +3.7 % of the extrapolated fT in that band in
every condition swept, so the limit leaves more than 20 points of margin.
Ratios of 1.26 and 0.74 must fail and 1.24 and 0.76 must pass. The test
also runs the capacitance check at the peak (limit 3 %, and leaving
``cbep`` out must fail it) and the gm paper check at 20 µA (within 2 % of
Ic/(NF VT)).

The slope check is tested on its own. Slopes of −20.99 and −19.01
dB/decade must pass and −21.01 and −18.99 dB/decade must fail, as must a
slope that is not a number. A failed point must fail both the comparison
and the peak search in either order of the points, while the crossing of
the same points can still be used. The slope is checked against numbers
worked by hand, and a span of zero or negative width raises.

The comparison function ``ft.compare`` returns the worst ratio and the
current at which it occurs, and raises ``ft.Disagreement`` past the
tolerance. Cases with the worst value first and last give the same
current, the greatest of either extraction is picked in either order, and
a peak at either end of the search grid raises. An output with no
crossing, with gm, ``cbex`` or ``cbep`` missing, with a garbled value,
with the model card or one of its resistances missing, with the
extrapolation frequency or \|h21\| above it missing, or with \|h21\| at
it garbled raises ``SimulationError``. An output whose slope is
−21.01 dB/decade reads, and raises ``ft.OffSlope`` when its fT is asked
for. A bench without its ``ib`` or ``fx`` line raises. These cases are in
``tests/cases/ft/`` and need no simulation. Each saved output differs from
the complete output of a run at 2.5 mA in one line or block, and a test
checks that it does. The test file takes about 4 s.

7. Runs and omissions
---------------------

``make ft-study`` took 27 to 51 s in four runs on this shared machine,
with two ngspice processes. It is not part of CI. Only the typical HBT section was run. The
``bcs`` and ``wcs`` sections, −40 °C, and Nx = 2 and 4 at 125 °C or 0.8 V
were not swept. The kit's extraction at 40 GHz was repeated only for
Nx = 4 at 1.2 V and 27 °C, and the kit's figure is a measured,
de-embedded value whose temperature is not stated. Layout parasitics are
not included, and the kit's non-quasi-static switch was left at its
default (off).
