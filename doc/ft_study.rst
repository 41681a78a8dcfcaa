.. ------------------------------------------------------------------
.. ft_study.rst   fT of the npn13G2 unit, hand values and sweep
.. ------------------------------------------------------------------

======================
fT of the npn13G2 unit
======================

The unity current gain frequency fT of one ``npn13G2`` unit (``Nx`` = 1, 2
and 4) is worked out by hand from its ngspice operating point and compared
with the frequency at which the simulated common-emitter current gain
\|h21\| falls to 1. The hand values follow the thesis "SiGe-Based Broadband
Integrated Circuits and Systems for Millimeter-Wave & THz Radar
Applications", section 2.2.1. The intrinsic value is equation 2.9,

    fT,i = gm / (2π (Cπ + Cμ)),

and the value with the series term is equation 2.12,

    1 / (2π fT,s) = (Cπ + Cμ) / gm + (rE + rC) Cμ.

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
larger part of Cμ (0.88 of 1.27 fF at the Nx = 1 peak). ``cbcp`` is the
collector-substrate junction and is left out of Cμ. So is the subcircuit's
fixed ``c.xq.csub`` (23 fF − 1.5 fF per Nx), which sits on the same
collector-substrate path, between the VBIC substrate node and ``bn``. With
the collector AC-shorted and ``bn`` grounded, both return their current to
ground and not through the base.

The model card also carries fixed overlap capacitances, ``cbeo`` (B-E) and
``cbco`` (B-C, 0.59 fF at Nx = 1), which ngspice connects between the
external terminals. They are not among the operating-point quantities and
are not in Cπ or Cμ. Section 4 shows how they act on the sweep.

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

===============================  ==========
Quantity                         Value
===============================  ==========
Ic                               2.436 mA
gm                               55.88 mS
Ic/VT at the device temperature  84.78 mS
Cπ = cbe + cbex                  15.14 fF
Cμ = cbc + cbcx + cbep           1.266 fF
of which cbep                    0.878 fF
cbcp (not in Cμ)                 1.16 fF
c.xq.csub (not in Cμ)            21.5 fF
rE                               28.52 Ω
rC = RCX + RCI                   103.60 Ω
self-heating rise                33.3 K
(Cπ + Cμ)/gm                     0.2935 ps
(rE + rC) Cμ                     0.1673 ps
fT intrinsic                     542 GHz
fT with series term              345 GHz
fT simulated                     421 GHz
===============================  ==========

2. Testbench
------------

The bench drives the unit in common emitter. A DC voltage source sets VCE
and holds the collector at AC ground, an ideal current source feeds the DC
base current with an AC current of 1 A on top, and emitter and ``bn`` are
grounded. A current-controlled voltage source turns the AC current in the
collector source into a voltage, so ``vdb(h21)`` is 20 log \|ic/ib\|. The
``ac dec 100`` sweep runs from 1 GHz to 3 THz, and ``meas ac ft when
vdb(h21)=0`` interpolates between the two points that bracket 0 dB.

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
followed by a golden-section search in log Ic down to a 2 % bracket. The
table currents are 0.1 mA and 0.02 to 1.5 times the peak current.

3. Results
----------

3.1 Peak fT
~~~~~~~~~~~

The peak of the simulated fT and the worst ratio of hand to simulated
value between 0.3 and 1.0 times the peak current are listed below for each
condition swept. The series-term value is held to ±25 % (section 6). The
intrinsic value is not held to a limit and is shown for comparison.

=========================  ==========  =============  =========================  =========================
Condition                  Ipeak (mA)  fT peak (GHz)  Series/simulated, worst    Intrinsic/simulated, worst
=========================  ==========  =============  =========================  =========================
Nx = 1, 1.2 V, 27 °C       2.44        421            0.818 at 1.71 mA, pass     1.288 at 2.44 mA
Nx = 1, 0.8 V, 27 °C       2.18        405            0.811 at 2.18 mA, pass     1.323 at 2.18 mA
Nx = 1, 1.2 V, 125 °C      2.54        350            0.840 at 1.78 mA, pass     1.242 at 2.54 mA
Nx = 1, 0.8 V, 125 °C      1.92        326            0.829 at 1.92 mA, pass     1.273 at 1.92 mA
Nx = 2, 1.2 V, 27 °C       4.82        428            0.806 at 3.38 mA, pass     1.269 at 4.82 mA
Nx = 4, 1.2 V, 27 °C       9.56        434            0.793 at 6.69 mA, pass     1.250 at 9.56 mA
=========================  ==========  =============  =========================  =========================

