.. ------------------------------------------------------------------
.. vga_driver.rst   design of the variable-gain driver, schematic and layout
.. ------------------------------------------------------------------

======================
vga_driver design
======================

``vga_driver`` is a DC-coupled, inductorless differential driver with about
14 dB of maximum gain at ``slow_hot`` and more than 30 dB of gain-control
range. Stage 1 is a degenerated input pair whose collector currents are each
split by a single-instance steering pair between the stage-1 load and a dump
path to ``vdd``. Stage 2 is a degenerated pair with an RC emitter network
that drives RC2 and the on-chip floating 100 Ω load. The gain-control
interface turns the ground-referred ``vctrl`` into the steering voltage with
an ``sg13_hv_nmos`` pair. Every device sits in a library primitive, and the
top cell adds only wiring and the 100 Ω load.

This sheet covers the schematic (``schematics/vga_driver.spice``, written by
``make schematics`` from ``aloft_cells/driver/sizes.py``) and the layout
(``build/gds/vga_driver.gds``, written by ``make driver-layout`` from the same
size table). The primitives are drawn at the driver's sizes and signed off in
``signoff/driver_cells.toml``, and section 4 judges the driver with them
extracted. Section 12 gives the layout, its own checks and the rows on the
extracted layout; sections 7 to 9 give the rows on the schematic.

1. Ports
--------

The ports of the top cell are listed below.

=========  =========  ====================================================
Port       Direction  Description
=========  =========  ====================================================
``inp``    input      positive input, common mode ``vdd`` − 1.2 V ± 0.1 V
``inn``    input      negative input
``outp``   output     positive output, common mode ``vdd`` − 0.36 V
``outn``   output     negative output
``vctrl``  input      gain control, 0 to 1.2 V, maximum gain at 1.2 V;
                      sinks up to 33 µA (section 3)
``iref``   input      100 µA sourced into the pin, which sits near 1.1 V;
                      70 to 109 µA holds the rows named below on the
                      schematic
``vdd``    supply     3.3 V ± 10 %
``vss``    supply     ground and substrate
=========  =========  ====================================================

Every tail is a copy of ``iref``, so the reference current moves the supply
current, the gain and the steering. The benches take it as the parameter
``iref`` (100 µA by default). With ``signoff sim signoff/driver.toml dc ac
gain_control --samples 0 --at iref=55u,60u,65u,70u,75u,109u,110u`` on the
schematic, the rows ``supply_current`` and ``gain_max`` and the steering
bounds of section 3 hold at every corner from 70 to 109 µA. The low edge is
set by ``gain_max`` at ``slow_hot`` (12.06 dB at 70 µA, 11.29 dB at 65 µA) and
the high edge by ``supply_current`` at ``fast_cold`` (11.96 mA at 109 µA,
12.06 mA at 110 µA). The steering at maximum gain falls as the reference
rises and reaches the +204 mV bound at ``slow_hot`` near 115 µA (a run of the
sizes before section 4, whose interface is unchanged), and the steering at
minimum gain stays below −150 mV at every corner from 70 µA up. On the
extracted layout with the HBT cells' wiring added (the ``cell_wiring`` bench
of ``signoff/driver_rc.toml``), ``gain_max`` at ``slow_hot`` falls below
12 dB at 70 µA (11.74 dB, ``signoff sim signoff/driver_rc.toml cell_wiring
--corner slow_hot --at iref=70u``), so the low edge of the range lies higher
there.

2. Circuit
----------

The instances of the top cell are listed below, with the primitive each one
is drawn from.

.. list-table::
   :header-rows: 1
   :widths: 14 22 40

   * - Instance
     - Primitive
     - Size and use
   * - ``xin``
     - ``hbt_pair_abba``
     - input pair, 96 ``Nx`` = 1 units a side in 12 rows facing in pairs,
       20.8 µA a unit
   * - ``xre1``
     - ``rppd_load_pair``
     - input degeneration RE1, 4 Ω a side, four 14 × 0.59 µm segments
   * - ``xquad``
     - ``hbt_steering_quad``
     - steering devices, ``Nx`` = 4, load collectors to the stage-1 outputs
       and dump collectors to ``vdd``
   * - ``xrc1``
     - ``rppd_load_pair``
     - stage-1 loads RC1, 130 Ω, four 2.6 × 4.93 µm segments a leg
   * - ``xstage2``
     - ``hbt_pair_abba``
     - stage 2, 6 ``Nx`` = 1 units a side in one row, 500 µA a unit
   * - ``xre2``, ``xce``
     - ``rppd_load_pair``, ``cmim_array``
     - emitter network, 20 Ω and about 0.85 pF from each emitter to the
       common tail node, so 40 Ω in parallel with about 0.43 pF between the
       emitters
   * - ``xrc2``, ``Rload``
     - ``rppd_load_pair``, one ``rppd``
     - loads RC2 of 120 Ω and the floating 100 Ω load
   * - ``xbank``
     - ``hvnmos_mirror_bank``
     - one reference unit and groups of 40, 60 and 2 units: 4 mA, 6 mA and
       200 µA
   * - ``xcg``, ``xrs``, ``xrl``, ``xdiv1`` to ``xdiv5``
     - ``hvnmos_cg_pair``, ``rppd_load_pair``
     - gain-control interface (section 3)

The stage-1 tail current flows through RE1 into the 1:40 group, and the
stage-2 tail current through RE2 into the 1:60 group, so each stage has one
tail and the emitter network needs no second current source.

3. Gain-control interface
-------------------------

The interface is a source-coupled pair. The two devices of ``hvnmos_cg_pair``
(2 units of 10 µm a side, ``l`` = 1 µm) share a 200 µA tail from the bank, and
their drains carry 4 kΩ loads to ``vdd``, so the steering common mode sits at
about ``vdd`` − 0.4 V. Each gate hangs on a chain of five 25 kΩ legs from
``vdd``, two legs above the gate and three below it. The chain of gate A ends
at ``vctrl`` and the chain of gate B at ground, so gate A sits at 0.6 ``vdd``
+ 0.4 ``vctrl`` and gate B at 0.6 ``vdd``, and their difference (0.4
``vctrl``) holds no supply term. The five divider pairs each hold one leg of
either chain at the same place in it, so the two fractions match.

The source of A returns to the tail through both 900 Ω legs of one
``rppd_load_pair`` in series, and the source of B returns to it directly. At
balance each side carries half the tail, so gate A must stand 100 µA × 1.8 kΩ
= 0.18 V above gate B, plus the body effect of its higher source. The law is
therefore centred by the tail current, a copy of ``iref``, in an ``rppd``,
which refers the centre to ground and ``iref`` and not to ``vdd``. The pair
balances near ``vctrl`` = 0.55 V at ``tt``, and the drain of A pulls the dump
bases down as ``vctrl`` rises.

``vctrl`` sinks the current of the lower legs of its chain, largest at
``vctrl`` = 0: 27.0 µA at ``tt``, 21.7 µA at ``slow_hot`` and 33.3 µA at
``fast_cold`` (``dc`` bench). The row ``control_current`` holds it to the
30 µA of the port and misses at ``fast_cold``. The pin takes 0.2 ``vdd`` over
one 25 kΩ leg, the longest leg that two 0.5 µm segments of ``rppd_load_pair``
draw, so a cure costs more legs or a longer segment. The first interface had
the same chain and drew the same current.

The first interface held gate B on a divider of one leg from ``vdd`` and two
to ground (2/3 ``vdd``) and had 1 kΩ in each source. Its gate difference, 0.4
``vctrl`` − ``vdd``/15, moved the control point by 55 mV over ±10 % of supply,
so the gain at ``vctrl`` = 0.6 V moved by 3.5 dB at ``tt`` and 4.9 dB at
``fast_cold`` between 2.97 and 3.63 V. The plan proposed returning the divider
of gate B to a ground-referred voltage made by an output of the mirror bank
into an ``rppd``. An output of the bank only sinks current, so it can pull an
``rppd`` below the node the resistor hangs from but cannot hold a node at a
positive voltage over ground. Hung from ``vdd`` it gives a voltage that follows
``vdd`` one to one, and the library holds no device that sources current.
Returning the divider to the ``iref`` pin would add its current to the
reference and lift every tail. The offset in the source of A costs no current
and no new device, because the existing source resistor pair is reconnected
and one divider pair is added. At 3.3 V and ``vctrl`` = 0 the interface
draws 253 µA (the 200 µA tail and 26 µA in each chain), and the ``dc`` bench
gives 18 µA less supply current at ``tt`` than with the first interface.

