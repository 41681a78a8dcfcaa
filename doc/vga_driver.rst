.. ------------------------------------------------------------------
.. vga_driver.rst   design of the variable-gain driver, schematic level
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
``make schematics`` from ``aloft_cells/driver/sizes.py``). The layout is not
drawn yet, so every row of ``signoff/driver.toml`` is held on the schematic.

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
``vctrl``  input      gain control, 0 to 1.2 V, maximum gain at 1.2 V
``iref``   input      100 µA sourced into the pin, which sits near 1.1 V
``vdd``    supply     3.3 V ± 10 %
``vss``    supply     ground and substrate
=========  =========  ====================================================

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
     - input pair, 96 ``Nx`` = 1 units a side in 12 rows, 20.8 µA a unit
   * - ``xre1``
     - ``rppd_load_pair``
     - input degeneration RE1, 12 Ω a side, four 8 × 1.21 µm segments
   * - ``xquad``
     - ``hbt_steering_quad``
     - steering devices, ``Nx`` = 4, load collectors to the stage-1 outputs
       and dump collectors to ``vdd``
   * - ``xrc1``
     - ``rppd_load_pair``
     - stage-1 loads RC1, 150 Ω, four 2.6 × 5.73 µm segments a leg
   * - ``xstage2``
     - ``hbt_pair_abba``
     - stage 2, 8 ``Nx`` = 1 units a side in 4 rows, 375 µA a unit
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
   * - ``xcg``, ``xrs``, ``xrl``, ``xdiv1`` to ``xdiv4``
     - ``hvnmos_cg_pair``, ``rppd_load_pair``
     - gain-control interface (section 3)

The stage-1 tail current flows through RE1 into the 1:40 group, and the
stage-2 tail current through RE2 into the 1:60 group, so each stage has one
tail and the emitter network needs no second current source.

3. Gain-control interface
-------------------------

The plan fed ``vctrl`` through an ``rppd`` into the source of a common-gate
device against a reference branch. Built that way, the interface gave only
+184 mV of steering at ``tt`` at maximum gain, because the base current of
the two conducting steering devices (4 mA over a β of about 500) flows through
the 9 kΩ load of the interface. Its output common mode also moved by 0.2 V
over the range of ``vctrl``, because only one branch carried the signal, and
the operating point at ``slow_hot`` needed the slowest convergence aids of
ngspice at mid range.

The interface is therefore a source-coupled pair. The two devices of
``hvnmos_cg_pair`` (2 units of 10 µm a side, ``l`` = 1 µm) share a 200 µA tail
from the bank through 1 kΩ source resistors, and their drains carry 4 kΩ loads
to ``vdd``, so the steering common mode is fixed at about ``vdd`` − 0.4 V. The
gate of device A sits on a divider of five 25 kΩ legs from ``vdd`` to
``vctrl`` (0.6 ``vdd`` + 0.4 ``vctrl``), and the gate of device B on a divider
of three legs from ``vdd`` to ground (2/3 ``vdd``). The gates are equal at
``vctrl`` = ``vdd``/6, about 0.55 V, and the drain of A pulls the dump bases
down as ``vctrl`` rises. ``vctrl`` sinks at most 29 µA, into the divider.

The steering voltage at both ends of ``vctrl``, from the ``gain_control``
bench on the schematic, is listed below. The budget needs at least +204 mV and
at most −119 mV for the ``Nx`` = 4 quad (``doc/budgets.rst``, section 2).

=============  ====================  ====================
Corner         ``vctrl`` = 1.2 V     ``vctrl`` = 0 V
=============  ====================  ====================
``tt``         +336.5 mV             −281.2 mV
``slow_hot``   +290.0 mV             −182.4 mV
``fast_cold``  +330.9 mV             −334.5 mV
=============  ====================  ====================

4. Bandwidth trials
-------------------

The central trade is the gain-bandwidth of the stage-1 output node against the
offset at ``slow_hot``. Trials are judged on a copy of the schematic with
40 fF of lumped wiring capacitance on each internal signal node (``python -m
aloft_cells.driver.trial 40``), and the committed schematic holds no such
element. The table of ``make trials`` is in ``doc/driver_trials.rst``. Its
rows change one thing at a time from the plan's starting point.