The peak current scales with Nx (2.4 mA per unit of Nx at 1.2 V and
27 °C), as every current of the card does, and lies close to the
high-injection knee IKF of 2.25 mA per unit of Nx.

3.2 Comparison over collector current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every table current of every condition is listed below. The rise is the
self-heating of the device, and gm, Cπ and Cμ are the operating-point values
that enter both hand values.

.. csv-table::
   :file: ft_study.csv
   :header-rows: 2

3.3 Figure
~~~~~~~~~~

The figure shows the simulated fT and both hand values against collector
current for each condition. The shaded band is 0.3 to 1.0 times the peak
current, and the open circle marks the peak. The curves also pass through
the peak-search currents, so they reach 5 mA per unit of Nx, beyond the
table.

.. figure:: ft_study.png

   fT of the npn13G2 unit, made by ``make ft-study``.

4. Capacitance check
--------------------

To check the choice of Cπ and Cμ apart from the series term, the bench was
also run at each peak current with RE, RCX, RCI, RBX, RBI and RBP set to
10 mΩ (the least value ngspice keeps for a VBIC resistance) and CBEO and
CBCO set to zero, by ``altermod`` in the control section. This is the
only run in the study that departs from the kit's card. The table below
gives the intrinsic hand value of that device against its own sweep.

=========================  =======  ========  ========  ==================  ==================  ===================
Condition                  Ic (mA)  Cπ (fF)   Cμ (fF)   fT intrinsic (GHz)  fT simulated (GHz)  Intrinsic/simulated
=========================  =======  ========  ========  ==================  ==================  ===================
Nx = 1, 1.2 V, 27 °C       2.43     15.12     1.22      544                 546                 0.997, pass
Nx = 1, 0.8 V, 27 °C       2.18     14.37     1.31      540                 541                 0.997, pass
Nx = 1, 1.2 V, 125 °C      2.54     14.70     1.25      437                 438                 0.997, pass
Nx = 1, 0.8 V, 125 °C      1.92     12.34     1.37      420                 422                 0.995, pass
Nx = 2, 1.2 V, 27 °C       4.82     29.74     2.43      544                 546                 0.997, pass
Nx = 4, 1.2 V, 27 °C       9.56     58.58     4.87      545                 546                 0.997, pass
=========================  =======  ========  ========  ==================  ==================  ===================

Equation 2.9 with Cπ = ``cbe + cbex`` and Cμ = ``cbc + cbcx + cbep``
reproduces the stripped device within 0.5 %, so the choice of capacitances
holds. Leaving ``cbep`` out would raise the hand value by about 6 %, and
the limit of this check is 3 %.

The series parts were then removed step by step at the Nx = 1 peak
(2.436 mA, 1.2 V, 27 °C), as listed below.

===========================  ===============  ==================  ================
Removed from the card        fT series (GHz)  fT simulated (GHz)  Series/simulated
===========================  ===============  ==================  ================
nothing                      345              421                 0.820
RE                           377              444                 0.847
RCX                          406              584                 0.695
RCI                          404              443                 0.910
CJCP                         345              442                 0.781
RE, RCX, RCI                 544              659                 0.826
RE, RCX, RCI and base        544              522                 1.043
all of these and CBEO, CBCO  544              546                 0.997
===========================  ===============  ==================  ================

5. Where the hand values depart
-------------------------------

At 0.1 mA the depletion capacitances dominate, the series term is a small
part of the delay, and the value with the series term lies within 8 % of
the sweep for every Nx. The intrinsic value is 10 to 11 % high there.

From 0.3 to 1.0 times the peak current the value with the series term is
13 to 21 % below the sweep, and at the peak the intrinsic value is 24 to
32 % above it. The series term is overstated for two reasons. Equation
2.12 charges all of Cμ through
RCX + RCI, but in VBIC only ``cbc`` (about a third of Cμ) is charged
through RCI. ``cbep`` sits between the extrinsic base and BP, which joins
CX through RBP, so RCI does not act on it. Removing RCI from the card
raises the simulated fT by only 5 %, against 17 % in the hand value. The
second reason is a current that equation 2.12 leaves out. RBX and RBI stand
in front of the intrinsic base, so near fT part of the base current flows
from the extrinsic base through ``cbep`` and the overlap ``cbco`` straight
into the shorted collector. That current is counted in \|h21\| although it
has no gain. The derivation in the thesis drops it by taking gm ≫ ωCμ,
which is also why it finds fT independent of rB. With RE, RCX and RCI
removed, the sweep still lies 21 % above equation 2.9, and it falls to
equation 2.9 only when the base resistances and overlap capacitances go as
well (section 4).

