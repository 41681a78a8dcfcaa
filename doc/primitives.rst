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
``make layout``, with C-only extraction except for the mirror bank (section
5). Monte Carlo rows use 40 fixed seeds at ``tt``, and the quad's mismatch row
is run at ``slow_hot`` as well.

1. hbt_pair_abba
----------------

A pair of ``npn13G2`` groups, A (``c1``, ``b1``, ``e1``) and B (``c2``, ``b2``,
``e2``), in rows of A B B A. The bottom half of the array is the top half
turned by 180° about the centre with A and B exchanged, so the wiring of
``e2`` is exactly the wiring of ``e1`` turned about the centre, with the same
lengths, widths and via counts. A reflection cannot give this, because both
emitter nets cross every axis of the array. Every row ends in a dummy unit
with collector, base and emitter on ``vss``.

Where the row length is a multiple of 4, every row of the top half reads
A B B A and balances on its own; other lengths alternate A B B A and B A A B
so that the rows balance in pairs. The rows face alternately up and down, so
two rows face each other across every channel between them and share its
Metal3 tracks: collector channels and base channels alternate, and half as
many collector tracks run as there are rows. In each channel the two sides'
tracks lie at its opposite edges, at least 1.5 µm apart (2.14 µm in a base
channel and 3.06 µm in a collector channel of ``Nx`` = 1 units). The rows
facing each other across a channel put one group in every column, except at
the centre, where the turned half meets the top half; there the unit above the
channel takes its stub right of centre and the unit below left of centre, so
the two stubs never touch. The emitter tracks run on Metal4 over the units,
and the emitter trunk sits between the collector and base trunks of its side,
so a side's collector and base never run side by side. ``outer`` chooses the
channel kind at the top and bottom edges, which serves one row only: ``b``
puts the fewest collector tracks in the array and ``c`` the fewest base
tracks. The far track of an edge channel keeps 2.5 µm from the ring, which
would otherwise load one side alone.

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
``outer``    ``b``        channel kind at the array's edges, ``b`` or ``c``
``ring``     0.6, 1.0,    p+ width, n+ width and n-well to p+ spacing in µm
             0.6
===========  ===========  ====================================================

One row needs a multiple of 4 units per row, so the count of units per side
must be even. More rows come in pairs, and a row length that is not a multiple
of 4 needs an even count of rows per half. The library cell (8 units per side,
4 rows of 4) measures 66.66 × 42.14 µm (2809.1 µm²). With both sides' tracks
side by side at 0.3 µm in every row it measured 66.66 × 34.80 µm
(2319.8 µm²), and its extracted netlist held 20.9 fF from ``c1`` to ``c2`` and
25.5 fF from ``b1`` to ``b2``. The shared channels bring these to 2.2 fF and
3.2 fF, with 8.7 fF from ``c1`` and 10.8 fF from ``b1`` to ``vss``
(``make netlists``, ``signoff extract signoff/primitives.toml``). The driver's
sizes are extracted in ``signoff/driver_cells.toml`` (``doc/vga_driver.rst``,
section 4).