The law of the ``gain_law`` bench (section 10) is plotted below, before and
after the change, at the three corners and at ``tt`` at the three supplies.
The plot and its table (``doc/gain_law.png``, ``doc/gain_law.csv``) are
written by ``python -m aloft_cells.driver.law_plot``, which runs the bench on
the schematic as committed and on the schematic of the first interface
(commit ``f5edffe``).

.. image:: gain_law.png

The middle of the law is ``vctrl`` = 0.6 V, the middle of the 0 to 1.2 V
control range. Its figures on the schematic (``signoff run
signoff/driver.toml``) are listed below. The supply spread is the largest gain
minus the least over 2.97, 3.3 and 3.63 V, with the input common mode at
``vdd`` − 1.2 V at each.

=============  ==========  ==========  ====================  ====================
Corner         Gain        Slope       Supply spread,        Supply spread,
                                       ``vctrl`` = 0.6 V     ``vctrl`` = 0
=============  ==========  ==========  ====================  ====================
``tt``         13.85 dB    32.4 dB/V   0.09 dB (3.49 dB)     1.70 dB (20.0 dB)
``slow_hot``   9.57 dB     22.0 dB/V   0.08 dB (1.93 dB)     1.56 dB (13.4 dB)
``fast_cold``  18.19 dB    20.7 dB/V   0.19 dB (4.90 dB)     2.11 dB (26.5 dB)
=============  ==========  ==========  ====================  ====================

The figures in parentheses are those of the first interface at its own sizes
(commit ``f5edffe``), from the same bench in the runs of the plot's
generator. The curve rises at every step at every corner (row
``gain_monotonic``, largest fall 9 × 10⁻⁵ dB at ``fast_cold``), and the gain
at the middle holds within 0.19 dB over supply (row ``gain_supply``).

Over the rest of the law the supply spread grows toward ``vctrl`` = 0, to
1.6 to 2.1 dB where the gain is −35 to −90 dB, and the stretch row
``gain_supply_bottom`` records the miss. Two terms remain, of opposite sense.
The drain of the interface tail follows the gates, and the bank output gains
about 2.7 % between 0.7 and 1.1 V of drain, so the tail and with it the
steering grow with ``vdd``. The source of A sits 0.18 V above the source of B,
and as both rise with the gates the difference of their body effect shrinks,
which weakens the offset. Short runs on scratch copies of the schematic (not
committed) showed each term alone. With an ideal 200 µA tail the spread at
``tt`` is 1.6 dB at ``vctrl`` = 0 and 0.4 dB at the middle, with the gain now
rising with ``vdd``, and with the bulk of both devices on its source as well it
falls to 0.6 and 0.2 dB. The two terms cancel near the middle and not at the
bottom. Holding the tail's drain needs a cascode, but at ``slow_hot`` and
``vctrl`` = 0 the tail node sits at 0.61 V, where the bank output already runs
4 % under its ratio, so the gates at 0.6 ``vdd`` leave no room for one. The
bottom of the law is left as it is in this release.

The gain at the middle is compared with a hand value
(``python -m aloft_cells.analysis.gain_law``). Stage 1 passes the share of
its signal current that the load devices of the quad take, so the gain at the
top of the law is scaled by that share at the middle steering over the share
at the top steering, read from the measured small-signal curve of the
``Nx`` = 4 quad (``make characterise``). The curve ends at +250 mV, where the
load takes all but 0.2 % (``tt``) to 0.7 % (``slow_hot``) of the signal, so a
top steering beyond it is read at the end. The comparison is listed below.

=============  ============  ============  ==========  ==========
Corner         Steering,     Steering,     Bench       Hand
               top           middle
=============  ============  ============  ==========  ==========
``tt``         +358.5 mV     +29.3 mV      13.85 dB    13.83 dB
``slow_hot``   +249.6 mV     +1.1 mV       9.57 dB     9.53 dB
``fast_cold``  +412.1 mV     +67.5 mV      18.19 dB    18.19 dB
=============  ============  ============  ==========  ==========

The steering voltage at both ends of ``vctrl``, from the ``gain_control``
bench on the schematic, is listed below. The budget needs at least +204 mV and
at most −119 mV for the ``Nx`` = 4 quad (``doc/budgets.rst``, section 2). The
crossings are in ``doc/corner_crossings.rst``.

=============  ====================  ====================
Corner         ``vctrl`` = 1.2 V     ``vctrl`` = 0 V
=============  ====================  ====================
``tt``         +358.5 mV             −284.5 mV
``slow_hot``   +249.6 mV             −242.9 mV
``fast_cold``  +412.1 mV             −277.0 mV
=============  ====================  ====================

4. Bandwidth trials
-------------------

The central trade is the gain-bandwidth of the stage-1 output node against the
offset at ``slow_hot``. It was judged twice: first on the schematic with lumped
wiring, then with the signal-path primitives drawn and extracted at the
driver's sizes.

4.1 Trials on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

These trials run on a copy of the schematic with 40 fF of lumped wiring
capacitance on each internal signal node (``python -m aloft_cells.driver.trial
40``), and the committed schematic holds no such element. The table of ``make
trials`` is in ``doc/driver_trials.rst``. Its rows change one thing at a time
from the plan's starting point.

The plan's own sizes (``Nx`` = 2 quad, 12 stage-2 units, RC2 = 100 Ω) reach
9.1 GHz at ``slow_hot``. An ``Nx`` = 2 device at 2 mA is in high injection,
and its low fT costs more than its smaller collector capacitance saves, so
``Nx`` = 4 lifts the bandwidth to 10.2 GHz. Going from 12 to 8 stage-2 units
takes it to 12.6 GHz at 13.8 dB, and RC2 = 120 Ω trades 0.3 GHz of that for
0.5 dB of gain (row ``rc2_120``, the sizes before section 4.3). The committed
sizing gives 15.49 dB and 14.05 GHz at ``slow_hot`` with at most 0.57 dB of
peaking.

4.2 Coupling inside the primitives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 40 fF of the schematic trials went to ground, but a matched pair's own
tracks couple its two sides, and a differential signal sees that coupling
twice. ``make driver-cells`` draws every primitive of the driver at its size,
named as its subcircuit in the schematic, and ``signoff extract
signoff/driver_cells.toml`` extracts them with capacitance only. ``make
coupling`` then sums, on each internal node of the driver, the capacitance of
the primitives on it to ground, to the node's partner and to other nets. The
figure of a node is its capacitance to ground and to other nets plus twice
its coupling to the partner.

The figures are listed below, first for the primitives as they were drawn
before (at the sizes before section 4.3), then for the new track plans at the
same sizes, then for the committed sizes. The ``c1`` and ``o1`` figures set
the bandwidth, while the coupling between the emitters of a pair lies across
its degeneration and adds to the emitter zero.

.. list-table::
   :header-rows: 1
   :widths: 12 26 26 26

   * - Node
     - Tracks side by side, sizes before (ground + other, partner, figure)
     - Shared channels, sizes before
     - Shared channels, committed sizes
   * - ``c1p``
     - 162.4, 197.3, 557.1 fF
     - 121.6, 20.8, 163.3 fF
     - 121.6, 20.8, 163.3 fF
   * - ``o1p``
     - 22.7, 25.5, 73.8 fF
     - 20.7, 3.3, 27.2 fF
     - 15.7, 3.5, 22.7 fF
   * - ``o1n``
     - 23.2, 25.5, 74.3 fF
     - 21.6, 3.3, 28.2 fF
     - 17.3, 3.5, 24.2 fF
   * - ``outp``
     - 24.3, 22.4, 69.2 fF
     - 21.4, 4.0, 29.4 fF
     - 15.6, 3.1, 21.8 fF
   * - ``e1p``
     - 158.0, 171.1, 500.1 fF
     - 163.0, 149.8, 462.5 fF
     - 170.1, 151.0, 472.1 fF
   * - ``e2p``
     - 48.4, 48.4, 145.2 fF
     - 50.6, 42.1, 134.8 fF
     - 42.3, 38.8, 119.9 fF

The first column is the library as it stood before this step, extracted with
the same configuration (the trial ``drawn`` below). The shared channels bring
the coupling of the input pair's collectors from 197 to 21 fF and that of the
stage-1 output from 25.5 to 3.3 fF, of which the load pair's end tracks gave
5.5 fF before they were spaced. The collector tracks of the input pair run
6 channels of about 115 µm a side in place of 12 rows. The emitter couplings stay large
because both sides' emitter tracks run over every row of units, and they are
left there. Of the other primitives, the quad couples its load collectors by
under 0.1 fF and its bases ``bl`` and ``bd`` by 7.4 fF, which are the
gain-control nets: 1 pF from each of them to ``vdd`` in a scratch copy left
the bandwidth unchanged at 4.98 GHz. The capacitor array couples its two top
plates by 28 fF, in parallel with the 0.43 pF between the emitters.

