.. ------------------------------------------------------------------
.. design_review.rst   failing cases of vga_driver and their tests
.. ------------------------------------------------------------------

========================
vga_driver design review
========================

``vga_driver`` is an inductorless, DC-coupled, two-stage differential driver
that runs from 3.3 V and drives an on-chip 100 Ω differential load. Stage 1
is a degenerated input pair whose currents are split by single-instance
steering devices between the load and a dump path to ``vdd``, and stage 2 is a
degenerated pair with an RC emitter network. The block is assembled only from
the library's matched primitives, and ``vctrl`` sets the gain through an
``sg13_hv_nmos`` interface. No specification limit was eased to close a case.

The driver exists as a schematic (``schematics/vga_driver.spice``) and as a
layout (``aloft_cells/driver/layout.py``). Sections 1 to 3 name the test or
run that first held each case, most of them on the schematic; section 4
names the one that holds it now on the extracted layout. The design and its
figures are in ``doc/vga_driver.rst``.

1. Failing cases of the first round
-----------------------------------

The eight cases of the first review round and the test or run that holds each
fix are listed below, most serious first.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Gain-control interface drawn as an HBT pair from the ground-referenced
       ``vctrl`` to loads at ``vdd``. Its HBTs sit at VCE 2.2 to 3.3 V, and the
       gain range falls to about 6 dB below 0.9 V of ``vctrl``.
     - high
     - The interface holds no HBT. It is an ``sg13_hv_nmos`` pair
       (``hvnmos_cg_pair``) whose gates are fed from ``vctrl`` and ``vdd``
       through ``rppd`` dividers, with ``rppd`` loads to ``vdd``.
     - The ``vce`` bench finds every ``npn13G2`` in the netlist (212 in the
       schematic) and holds each in DC over ``vctrl`` from 0 to 1.2 V and the
       input common-mode range, and in a transient with full drive and
       ``vctrl`` steps, at every corner. ``gain_control`` prints the steering
       voltage at both ends of ``vctrl``.
   * - 2
     - Tail mirrors at ``l`` = 0.45 µm gain about a third in ratio over drain
       voltage at ff and −40 °C. Supply current reaches 12.1 to 12.8 mA at
       ``fast_cold``, and the margin assumed a VBE of 0.87 V.
     - medium
     - Every mirror is drawn at ``l`` = 1 µm, and the tails come from one
       ``hvnmos_mirror_bank``.
     - ``dc`` bench at ``vctrl`` = 0 and 1.2 V at every corner (row
       ``supply_current``), the ``tail_two_to_one`` fault, and the bank's
       drain-voltage rows in ``signoff/primitives.toml``.
   * - 3
     - Offset budget of 0.9 mV (1σ) with the stage-2 term understated and the
       steering and wiring terms missing. The 40-sample row then fails about
       one time in four.
     - medium
     - 96 ``Nx`` = 1 input units a side, steering well above +190 mV at
       maximum gain, and targets of 0.7 mV (``tt``) and 0.75 mV
       (``slow_hot``). The budget is held against Monte Carlo of the whole
       schematic.
     - Rows ``offset`` and ``offset_hot`` (40 samples each), ``make budgets
       --driver`` and the comparison in ``doc/vga_driver.rst``.
   * - 4
     - Bandwidth short at ``slow_hot``, where every pole is slower by 1.23 to
       1.29, and peaking that moves at the passive-against-transistor
       crossings.
     - medium
     - Every sizing trial is judged at ``slow_hot`` on a copy of the schematic
       with 40 fF of wiring on each internal signal node. The quad ``Nx`` and
       the stage-2 unit count were chosen by these trials.
     - ``ac`` bench at every corner (rows ``gain_max``, ``bandwidth``,
       ``peaking``), ``make trials`` (``doc/driver_trials.rst``) and the
       crossings on the C- and R+C-extracted layout beside the schematic
       (``python -m aloft_cells.analysis.crossings``,
       ``doc/corner_crossings.rst``).
   * - 5
     - A steering swing of 60 mV gives 20.4 dB of gain range at 27 °C but
       17.4 dB at ``slow_hot`` and 14.9 dB at the fast, hot crossing.
     - medium
     - The interface drives the steering from −243 to +250 mV at
       ``slow_hot`` and wider at the other corners.
     - ``gain_control`` bench at every corner and in 40 samples (rows
       ``gain_range`` and ``gain_range_mismatch``).
   * - 6
     - Planted faults that can pass unseen: rule NW.f misses a zero gap and a
       ring under ThickGateOx, and an offset sweep narrower than about ±30 mV
       misses the 18 mV half-emitter shift.
     - low
     - The spacing fault sits on the HBT pair's ring outside ThickGateOx with
       a 0.12 µm gap. The offset sweep spans ±60 mV, and the half-emitter
       fault has one entry for each offset row.
     - Faults ``ring_spacing`` (``signoff run signoff/primitives.toml``),
       ``half_emitter_offset`` and ``half_emitter_nominal`` (``signoff run
       signoff/driver.toml``).
   * - 7
     - The kit's KLayout LVS deck had no owner, because ``signoff`` matches
       layouts with Magic and netgen.
     - low
     - ``make lvs-kit`` runs the kit's ``run_lvs.py`` on every library cell.
     - ``make lvs-kit`` in CI.
   * - 8
     - Output 1 dB compression of 255 to 390 mVpp against the 400 mVpp
       stretch row.
     - low
     - None; the load is the specification's.
     - ``compression`` bench (stretch row ``output_p1db``, missed at
       ``fast_cold`` with 386.8 mVpp on the C-extracted layout and listed
       in ``signoff/pending``).