The matching of the two groups is measured by ``benches/pair.sp`` on the
extracted cell. Each group is diode-connected and carries 20 µA per unit (the
driver's input-pair current per unit), and the bench prints the VBE
difference. The row is binding and is listed below.

=====================  =================  ====================================
Row                    Limit              Result
=====================  =================  ====================================
``pair_vbe_mismatch``  sigma at most      1.408 mV at ``tt`` (40 samples)
                       2.12 mV
=====================  =================  ====================================

The hand value is the unit-pair figure of 4.003 mV (``Nx`` = 2, 50 µA, the
lowest current of the unit data) over the square root of the 8 units of a
group, 1.415 mV, and the limit is 1.5 times that. The extracted cell gives
1.408 mV (``signoff sim signoff/primitives.toml pair --samples 40``). The
schematic, with one instance per unit, gives 1.530 mV on its own draws
(``--schematic``). Written with one instance of ``m`` = 8 per group, the same
schematic gave 3.898 mV and missed the row, because the kit's ``npn13G2``
draws a single area factor for all parts of such an instance.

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
``tail_ratio_mismatch``    −3 to 3 %         −0.30 to +5.91 % at ``tt``
                           (mean ± 3 sigma)  (40 samples), missed
``tail60_ratio_mismatch``  −3 to 3 %         −0.69 to +6.25 % at ``tt``
                           (mean ± 3 sigma)  (40 samples), missed
``tail_ratio_sigma``       sigma at most     1.04 % at ``tt`` (40 samples)
                           1.5 %
``tail60_ratio_sigma``     sigma at most     1.16 % at ``tt`` (40 samples)
                           1.5 %
=========================  ================  =================================

The ratio error is the largest departure from N over 0.8 to 2.7 V of drain
voltage, and it is set by channel-length modulation. At 2.4 V it is 5.9 %
(``tt``), 4.7 % (``slow_hot``) and 7.1 % (``fast_cold``), from
``signoff sim signoff/primitives.toml tail``. The mismatch rows come from
``signoff sim signoff/primitives.toml tail --corner tt --samples 40`` and
``tail60``. The ratio departure at 1.6 V holds a systematic +2.65 % from the
same effect, because the reference drain sits at its gate voltage of about
1.1 V, so the mean ± 3 sigma rows miss their ±3 % at the upper end. Both are
stretch rows and are listed in ``signoff/pending``. The sigma rows beside them
hold the random part alone.

The driver takes its tails from the mirror bank (section 5), whose units and
drain-voltage behaviour are these. Its budget (``python -m
aloft_cells.analysis.budgets --driver --steering 0.25 --steering-min -0.18``)
already carries the systematic error through the measured mirror curves and
gives at most 11.25 mA of supply current (``fast_cold``). A further 3.5 % on
both tails, about the 3σ of these rows, adds 0.37 mA (11.62 mA, under the
12 mA limit) and moves the stage-1 gain by 0.14 to 0.18 dB over the three
corners, so the miss leaves the driver's rows met.

5. hvnmos_mirror_bank
---------------------

Several ``sg13_hv_nmos`` output groups mirrored from one diode-connected
reference unit, so that every tail and bias of the driver follows the one
100 µA reference. Two separate mirror cells on one reference would each hold
a reference unit and split the current between them. The unit, rails,
ThickGateOx region and trunks are those of ``hvnmos_tail_mirror``. The
reference unit is at the centre of an odd grid. Every group is placed in pairs
of slots turned by 180° about the reference, so each group's centroid is the
reference. The pairs are taken nearest the centre first and dealt to the
groups in turn, each pair to the group furthest behind its share, so every
group spreads from the centre to the edge and no group forms a ring around
another. Free slots and one column at each row end hold dummy units with gate,
drain and source on ``vss``. Every row carries one Metal3 track per net above
the units, and every unit shares the reference's gate.

The library cell holds the driver's three groups: the stage-1 tail (1:40,
4 mA), the stage-2 tail (1:60, 6 mA) and the gain-control interface sink
(1:2, 200 µA). Its core of 7 rows of 15 slots is placed as below, top row
first, with ``R`` for the reference, the group number for each output unit
and ``D`` for a dummy.

::

    22122113222121D
    222112221222121
    121112112122212
    1221222R2221221
    212221211211121
    121222122211222
    D12122231122122

The ports are listed below, for N groups.

=============  ========  ================================================
Port           Metal     Description
=============  ========  ================================================
``ref``        Metal2    reference current in, reference drain and every gate
``out1`` ...   Metal2    output current of each group, in the order of
``outN``                 ``ratios``
``vss``        Metal1    sources, dummies, rails and p+ ring
``vdd``        Metal1    n-well ring
=============  ========  ================================================

