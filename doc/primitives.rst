.. ------------------------------------------------------------------
.. primitives.rst   datasheet of the matched primitives
.. ------------------------------------------------------------------

======================
aloft-cells primitives
======================

The primitives are matched device groups for IHP SG13G2, drawn by the
generators in ``aloft_cells/primitives`` on top of the kit's own PCells. Every
group is placed common-centroid, except the steering quad, whose two sides are
translates of each other. Every group has an alike dummy at both ends of each
row and sits inside a double guard ring (a p+ substrate ring inside an n-well
ring tied to ``vdd``). Every cell is DRC-clean in the kit's KLayout deck and
matches its schematic in ``schematics/`` in ``signoff run
signoff/primitives.toml`` and in the kit's own KLayout LVS deck (``make
lvs-kit``). ``make check-rings`` holds every matched group to its ring and end
dummies, and pytest holds the centroids of the groups to within 1 nm and the
two sides of the quad to an exact translate.

Sizes are the outer extent of the n-well ring. The signed-off figures below
come from ``signoff run signoff/primitives.toml`` on the layouts built by
``make layout``, with C-only extraction. Monte Carlo rows use 40 fixed seeds at
``tt``, and the quad's mismatch row is run at ``slow_hot`` as well.

1. hbt_pair_abba
----------------

A pair of ``npn13G2`` groups, A (``c1``, ``b1``, ``e1``) and B (``c2``, ``b2``,
``e2``), in rows of A B B A and B A A B. The bottom half of the array is the
top half turned by 180° about the centre with A and B exchanged, so the
wiring of ``e2`` is exactly the wiring of ``e1`` turned about the centre, with
the same lengths, widths and via counts. A reflection cannot give this,
because both emitter nets cross every axis of the array. Every row ends in a
dummy unit with collector, base and emitter on ``vss``.

The ports are listed below.

=========  =========  =======================================================
Port       Metal      Description
=========  =========  =======================================================
``c1``     Metal2     collectors of group A
``c2``     Metal2     collectors of group B
``b1``     Metal2     bases of group A
``b2``     Metal2     bases of group B
``e1``     Metal2     emitters of group A
``e2``     Metal2     emitters of group B
``vss``    Metal1     p+ ring, dummies and substrate
``vdd``    Metal1     n-well ring
=========  =========  =======================================================

The parameters are listed below.

===========  ===========  ====================================================
Parameter    Default      Range
===========  ===========  ====================================================
``units``    8            units per side, at least 1
``nx``       2            ``Nx`` of every unit, 1 to 10; ``le`` is 0.9 µm
``rows``     squarest     1, or an even count; the rows must be common-centroid
``ring``     0.6, 1.0,    p+ width, n+ width and n-well to p+ spacing in µm
             0.6
===========  ===========  ====================================================

One row needs a multiple of 4 units per row. More rows come in pairs, and a
row length that is not a multiple of 4 needs an even count of rows per half.
The library cell (8 units per side, 4 rows of 4) measures 66.66 × 34.80 µm
(2319.8 µm²). The driver's 48 units per side fit 12 rows of 8.

2. guard_ring
-------------

The double ring alone, around a clear inner box. The p+ ring is drawn from
``ptap1`` strips and the n-well ring from ``ntap1`` strips, closed at the
corners by the ring's own Activ and Metal1. The n-well is 0.6 µm from the p+
ring by default, which keeps the kit's NW.f (0.24 µm) and NBL.f (0.5 µm,
because ``ntap1`` draws nBuLay) rules.

=========  ========  ===========================================
Port       Metal     Description
=========  ========  ===========================================
``vss``    Metal1    p+ substrate ring
``vdd``    Metal1    n-well ring
=========  ========  ===========================================

The library cell encloses 10 × 10 µm and measures 15.36 × 15.36 µm
(235.9 µm²). ``signoff`` refuses an analog schematic without devices, so the
ring is matched by ``make lvs-kit`` only, and the pending list says so.