The plan's own sizes (``Nx`` = 2 quad, 12 stage-2 units, RC2 = 100 Ω) reach
9.1 GHz at ``slow_hot``. An ``Nx`` = 2 device at 2 mA is in high injection,
and its low fT costs more than its smaller collector capacitance saves, so
``Nx`` = 4 lifts the bandwidth to 10.2 GHz. Going from 12 to 8 stage-2 units
takes it to 12.6 GHz at 13.8 dB, and RC2 = 120 Ω trades 0.3 GHz of that for
0.5 dB of gain. The committed sizing gives 14.27 dB and 12.30 GHz at
``slow_hot`` with at most 0.23 dB of peaking, against the schematic targets of
13 dB, 11.5 GHz and 0.7 dB. The emitter zero was not moved.

5. Offset
---------

The offset budget of the committed sizes (``python -m
aloft_cells.analysis.budgets --driver --steering 0.25 --steering-min
-0.18``; the measured steering curves end at ±250 mV) is listed below beside
the 40-sample Monte Carlo of the whole schematic.

=============  =========  =================  ===========
Corner         Budget σ   Monte Carlo σ      Target σ
=============  =========  =================  ===========
``tt``         0.542 mV   0.513 mV           0.70 mV
``slow_hot``   0.762 mV   0.714 mV           0.75 mV
=============  =========  =================  ===========

The Monte Carlo figures come from ``signoff sim signoff/driver.toml offset
--schematic --samples 40`` with seeds 1 to 40. Over 300 samples (``make mc``,
``doc/monte_carlo.rst``) the sigma is 0.542 mV at ``tt`` and 0.748 mV at
``slow_hot``, with means of 0.02 and 0.03 mV. The budget's largest terms at
``slow_hot`` are the input pair (0.55 mV) and stage 2 over the stage-1 gain
(0.48 mV). The budget sits 0.012 mV above the ``slow_hot`` target. Twelve
stage-2 units would bring it to 0.707 mV but cost 2.1 GHz at ``slow_hot``
(trial ``quad4``), so eight are kept and the row's margin comes from the
statistic: the 40-sample mean ± 3σ is held to ±3 mV.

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
     - 15.80 dB
     - 14.27 dB
     - 16.90 dB
     - met
   * - ``bandwidth``
     - ≥ 10 GHz
     - 28.1 GHz
     - 19.6 GHz
     - 39.8 GHz
     - met; 16.9, 12.3 and 22.6 GHz with 40 fF of wiring
   * - ``peaking``
     - ≤ 1 dB
     - 1.49 dB
     - 0.84 dB
     - 2.12 dB
     - missed without wiring; 0.00, 0.00 and 0.21 dB with 40 fF
   * - ``gain_range``
     - ≥ 20 dB
     - 83.1 dB
     - 36.3 dB
     - 133.8 dB
     - met
   * - ``supply_current``
     - ≤ 12 mA
     - 10.78 mA
     - 10.57 mA
     - 11.03 mA
     - met
   * - ``vce_dc``
     - ≤ 1.5 V
     - 1.220 V
     - 1.203 V
     - 1.229 V
     - met
   * - ``vce_transient``
     - ≤ 1.5 V
     - 1.301 V
     - 1.293 V
     - 1.297 V
     - met
   * - ``offset_nominal``
     - ±3 mV
     - 0.000 mV
     - 0.000 mV
     - 0.000 mV
     - met

The peaking without wiring comes from the emitter zero, which is sized for
the loaded node. At the corner crossings (``doc/corner_crossings.rst``) the
unwired schematic peaks 1.78 dB at ``slow_cold`` and 2.52 dB at
``passive_slow``, and the copy with 40 fF of wiring 0.25 and 0.53 dB; every
other row holds at every crossing. The extracted layout will carry its own wiring, and the row
is held on it then; until then the schematic miss is listed in
``signoff/pending``. The rows with samples are listed in section 8.

8. Rows with samples
--------------------

The rows drawn over 40 mismatch samples (seeds 1 to 40) are listed below.

=======================  ===============  =========================================
Row                      Limit            Result on the schematic
=======================  ===============  =========================================
``offset``               ±3 mV,           −1.41 to +1.66 mV at ``tt``
                         mean ± 3σ        (σ 0.513 mV)
``offset_hot``           ±3 mV,           −1.97 to +2.31 mV at ``slow_hot``
                         mean ± 3σ        (σ 0.714 mV)
``gain_range_mismatch``  ≥ 20 dB in       78.2 to 87.0 dB at ``tt``
                         every sample
=======================  ===============  =========================================

9. Stretch rows
---------------

The stretch rows are measured and printed and gate nothing. Their results on
the schematic (``signoff sim signoff/driver.toml compression noise psrr
--schematic``, and ``--samples 40`` for ``psrr_mismatch``) are listed below.

