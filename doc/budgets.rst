.. ------------------------------------------------------------------
.. budgets.rst   offset, gain-range, level and current budgets
.. ------------------------------------------------------------------

===========================
Budgets of ``vga_driver``
===========================

The budget code holds the planned sizes of ``vga_driver`` against the offset,
gain-range, VCE, headroom and supply-current targets at every corner, using
only the measured unit data of the unit characterisation sheet. It chooses the
quad ``Nx`` of the steering devices, the maximum- and minimum-gain steering
voltages and the unit counts, and then prints the budget at each corner::

    make budgets
    python -m aloft_cells.analysis.budgets                  # the same
    python -m aloft_cells.analysis.budgets --compare        # with the second simulations
    python -m aloft_cells.analysis.budgets --quad-nx 2 --steering 0.19 --steering-min -0.1 --units 96 12

The last form takes the given settings instead of choosing them. The command
ends with a list of every target missed and returns 1 if the list is not
empty. Every figure on this sheet comes from ``make budgets`` on the committed
``unit_data.json`` unless a section names another run.

1. Plan
-------

The sizes below are the starting point of the architecture (section 5.5) and
are held fixed by the budget. The steering voltage is the load-side base minus
the dump-side base of one steering pair.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Item
     - Value
     - Note
   * - stage-1 tail
     - 4 mA
     - 1:40 of the 100 µA reference
   * - stage-2 tail
     - 6 mA
     - 1:60
   * - RC1, RE1
     - 150 Ω, 12 Ω
     - per side; 60 µm² and 40 µm² per leg
   * - RC2, RE2
     - 100 Ω, 20 Ω
     - per side; 60 µm² and 40 µm² per leg
   * - input and stage-2 units
     - ``Nx`` = 1
     - one instance per unit
   * - steering devices
     - single instances of the quad ``Nx``
     -
   * - steering base common mode
     - ``vdd`` − 0.4 V
     -
   * - systematic offset allowance
     - 0.1 mV
     - held against the 0.1 mV target

The targets are 1σ input offset at most 0.70 mV at ``tt`` and 0.75 mV at
``slow_hot``, a gain-control range of at least 22 dB by the steering curves
(20 dB and 2 dB for mismatch), a steering-device offset term of at most
0.1 mV at every offset corner, every VCE between 0.3 and 1.5 V, a load-side
base-collector voltage of at most +0.1 V, at least 0.8 V on the stage-1 tail
drain at 2.97 V, −40 °C and the lowest input common mode, and at most 12 mA of
supply current.

2. Steering quad
----------------

The collector capacitance of the load-side steering device sits on the
stage-1 output node, the bandwidth bottleneck, and is 2.7, 5.1, 9.8 and
18.9 fF at ``Nx`` = 1, 2, 4 and 8 (the architecture, section 5.5). The budget
therefore takes the least ``Nx`` whose own settings miss nothing. For each
``Nx`` it finds the least maximum-gain steering, at or above +190 mV, that
keeps the steering-device offset term at most 0.1 mV at ``tt``, ``slow_hot``
and ``fast_cold``, then the minimum-gain bound at that steering over the
three corners and the four crossings, and holds the dump-device VCE and the
load-side base-collector voltage at both settings. The rows are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 9 14 14 14 12 12 12

   * - ``Nx``
     - Collector capacitance
     - Offset term at +190 mV, ``slow_hot``
     - Least maximum-gain steering
     - Minimum-gain bound at it, ``slow_hot``
     - Highest dump VCE
     - Highest base-collector voltage
     - Result
   * - 1
     - 2.7 fF
     - 0.932 mV
     - none up to +250 mV
     - −194 mV
     - 1.297 V
     - −0.005 V
     - misses the offset term
   * - 2
     - 5.1 fF
     - 0.293 mV
     - +233 mV
     - −145 mV
     - 1.266 V
     - +0.016 V
     - chosen
   * - 4
     - 9.8 fF
     - 0.141 mV
     - +204 mV
     - −119 mV
     - 1.247 V
     - +0.002 V
     - meets
   * - 8
     - 18.9 fF
     - 0.093 mV
     - +190 mV
     - −104 mV
     - 1.231 V
     - −0.005 V
     - meets