3. hbt_bias_mirror
------------------

A 1:5 resistor-ratioed ``npn13G2`` mirror. The reference QB is one unit and
the output Q is five units. Every unit has its own 1.5 kΩ ``rppd`` emitter
resistor (5R), so the five output resistors together are R and the ratio is
held by the resistors as well as by VBE matching. Each resistor lies under its
own unit, so the resistors follow the common-centroid placement of the units.
The core is a 3 × 3 array with QB at the centre, the five Q units at
(−1, 1), (0, 1), (1, 0), (−1, −1) and (1, −1) in slot units, whose centroid is
QB, and dummies in the other three slots. Every row has one more dummy at each
end.

=========  ========  ==================================================
Port       Metal     Description
=========  ========  ==================================================
``ref``    Metal2    reference current in, QB collector and every base
``out``    Metal2    output current, Q collectors
``vss``    Metal1    emitter resistors, dummies and p+ ring
``vdd``    Metal1    n-well ring
=========  ========  ==================================================

===================  =========  =============================================
Parameter            Default    Range
===================  =========  =============================================
``nx``               2          1 to 10
``resistor_width``   1.0 µm     at least 0.5 µm
``resistor_length``  5.5 µm     0.5 to 6.5 µm (fits under one unit)
===================  =========  =============================================