=======================  ===============  ======================================
Row                      Limit            Result on the schematic
=======================  ===============  ======================================
``output_p1db``          ≥ 400 mVpp       403 mVpp at ``tt``, 406 at
                                          ``slow_hot``, 312 at ``fast_cold``;
                                          missed at ``fast_cold``
``input_noise``          ≤ 2 nV/√Hz       0.95, 1.23 and 0.76 nV/√Hz
``psrr``                 ≥ 40 dB          249 to 269 dB, which means nothing
                                          without mismatch
``psrr_mismatch``        ≥ 40 dB in       70.3 to 98.2 dB at ``tt``
                         every sample
``bandwidth_source``     ≥ 10 GHz         7.30, 5.55 and 9.56 GHz; 4.55 GHz at
                                          ``slow_hot`` with 40 fF of wiring;
                                          missed
``input_capacitance``    ≤ 300 fF         485, 574 and 408 fF; missed
=======================  ===============  ======================================

The compression bench steps the input from 5 to 200 mV on each input and takes
the fundamental of the differential output at 1 GHz. Its smallest step gives
15.79 dB at ``tt``, which matches the ``ac`` bench's 15.80 dB at 100 MHz.
Fully switched, stage 2 puts I2 (RC2 ∥ 50 Ω) = 6.36 mA × 35.3 Ω = 0.224 V
across the outputs, whose square wave has a fundamental of 4/π times that,
572 mVpp (6.36 mA is the stage-2 tail of the budget at ``tt``). The largest
step gives 593 mVpp, 4 % above. The 1 dB point is therefore bounded by the
floating load and RC2, as the plan foresaw, and the row is missed at
``fast_cold``, where the stage gains most and compresses earliest.

The noise bench refers the differential output noise at 1 GHz to the input.
By hand, with the model card's base and emitter resistance of an ``Nx`` = 1
unit (rbx 25.8 Ω, rbi 82.1 Ω, re 28.5 Ω, each over 96 units), one input side
gives 4kT (1.12 + 0.30 + 12) Ω of thermal noise and 2kT/gm = 2kT × 12.9 Ω of
collector shot noise, 3.29 × 10⁻¹⁹ V²/Hz, and its load RC1 adds 4kT/RC1 over
the squared transconductance of the side, 1/(25.2 Ω), 0.70 × 10⁻¹⁹ V²/Hz. Two
sides give 0.89 nV/√Hz against the bench's 0.95 nV/√Hz at ``tt``; stage 2 and
the steering devices make up most of the rest.

The ``psrr`` bench drives ``vdd`` with 1 V of AC at 100 MHz and divides the
differential gain by the differential output from ``vdd``. The symmetric
schematic gives no differential output from ``vdd`` beyond numerical noise,
so the locked row reads 249 to 269 dB, and the project's row holds the same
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
                    steering voltage at both ends
``offset``          DC sweep of the input difference over ±60 mV in 1 mV steps
                    at ``vctrl`` = 1.2 V; the null of the output is
                    interpolated
``dc``              supply current plus ``iref`` at ``vctrl`` = 0 and 1.2 V
``compression``     fundamental of the output at 1 GHz over nine input
                    steps, 4 ns each; the 1 dB point is interpolated
``noise``           output noise at 1 GHz referred to the input
``psrr``            differential gain over the gain from ``vdd`` at 100 MHz
``vce``             ``benches/vce.py`` reads the netlist under test, finds every
                    ``npn13G2`` and holds each collector-emitter voltage over
                    a DC sweep of ``vctrl`` and the input common mode and over
                    a 12 ns transient with 0.2 V of drive on each input at
                    1 GHz and ``vctrl`` stepped from 1.2 to 0 V and back
==================  ==========================================================

Every bench sets start values on the reference pin and the tail nodes,
because from zero the first Newton step lets the self-heating of the
``npn13G2`` model turn to NaN, and a fresh operating point at the highest
input common mode then fails at ``tt``.

11. Faults
----------

The planted faults of the driver are listed below. Each is a patch that
``signoff`` applies to a copy of the project before it rebuilds the schematic.

=========================  =====================================  ====================
Fault                      Patch                                  Must fail
=========================  =====================================  ====================
``half_emitter_offset``    half of input device A's units on      ``spec:offset``
                           ``vss`` (``half_emitter.patch``)
``half_emitter_nominal``   the same                               ``spec:offset_nominal``
``tail_two_to_one``        the 1:60 group doubled                 ``spec:supply_current``
                           (``tail_two_to_one.patch``)
=========================  =====================================  ====================