2. Cases of the second round
----------------------------

The cases of the second round and the test or run that holds each are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 4 32 30 34

   * - No.
     - Case
     - Fix
     - Test or run
   * - 9
     - The area spread of the single-instance steering devices adds 0.42 mV
       (1σ) of offset at ``tt`` and 1.03 mV at ``slow_hot`` with +90 mV of
       steering.
     - The interface gives +250 mV or more at maximum gain at every corner of
       the specification, where the term is 0.025 mV at ``slow_hot`` (``make
       budgets --driver`` at +250 mV).
     - Row ``offset_hot`` (40 samples at ``slow_hot``), ``gain_control``
       (``steer_max_mv``), the quad's rows ``quad_mismatch_hot`` and
       ``quad_mismatch_driver``, and ``make budgets --driver``.
   * - 10
     - The half-emitter fault cannot be drawn by halving ``Nx`` = 1.
     - Half of one input device's units become dummies with every terminal on
       ``vss``.
     - Fault patch ``tests/faults/half_emitter.patch``, entries for
       ``offset`` and ``offset_nominal``. The driver layout does not exist
       yet, so the patch changes the schematic writer alone.
   * - 11
     - The ``slow_hot`` offset budget of 0.85 mV fails the 40-sample statistic
       12 % of the time.
     - Hot unit data measured (``make characterise``), 96 input units, and
       the stage-2 count chosen against bandwidth and offset together.
     - Row ``offset_hot``; ``doc/vga_driver.rst`` gives the budget beside the
       Monte Carlo at both corners, and ``make mc`` runs 300 samples
       (``doc/monte_carlo.rst``).
   * - 12
     - Two mirror cells on one ``iref`` split the reference.
     - One ``hvnmos_mirror_bank`` holds the reference and the 1:40, 1:60 and
       1:2 groups (stage-1 tail, stage-2 tail, interface tail).
     - ``dc`` bench at every corner, fault ``tail_two_to_one``, and the bank
       in ``signoff/primitives.toml``.
   * - 13
     - The minimum-gain bound came from the ideal exponential.
     - The budget takes both steering settings apart and checks the range by
       the measured steering curves with 2 dB left for mismatch; the quad is
       ``Nx`` = 4, whose bound is −119 mV.
     - ``gain_control`` rows at every corner and in 40 samples; ``make
       budgets --driver``.
   * - 14
     - The input capacitance was underestimated and measured too late.
     - The ``ac`` bench prints the 100 Ω-source bandwidth and the input
       capacitance, and both are stretch rows.
     - Rows ``bandwidth_source`` and ``input_capacitance`` (both missed and
       listed in ``signoff/pending``), and the hand value of
       ``python -m aloft_cells.analysis.input_capacitance``.
   * - 15
     - Capacitance follows emitter area and matching follows instance count.
     - Input pair and stage 2 are ``Nx`` = 1 units.
     - ``make trials``; the quad ``Nx`` was set by bandwidth, because
       ``Nx`` = 2 at 2 mA loses more to high injection than it gains in
       collector capacitance.
   * - 16
     - No bench measured ``hbt_pair_abba``.
     - ``benches/pair.sp`` on the extracted cell.
     - Binding row ``pair_vbe_mismatch`` in ``signoff/primitives.toml``.

3. Cases of the third round
---------------------------