At the nominal reference current of 200 µA each emitter resistor carries
0.3 V (the kit's PCell gives 1491 Ω), above the 0.2 V that the ratio needs.
The output compliance runs from about 0.7 V, where Q leaves saturation, to
about 1.8 V, where its VCE reaches 1.5 V. The cell measures 55.11 × 36.69 µm
(2022.0 µm²).

The ratio is measured by ``benches/mirror.sp`` at 200 µA and 1.2 V on the
output, as listed below.

==================  =================  ==========================================
Row                 Limit              Result
==================  =================  ==========================================
``mirror_ratio``    4.75 to 5.25 A/A   40 samples from 4.837 to 5.073, mean 4.956,
                                       sigma 0.066; met in every sample
==================  =================  ==========================================

4. hvnmos_tail_mirror
---------------------

A 1:N ``sg13_hv_nmos`` mirror with ``l`` = 1 µm. Each unit is one device of
two 5 µm fingers sharing its drain. The reference unit is at the centre of an
odd grid and the outputs are placed in pairs turned by 180° about it, so the
output centroid is the reference. Free slots and one column at each row end
hold dummy units with gate, drain and source on ``vss``. Every row has a
``ptap1`` rail under it that returns the sources and ties the substrate within
the kit's latch-up distance, and one ThickGateOx region covers the array. Two
library cells are built, 1:30 (``hvnmos_tail_mirror``) and 1:60
(``hvnmos_tail_mirror_60``), for the driver's two tails.

=========  ========  ================================================
Port       Metal     Description
=========  ========  ================================================
``ref``    Metal2    reference current in, reference drain and every gate
``out``    Metal2    output current, output drains
``vss``    Metal1    sources, dummies, rails and p+ ring
``vdd``    Metal1    n-well ring
=========  ========  ================================================

==========  =========  ============================================
Parameter   Default    Range
==========  =========  ============================================
``ratio``   30         even, at least 2
``width``   10 µm      per unit, two fingers, at least 0.6 µm
``length``  1 µm       at least 1 µm
``rows``    squarest   odd
==========  =========  ============================================

The 1:30 cell is 3 rows of 11 units (8 dummies) and measures 64.56 ×
34.16 µm (2205.4 µm²). The 1:60 cell is 5 rows of 13 units (14 dummies) and
measures 72.56 × 52.56 µm (3813.8 µm²).

The characterisation rows are stretch rows, printed and not gating, measured
by ``benches/tail_mirror.sp`` and ``benches/tail_mirror_60.sp`` at a 100 µA
reference. Their results are listed below.

=========================  ================  =================================
Row                        Limit             Result
=========================  ================  =================================
``tail_ratio_error``       at most 10 %      8.60 % at ``fast_cold``, 5.71 to
                                             8.60 % over the corners
``tail60_ratio_error``     at most 10 %      8.60 % at ``fast_cold``
``tail_ratio_mismatch``    sigma at most     1.04 % at ``tt`` (40 samples)
                           1.5 %
``tail60_ratio_mismatch``  sigma at most     1.16 % at ``tt`` (40 samples)
                           1.5 %
=========================  ================  =================================

The ratio error is the largest departure from N over 0.8 to 2.7 V of drain
voltage, and it is set by channel-length modulation. At 2.4 V it is 5.9 %
(``tt``), 4.7 % (``slow_hot``) and 7.1 % (``fast_cold``), from
``signoff sim signoff/primitives.toml tail``. The mismatch sigmas come from
``signoff sim signoff/primitives.toml tail --corner tt`` and ``tail60``. The
ratio departure at 1.6 V holds a systematic +2.65 % from the same effect, on
top of the spread.

5. rppd_load_pair
-----------------

Two matched ``rppd`` legs of equal value, each made of parallel segments. The
segments of the two legs are interleaved A B A B and then turned, so the row
reads A B A B B A B A and both legs share one centroid. A dummy segment at
each end of the row has both heads on ``vss``. The heads of each leg are
gathered on Metal3 tracks above (``a1``, ``b1``) and below (``a2``, ``b2``)
the row, labelled at the left.

=========  ========  ===========================================
Port       Metal     Description
=========  ========  ===========================================
``a1``     Metal3    upper heads of leg A
``a2``     Metal3    lower heads of leg A
``b1``     Metal3    upper heads of leg B
``b2``     Metal3    lower heads of leg B
``vss``    Metal1    dummies and p+ ring
``vdd``    Metal1    n-well ring
=========  ========  ===========================================

==============  =========  ===================================================
Parameter       Default    Range
==============  =========  ===================================================
``resistance``  200 Ω      per leg, at least 1 Ω
``width``       2.4 µm     per segment, at least 0.5 µm, on the 10 nm grid
``segments``    4          per leg, even; each segment at least 0.5 µm long
==============  =========  ===================================================

The segment length comes from 260 Ω per square and 35 Ω·µm at each head, so
the default segments are 2.4 × 7.115 µm and a leg covers 68.3 µm². The cell
measures 44.36 × 19.34 µm (857.7 µm²).

The characterisation rows are stretch rows, measured by
``benches/load_pair.sp`` with 1 mA in each leg. The results are listed below.

=====================  ==================  ======================================
Row                    Limit               Result
=====================  ==================  ======================================
``load_resistance``    170 to 230 Ω        199.0 Ω at ``tt``, 178.7 to 221.9 Ω
                                           over the corners
``load_mismatch``      −1 to 1 %           mean ± 3 sigma within ±0.74 %, sigma
                       (mean ± 3 sigma)    0.246 % (40 samples)
=====================  ==================  ======================================

By hand, the kit's ``rppd`` mismatch parameters (1.5 %·µm on the sheet
resistance and 0.01 µm on width and length) give 0.287 % for the sigma of the
leg difference. A 200-sample run of the schematic with one instance per
segment (``python -m aloft_cells.analysis.passives``) gives 0.279 %, and the
40 samples on the extracted layout give 0.246 %.

6. cmim_array
-------------

Unit ``cap_cmim`` capacitors in a square array, split into two groups placed
common-centroid, inside a ring of dummy units. The groups follow the rows of
the HBT pair (A B B A and B A A B), and the bottom half of the array is the top
half turned by 180° with the groups exchanged, so the plate wiring of the two
groups is alike. Every core row carries one TopMetal2 track per group over the
units, each unit reaching its own track through one TopVia2, and the tracks end
on TopMetal2 trunks at the left (``t1``) and right (``t2``). The bottom plates
share one Metal5 plane (``bot``). Every dummy has its top plate strapped
outwards on TopMetal1 onto the plane through a TopVia1, so it holds no
charge.

