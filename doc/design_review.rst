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

1. Failing cases
----------------

The eight failing cases and the test or run that holds each fix are listed
below, most serious first.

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
     - No HBT is placed in a branch from near ``vss`` to a ``vdd``-referred
       node. The interface input is a common-gate ``sg13_hv_nmos`` fed through
       an rppd (the architecture, section 5.1).
     - ``vce`` bench over ``vctrl`` at every corner with every HBT of the
       block probed, and the interface DC sweep test. Not built yet.
   * - 2
     - Tail mirrors at ``l`` = 0.45 µm gain about a third in ratio over drain
       voltage at ff and −40 °C. Supply current reaches 12.1 to 12.8 mA at
       ``fast_cold``, and the margin assumed a VBE of 0.87 V.
     - medium
     - Every mirror is drawn at ``l`` ≥ 1 µm. Currents are tabled per corner
       and the DC levels use the model's VBE (the architecture, sections 2,
       5.3 and 5.4).
     - ``dc`` bench at ``vctrl`` = 0 and 1.2 V at ``fast_cold``, and the
       drain-voltage sweep of the tail-mirror characterisation. Not built yet.
   * - 3
     - Offset budget of 0.9 mV (1σ) with the stage-2 term understated and the
       steering and wiring terms missing. The 40-sample row then fails about
       one time in four.
     - medium
     - Target σ ≤ 0.7 mV with at most 0.2 mV systematic, 48 input units per
       side, about 8 stage-2 units and mirrored emitter wiring. Counts are fixed
       after a 200-sample unit-pair run (the architecture, section 5.5).
     - Offset budget code against a Monte Carlo run, the ``offset`` rows and
       ``make mc`` at 300 samples. Not built yet.
   * - 4
     - Bandwidth short at ``slow_hot``, where every pole is slower by 1.23 to
       1.29. A 13 GHz typical target lands near 10 GHz, and peaking moves at
       the passive-against-transistor crossings.
     - medium
     - Targets are set at ``slow_hot`` (13 dB and 11.5 GHz extracted) with
       peaking below 0.7 dB everywhere. ``ac`` is run at ``slow_hot`` and at
       both crossings on every iteration (the architecture, section 5.5).
     - ``ac`` bench at every corner and the crossing runs of the corner
       crossing report. Not built yet.
   * - 5
     - A steering swing of 60 mV gives 20.4 dB of gain range at 27 °C but
       17.4 dB at ``slow_hot`` and 14.9 dB at the fast, hot crossing.
     - medium
     - The interface swing is at least ±90 mV at the typical corner, because
       20 dB at 125 °C needs 75 mV after the resistor shift (the
       architecture, section 5.1).
     - ``gain_control`` bench at ``slow_hot`` and at the fast, hot crossing.
       Not built yet.
   * - 6
     - Planted faults that can pass unseen. Rule NW.f (0.24 µm) applies only
       outside ThickGateOx and misses a zero gap, and an offset sweep narrower
       than about ±30 mV misses the 18 mV half-emitter shift.
     - low
     - The spacing fault is placed on the HBT pair's ring outside
       ThickGateOx with a 0.12 µm gap. The offset sweep spans at least
       ±50 mV, with one fault entry for each offset row (the architecture,
       section 9).
     - Planted fault ``ring_spacing`` must fail ``drc`` in ``signoff run
       signoff/primitives.toml``. The half-emitter entries for ``offset`` and
       ``offset_nominal`` with the ±50 mV sweep are not built yet.
   * - 7
     - The kit's KLayout LVS deck had no owner, because ``signoff`` matches
       layouts with Magic and netgen.
     - low
     - ``make lvs-kit`` runs the kit's ``run_lvs.py`` on every layout, and a
       cell that fails it is listed in ``signoff/pending`` (the architecture,
       sections 1 and 9).
     - ``make lvs-kit`` on every library cell, run in CI.
   * - 8
     - Output 1 dB compression of 255 to 390 mVpp against the 400 mVpp
       stretch row, set by RC2 = 100 Ω, 6 mA and the floating 100 Ω load.
     - low
     - None. The load stands for the next stage's input and is fixed by the
       specification. RC2 and the stage-2 current can be traded within the
       current budget (the architecture, section 5.5).
     - ``compression`` bench. Not built yet.

2. Found sound
--------------

The signal-path VCE (worst 1.36 V, on the dump devices at full drive in the
slow, cold crossing), the tail headroom of both stages (at least 0.65 to
0.8 V at 2.97 V and −40 °C for stage 1), self-heating (at most 4 K per unit)
and a missing ``iref`` (every tail off, no HBT above 1.3 V) were checked and
found sound. So were the input noise estimate of about 1.2 nV/√Hz, the 1:5
bias mirror ratio in 40 samples with at least 0.2 V across the emitter
resistors, and the tail 2:1 (15.6 mA) and half-emitter (18 mV) faults.

The CI time budget cannot be settled by calculation. It will be measured once
the first extracted netlist exists.

3. Cases from the second review
-------------------------------

One case was found after the fixes above. It holds for the plan, and the rule
it sets is carried in the pending list until the driver is built.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case
     - Status
     - Fix
     - Test or run
   * - Steering mismatch at maximum gain. The 10 % area spread of the
       single-instance steering devices moves the share of each side's
       current that reaches the load. At the planned +90 mV of steering this
       gives 0.42 mV of input offset (1σ) at ``tt``, where 96 % is steered,
       and 1.03 mV at ``slow_hot``, where 91 % is steered, against 0.05 mV in
       the plan's budget. The ``offset_nominal`` row has no mismatch, so
       samples taken only at the typical corner would miss the hot case.
     - Open for the driver, listed as ``driver:spec:offset``.
     - At least +190 mV of steering at maximum gain at 125 °C, which brings
       the term to 0.07 mV at ``slow_hot``, and offset samples at
       ``slow_hot`` as well as ``tt``.
     - ``make budgets`` (offset budget per corner, ``--steering 0.19`` for
       the fix) and ``python -m aloft_cells.analysis.budgets --compare``,
       whose 200-sample Monte Carlo of both steering pairs gives 12 % (``tt``)
       and 15 % (``slow_hot``) more load-current spread than the budget.