``Nx`` = 2 is chosen at +233 mV and −145 mV of steering. The highest dump VCE
of every row is at ``slow_cold``. The minimum-gain bounds at +190 mV are
−145.7, −118.7 and −103.8 mV at ``Nx`` = 2, 4 and 8, against the planned
−112, −100 and −94 mV. The planned figures follow the DC current split of the
pair (−115.8, −101.5 and −94.4 mV by the same curves), while the gain follows
the small-signal split (the unit characterisation sheet, section 8). The
swing of the gain-control interface rises from the planned 290 mV to 378 mV
at ``Nx`` = 2, or to 323 mV at ``Nx`` = 4, which would cost 4.7 fF more on the
stage-1 output node.

3. Unit counts
--------------

For every even stage-2 count from 8 to 16 units a side, the budget finds the
least even input count that meets both offset targets at the chosen quad and
steering, as listed below. It keeps the planned 12 stage-2 units, because the
stage-2 input capacitance loads the stage-1 output node, and takes 86 input
units a side, 10 fewer than planned, which lowers the input capacitance.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Stage-2 units a side
     - Least input units a side
     - σ at ``tt``
     - σ at ``slow_hot``
   * - 8
     - 106
     - 0.524 mV
     - 0.747 mV
   * - 10
     - 92
     - 0.531 mV
     - 0.747 mV
   * - 12
     - 86
     - 0.533 mV
     - 0.744 mV
   * - 14
     - 80
     - 0.540 mV
     - 0.748 mV
   * - 16
     - 78
     - 0.539 mV
     - 0.743 mV

Note that each count is the least that meets, so the ``slow_hot`` figure lies
within 0.01 mV of its target in every row. A count with more margin is
chosen on the driver's own Monte Carlo rows, not here.

4. Budget at each corner
------------------------

The budget for 86 input units and 12 stage-2 units a side, quad ``Nx`` = 2,
+233 mV and −145 mV of steering is given in this section. It misses no target.
The 1σ input offset at maximum gain is listed below by contributor.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Contributor
     - ``tt``
     - ``slow_hot``
     - ``fast_cold``
   * - input pair
     - 0.435 mV
     - 0.585 mV
     - 0.333 mV
   * - stage-1 loads
     - 0.150 mV
     - 0.179 mV
     - 0.132 mV
   * - input degeneration
     - 0.086 mV
     - 0.086 mV
     - 0.086 mV
   * - steering devices
     - 0.012 mV
     - 0.099 mV
     - 0.001 mV
   * - stage 2, over the stage-1 gain
     - 0.248 mV
     - 0.395 mV
     - 0.165 mV
   * - stage-2 loads
     - 0.047 mV
     - 0.063 mV
     - 0.038 mV
   * - stage-2 degeneration
     - 0.037 mV
     - 0.044 mV
     - 0.032 mV
   * - total
     - 0.533 mV
     - 0.744 mV
     - 0.407 mV
   * - target
     - 0.70 mV
     - 0.75 mV
     - none
   * - stage-1 gain
     - 5.84
     - 4.87
     - 6.68

The gain-control range by the steering curves is listed below for every
corner and crossing. ``slow_hot`` sets the minimum-gain bound, so it meets
22 dB with 0.04 dB to spare.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Load fraction at +233 mV
     - Load fraction at −145 mV
     - Range
   * - ``tt``
     - 0.9970
     - 0.0250
     - 32.01 dB
   * - ``slow_hot``
     - 0.9851
     - 0.0779
     - 22.04 dB
   * - ``fast_cold``
     - 0.9994
     - 0.0048
     - 46.45 dB
   * - ``slow_cold``
     - 0.9979
     - 0.0143
     - 36.89 dB
   * - ``fast_hot_low``
     - 0.9932
     - 0.0485
     - 26.23 dB
   * - ``passive_slow``
     - 0.9982
     - 0.0169
     - 35.43 dB
   * - ``passive_fast``
     - 0.9949
     - 0.0363
     - 28.76 dB