=========  ==========  ==============================================
Port       Metal       Description
=========  ==========  ==============================================
``t1``     TopMetal2   top plates of group 1
``t2``     TopMetal2   top plates of group 2
``bot``    Metal5      shared bottom plate and the dummies
``vss``    Metal1      p+ ring
``vdd``    Metal1      n-well ring
=========  ==========  ==============================================

===========  =========  ==============================================
Parameter    Default    Range
===========  =========  ==============================================
``unit``     9.0 µm     side of a unit, 4 to 75 µm
``rows``     4          even
``columns``  4          even, common-centroid with the rows
``groups``   2          two
===========  =========  ==============================================

The library cell is 4 × 4 units of 9 × 9 µm inside 20 dummies, and measures
85.16 × 79.36 µm (6758.3 µm²).

The characterisation rows are stretch rows, measured by
``benches/cap_array.sp`` at 1 MHz with both groups driven against the bottom
plate. The results are listed below.

========================  =================  ====================================
Row                       Limit              Result
========================  =================  ====================================
``cap_group``             0.8 to 1.3 pF      1.013 pF at ``tt``, 0.916 to 1.111 pF
                                             over the corners
``cap_ratio_mismatch``    −0.5 to 0.5 %      mean ± 3 sigma within ±0.18 %, sigma
                          (mean ± 3 sigma)   0.056 % (40 samples)
========================  =================  ====================================

By hand, the kit's spread of 1 %·µm over sqrt(W·L) for each unit gives
0.056 % for the sigma of the group ratio. A 200-sample run of the schematic
(``python -m aloft_cells.analysis.passives``) gives 0.059 %.

7. hbt_steering_quad
--------------------

The two current-steering pairs of stage 1 of ``vga_driver``. Four
single-instance ``npn13G2`` devices stand in one row as L+ D+ L− D−, the load
and dump device of side p followed by those of side n. Side n, with its own
wiring and pins, is side p moved right by two unit slots (17.1 µm at
``Nx`` = 2), so a linear gradient shifts the load-to-dump ratio of both sides
alike and cancels in the differential output. Each steering device is its own
instance, because the kit spreads the area of every instance by 10 % and a
device written with ``m`` would keep that spread. A dummy unit at each row end
has collector, base and emitter on ``vss``.

Each load collector runs straight up on a Metal2 column to its pin at the top
edge of the row, so the stage-1 output carries no track. The dump collectors
reach a Metal3 track above the row, and the bases reach two Metal3 tracks below
it, ``bl`` nearer the row. The two emitter plates of a side are joined on Metal2
to a column between the devices, which ends in its pin at the bottom edge. The
three shared tracks span both sides whole and end on Metal2 trunks outside the
four devices (``dump`` and ``bl`` on the left, ``bd`` on the right), so no
routing to a trunk breaks the translation. The matched-group marker covers the
four devices up to the ring, and its two halves are the translated cores.

The ports are listed below.

=========  =========  ========================================================
Port       Metal      Description
=========  =========  ========================================================
``cp``     Metal2     collector of L+, stage-1 output of side p, top edge
``cn``     Metal2     collector of L−, stage-1 output of side n, top edge
``dump``   Metal2     collectors of D+ and D−, trunk at the left
``bl``     Metal2     bases of L+ and L−, trunk at the left
``bd``     Metal2     bases of D+ and D−, trunk at the right
``ep``     Metal2     emitters of L+ and D+, bottom edge
``en``     Metal2     emitters of L− and D−, bottom edge
``vss``    Metal1     p+ ring and dummies
``vdd``    Metal1     n-well ring
=========  =========  ========================================================

The parameters are listed below.