The parameters are listed below.

==========  ==============  ==============================================
Parameter   Default         Range
==========  ==============  ==============================================
``ratios``  (40, 60, 2)     a tuple of 1 to 9 even counts, each at least 2
``width``   10 µm           per unit, two fingers, at least 0.6 µm
``length``  1 µm            at least 1 µm
``rows``    squarest        odd
``ring``    0.6, 1.0, 0.6   p+ width, n+ width and n-well to p+ spacing in µm
==========  ==============  ==============================================

The library cell has 119 units, 16 of them dummies, and measures 83.56 ×
83.56 µm (6982.3 µm²). The ring's right side keeps the clearance of the
two-trunk tail mirror, so the cell is wider on the trunk side only.

About 10 mA returns through the source rails, so the bank is extracted with
wire resistance (``parasitics = "rc"``). The rail drop raises every ratio
by about 0.4 %.

The ratios are measured by ``benches/mirror_bank.sp`` with a 100 µA reference
and all three drains on one swept source from 0.5 to 2.7 V. The departure of
each group from its nominal ratio is judged in the drain window where the
driver uses it: 1.0 to 1.7 V for the stage-1 tail, 1.7 to 2.7 V for the
stage-2 tail and 0.5 to 1.0 V for the interface sink. The high limits of the
tails are the lines of the current budget at ``fast_cold`` (4.3 mA and
6.4 mA), and the low limits cost at most 0.2 dB of stage gain. The interface
rows are printed only. The results of ``signoff run signoff/primitives.toml``
are listed below, with corner figures over ``tt``, ``slow_hot`` and
``fast_cold`` and mismatch figures as mean ± 3 sigma of 40 samples at ``tt``.

==============================  ===============  ==================================
Row                             Limit            Result
==============================  ===============  ==================================
``bank_tail1_high``             at most 7.5 %    4.29 % at ``fast_cold``, 2.69 to
                                                 4.29 % over the corners
``bank_tail1_low``              at least −5 %    −0.35 % at ``slow_hot``
``bank_tail2_high``             at most 6.7 %    8.98 % at ``fast_cold`` and 7.48 %
                                                 at ``tt``, missed; 5.96 % at
                                                 ``slow_hot``
``bank_tail2_low``              at least −5 %    2.65 % at ``slow_hot``
``bank_bias_high``              at most 10 %     0.52 % at ``fast_cold`` (stretch)
``bank_bias_low``               at least −10 %   −6.10 % at ``slow_hot`` (stretch)
``bank_error1``                 at most 10 %     9.05 % at ``fast_cold`` (stretch)
``bank_error2``                 at most 10 %     8.98 % at ``fast_cold`` (stretch)
``bank_error3``                 at most 10 %     9.12 % at ``fast_cold`` (stretch)
``bank_tail1_high_mismatch``    at most 7.5 %    6.85 % (mean 3.27 %, sigma 1.20 %)
``bank_tail1_low_mismatch``     at least −5 %    −3.64 % (mean −0.15 %, sigma 1.17 %)
``bank_tail2_high_mismatch``    at most 6.7 %    10.96 % (mean 7.29 %, sigma
                                                 1.22 %), missed
``bank_tail2_low_mismatch``     at least −5 %    −0.37 % (mean 3.22 %, sigma 1.19 %)
``bank_bias_high_mismatch``     at most 10 %     4.39 % (sigma 1.56 %, stretch)
``bank_bias_low_mismatch``      at least −10 %   −9.31 % (sigma 1.46 %, stretch)
==============================  ===============  ==================================

Both misses of the 1:60 group are listed in ``signoff/pending``. At
``fast_cold`` the stage-2 tail draws 6.54 mA at 2.7 V of drain, 0.14 mA over
its budget line, while the stage-1 tail stays 0.13 mA under its own, so the
three groups together draw 10.91 mA against the 10.9 mA planned for them. At
``tt`` the stage-2 tail drain sits near 2.1 V in the driver, below the top of
the window. The sigma of every group comes mostly from the single reference
unit, which all groups share, so their errors move together.