RCX, on the other hand, slows the sweep by more than its share of the
series term. Removing it raises the simulated fT by 39 % and the hand value
by 18 %. Part of the difference is ``cbcp``, whose current RCX also carries
and which the hand value leaves out (removing CJCP raises the sweep by 5 %).
The rest is not resolved by this study.

High injection pulls gm well below Ic/VT (66 % at the Nx = 1 peak), and
above the peak the Kirk effect raises the transit time (the ITF, XTF and
VTF terms of the card). Both enter the hand values through gm and ``cbe``
of the operating point, so the hand curves turn over with the sweep.
Cπ/gm falls to 0.271 ps at the Nx = 1 peak and rises again to 0.283 ps at
1.5 times the peak current. A textbook hybrid-π with gm = Ic/VT and a
fixed diffusion capacitance gm·TF would not turn over and would approach
1/(2π TF) = 765 GHz at 27 °C (TF = 0.208 ps). The diffusion charge also
depends on the internal VBC, which the hybrid-π leaves out and ngspice
does not list, but the capacitance check bounds its effect at the peak to
0.5 %.

At VCE = 0.8 V the voltage across RCI pushes the internal B-C junction
toward forward bias as the current rises (quasi-saturation). Cμ grows from
1.42 fF at the peak to 1.59 fF at 1.5 times the peak current at 27 °C, and
from 1.55 to 1.90 fF at 125 °C, against 1.27 to 1.32 fF at 1.2 V and
27 °C. The peak moves to a lower current, and fT drops fast beyond 1.5
times the peak current (figure). The intrinsic value, which has no series
term to follow Cμ through RCI, departs most there, up to 1.39 times the
sweep. The value with the series term follows the drop.

Self-heating raises the device by 18 to 38 K at the peak and by up to 56 K
at 1.5 times the peak current. It lowers hand values and sweep alike,
because both use the same operating point. It enters the comparison only
through the resistances, which the hand value takes at the ambient
temperature. A rise of 50 K at 125 °C changes rE + rC by less than 1 %,
because RE falls as RCX rises. At 125 °C the peak falls to 350 GHz (1.2 V)
and 326 GHz (0.8 V), mostly because TF on the card grows as T^0.7 and gm at
a given current falls as VT rises. The hand values follow.

6. Acceptance test
------------------

``tests/test_ft.py`` runs in CI. It searches the peak of Nx = 1 at 1.2 V and
27 °C, sweeps 0.3, 0.5, 0.7 and 1.0 times the peak current, and requires
the value with the series term to lie within ±25 % of the simulated fT at
every one of them. A factor of 2 in either direction is a ratio of 2 or
0.5, an error of 100 % or 50 %, and fails. The value with the series term
sits 13 to 21 % below the sweep in that band in every condition swept, so
the worst case (Nx = 4) keeps 4 points of margin to the limit and the test
condition 7 points. Ratios of 1.26 and 0.74 must fail and 1.24 and 0.76
must pass. The test also runs the capacitance check at the peak (limit
3 %, and leaving ``cbep`` out must fail it) and the gm paper check at
20 µA (within 2 % of Ic/(NF VT)).

The comparison function ``ft.compare`` returns the worst ratio and the
current at which it occurs, and raises ``ft.Disagreement`` past the
tolerance. Cases with the worst value first and last give the same
current, and a peak at either end of the search grid raises. An output with no measured frequency, with gm, ``cbex`` or
``cbep`` missing, with a garbled value, or with the model card or one of
its resistances missing raises ``SimulationError``. These cases are saved
ngspice outputs in ``tests/cases/ft/`` and need no simulation. The test
file takes about 3 s.

7. Runs and omissions
---------------------

``make ft-study`` took about 20 s on this machine with two ngspice
processes. It is not part of CI. Only the typical HBT section was run. The
``bcs`` and ``wcs`` sections, −40 °C, and Nx = 2 and 4 at 125 °C or 0.8 V
were not swept. Layout parasitics are not included, and the kit's
non-quasi-static switch was left at its default (off).