===========  ===========  ====================================================
Parameter    Default      Range
===========  ===========  ====================================================
``nx``       2            ``Nx`` of every device, 1 to 10; ``le`` is 0.9 µm
``ring``     0.6, 1.0,    p+ width, n+ width and n-well to p+ spacing in µm
             0.6
===========  ===========  ====================================================

The library cell (``Nx`` = 2) measures 62.16 × 14.20 µm (882.7 µm²); at
``Nx`` = 1 the cell is 51.06 µm wide. The ``Nx`` = 1 and ``Nx`` = 10 variants
are clean in the kit's DRC deck as well (its ``run_drc.py`` without density
rules). With C-only extraction
(``signoff extract signoff/primitives.toml hbt_steering_quad``) ``cp`` carries
1.06 fF of wiring and ``cn`` 1.05 fF, of which 0.40 fF is to the emitter
column of the same side. ``python -m aloft_cells.rules.translation`` checks the
translation on a generated GDS, layer by layer and net by net.

The rows are measured by ``benches/steering_quad.sp`` with 2 mA sunk from each
emitter (the side current of the planned 4 mA tail), the load collectors at
``vdd`` − 0.3 V, ``dump`` at ``vdd``, and the bases at ``vdd`` − 0.4 V ± 95 mV,
which is +190 mV of steering. The share is the load device's emitter current
over the side current. The mismatch rows judge the sigma of the L+ minus L−
collector current over 40 samples. Their limit of 2.4 µA is the plan's steering
term of 0.07 mV at ``slow_hot`` times the transconductance of one input side,
1/(re + 12 Ω) with re = 17.2 Ω at 2 mA and 125 °C. The share limit of 99.4 % is
the same 2.4 µA divided by 0.2 × 2 mA, the ideal sensitivity for a 10 % area
spread on four devices. The results of ``signoff run signoff/primitives.toml``
are listed below.

==================================  ===============  ===========================
Row                                 Limit            Result
==================================  ===============  ===========================
``quad_share_p``, ``quad_share_n``  at least 99.4 %  99.78 % at ``tt``, 98.70 %
                                    (stretch)        at ``slow_hot``, 99.98 % at
                                                     ``fast_cold``; missed at
                                                     ``slow_hot``
``quad_mismatch``                   sigma at most    1.75 µA at ``tt`` (40
                                    2.4 µA           samples)
``quad_mismatch_hot``               sigma at most    9.00 µA at ``slow_hot`` (40
                                    2.4 µA           samples); missed, listed in
                                                     ``signoff/pending``
==================================  ===============  ===========================

Referred to the input, 1.75 µA is 0.044 mV at ``tt`` (against 0.02 mV in the
plan's budget) and 9.00 µA is 0.26 mV at ``slow_hot`` (against 0.07 mV). The
measured sigma is 1.95 times the ideal estimate 0.2 × 2 mA × share × (1 −
share) at ``tt`` and 1.75 times at ``slow_hot``, so the share limit is the
looser of the two. The steering term falls steeply with the steering voltage,
as listed below. The +190 mV row is the run above, and the others come from
``signoff sim signoff/primitives.toml quad --corner slow_hot --samples 40 --at
vsteer=0.22,0.24,0.25``.

================  ==========  ===================
Steering          Share       Sigma, 40 samples
================  ==========  ===================
+190 mV           98.70 %     9.00 µA
+220 mV           99.42 %     4.31 µA
+240 mV           99.67 %     2.67 µA
+250 mV           99.75 %     2.12 µA
================  ==========  ===================

At ``Nx`` = 2 the quad therefore needs about +245 mV of steering at maximum gain
to hold the plan's term at ``slow_hot``, so the driver's steering range or its
offset budget must change.

Because the emitters hang on ideal sinks, the bench sets a starting point near
the expected emitter level. Without it, one of 40 samples at +220 mV lost the
operating point at ``slow_hot``, and with it the figures above did not change
in their first four digits.