The side ``n`` of the stage-1 output carries 1.5 fF more than side ``p``. The
stage-2 pair is one row, whose edge channels hold the far track of one side
only, and the far track of the load pair's lower end is ``b2``. The pair
balance of the layout is judged in the next step.

The outer extent of each signal-path primitive at its driver size is listed
below in µm and µm² (the n-well ring, from the GDS of ``make driver-cells``). The track plans
add channel space, and the committed sizes move the stage-2 pair to one row
and widen RE1.

=============  ==========================  ==========================  ==========================
Instance       Before                      Channels, sizes before      Committed
=============  ==========================  ==========================  ==========================
``xin``        135.96 × 91.68 µm (12465)   135.96 × 99.02 µm (13463)   135.96 × 99.02 µm (13463)
``xre1``       100.36 × 13.43 µm (1348)    100.36 × 16.83 µm (1689)    160.36 × 16.21 µm (2599)
``xquad``      84.36 × 14.20 µm (1198)     84.36 × 14.20 µm (1198)     84.36 × 14.20 µm (1198)
``xrc1``       46.36 × 17.95 µm (832)      46.36 × 21.35 µm (990)      46.36 × 20.55 µm (953)
``xstage2``    55.56 × 34.80 µm (1934)     55.56 × 43.06 µm (2392)     109.16 × 21.73 µm (2372)
``xre2``       60.36 × 13.18 µm (796)      60.36 × 16.58 µm (1001)     60.36 × 16.58 µm (1001)
``xce``        80.36 × 74.56 µm (5992)     80.36 × 74.56 µm (5992)     80.36 × 74.56 µm (5992)
``xrc2``       50.36 × 17.49 µm (881)      50.36 × 20.89 µm (1052)     50.36 × 20.89 µm (1052)
Sum            25444 µm²                   27776 µm²                   28629 µm²
=============  ==========================  ==========================  ==========================

4.3 Trials with extracted primitives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make trials-extracted`` draws the signal-path primitives (``xin``,
``xre1``, ``xquad``, ``xrc1``, ``xstage2``, ``xre2``, ``xce``, ``xrc2``) at each
trial's sizes, extracts them, puts each extracted netlist in place of its
subcircuit in a copy of the schematic, and adds 20 fF of top-level wiring to
each internal node. Its table is the second section of ``doc/driver_trials.rst``
(written to ``doc/driver_trials_extracted.rst``, which that page includes). Its
targets are those of the schematic trials: 11.5 GHz and 13 dB at
``slow_hot`` and at most 0.7 dB of peaking at every corner.

With the primitives drawn as before (this mode run on the generators of commit
a2e9693, before the track plans changed, trial ``drawn``), the driver reached
6.53, 4.98 and 8.41 GHz at ``tt``, ``slow_hot`` and ``fast_cold``. The shared
channels alone (``tracks``) bring ``slow_hot`` to 10.04 GHz, and two rows of
stage-2 units in place of four (``stage2_rows``) to 10.13 GHz. The rest is the
capacitance of the devices: stage 2 with 6 units in one row (``stage2_6``)
reaches 11.26 GHz, and 80 input units in place of 96 (``input80``) would reach
12.04 GHz but raise the offset budget at ``slow_hot`` to 0.855 mV (section 5).
The stage-1 gain is therefore raised instead and partly spent on bandwidth:
RE1 = 6 Ω and RC1 = 130 Ω (``stage1_gain``) give 11.94 GHz with 0.60 dB of
peaking, and the committed RE1 = 4 Ω gives 11.73 GHz and 15.49 dB at
``slow_hot`` with at most 0.57 dB of peaking (``fast_cold``), an offset budget
of 0.742 mV and 11.01 mA of supply current.

The 40-sample offset σ of the extracted trials reads lower than on the
schematic (0.37 to 0.44 mV at ``tt`` against 0.51 to 0.56 mV). The extracted
netlists list the devices in another order, so each sample puts its draws on
other devices, and a 40-sample σ spreads by about 11 %. Over 200 samples at
``tt`` (``signoff sim signoff/driver.toml offset --samples 200``) the
committed trial's netlist gives 0.514 mV and its schematic 0.479 mV, against
a budget of 0.510 mV.

4.4 Node budget
~~~~~~~~~~~~~~~

The committed extracted trial sets the budget of each internal node: its
figure with the primitives as drawn plus the 20 fF of top-level wiring. The
layout's wiring-per-node check is held to it, and the wiring rows of
``signoff/driver_cells.toml`` hold each primitive's share. The budget is
listed below, as the larger of the two sides.

=========  ================  ==========  ==========  =================================
Node       Primitives        Top level   Budget      Primitives on the node
=========  ================  ==========  ==========  =================================
``c1``     163.3 fF          20 fF       184 fF      ``xin.c``, ``xquad.e``
``o1``     24.2 fF           20 fF       45 fF       ``xquad.c``, ``xrc1`` end, ``xstage2.b``
``out``    21.8 fF           20 fF       42 fF       ``xstage2.c``, ``xrc2`` end
``e1``     474.3 fF          20 fF       495 fF      ``xin.e``, ``xre1`` end
``e2``     121.0 fF          20 fF       141 fF      ``xstage2.e``, ``xre2`` end, ``xce``
=========  ================  ==========  ==========  =================================