The DC levels were taken at both gain settings and three input common modes
(nominal and ± 0.1 V) at every corner and crossing. The extremes are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Figure
     - Value
     - Where
   * - highest VCE, input pair
     - 0.919 V
     - ``fast_cold``, maximum gain, lowest input
   * - highest VCE, load-side steering device
     - 1.264 V
     - ``slow_cold``, minimum gain
   * - highest VCE, dump device
     - 1.266 V
     - ``slow_cold``, minimum gain
   * - highest VCE, stage 2
     - 0.885 V
     - ``slow_cold``, maximum gain
   * - lowest VCE
     - 0.425 V
     - stage 2, ``fast_hot_low``, minimum gain
   * - highest load-side base-collector voltage
     - +0.016 V
     - ``fast_cold``, maximum gain
   * - stage-1 tail drain
     - 0.818 V
     - ``slow_cold``, lowest input

The supply current is taken with each tail drain at its highest over both
gain settings, on the measured ``l`` = 1 µm mirror sweeps, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Branch
     - ``tt``
     - ``slow_hot``
     - ``fast_cold``
     - ``slow_cold``
     - ``fast_hot_low``
   * - stage-1 tail
     - 4.06 mA
     - 4.00 mA
     - 4.13 mA
     - 3.95 mA
     - 4.03 mA
   * - stage-2 tail
     - 6.36 mA
     - 6.24 mA
     - 6.52 mA
     - 6.27 mA
     - 6.29 mA
   * - interface and bias
     - 0.60 mA
     - 0.60 mA
     - 0.60 mA
     - 0.60 mA
     - 0.60 mA
   * - total
     - 11.02 mA
     - 10.83 mA
     - 11.25 mA
     - 10.82 mA
     - 10.91 mA

5. The settings as planned
--------------------------

With the plan's own settings (96 and 12 units, quad ``Nx`` = 2, +190 mV and
−100 mV) the budget misses seven targets
(``python -m aloft_cells.analysis.budgets --quad-nx 2 --steering 0.19
--steering-min -0.1 --units 96 12``). The misses are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Corner
     - Figure
     - Target
   * - ``tt``
     - range 19.44 dB
     - 22 dB
   * - ``slow_hot``
     - offset σ 0.771 mV
     - 0.75 mV
   * - ``slow_hot``
     - steering term 0.293 mV
     - 0.1 mV
   * - ``slow_hot``
     - range 14.33 dB
     - 22 dB
   * - ``slow_cold``
     - range 20.20 dB
     - 22 dB
   * - ``fast_hot_low``
     - range 17.29 dB
     - 22 dB
   * - ``passive_fast``
     - range 17.10 dB
     - 22 dB

Four of the ranges fall below the 20 dB row itself, before any allowance for
mismatch.

6. Offset terms
---------------

Every term is input-referred at maximum gain and adds in quadrature.

* The input pair and stage 2 take the ``Nx`` = 1 unit-pair σ of their own
  corner at their unit current, divided by the square root of the unit count.
  Stage 2 is divided by the stage-1 gain as well.
* The stage-1 gain is the small-signal load fraction at the maximum-gain
  steering times RC1, over the emitter impedance of one side of the input
  pair (the measured dVBE/dI of one unit over the unit count, plus RE1).
* The resistor terms take the pair-difference coefficient of ``rppd``
  (2.271 %·µm) over the square root of the leg area, times the current and the
  resistance that turns it into a voltage.
* The steering term is the spread of the load fraction of one pair when the
  area of each single-instance device spreads by 10 % (1σ), times √2 for the
  two pairs, times the side current, over the stage-1 transconductance. An
  area change shifts the VBE of a device by its isothermal dVBE/dln(Ic), read
  from the 100 MHz figures of the steering curve, because the mismatch
  sections leave the temperature rise of a device unchanged. The pair answers
  the shift through the DC slopes of both devices, and the answer is averaged
  over the Gaussian shift, because the dump current grows exponentially with
  it at full steering. The change of the load device's current gain with its
  current density is added, correlated with the shift. It dominates above
  about +220 mV, where the dump current is below a few µA.