As a hand check, the ratio of the drawn unit at ``l`` = 1 µm and ``tt`` is
60.47 at 1.2 V and 61.33 at 1.5 V in a schematic run ("Unit characterisation
of kit devices", section 4). Interpolated to 1.3 V this is 1.26 % above
nominal. The bench prints 1.64 % for the 1:40 group at 1.3 V (``tail1_pct``
of ``signoff sim signoff/primitives.toml bank --corner tt``), and 1.28 % with
the bank extracted C-only (the same command with the bank's ``[[cell]]``
entry left out). The C-only figure agrees with the hand figure within 0.02 %,
and the rest is the drop on the source rails.

6. rppd_load_pair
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
the default segments are 2.4 × 7.115 µm and a leg covers 68.3 µm². The two
tracks at each end of the row are 2 µm apart, so that the legs' ends, which
in the driver are the two sides of one stage node, couple little. The cell
measures 44.36 × 22.73 µm (1008.5 µm²). With the tracks 0.3 µm apart it
measured 44.36 × 19.34 µm (857.7 µm²), and at the driver's RC1 size the
extraction held 5.5 fF from ``a2`` to ``b2``; at 2 µm it holds 1.3 fF.

The coupling from ``a2`` to ``b2`` of the library cell is worked out by hand
from its drawn metal (``python -m aloft_cells.analysis.sidewall``, run by
pytest): the facing edges of the two nets on Metal2 and Metal3, each run over
its spacing with Magic's sidewall rule of the kit (37.679 aF/µm over
s − 0.045 µm on Metal3), plus the overlap and fringe where a ``b2`` stub
crosses the ``a2`` track. That gives 1.185 fF against 1.254 fF in the
extracted netlist. The same sum gives 1.212 fF against 1.289 fF for the
driver's RC1, 2.08 fF against 2.18 fF for ``c1`` to ``c2`` of the library
pair, and 21.19 fF against 20.81 fF for ``c1`` to ``c2`` of the driver's input
pair.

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

7. cmim_array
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

8. hvnmos_cg_pair
-----------------

The matched common-gate ``sg13_hv_nmos`` pair of the driver's gain-control
interface. Device A (``da``, ``ga``, ``sa``) and device B (``db``, ``gb``,
``sb``) keep separate drains, gates and sources, so each source can take its
own resistor and each gate its own bias. Tied together, the gates make the
usual common-gate pair. Each device is made of ``units`` units of the
tail-mirror unit, one device of two 5 µm fingers sharing its drain. The units
are placed A B B A in one row. Larger counts take rows of A B B A and B A A B
as in ``hbt_pair_abba``, with the bottom half turned by 180° about the centre
and A and B exchanged, so the wiring of B is the wiring of A turned about the
centre (pytest compares them on every metal for 8 units a side). Every row
ends in a dummy unit with gate, drain and source on ``vss`` and has a
``ptap1`` rail under it, and one ThickGateOx region covers the array.

Both gates and both drains run on Metal3 tracks above each row and the sources
on Metal3 tracks over the channels. The A nets end on trunks at the left and
the B nets on trunks at the right. Unlike in
the mirrors, the sources do not join the rail. Their Metal1 strap is kept
0.22 µm off it, because the rail is wide metal (M1.e). The bulk of both
devices is the substrate on ``vss``, so the threshold rises with the source
voltage by the body effect.

The ports are listed below.

=========  ========  ================================================
Port       Metal     Description
=========  ========  ================================================
``da``     Metal2    drains of A
``db``     Metal2    drains of B
``sa``     Metal2    sources of A
``sb``     Metal2    sources of B
``ga``     Metal2    gates of A
``gb``     Metal2    gates of B
``vss``    Metal1    dummies, rails, p+ ring and the bulk of A and B
``vdd``    Metal1    n-well ring
=========  ========  ================================================