It was set by the trial ``committed`` of ``make trials-extracted`` at the
commit that adds this section, at 11.73 GHz at ``slow_hot``. A node over its
budget takes bandwidth at ``slow_hot`` at about 0.085 GHz a femtofarad on
``o1``, 0.016 GHz on ``c1`` and 0.010 GHz on ``out``, while 20 fF on ``e1`` or
``e2`` moves it by less than 0.1 GHz (the 20 fF of top-level wiring removed
from one node pair at a time, in scratch runs of the ``ac`` bench on the
committed trial's netlist).

5. Offset
---------

The offset budget of the committed sizes (``python -m
aloft_cells.analysis.budgets --driver --steering 0.25 --steering-min
-0.18``; the measured steering curves end at ±250 mV) is listed below beside
the 40-sample Monte Carlo of the whole schematic.

=============  =========  =================  ===========
Corner         Budget σ   Monte Carlo σ      Target σ
=============  =========  =================  ===========
``tt``         0.510 mV   0.557 mV           0.70 mV
``slow_hot``   0.742 mV   0.789 mV           0.75 mV
=============  =========  =================  ===========

The Monte Carlo figures come from ``signoff run signoff/driver.toml`` on the
schematic with seeds 1 to 40. Over 300 samples (``make mc``,
``doc/monte_carlo.rst``) the sigma of the schematic is 0.498 mV at ``tt`` and
0.708 mV at ``slow_hot``, with means of 0.03 and 0.04 mV. On the C-extracted
layout it is 0.567 and 0.814 mV, with means of −0.01 mV at both, so the
layout is 0.06 mV over the ``slow_hot`` target while mean ± 3σ
(−2.45 to +2.43 mV) holds the ±3 mV row. The budget's largest terms at ``slow_hot`` are the input pair
(0.55 mV) and stage 2 over the stage-1 gain of 5.78 (0.47 mV).

The sizes were set against this budget and the bandwidth together
(section 4). Stage 2 went from 8 to 6 units for its capacitance on the
stage-1 output, which alone would raise the ``slow_hot`` budget to 0.81 mV.
RE1 went from 12 to 4 Ω, which raises the stage-1 gain from 4.91 to 5.78 at
``slow_hot`` and so shrinks the stage-2 term, and RC1 from 150 to 130 Ω, which
gives back part of that gain for the bandwidth of the stage-1 output. With 80
input units in place of 96 the budget would reach 0.855 mV, which fails the
40-sample row about one draw in five.

6. Input capacitance
--------------------

The ``ac`` bench reads the input capacitance of one side at 1 GHz from the
input current of an ideal differential source, 485 fF at ``tt``. By hand
(``python -m aloft_cells.analysis.input_capacitance``), one input unit at its
operating point has gm = 0.779 mS, cbe + cbep = 3.69 fF and cbc + cbcp =
1.37 fF. The base-emitter part is bootstrapped by the degeneration of the
side, 1 + 96 gm RE1 = 1.90, and the base-collector part sees the collector
node move by −0.879 of the base (the ``ac`` bench's operating point at
1 GHz). That gives 434 fF, 11 % below the bench. With the collector node held
at AC ground both ways, hand and bench give 318 fF and 329 fF.

7. Results on the schematic
---------------------------

The binding rows on the schematic, without wiring capacitance unless named,
are listed below. The figures come from ``signoff run signoff/driver.toml``
and the wired figures from ``make trials``.

.. list-table::
   :header-rows: 1
   :widths: 18 14 16 16 16 20

   * - Row
     - Limit
     - ``tt``
     - ``slow_hot``
     - ``fast_cold``
     - State
   * - ``gain_max``
     - ≥ 12 dB
     - 17.46 dB
     - 15.49 dB
     - 18.97 dB
     - met
   * - ``bandwidth``
     - ≥ 10 GHz
     - 31.2 GHz
     - 21.6 GHz
     - 43.9 GHz
     - met; 19.5, 14.1 and 26.3 GHz with 40 fF of wiring
   * - ``peaking``
     - ≤ 1 dB
     - 1.79 dB
     - 1.02 dB
     - 2.53 dB
     - missed without wiring; 0.34, 0.11 and 0.57 dB with 40 fF
   * - ``gain_range``
     - ≥ 20 dB
     - 84.1 dB
     - 50.8 dB
     - 109.2 dB
     - met
   * - ``gain_monotonic``
     - ≤ 0.1 dB
     - 4 × 10⁻⁷ dB
     - 0 dB
     - 9 × 10⁻⁵ dB
     - met
   * - ``gain_supply``
     - ≤ 1 dB
     - 0.09 dB
     - 0.08 dB
     - 0.19 dB
     - met
   * - ``control_current``
     - ≤ 30 µA
     - 27.0 µA
     - 21.7 µA
     - 33.3 µA
     - missed at ``fast_cold`` (section 3)
   * - ``supply_current``
     - ≤ 12 mA
     - 10.76 mA
     - 10.55 mA
     - 11.01 mA
     - met
   * - ``vce_dc``
     - ≤ 1.5 V
     - 1.218 V
     - 1.200 V
     - 1.227 V
     - met
   * - ``vce_transient``
     - ≤ 1.5 V
     - 1.308 V
     - 1.297 V
     - 1.304 V
     - met
   * - ``offset_nominal``
     - ±3 mV
     - 0.000 mV
     - 0.000 mV
     - 0.000 mV
     - met

The peaking without wiring comes from the emitter zero, which is sized for
the loaded node. At the corner crossings (``doc/corner_crossings.rst``) the
schematic peaks 2.09 dB at ``slow_cold``, 1.10 dB at ``fast_hot_low`` and
2.95 dB at ``passive_slow``. The C-extracted layout peaks 0.65, 0.03 and
1.07 dB there, and the R+C extraction 0.73, 0.09 and 1.16 dB, so the layout
misses the row at ``passive_slow`` alone, by 0.07 dB on C and 0.16 dB on R+C.
The control current at ``passive_fast`` is 30.03 µA on both netlists against
30 µA: the rppd section is ``bcs`` there, as at ``fast_cold`` (section 3).
Every other row holds at every crossing. The rows with samples are listed in section 8.

8. Rows with samples
--------------------

The rows drawn over 40 mismatch samples (seeds 1 to 40) are listed below.

=======================  ===============  =========================================
Row                      Limit            Result on the schematic
=======================  ===============  =========================================
``offset``               ±3 mV,           −1.57 to +1.77 mV at ``tt``
                         mean ± 3σ        (σ 0.557 mV)
``offset_hot``           ±3 mV,           −2.21 to +2.52 mV at ``slow_hot``
                         mean ± 3σ        (σ 0.789 mV)
``gain_range_mismatch``  ≥ 20 dB in       79.1 to 90.3 dB at ``tt``
                         every sample
=======================  ===============  =========================================

9. Stretch rows
---------------

The stretch rows are measured and printed and gate nothing. Their results on
the schematic (``signoff run signoff/driver.toml``, 40 samples for
``psrr_mismatch``) are listed below, except ``output_p1db``, which is given
on the C-extracted layout (``signoff sim signoff/driver.toml compression``
at the three corners, layout of ``d9918b5``).

=======================  ===============  ======================================
Row                      Limit            Result on the schematic
=======================  ===============  ======================================
``output_p1db``          ≥ 400 mVpp       402.3 mVpp at ``tt``, 414.1 at
                                          ``slow_hot``, 386.8 at
                                          ``fast_cold`` on the C-extracted
                                          layout; missed at ``fast_cold``
``input_noise``          ≤ 2 nV/√Hz       0.74, 0.99 and 0.58 nV/√Hz
``psrr``                 ≥ 40 dB          254 to 270 dB, which means nothing
                                          without mismatch
``psrr_mismatch``        ≥ 40 dB in       69.1 to 107.6 dB at ``tt``
                         every sample
``bandwidth_source``     ≥ 10 GHz         5.43, 4.43 and 6.63 GHz; 3.99 GHz
                                          at ``slow_hot`` with 40 fF of
                                          wiring; missed
``input_capacitance``    ≤ 300 fF         627, 722 and 537 fF; missed
``gain_supply_bottom``   ≤ 1 dB           1.70, 1.56 and 2.11 dB over 2.97 to
                                          3.63 V at ``vctrl`` = 0; missed
                                          (section 3)
=======================  ===============  ======================================

The compression bench takes the fundamental of the differential output at
1 GHz at input steps of 1, 10, 20, 30, 50, 100 and 200 mV on each side, then
halves four times the interval that ends at the first step past 1 dB of
compression, and interpolates the 1 dB point between the last two points
that bracket it (0.625 mV apart at every corner). The 1 mV step is the
small-signal reference, 17.49 dB at ``tt`` against the ``ac`` bench's
17.46 dB at 100 MHz on the same layout (``signoff sim signoff/driver.toml ac
--corner tt``). On the six tanh curves of ``tests/test_compression.py``,
whose 1 dB points are known, the bench lands within 0.77 % of each, and the
test holds it to 1 %. At ``fast_cold`` a scratch copy of the deck with
0.5 mV steps from 10 to 16 mV gives 386.95 mVpp against the bench's
386.83 mVpp. Fully switched, stage 2
puts I2 (RC2 ∥ 50 Ω) = 6.36 mA × 35.3 Ω = 0.224 V across the outputs, whose
square wave has a fundamental of 4/π times that, 572 mVpp (6.36 mA is the
stage-2 tail of the budget at ``tt``). The 200 mV step gives 594 mVpp at
``tt``, 4 % above. The 1 dB point is bounded by the floating load and RC2,
and below that by stage 1, whose 4 Ω of degeneration lets it compress
first. The degeneration was lowered for the offset at ``slow_hot``
(section 5).

The noise bench refers the differential output noise at 1 GHz to the input.
By hand, with the model card's base and emitter resistance of an ``Nx`` = 1
unit (rbx 25.8 Ω, rbi 82.1 Ω, re 28.5 Ω, each over 96 units), one input side
gives 4kT (1.12 + 0.30 + 4) Ω of thermal noise and 2kT/gm = 2kT × 12.9 Ω of
collector shot noise, 1.97 × 10⁻¹⁹ V²/Hz, and its load RC1 adds 4kT/RC1 over
the squared transconductance of the side, 1/(17.2 Ω), 0.38 × 10⁻¹⁹ V²/Hz. Two
sides give 0.68 nV/√Hz against the bench's 0.74 nV/√Hz at ``tt``; stage 2 and
the steering devices make up most of the rest.

The ``psrr`` bench drives ``vdd`` with 1 V of AC at 100 MHz and divides the
differential gain by the differential output from ``vdd``. The symmetric
schematic gives no differential output from ``vdd`` beyond numerical noise,
so the locked row reads 254 to 270 dB, and the project's row holds the same
figure in each of 40 mismatch samples. The outputs follow ``vdd`` in common
mode at −0.79 dB (``supply_common_db``), because RC2 hangs from ``vdd``.

10. Benches
-----------

The benches of ``signoff/driver.toml`` are listed below. Each is a plain
ngspice deck fed from ``{vdd}`` except ``vce``, which is a command bench.

==================  ==========================================================
Bench               Does
==================  ==========================================================
``ac``              gain at 100 MHz, −3 dB bandwidth and peaking at
                    ``vctrl`` = 1.2 V from an ideal differential source, the
                    same from 50 Ω a side, and the input capacitance of one
                    side at 1 GHz
``gain_control``    gain at 100 MHz at ``vctrl`` = 0, 0.6 and 1.2 V, and the
                    steering voltage at both ends; short, because the
                    ``gain_range_mismatch`` row runs it in 40 samples
``gain_law``        gain at 100 MHz over ``vctrl`` from 0 to 1.2 V in 50 mV
                    steps, the largest fall between steps, the slope at the
                    middle (0.6 V) and the steering at the middle and the top
``gain_supply``     the spread of the gain at 100 MHz over 2.97, 3.3 and
                    3.63 V at the middle of the law and at ``vctrl`` = 0
``offset``          DC sweep of the input difference over ±60 mV in 1 mV steps
                    at ``vctrl`` = 1.2 V, in two halves from zero; the null of
                    the output is interpolated
``dc``              supply current plus ``iref`` at ``vctrl`` = 0 and 1.2 V,
                    and the larger current into ``vctrl``
``compression``     fundamental of the output at 1 GHz over seven input
                    steps and four halvings about the first step past
                    1 dB, three periods each; the 1 dB point is
                    interpolated
``noise``           output noise at 1 GHz referred to the input
``psrr``            differential gain over the gain from ``vdd`` at 100 MHz
``vce``             ``benches/vce.py`` reads the netlist under test, finds every
                    ``npn13G2`` and holds each collector-emitter voltage over
                    a DC sweep of ``vctrl`` and the input common mode and over
                    an 8 ns transient with 0.2 V of drive on each input at
                    1 GHz and ``vctrl`` stepped from 1.2 to 0 V and back
==================  ==========================================================

Every bench sets start values on the reference pin and the tail nodes,
because from zero the first Newton step lets the self-heating of the
``npn13G2`` model turn to NaN, and a fresh operating point at the highest
input common mode then fails at ``tt``. Every bench takes the reference
current as the parameter ``iref`` (section 1).

Every deck also starts the stage-1 and stage-2 output and emitter nodes near
their levels. That cuts the Newton iterations of one operating point at ``tt``
from about 660 to about 15, and with the interface of section 3 it is needed:
with the reference pin and tail nodes alone, sample 78 of the 300-sample
offset run (``make mc``) lost its operating point at −60 mV of input
difference, and with the output nodes added it converges. With the sizes of
section 4 sample 176 at ``slow_hot`` lost it there again, so the offset sweep
now starts both of its halves at zero, where the start values hold. With them,
``gain_control`` over its 3 corners and 40 samples ran in 22 s on 8 cores,
against 59 s for ``tt`` and its samples with the old start values. A 25-point
sweep in place of the three points took 56 s for ``tt`` and its 40 samples.
Every operating point will cost more on the extracted netlist, so the sweep
was put in ``gain_law``, which runs at the three corners only:
9 s at ``tt``, 45 s at ``fast_cold`` and 102 s at ``slow_hot``, where about
400 iterations per operating point remain whatever the start values. Each
step of the supply sets ``vdd`` as the parameter and resets the netlist,
because altering the source alone left start values above the new supply
and one sample failed to converge. On the extracted layout the supply steps
were moved to their own bench, ``gain_supply``, which resets once a supply
and takes the bottom of the law from the middle's state, so the
``gate_to_ground`` fault, which runs the ``gain_supply`` row at the three
corners one after another, no longer waits for the 25-step law.

11. Faults
----------

The planted faults of the driver are listed below. Each is a patch that
``signoff`` applies to a copy of the project, which then rebuilds the layout
and the schematic (``make driver-layout schematics``), so a copy never keeps
the unpatched GDS.

=========================  =====================================  ========================
Fault                      Patch                                  Must fail
=========================  =====================================  ========================
``half_emitter_nominal``   half of input device A's units with    ``spec:offset_nominal``
                           their emitters open, in the pair
                           generator and in the schematic
                           (``half_emitter.patch``)
``tail_two_to_one``        the 1:60 group doubled in the size     ``spec:supply_current``
                           table (``tail_two_to_one.patch``)
``gate_to_ground``         gate B on a divider of one leg from    ``spec:gain_supply``
                           ``vdd`` and two to ``vss`` (2/3
                           ``vdd``), in the layout and the
                           schematic (``gate_to_ground.patch``)
``shorted_load``           a Metal4 strap with a via array onto   ``lvs``
                           each track across leg A of ``xrc1``
                           (``shorted_load.patch``)
``short_via``              the Via4 array that lands the ``e1n``  ``spec:path_difference``
                           drop on RE1's plate drawn over a
                           quarter of the drop
                           (``short_via.patch``)
=========================  =====================================  ========================

The half-emitter patch also had an entry against the 40-sample ``offset``
row. In a fault copy ``signoff`` runs the samples one after another, about
28 s each on the first extracted layout in CI, so that entry took
19 minutes and is left out of CI (``todo:fault:half_emitter_offset``); the
nominal entry catches the same patch at the three corners.

A first version of the supply-referred gate took the tap one leg below
``vdd`` (0.8 ``vdd``); it held the steering at its low end, where the gain
is flat against supply, and the CI run of 2026-12-21 reported it missed.
With gate B at 2/3 ``vdd`` the gain at ``vctrl`` = 0.6 V spreads 21.5 dB
over supply at ``tt`` (``signoff sim`` of ``gain_law`` on the patched
schematic).

Every patch was applied to a copy of the project and built: LVS of the copy
passed for all but ``shorted_load``, whose copy reports leg A of RC1 missing
and ``o1p`` merged with ``vdd``. In the ``short_via`` copy the ``e1`` paths
differ by 491 mΩ (the path check of ``benches/layout_checks.py paths`` on the
patched GDS), against 26.1 mΩ on the unpatched layout and the 50 mΩ of the
row. A single missing cut, as the fault was first written, no longer
reaches the row once RE1's tracks carry plates with Via3 arrays along
their whole length. The half-emitter patch
opens the emitters of the units of device A in the upper half of the
array, which holds half of them, so LVS stays clean in its copy.

12. Layout
----------

12.1 Floorplan
~~~~~~~~~~~~~~

``aloft_cells/driver/layout.py`` generates every primitive at its driver size
in one layout, places each as a subcell, and adds only wiring, ties, supply
rails, pins and the floating 100 Ω load (the kit's ``rppd`` PCell, 8 µm by
2.81 µm). The outline is 475 µm by 273.8 µm, 130,055 µm², so the area
stretch row (20,000 µm²) is missed; the primitives' own boxes and the load
take 50,541 µm² and the rest is channels, ties and the supply ring.

.. image:: vga_driver_layout.svg

The picture is written by ``python -m aloft_cells.driver.picture`` from the
built GDS. The placement of each instance is listed below (origin of the
primitive in µm, turned counterclockwise).

=============  ====================  ==========  ===========================================
Instance       Origin                Turned      Neighbours
=============  ====================  ==========  ===========================================
``xre1``       (0, 0)                0           under ``xin``, 18 µm channel for ``e1``
``xin``        (0, 76)               0           stage-1 column on x = 0
``xquad``      (0, 147)              0           on the pair's vertical axis
``xrc1``       (0, 172)              0           above the quad, ``o1`` rises straight into it
``xstage2``    (85, 146.75)          270°        bases at its two ends, beside the quad
``xre2``       (109.7, 143.25)       270°        tracks run along stage 2's length
``xce``        (163.8, 146.75)       270°        ``t1`` pad at its top, ``t2`` at its bottom
``xrc2``       (217, 143.75)         270°        then the load and the output pins
``xbank``      top-left (98.72,      0           under stage 2, grows right and down
               81.78)
``xcg``        (−131, 122)           0           above the gate taps of the dividers
``xrs``        (−178, 122)           0           left of ``xcg``
``xrl``        (−133, 145)           0           above ``xcg``
``xdiv1``-5    (−95 − 24k, 0)        0 or 180°   alternate turns, so the chains snake
=============  ====================  ==========  ===========================================

Stage 2 stands on its end so that its two base trunks face ``o1p`` and
``o1n`` at equal distance: the two Metal5 branches from the quad's load
collectors to stage 2's bases are 125.1 µm and 126.1 µm long and run 6 µm
apart where they are parallel. The emitter network, the capacitor array and
RC2 follow stage 2 to the right with their tracks along its length, and the
bank sits under them, so ``t1`` and ``mid`` cross no signal net.

Stage 2 is placed beside the input pair's right edge, 16.8 µm from the
nearest unit, not on its vertical axis. No simulation sees a thermal
gradient, so the ``thermal`` bench (``python -m aloft_cells.analysis.thermal``)
puts a number on it: every dissipating device of the schematic's operating
point at maximum gain is a point source on a half-space of silicon
(ΔT = P / 2πkr, with k at the corner's temperature), placed where the GDS
draws it, and the mean rise over the pair's A units less that over its B
units, times the unit's dV\ :sub:`BE`/dT from a short ngspice run, is the
input offset. The bench's test holds the model against a hand calculation
of one source and two units. The row ``thermal_offset`` (±100 µV, the
layout's share of the 0.1 mV target of section 5.5) holds at every corner,
as listed below from ``signoff run signoff/driver.toml`` on the committed
layout.

==============  =============  ==================  ======================
Corner          Offset         Stage 2's share     Same heat, A left of
                                                   the axis, B right
==============  =============  ==================  ======================
``tt``          +0.117 µV      −0.243 µV           78.9 µV
``slow_hot``    +0.185 µV      −0.326 µV           103.3 µV
``fast_cold``   +0.088 µV      −0.182 µV           62.3 µV
==============  =============  ==================  ======================

The pair is common-centroid in both axes (side B is side A turned about the
pair's centre), so the heat of the bank (19.1 mW at ``tt``), stage 2
(4.6 mW) and the quad (3.3 mW) reaches both sides alike to within 0.1 mK.
Moving stage 2 further away would change nothing the rows can see. The
model leaves out the die edges, the back side and heat spreading in the
metal.

12.2 Routing
~~~~~~~~~~~~

Signals run on Metal3 and Metal4 in the channels and on Metal5 over
instances: the two ``e1`` straps lie on Metal5 over the input pair's emitter
trunks, with a Via4 array on the emitter pad of every row, and the ``o1``
branches and ``mid`` cross instances on Metal5. ``vdd`` runs on a ring of
TopMetal2 around the block and ``vss`` on a ring of TopMetal1 under it, so
each instance's n-well ring is strapped up to TopMetal2 and its p+ ring to
TopMetal1 and the two supplies cross without a via. ``xre2`` has no room for
straps and is joined to ``xstage2``'s rings on Metal2. No supply strap
crosses the capacitor array.

Every wire and via array is sized for its branch's largest DC current with
``iref`` at 109 µA and the bank's largest ratio error, plus 10 %: 4.55 mA a
side in stage 1 (13 cuts a level) and 7.13 mA in stage 2 (20 cuts a level).
The emitter, tail, load and degeneration paths of each pair are mirror
images with equal cut counts; where the two sides land on tracks 2.6 µm
apart, the farther side's drop is drawn wider to the same number of squares.
``inp`` and ``inn`` (150 µm against 279 µm) and ``bl`` and ``bd`` are not
length-matched, because the pair's and the quad's trunks of the two sides
sit at opposite ends of those primitives.

The two degeneration pairs are drawn at their driver size with options of
``rppd_load_pair`` that the library's default leaves off, listed below.
Each segment of RE1 is 16 Ω, most of it the heads, so a Via1 cut of 9 Ω
(Magic's value) or a track of a few squares on its way is a large part of
it. The segments of each leg follow A B B A A B B A, so both legs have the
same summed distance from the row's centre, where the drops land, as well
as the same centroid.

=========  =======  ============  ==========  ==============  =========================
Pair       Leg      Track width   Stub        Via1            Plate on the tracks
=========  =======  ============  ==========  ==============  =========================
RE1        4 Ω      3.0 µm        13 µm       up to track     Metal4, whole length
RE2        20 Ω     2.0 µm        3.4 µm      up to track     Metal4, short of the
                                                              other side's run
RC1, RC2   130 Ω,   0.6 µm        0.5 µm      on the pad      none
           120 Ω
=========  =======  ============  ==========  ==============  =========================

Both ``e1`` drops come down on Metal5 beside RE1's centre and land through
Via4 arrays on their tracks' plates, and ``t1`` has one Metal4 plate over
both bottom tracks. Each of stage 2's two Metal4 emitter tracks carries a
Metal5 strap with Via4 cuts along its whole length, which leaves over the
end dummy for the ``e2`` column, so the side's current no longer passes
the two-cut joint between the track and its trunk; the trunks also widen to
5 µm once they leave the ring. The ``e2`` wires to the capacitor array run
4 µm wide on TopMetal2. The inputs run 4 µm wide on Metal3 from the pins to
the pair's base trunks, doubled on Metal4 east of the ``ti`` column, and the
``o1`` branches land on stage 2's base trunks through a 4 µm stack.

12.3 Checks
~~~~~~~~~~~

DRC (the kit's deck) and LVS (Magic and netgen) pass under ``signoff run
signoff/driver.toml``. The ring and dummy rule judges each primitive placed
in the driver in its own frame and passes. The kit's KLayout LVS deck
(``make lvs-kit``) compares the driver hierarchically and extracts the tap
devices and dummies that the driver's schematic leaves out of its
primitives, so it reads ``build/lvs-kit/vga_driver.spice`` instead, which
``python -m aloft_cells.driver.kit_netlist`` (``make kit-netlist``) writes
from the same size table: the schematic with each primitive's dummies as its
generator draws them, and its ``ptap1`` and ``ntap1`` with the area and
perimeter of the rings and rails its generator plans. The top cell draws no
substrate tie, and the deck extracts the substrate of each cell apart, so
that netlist puts the output load's body on a net of its own. The deck
matches the driver against it, in about 13 s.

The kit's deck runs TM2.bR, 5 µm of TopMetal2 beside a line wider than 5 µm
over a parallel run of more than 50 µm, as the separation between TopMetal2
and its wide part with shielding on. A line that is wide over its whole
width has its own edge on the wide part's edge, which shields it, so the
deck reports no such line: two 6 µm lines 4.22 µm apart over 95 µm
(``tests/cases/wide_space/apart.json``) pass the deck's TopMetal2 table
(``run_drc.py --table=topmetal2``, run on 2026-12-24). ``python -m
aloft_cells.rules.wide_space`` (``make check-wide-space``, a step of CI)
takes the same wide part and projection limit with shielding off, which
also reports a notch between two wide straps of one polygon. In the driver,
``xcg``'s n-ring strap runs up to the ``vdd`` rail on TopMetal2 beside the
dividers' 6 µm ``vdd`` feed over 95 µm; it is 5 µm wide and 5.22 µm from
the feed, and the check passes. ``tests/faults/wide_strap.patch`` draws the
strap 6 µm wide, 4.22 µm from the feed, and ``tests/test_wide_space.py``
builds a patched copy and finds that gap. The deck builds M1.e, M1.f, Mn.e
and Mn.f in the same way; a run of this check's construction with those
rules' values on every GDS of ``make layout`` (on 2026-12-24, not
committed) found no case, and the own check covers TM2.bR alone.

The project's own layout checks run as benches of ``signoff/driver.toml`` and
are listed below with their figures on the committed layout.

=====================  =============================================  =========  ============
Row                    Figure                                         Limit      Layout
=====================  =============================================  =========  ============
``current_density``    worst needed over drawn width or cut count     1.0        3.92
``path_difference``    worst difference between the sides             50 mΩ      26.12 mΩ
``path_total``         worst side over its allowance                  1.0        3.70
``node_wiring``        worst node over its budget                     1.0        see 12.4
``pair_balance``       worst pair difference (stretch)                3 %        see 12.4
=====================  =============================================  =========  ============

The current-density check reads the GDS, finds each top-level net and the
primitive ports it reaches, and solves each meshed net as resistors from the
technology LEF with each port feeding its own largest current in turn. Its
nine misses are all where a primitive's 1 µm Metal2 trunk is carried out of
the primitive's ring at the trunk's pitch: the stage-2 collector and emitter
trunks and the bank's 1:60 output at 7.13 mA need 3.92 µm, the stage-1
collector trunks, the dump trunk and the bank's 1:40 output at 4.55 mA need
2.50 µm. A wider trunk option in the pair, quad and bank generators closes
these.

The path-resistance check takes the route of least resistance through the
drawn top-level wiring from one port to the other (arrays that join the same
two shapes counted together) with the LEF's sheet and cut values. The
figures of each side are listed below.

==========  ============  ============  ===============  ==========
Path        p side (Ω)    n side (Ω)    Difference (mΩ)  Allowance
==========  ============  ============  ===============  ==========
``e1``      3.699         3.673         26.12            1.0 Ω
``t1``      6.448         6.448         0.00             5.0 Ω
``o1``      2.951         2.951         0.34             1.3 Ω
``e2``      1.739         1.751         11.92            2.0 Ω
``mid``     6.057         6.057         0.00             5.0 Ω
==========  ============  ============  ===============  ==========

Every path holds the 50 mΩ between its sides. The totals miss. The check
counts each box over its whole length wherever the route enters and leaves
it, and each small array on its own, so on the ``e1`` path the 8 µm Metal5
strap counts 1.30 Ω over its 100 µm and the two-cut Via4 array on one
emitter pad 0.83 Ω, though 48 such arrays feed the strap side by side. The
R+C extraction of section 12.5 is the figure that the rows use.

One extracted net's capacitance was compared with a hand sum
(``python -m aloft_cells.analysis.net_capacitance``, run by pytest). From the
drawn top-level boxes of ``bl`` (Metal2 to Metal4) and the LEF's area and
edge capacitance the hand figure is 16.83 fF, against 17.25 fF to ground in
the extracted netlist. The extracted net also holds 19.0 fF of coupling, of
which 12.3 fF is to ``bd``, mostly along the quad's two base tracks.

12.4 Wiring per node and pair balance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The node figures of the extracted layout (capacitance to ground and to other
nets plus twice the coupling to the partner, ``benches/balance.py`` on the C
extraction of ``signoff run signoff/driver.toml``) are listed below against
the budget of section 4.4.

=========  ==============  ==============  ==========  ==========================
Node       p side          n side          Budget      State
=========  ==============  ==============  ==========  ==========================
``c1``     175.7 fF        175.7 fF        184 fF      held
``o1``     41.6 fF         42.4 fF         45 fF       held
``out``    58.4 fF         61.7 fF         42 fF       over, ratio 1.469
``e1``     582.7 fF        593.8 fF        495 fF      over, ratio 1.200
``e2``     182.5 fF        197.1 fF        141 fF      over, ratio 1.398
=========  ==============  ==============  ==========  ==========================

``o1``, the node that sets the bandwidth, holds its budget with 2.6 fF to
spare. ``e1`` and ``e2`` went over when RE1's and RE2's tracks were widened
and plated and their contacts made full width (section 12.7), which the
gain and peaking rows need on the R+C extraction, and again when stage 2's
emitter tracks were strapped and the inputs widened under the ``e1`` straps
(section 12.8); 20 fF on ``e1`` or ``e2``
moves the bandwidth at ``slow_hot`` by less than 0.1 GHz (section 4.4). The
output nets carry 7.13 mA on about 3.9 µm of Metal4 from stage 2 to RC2,
the load and the pins; moving the long run to TopMetal2 did not lower the
node (section 12.7), so most of it lies at the load and the pins. At
0.010 GHz/fF the 19 fF over the budget cost about 0.2 GHz at ``slow_hot``.

The capacitance difference between the two nets of each pair is 0.0 % for
``c1``, 2.0 % for ``o1``, 2.7 % for ``e1``, 5.8 % for ``out``, 10.2 % for
``e2``, 20.7 % for ``bl`` and ``bd`` and 26.8 % for ``inp`` and ``inn``,
whose 4 µm wires run 150 µm and 279 µm to the pair's base trunks at its two
ends. The
pair-balance row is a stretch row until every pair holds 3 %. On the R+C
extraction its resistance figure is the plain sum of a net's wiring
resistors, which follows how finely the extraction cuts a net more than the
resistance between its ends, so the effective resistances of section 12.5
are the figures to read.

12.5 Rows on the extracted layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every row of ``signoff/driver.toml`` runs on the layout with Magic's C
extraction, at the three corners and in the samples. The rows that wire
resistance moves also run on the R+C extraction in ``signoff/driver_rc.toml``
(named ``driver-rc``, a variant of the driver) at the three corners, without
samples. The binding rows are listed below on the schematic (section 7), on
the C extraction and on the R+C extraction, at the worst corner of each,
from ``signoff run`` of both configurations on the committed layout.

=====================  ==========  =====================  =====================  =====================
Row                    Limit       Schematic              C extraction           R+C extraction
=====================  ==========  =====================  =====================  =====================
``gain_max``           ≥ 12 dB     15.49 (``slow_hot``)   15.49 (``slow_hot``)   16.11 (``slow_hot``)
``bandwidth``          ≥ 10 GHz    21.6 (``slow_hot``)    11.93 (``slow_hot``)   11.64 (``slow_hot``)
``peaking``            ≤ 1 dB      2.53 (``fast_cold``)   0.75 (``fast_cold``)   0.82 (``fast_cold``)
``gain_range``         ≥ 20 dB     see section 7          50.8 (``slow_hot``)    not run
``offset`` (3σ, 40)    ±3 mV       see section 8          −1.80 (``tt``)         not run
``offset_nominal``     ±3 mV       0                      0.00                   +0.45 (``slow_hot``)
``offset_hot``         ±3 mV       see section 8          −2.57 (``slow_hot``)   not run
``supply_current``     ≤ 12 mA     11.01 (``fast_cold``)  11.01 (``fast_cold``)  not run
``vce_dc``             ≤ 1.5 V     see section 7          1.227 (``fast_cold``)  not run
``vce_transient``      ≤ 1.5 V     see section 7          1.310 (``tt``)         not run
``control_current``    ≤ 30 µA     33.3 (``fast_cold``)   33.34 (``fast_cold``)  not run
=====================  ==========  =====================  =====================  =====================

On both extractions every binding row but ``control_current`` holds, and the
bandwidth at ``slow_hot`` meets the design target of 11.5 GHz on both. The
R+C figures at the three corners are listed below, with the rows that add
the wiring Magic leaves out.

========================  ==============  ==============  ==============
Row                       ``tt``          ``slow_hot``    ``fast_cold``
========================  ==============  ==============  ==============
``gain_max_rc``           18.09 dB        16.11 dB        19.59 dB
``bandwidth_rc``          15.96 GHz       11.64 GHz       21.31 GHz
``peaking_rc``            0.49 dB         0.17 dB         0.82 dB
``offset_nominal_rc``     +0.42 mV        +0.45 mV        +0.40 mV
``gain_max_cells``        16.56 dB        14.82 dB        17.78 dB
``bandwidth_cells``       10.84 GHz       8.13 GHz        13.88 GHz
``peaking_cells``         0.04 dB         0.00 dB         0.15 dB
``offset_nominal_cells``  +0.43 mV        +0.46 mV        +0.41 mV
========================  ==============  ==============  ==============

The ``_cells`` rows are the same decks with the wiring that Magic leaves
without resistance added (section 12.8); ``bandwidth_cells`` misses at
``slow_hot`` and is listed in ``signoff/pending``.

The R+C gain lies above the C figure because the load wiring adds to RC1
and RC2. The +0.40 to +0.45 mV of systematic offset on the R+C extraction is
over the 0.1 mV that section 5.5 allows the layout, though far inside the
row. The first drawn layout gave 10.16 dB, 3.84 dB of peaking and −3.50 mV
on the same rows; section 12.7 lists how they were closed.

12.6 Extraction and run time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic's R+C extraction carries resistance where a net reaches a resistor or
a MOS device (``e1``, ``t1``, ``e2``, ``mid``, the loads' ends) and none on
nets that reach only HBTs (section 12.8). On the R+C netlist every operating
point needs gmin stepping, and the whole specification on it took 24 min of
wall time and 148 CPU-minutes in the first layout's trial, with 12 of the 40
``gain_control`` samples losing the operating point. The whole specification
therefore runs on the C extraction, and the rows that resistance moves run
on the R+C netlist in ``signoff/driver_rc.toml`` at the three corners and at
the ``passive_slow`` crossing, without samples. Both set 1 TΩ from every node
to ground (``rshunt``), so that dynamic gmin stepping finishes, and a gmin
factor of 3 (``gminfactor``), so that true gmin stepping, where it is still
needed, takes seconds. KLU is not used: it found the R+C matrix singular at
``slow_hot`` once RE1's tracks carried plates.

The times of one run of each bench on the extracted layout at ``tt`` are
listed below, from the CI run of ``12b4302`` on a clean clone, in which the
driver's run shared the 8 cores with the tests, the other configurations
and a 300-sample Monte Carlo run on 3 further cores, so they are about
twice those of a quiet machine.

================  ======================  ======================
Bench             C extraction            R+C extraction
================  ======================  ======================
``ac``            68 s                    354 s
``gain_control``  77 s a sample           not run
``gain_law``      557 s                   not run
``offset``        22 s a sample           156 s
``dc``            11 s                    not run
``vce``           223 s                   not run
``compression``   531 s                   not run
``noise``         15 s                    not run
``psrr``          42 s a sample           not run
``thermal``       8 s                     not run
``cell_wiring``   not run                 340 s
================  ======================  ======================

That CI run finished green in 37 min 10 s of wall time with 144 minutes of
CPU time, against 25 minutes on 8 cores; the driver's run took 36 min (spec
1528 s, faults 630 s, of which the half-emitter copy's offset at
``fast_cold`` took most). With ``gminfactor`` = 3 that offset sweep, which
fell back to true gmin stepping at its first point and two more, took 39 s
against 268 s (scratch runs of the copy's deck on one core). The offset
bench sweeps in one triangle at 2 mV steps, so a sample solves one operating
point from the start values (41 s to 18 s for one sample's deck in scratch
runs on one core). Every operating point of
``gain_law`` starts afresh, so its 25 control steps cost 25 operating points
at each corner. In a fault copy ``signoff`` runs a row's corners and samples
one after another, so the supply steps that the ``gate_to_ground`` fault
needs are a bench of their own (``gain_supply``).

The ``vce`` transient was shortened from 12 ns at 10 ps to 8 ns at 20 ps, with
both ``vctrl`` steps kept, and ``compression`` from four periods at 5 ps to
three at 10 ps, with the last two integrated as before.

12.7 Closing the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The misses of the first drawn layout on the R+C extraction were closed in
the layout, without a change of size. Each attempt is listed below with the
R+C figures at the worst corner (gain and bandwidth at ``slow_hot``, peaking
at ``fast_cold``, offset at its largest) and the node ratios of the same
run, from ``signoff run signoff/driver_rc.toml`` on the working copy of each
attempt. Attempt 4 is the layout on which the attempts of section 12.8 build.

===  ==================================================  ========  ========  ========  ========  ========================
No.  Change                                              Gain      Band-     Peaking   Offset    Node ratio
                                                         (dB)      width     (dB)      (mV)      (e1, e2, out)
                                                                   (GHz)
===  ==================================================  ========  ========  ========  ========  ========================
0    first layout: 0.6 µm tracks, 0.5 µm stubs on        10.16     16.90     3.84      −3.50     1.03, 1.05, 1.43 (C)
     every pair, drops landing by RE1's centre
1    RE1 3 µm tracks and 13 µm stubs with Metal4         15.20     12.21     1.01      +0.39     1.15, 1.17, 1.54
     plates, RE2 2 µm and 3.4 µm, RC1 and RC2 1.2 µm
     tracks; legs in A B B A A B B A; default solver
     in place of KLU, which lost the operating point
     at ``slow_hot``
1b   as 1 without RE1's plates                           14.97     12.31     1.01      +0.60     1.12, 1.19, 1.54
2    stage 2's emitter trunks widened out of the ring,   15.20     12.25     1.00      +0.39     1.15, 1.19, 1.54
     ``e2`` on TopMetal2 4 µm wide
3    Via1 under the whole stub in every pair, RE2's      15.36     11.88     0.81      +0.40     1.17, 1.24, 1.59
     tracks plated, ``mid`` landing lengthened
4    RC1 and RC2 back to 0.6 µm tracks and pad vias      16.11     11.72     0.79      +0.45     1.17, 1.24, 1.45
5    the long ``out`` runs on TopMetal2 (not kept)       not run   not run   not run   not run   1.17, 1.24, 1.46
===  ==================================================  ========  ========  ========  ========  ========================

Zeroing the wiring resistors of one net group at a time in the R+C netlist
of attempt 1 at ``fast_cold`` (scratch runs of the ``ac`` deck) showed where
the peaking came from: 0.37 dB of it from the ``e2`` wiring and 0.19 dB from
``mid``, against 0.02 dB from ``e1``. The resistance between stage 2's
emitters and RE2's segments raised RE2 by about a tenth, which lowers the
emitter zero below the pole it was placed against. In the R+C netlist each
RE2 segment end then held about 3 Ω of contact and Via1 (Magic counts 9 Ω a
Via1 cut and 15 Ω a poly contact), which the tall Via1 array of attempt 3
cut.

The node budgets of ``e1`` and ``e2`` were met only by attempt 0, where the
gain and peaking rows missed. The budget is the extracted primitives as
first drawn plus 20 fF, and the wider, plated tracks that the rows need add
about 70 fF to ``e1`` and 34 fF to ``e2``. Attempt 1b kept RE1's tracks bare
(``e1`` 1.12) and raised the offset to +0.60 mV. These three attempts and
section 4.4's finding that 20 fF on these nodes moves the bandwidth by less
than 0.1 GHz are the analysis behind ``node_wiring``, which stays listed
with its figures. The ``out`` node kept its ratio through attempts 0, 1 and 5
(1.43, 1.54, 1.46).

12.8 Wiring that the extraction leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic's R+C extraction gives no resistance to a net that reaches only HBTs:
every unit of the input pair, the quad and stage 2 hangs on the node of its
net's label, and the wiring on the way, inside those cells and out to the
label, has none (``inp`` and ``inn`` carry no wiring resistor at all).
``signoff`` notes this for the wires to an ``npn13G2``. The ``cell_wiring``
bench of ``signoff/driver_rc.toml`` stands in for it: ``python -m
aloft_cells.analysis.hbt_wiring`` meshes each cell's metal from the GDS and
solves, for each side of each net, the resistance from the units (each
carrying an equal share of the side's current) on through the driver's
wiring to the label, with Magic's own sheet and cut values (88 mΩ/sq on
Metal2 to Metal5, 9 Ω a Via1 to Via4 cut); the bench ties each side's units
to its net through that resistance and runs the ``ac`` and ``offset`` decks
again. Its test holds the mesh against a hand figure on a small drawn cell,
and with every inserted resistor at 1 mΩ the bench gives the plain R+C
figures within 0.001 dB and 0.0001 mV (``tests/cases/cell_wiring``). The
technology LEF's values (103 mΩ/sq, 20 Ω a cut) equal Magic's
high-resistance corner and give lower figures.

The inserted resistances of the committed layout (Magic's values, from the
bench's log at ``tt``) are listed below.

==========================  ==============  ==============
Cell and net                p side (Ω)      n side (Ω)
==========================  ==============  ==============
``xin`` bases (``inp``)     8.71            9.08
``xin`` collectors          5.96            6.29
``xin`` emitters            1.69            1.69
``xquad`` collectors        10.18           10.20
``xquad`` emitters          2.17            2.17
``xquad`` bases (``bl``)    32.54           36.13
``xquad`` bases (``bd``)    49.18           45.59
``xstage2`` bases (``o1``)  32.44           32.50
``xstage2`` collectors      17.82           18.41
``xstage2`` emitters        3.29            3.30
==========================  ==============  ==============

The attempts on these rows are listed below, with the figures at ``tt``,
``slow_hot`` and ``fast_cold``.

===  ==============================================  =====================  =====================
No.  Change                                          Gain (dB)              Bandwidth (GHz)
===  ==============================================  =====================  =====================
A    attempt 4 of section 12.7                       13.53, 12.14, 14.40    6.95, 5.49, 8.56
B    inputs 4 µm wide on Metal3 (from 1 µm), a       16.56, 14.82, 17.78    10.91, 8.18, 13.99
     Metal5 strap on each of stage 2's emitter
     tracks (stage 2's emitters 19.6 to 3.3 Ω)
C    B with the ``o1`` branches 2 µm wide (from      16.56, 14.83, 17.79    10.77, 8.09, 13.78
     0.6 µm) and a 4 µm stack onto stage 2's base
     trunks (bases 35 to 20 Ω, ``o1`` 3 fF more)
D    B with C's stack and 0.6 µm branches            16.56, 14.82, 17.78    10.84, 8.13, 13.88
     (committed)
===  ==============================================  =====================  =====================

Zeroing one group of the inserted resistors at a time in attempt C at
``slow_hot`` (scratch runs of the bench's ``ac`` deck) gives 9.59 GHz without
the input wiring, 8.99 GHz without the stage-1 collector wiring, and 7.96 to
8.23 GHz for every other group, against 8.09 GHz with all of them. About
4.4 Ω of each input and most of the collector figure lie inside
``hbt_pair_abba``: its base and collector tracks are 0.6 µm of Metal3 over
115 µm channels, joined to their 1 µm trunks by two cuts. Widening them
would add capacitance that the driver-cells wiring rows hold at their limits
(``input_collectors`` 158 fF, ``input_emitters`` 449 fF); a first try with
wider emitter stacks alone put four of those rows over by 0.1 to 9 fF and
was not kept. ``bandwidth_cells`` therefore stays listed at 8.13 GHz.