The steering term was checked against Monte Carlo runs of both steering pairs
(2000 samples, seeds 1 to 2000, ``steering_against_monte_carlo`` called from a
development script that was not kept). The ratio of Monte Carlo to budget is
listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - ``Nx``
     - Steering
     - Corner
     - Budget, Monte Carlo
     - Ratio
   * - 1
     - +190 mV
     - ``tt``
     - 7.466, 6.772 µA
     - 0.907
   * - 1
     - +190 mV
     - ``slow_hot``
     - 27.81, 25.54 µA
     - 0.918
   * - 2
     - +190 mV
     - ``tt``
     - 1.867, 1.723 µA
     - 0.923
   * - 2
     - +190 mV
     - ``slow_hot``
     - 9.340, 8.823 µA
     - 0.945
   * - 8
     - +190 mV
     - ``tt``
     - 0.509, 0.489 µA
     - 0.961
   * - 8
     - +190 mV
     - ``slow_hot``
     - 3.032, 2.959 µA
     - 0.976
   * - 2
     - +227 mV
     - ``tt``
     - 0.565, 0.534 µA
     - 0.945
   * - 2
     - +227 mV
     - ``slow_hot``
     - 3.742, 3.580 µA
     - 0.957

The budget lies 2 to 9 % above the Monte Carlo in every case. Without the
current-gain change the Monte Carlo came out 22 % above the budget at +227 mV
and ``tt``.

7. Second simulations
---------------------

``--compare`` holds the budget against three simulations at the chosen
settings and fails if a ratio leaves 1 ± 0.3 (± 0.05 for the tails). The input
pair runs with its loads and degeneration as one ``Nx`` = 1 instance per unit
(86 a side) over 100 samples, the steering pairs over 200 samples, both with
seeds from 1, and the tail mirrors as one operating point at the drain
voltages of the budget. The results of
``python -m aloft_cells.analysis.budgets --compare`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 22 22 12

   * - Simulation
     - Corner
     - Budget
     - Simulation
     - Ratio
   * - input pair with loads and degeneration, 1σ input offset
     - ``tt``
     - 0.468 mV
     - 0.441 mV (gain 5.83)
     - 0.942
   * - the same
     - ``slow_hot``
     - 0.618 mV
     - 0.583 mV (gain 5.29)
     - 0.944
   * - steering pairs, 1σ difference of the load currents
     - ``tt``
     - 0.477 µA
     - 0.432 µA
     - 0.907
   * - the same
     - ``slow_hot``
     - 3.217 µA
     - 2.998 µA
     - 0.932
   * - stage-1 tail
     - ``tt``, ``slow_hot``, ``fast_cold``
     - 4.056, 3.997, 4.132 mA
     - the same
     - 1.000
   * - stage-2 tail
     - ``tt``, ``slow_hot``, ``fast_cold``
     - 6.360, 6.237, 6.517 mA
     - the same
     - 1.000

A hot sample of the input pair takes about 5 s, because every operating point
of its 172 self-heating devices needs gmin stepping, so the run took
7 min 51 s.

8. What was run and what was not
--------------------------------

Run: ``make budgets`` and the planned-settings form of section 5 on the
committed unit data, ``python -m aloft_cells.analysis.budgets --compare``
once, the 2000-sample steering Monte Carlo runs of section 6, and
``python -m pytest tests/test_budgets.py`` (77 tests, about 8 s), which holds
every target with a case just past it, the worst-corner picks in both orders,
missing and garbled unit data, hand values on an exponential pair, and short
second simulations.

Not run or not covered:

* Any bandwidth or input-capacitance figure. The quad ``Nx`` and the counts
  trade against the stage-1 output node and the input, which only the
  driver's ``ac`` bench can settle.
* The gain-control interface. Both steering settings are taken as given at
  every corner, while the interface sets them through ``rppd`` and will move
  them with the corner.
* The steering pair with a resistive load. The load collector is held at
  ``vdd`` − 0.3 V in the steering curves, while the stage-1 output rises
  towards ``vdd`` at minimum gain.
* The corner spread of the resistors in RC1 and the gains. The levels and
  gains use the nominal resistances at every corner.
* Offset at the crossings, where no unit-pair runs exist.
* Full input drive. The VCE figures are DC only.