The third round read the plan for the layout. Case 17 is held on the
primitives, which are drawn at the driver's sizes, case 20 on the schematic,
and cases 18, 19 and 21 on the driver's layout (``aloft_cells/driver/layout.py``,
``doc/vga_driver.rst``, section 12). All five are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 32 30 34

   * - No.
     - Case
     - Fix
     - Test or run
   * - 17
     - ``hbt_pair_abba`` ran both sides' collector and base tracks side by
       side at 0.3 µm in every row. At the driver's sizes the input pair held
       197 fF from ``c1`` to ``c2``, and with the signal-path primitives
       extracted and 20 fF of wiring a node the driver reached 4.98 GHz at
       ``slow_hot``.
     - Rows face each other in pairs and share their channels, whose two
       tracks lie at the opposite edges; the load pairs' end tracks are 2 µm
       apart; stage 2 has 6 units in one row, RE1 is 4 Ω and RC1 130 Ω. Each
       internal node has a budget of capacitance to ground plus twice the
       coupling (``doc/vga_driver.rst``, section 4).
     - The trials with extracted primitives (``make trials-extracted``,
       ``doc/driver_trials_extracted.rst``); the twelve wiring rows of
       ``signoff/driver_cells.toml``, which hold each primitive's share of the
       node budget; the fault ``tracks_side_by_side``, which fails
       ``input_collectors``; ``tests/test_pair_tracks.py``, which holds the two
       sides' Metal3 at least 1.5 µm apart.
   * - 20
     - The gain law had no row that could fail, and gate B at 2/3 ``vdd``
       moved the control point by 55 mV over ±10 % of supply (3.5 dB at the
       middle at ``tt``). A reference from the ``iref`` pin would lift every
       tail.
     - Both gates sit on equal chains at 0.6 ``vdd``, A's to ``vctrl`` and
       B's to ground, and the tail current in 1.8 kΩ in the source of A
       centres the law (``doc/vga_driver.rst``, section 3).
     - Rows ``gain_monotonic`` (≤ 0.1 dB) and ``gain_supply`` (≤ 1 dB over
       2.97 to 3.63 V at ``vctrl`` = 0.6 V) on the ``gain_law`` bench at every
       corner, and the fault ``gate_to_ground``, which returns gate B to its
       first divider and fails ``gain_supply``. The stretch row
       ``gain_supply_bottom`` holds the spread at ``vctrl`` = 0, which misses.
   * - 18
     - Wire and via resistance may not reach the benches: Magic gives no
       resistor in a cell of HBTs only, and one Via1 to Via4 cut is 20 Ω in
       the technology LEF, so one cut short in an emitter array is worth
       several millivolts.
     - The emitter, degeneration, tail and load paths of each pair are drawn
       as mirror images with equal cut counts; where the two sides land on
       tracks 2.6 µm apart, the farther one is drawn wider to the same
       squares. The R+C extraction of the driver carries resistance on
       ``e1p``, ``e1n``, ``t1``, ``e2p``, ``e2n`` and ``mid``.
     - The ``path_difference`` and ``path_total`` rows of
       ``signoff/driver.toml`` (``benches/layout_checks.py paths``), the fault
       ``short_via``, which removes one cut from the ``e1n`` landing and fails
       ``path_difference``, and the rows of ``signoff/driver_rc.toml`` on the
       R+C netlist (``offset_nominal_rc``, ``gain_max_rc``).
   * - 19
     - Every fault entry of the driver rebuilt only the schematic, so a fault
       copy would keep the unpatched GDS.
     - Every fault entry of ``signoff/driver.toml`` builds with ``make
       driver-layout schematics``; the half-emitter patch opens the emitters
       of half of device A in the pair generator and in the schematic, the
       supply-referred gate patch moves the tap in the layout and in the
       schematic, and the tail 2:1 patch changes the size table that both
       read.
     - The ``faults`` check of ``signoff run signoff/driver.toml``, with
       ``shorted_load`` (a metal short across leg A of ``xrc1``, which must
       fail ``lvs``) and ``short_via``; each patch was applied to a copy and
       built, and LVS passed on every copy but ``shorted_load``.
   * - 21
     - Via arrays were sized for half a tail, while a static input sends the
       whole tail through one side.
     - Each side of a stage is sized for its whole tail at the top of the
       ``iref`` range with the bank's largest ratio error, plus 10 %: 13 cuts
       a level in stage 1 and 20 in stage 2 (``currents`` and
       ``terminal_currents`` in ``aloft_cells/driver/layout.py``).
     - The ``current_density`` row (``benches/layout_checks.py density``),
       which solves each meshed net with the technology LEF's resistances and
       holds every top-level box and via array to the LEF's densities. It
       misses where a trunk of a primitive, 1 µm of Metal2, is carried out of
       its ring (listed in ``signoff/pending``).

4. The cases on the extracted layout
------------------------------------