The parameters are listed below.

==========  ===========  ====================================================
Parameter   Default      Range
==========  ===========  ====================================================
``units``   2            units per side, even
``width``   10 µm        per unit, two fingers, at least 2.4 µm
``length``  1 µm         at least 1 µm
``ring``    0.6, 1.0,    p+ width, n+ width and n-well to p+ spacing in µm
            0.6
==========  ===========  ====================================================

An odd count is refused, because no A B B A row holds it. The width floor
keeps both source tracks below the gate tracks. The rows are chosen as the
squarest allowed array with at least four units a row, so 2 and 6 units a
side take one row and 4 and 8 units take 2 rows. The library cell
(2 units a side) measures 39.56 × 17.56 µm (694.7 µm²).

``benches/cg_pair.sp`` biases the pair as a common-gate pair. Both gates are
held at ``vdd``/2 by one ideal source, both drains at ``vdd`` − 0.4 V, and each
source returns to ground through an ideal 10 kΩ resistor. Besides the drain
currents, the bench prints the transconductance of the degenerated device,
G = dI/dV(g), from an AC run at 1 kHz, where g is the tied gates. The nominal figures below come from
``signoff sim signoff/primitives.toml cg_pair --corner CORNER --samples 0``.

=============  ====================  ===========
Corner         Drain current, each   G
=============  ====================  ===========
``tt``         63.93 µA              69.6 µS
``slow_hot``   51.05 µA              64.4 µS
``fast_cold``  79.21 µA              73.2 µS
=============  ====================  ===========

The difference of the two drain currents is held by a row of the project, from
``signoff sim signoff/primitives.toml cg_pair``, as listed below. The limit is
2 mV of steering voltage on the 4 kΩ interface loads, about 1 % of the
+190 mV steering at maximum gain.

======================  =================  =====================================
Row                     Limit              Result
======================  =================  =====================================
``cg_pair_mismatch``    sigma at most      0.164 µA at ``tt`` (40 samples),
                        0.5 µA             samples from −0.253 to +0.330 µA
======================  =================  =====================================

By hand, a threshold difference between A and B acts as a gate step of the
opposite sign, so it moves the current difference by G times the threshold
difference. The VGS difference of two single units (w = 10 µm, l = 1 µm,
100 µA each) has a sigma of 3.25 mV (Unit characterisation of kit devices,
section 4). Two units a side divide it by √2 to 2.30 mV, and with G = 69.6 µS
the hand value is 0.160 µA. The 40 samples give 0.164 µA, whose 95 % interval
of 0.134 to 0.211 µA holds the hand value. G is below 1/R = 100 µS because
1/gm and the body effect add to the 10 kΩ, and taking G = 1/R gives 0.230 µA
as an upper bound. Note that the unit figure was drawn at 100 µA per unit and
the bench runs 32 µA per unit. The kit's threshold term (7 mV·µm over
sqrt(W·L), 3.13 mV for a unit pair) makes up most of the 3.25 mV and does not
depend on current, so the hand value moves little with the current density.

9. hbt_steering_quad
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
``quad_mismatch_driver``            sigma at most    2.12 µA at ``slow_hot`` and
                                    2.4 µA           +250 mV (40 samples)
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
to hold the plan's term at ``slow_hot``. The driver's interface gives +249.7 mV
there (``doc/vga_driver.rst``, section 3), so the row ``quad_mismatch_driver``
holds the same limit at +250 mV. The missed row at
+190 mV keeps its limit and stays listed.

Because the emitters hang on ideal sinks, the bench sets a starting point near
the expected emitter level. Without it, one of 40 samples at +220 mV lost the
operating point at ``slow_hot``, and with it the figures above did not change
in their first four digits.