Every case of the three rounds that concerns ``vga_driver`` is listed below
with the test or run that holds it now that the driver is drawn. Unless a
line says otherwise, a row is judged by ``signoff run signoff/driver.toml``
on Magic's C extraction of the layout at the three corners (and in 40
samples where the row has them), and the R+C rows by ``signoff run
signoff/driver_rc.toml``. The figures are in ``doc/vga_driver.rst``,
sections 12.5 and 12.7.

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - No.
     - Held on the extracted layout by
     - State
   * - 1
     - ``vce_dc`` and ``vce_transient`` (every ``npn13G2`` of the extracted
       netlist), ``gain_control`` steering figures
     - held, 1.227 V and 1.310 V
   * - 2
     - ``supply_current`` on the ``dc`` bench; the ``tail_two_to_one`` fault,
       which rebuilds layout and schematic
     - held, 11.01 mA
   * - 3
     - ``offset`` and ``offset_hot`` in 40 samples; ``make mc`` at 300
       samples on the extracted layout (``doc/monte_carlo.rst``)
     - held, −1.80 and −2.57 mV (mean ± 3σ of 40); σ 0.567 and 0.814 mV
       over 300 samples
   * - 4
     - ``bandwidth`` on the C extraction, ``bandwidth_rc`` on the R+C
       extraction and ``bandwidth_cells`` with the HBT cells' wiring added;
       the corner crossings on the extracted layout
       (``doc/corner_crossings.rst``)
     - held on both extractions (11.93 and 11.64 GHz at ``slow_hot``);
       ``bandwidth_cells`` listed at 8.13 GHz
   * - 5
     - ``gain_range`` and ``gain_range_mismatch``; the crossings
     - held, 50.8 dB at ``slow_hot``
   * - 6
     - the fault list of ``signoff/driver.toml``, every entry built with
       ``make driver-layout schematics``; the ring faults of
       ``signoff/primitives.toml``
     - held, 5 of 5 faults caught
   * - 7
     - ``make lvs-kit``, the kit's KLayout deck on every library cell and on
       the driver against ``build/lvs-kit/vga_driver.spice``
     - held, 11 of 11 cells match
   * - 8
     - stretch row ``output_p1db``
     - stretch miss, 386.8 mVpp at ``fast_cold``; 402.3 at ``tt`` and
       414.1 at ``slow_hot`` hold
   * - 9
     - ``offset`` rows in samples with the quad as drawn; the primitive row
       ``quad_mismatch_hot``
     - driver held; the primitive row is listed
   * - 10
     - fault ``half_emitter_nominal`` (emitters of half of device A opened in
       the generator and the schematic) against ``offset_nominal``
     - held; the 40-sample entry is listed (``todo:fault:half_emitter_offset``)
   * - 11
     - ``offset_hot`` in 40 samples; ``make mc`` at ``slow_hot``
     - held, −2.57 mV; the 300-sample σ of 0.814 mV is over the 0.75 mV
       target of the offset budget
   * - 12
     - ``supply_current`` with the single ``hvnmos_mirror_bank`` as drawn
     - held
   * - 13
     - ``gain_control`` steering at both ends of ``vctrl``; the crossings
     - held
   * - 14
     - stretch rows ``input_capacitance`` and ``bandwidth_source``
     - stretch misses, 915 fF and 3.18 GHz at ``slow_hot``
   * - 15
     - ``node_wiring`` on the extracted driver (``benches/balance.py``)
     - listed: ``out`` 1.469, ``e2`` 1.398, ``e1`` 1.200; ``c1`` and ``o1``
       hold
   * - 16
     - the ``pair`` bench of ``signoff/primitives.toml`` on the extracted
       cell
     - held
   * - 17
     - ``node_wiring`` (``c1`` 175.7 fF against 184 fF), stretch row
       ``pair_balance``; fault ``tracks_side_by_side``
     - ``c1`` held; ``pair_balance`` a stretch miss (``inp`` and ``inn``
       26.8 %, ``bl`` and ``bd`` 20.7 %)
   * - 18
     - ``gain_max_rc``, ``bandwidth_rc``, ``peaking_rc`` and
       ``offset_nominal_rc`` on the R+C extraction; the same four rows with
       the wiring that Magic leaves without resistance (nets of HBTs only)
       added from the GDS by ``benches/cell_wiring.py``; ``path_difference``
       and ``path_total`` on the drawn wiring; fault ``short_via``
     - R+C rows held; ``bandwidth_cells`` listed at 8.13 GHz
       (``slow_hot``); ``path_total`` listed
   * - 19
     - the ``faults`` check, every entry rebuilding layout and schematic
     - held, 5 of 5
   * - 20
     - ``gain_monotonic`` and ``gain_supply``; fault ``gate_to_ground``
     - held, 0.19 dB at ``fast_cold``
   * - 21
     - ``current_density`` (``benches/layout_checks.py density``)
     - listed, 3.92 at the primitives' trunk exits

Cases 22 to 26 of the fourth round concern the step attenuator and the
stacked driver of the next release, which have no schematic or layout yet.
