.. ------------------------------------------------------------------
.. unit_data.rst   unit characterisation of the kit devices
.. ------------------------------------------------------------------

=====================================
Unit characterisation of kit devices
=====================================

The offset, gain-range, headroom and current budgets of ``vga_driver`` are
built from the figures of single kit devices: the VBE mismatch of an
``npn13G2`` unit pair, the VBE of a unit over current and temperature, the
drain-voltage dependence of an ``sg13_hv_nmos`` 1:60 tail mirror, the mismatch
of ``rppd`` against area, and the hot unit data of the driver's own operating
points (the ``Nx`` = 1 unit pair at three corners, the VBE of an ``Nx`` = 1
unit, and the current split of a single-instance steering pair). Every figure
on this sheet was produced by one command, which runs ngspice with the PDK
models through ``aloft_cells/analysis/spice.py`` and writes
``aloft_cells/analysis/unit_data.json``::

    make characterise
    python -m aloft_cells.analysis.characterise              # the same
    python -m aloft_cells.analysis.characterise --part pair  # one part: pair, vbe, mirror, rppd,
                                                             # unit_pair, unit_vbe or steering

The last full run (``make characterise``) took 2 min 41 s of wall time on this
machine with one ngspice process at a time, of which the three new parts took
41, 0.4 and 58 s. It gave the same file as the runs of the single parts before
it, and left the figures of the first four parts unchanged. It is not part of
CI. ``unit_data.json`` is generated and committed, and its ``generator`` key
names the command.

1. Method
---------

Every bench is a plain ngspice deck built by ``characterise.py`` from the kit's
corner libraries (``cornerHBT``, ``cornerMOShv``, ``cornerRES``). The decks and
their output are kept under ``build/characterise/`` and are not committed. The
benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 46 20 12

   * - Part
     - Bench
     - Section
     - Samples
   * - ``pair``
     - Two diode-connected ``npn13G2`` units, each fed by its own ideal
       current source, emitter and substrate at 0 V. Figure is
       v(b1) − v(b2).
     - ``hbt_typ_mismatch``, 27 °C
     - 2000
   * - ``vbe``
     - One diode-connected ``npn13G2`` (``Nx`` = 2) per forced current, with a
       0 V source in the collector to read the collector current.
     - ``hbt_typ``, ``hbt_bcs``, ``hbt_wcs``
     - 1
   * - ``mirror``
     - Diode-connected reference unit (``w`` = 10 µm, ``ng`` = 2) on an ideal
       100 µA source, output of 60 units (``m`` = 60) at a swept drain voltage,
       bulk at 0 V. A second deck draws the VGS difference of two
       diode-connected units.
     - ``mos_tt``, ``mos_ff``, ``mos_ss``, ``mos_tt_mismatch``
     - 1, and 2000
   * - ``rppd``
     - Seven pairs of equal ``rppd`` (one square, ``b`` = 0), each resistor on
       its own 10 µA source, body terminal at 0 V.
     - ``res_typ_mismatch``, ``res_typ``
     - 2000, and 1
   * - ``unit_pair``
     - The ``pair`` bench with ``Nx`` = 1 units at 20.83 µA and 250 µA per
       unit, at ``tt``, ``slow_hot`` and ``fast_cold``.
     - ``hbt_typ_mismatch``, ``hbt_wcs_mismatch``, ``hbt_bcs_mismatch``
     - 2000
   * - ``unit_vbe``
     - The ``vbe`` bench with ``Nx`` = 1 units from 5 µA to 2 mA, at the three
       corners and the four crossings.
     - ``hbt_typ``, ``hbt_bcs``, ``hbt_wcs``
     - 1
   * - ``steering``
     - Two single ``npn13G2`` instances of one ``Nx`` with joined emitters on
       an ideal 2 mA tail, stepped over the steering voltage (section 8).
     - ``hbt_typ``, ``hbt_bcs``, ``hbt_wcs``
     - 1

The Monte Carlo parts run all samples inside one ngspice process. A control
loop sets the seed with ``setseed``, redraws every mismatch parameter with
``mc_source``, runs the operating point and prints the figure of that sample.
The seeds are 1 to N. Seed 0 cannot be used, because ngspice ignores
``setseed 0`` and keeps a seed taken from the process. The plot of each sample
is dropped before the next one (``destroy all``), because ngspice slows down
with every plot it keeps. ``mc_source`` redraws the mismatch of the VBIC
``npn13G2``, of the PSP ``sg13_hv_nmos`` (OSDI) and of the R3_CMC ``rppd``
(OSDI) alike. A five-sample trial of the MOS and resistor sections, run twice,
gave the same samples both times, and the tests repeat a 20-sample pair run
with the same result. Note that the draws belong to the deck, so two decks with
the same device order and the same seeds give the same mismatch parameters.
The four pair runs therefore share their area factors and differ only by the
operating point, and so do the six runs of ``unit_pair``.

An operating point that ngspice starts from scratch fails now and then on hot
devices with self-heating, and a change of 1e-16 V in a source can decide it.
A point or sample that prints nothing is therefore run again in a deck of its
own with the next of a fixed list of option sets (``gmin`` = 1e-13 S,
``noopiter``, ``gmin`` = 1e-15 S, ``itl1`` = 500, and two combinations). The
option sets change the path to the solution, not the solution, and a sample
drawn again keeps its seed. A point that fails every set fails the part. In the
last full run one point of the steering part (``Nx`` = 4, ``fast_hot_low``,
−175 mV) and three samples of ``unit_pair`` at ``slow_hot`` needed the second
set.

Each σ is the sample standard deviation over N samples. Its 95 % confidence
interval follows from (N − 1)s²/σ² being chi-square distributed with N − 1
degrees of freedom, with the quantiles computed in ``characterise.py``. For
2000 samples the interval is 0.970·s to 1.032·s, and for 200 samples
0.911·s to 1.109·s.

2. VBE mismatch of a unit pair
------------------------------

The VBE difference of an ``npn13G2`` unit pair at equal currents is listed
below, from 2000 samples with seeds 1 to 2000
(``python -m aloft_cells.analysis.characterise --part pair``).

.. list-table::
   :header-rows: 1
   :widths: 8 16 12 22 12 18

   * - ``Nx``
     - Current per unit
     - σ
     - 95 % interval of σ
     - Mean
     - Largest sample
   * - 2
     - 50 µA
     - 4.003 mV
     - 3.882 to 4.131 mV
     - 0.039 mV
     - 14.86 mV
   * - 2
     - 100 µA
     - 4.114 mV
     - 3.990 to 4.246 mV
     - 0.040 mV
     - 15.31 mV
   * - 2
     - 400 µA
     - 4.781 mV
     - 4.637 to 4.934 mV
     - 0.046 mV
     - 17.98 mV
   * - 1
     - 60 µA
     - 4.164 mV
     - 4.039 to 4.298 mV
     - 0.041 mV
     - 15.51 mV

The mean is within one standard error (0.09 mV) of zero in every run. The
floor of σ is set by the 10 % (1σ) area factor of each instance, which gives
√2 · nF · kT/q · 0.1 = 3.7 mV at 27 °C. σ rises with current because the area
factor also scales the emitter and base resistances, so the resistive drop
differs between the two units as well.

The architecture (section 2) states 4.0 mV for an ``Nx`` = 1 pair at 60 µA per
unit in a 2000-sample run. This run gives 4.164 mV, and 4.0 mV lies 1 % below
the lower end of its 95 % interval. The bench and seeds behind the stated
figure are not recorded, so the difference could not be traced. The budgets
no longer read this table. They read the ``Nx`` = 1 runs of section 6.

3. VBE over current and temperature
-----------------------------------

The VBE of a diode-connected ``Nx`` = 2 unit was swept over the forced current
in the typical section at three temperatures, and in the bcs and wcs sections
at −40 °C and 125 °C. These four are the corners ``fast_cold`` and
``slow_hot`` and the crossings ``slow_cold`` and ``fast_hot_low``
(``python -m aloft_cells.analysis.characterise --part vbe``). The collector
carries 99.5 to 99.96 % of the forced current, the rest being base
current. The sweep is listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Forced current
     - typ, −40 °C
     - typ, 27 °C
     - typ, 125 °C
     - bcs, −40 °C
     - wcs, 125 °C
     - wcs, −40 °C
     - bcs, 125 °C
   * - 20 µA
     - 0.8040 V
     - 0.7265 V
     - 0.6045 V
     - 0.7992 V
     - 0.6153 V
     - 0.8102 V
     - 0.5963 V
   * - 31.7 µA
     - 0.8135 V
     - 0.7389 V
     - 0.6212 V
     - 0.8087 V
     - 0.6320 V
     - 0.8198 V
     - 0.6128 V
   * - 50.2 µA
     - 0.8231 V
     - 0.7514 V
     - 0.6379 V
     - 0.8182 V
     - 0.6487 V
     - 0.8295 V
     - 0.6295 V
   * - 79.6 µA
     - 0.8329 V
     - 0.7640 V
     - 0.6548 V
     - 0.8279 V
     - 0.6657 V
     - 0.8394 V
     - 0.6463 V
   * - 126 µA
     - 0.8430 V
     - 0.7769 V
     - 0.6719 V
     - 0.8377 V
     - 0.6830 V
     - 0.8496 V
     - 0.6633 V
   * - 200 µA
     - 0.8534 V
     - 0.7901 V
     - 0.6895 V
     - 0.8479 V
     - 0.7009 V
     - 0.8604 V
     - 0.6806 V
   * - 317 µA
     - 0.8646 V
     - 0.8040 V
     - 0.7077 V
     - 0.8585 V
     - 0.7195 V
     - 0.8721 V
     - 0.6984 V
   * - 502 µA
     - 0.8767 V
     - 0.8190 V
     - 0.7269 V
     - 0.8698 V
     - 0.7394 V
     - 0.8850 V
     - 0.7170 V
   * - 796 µA
     - 0.8904 V
     - 0.8355 V
     - 0.7478 V
     - 0.8823 V
     - 0.7613 V
     - 0.9000 V
     - 0.7368 V
   * - 1.26 mA
     - 0.9067 V
     - 0.8544 V
     - 0.7710 V
     - 0.8966 V
     - 0.7862 V
     - 0.9183 V
     - 0.7584 V
   * - 2 mA
     - 0.9268 V
     - 0.8770 V
     - 0.7979 V
     - 0.9136 V
     - 0.8156 V
     - 0.9415 V
     - 0.7827 V

The VBE at the two operating currents of the driver is listed below from the
same run. The reader of section 6 requires the ``tt``, ``fast_cold`` and
``slow_hot`` rows.

.. list-table::
   :header-rows: 1
   :widths: 16 20 16 16 16

   * - Name
     - Section
     - Temperature
     - 47 µA
     - 375 µA
   * - ``typ_cold``
     - ``hbt_typ``
     - −40 °C
     - 0.8217 V
     - 0.8688 V
   * - ``tt``
     - ``hbt_typ``
     - 27 °C
     - 0.7496 V
     - 0.8094 V
   * - ``typ_hot``
     - ``hbt_typ``
     - 125 °C
     - 0.6354 V
     - 0.7146 V
   * - ``fast_cold``
     - ``hbt_bcs``
     - −40 °C
     - 0.8168 V
     - 0.8625 V
   * - ``slow_hot``
     - ``hbt_wcs``
     - 125 °C
     - 0.6463 V
     - 0.7266 V
   * - ``slow_cold``
     - ``hbt_wcs``
     - −40 °C
     - 0.8281 V
     - 0.8766 V
   * - ``fast_hot_low``
     - ``hbt_bcs``
     - 125 °C
     - 0.6271 V
     - 0.7050 V

These agree with the architecture (section 2, item 4), which gives 0.75 V at
47 µA and 0.81 V at 375 µA at 27 °C and a rise of about 0.07 V at −40 °C. The
rise found is 72 mV at 47 µA and 59 mV at 375 µA. The crossings lie outside
the two corners. At 47 µA ``slow_cold`` is 11.2 mV above ``fast_cold`` and
``fast_hot_low`` is 19.2 mV below ``slow_hot``, and at 375 µA the two gaps are
14.1 and 21.5 mV.

4. HV NMOS mirror against drain voltage
---------------------------------------

The tail mirror bench uses the unit of the drawn ``hvnmos_tail_mirror`` cell,
``w`` = 10 µm with ``ng`` = 2 (two 5 µm fingers), at ``l`` = 0.45 and 1 µm.
The reference is 100 µA and the output has 60 units, so about 6 mA flows at
the output. The ratio is the output current divided by the reference current.
Both lengths were run at ``tt`` (``mos_tt``, 27 °C), ``fast_cold``
(``mos_ff``, −40 °C) and ``slow_hot`` (``mos_ss``, 125 °C), and ``l`` = 1 µm
also at the crossings ``slow_cold`` (``mos_ss``, −40 °C) and ``fast_hot_low``
(``mos_ff``, 125 °C) (``python -m aloft_cells.analysis.characterise --part
mirror``). The full sweep from 0.6 to 2.7 V in 50 mV steps is stored in
``unit_data.json``, and the budget code interpolates it at the drain voltage of
each tail. The ratio over the drain voltage of the output is listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 9 9 9 9 9 9 9 9

   * - ``l``
     - Corner
     - 0.6 V
     - 0.9 V
     - 1.2 V
     - 1.5 V
     - 1.8 V
     - 2.1 V
     - 2.4 V
     - 2.7 V
   * - 0.45 µm
     - ``tt``
     - 56.75
     - 60.38
     - 63.75
     - 67.07
     - 70.38
     - 73.73
     - 77.15
     - 80.75
   * - 0.45 µm
     - ``fast_cold``
     - 57.25
     - 61.42
     - 65.42
     - 69.40
     - 73.41
     - 77.50
     - 81.70
     - 86.11
   * - 0.45 µm
     - ``slow_hot``
     - 56.52
     - 59.70
     - 62.46
     - 65.10
     - 67.71
     - 70.32
     - 72.97
     - 75.75
   * - 1 µm
     - ``tt``
     - 57.95
     - 59.45
     - 60.47
     - 61.33
     - 62.10
     - 62.84
     - 63.55
     - 64.30
   * - 1 µm
     - ``fast_cold``
     - 58.18
     - 59.63
     - 60.73
     - 61.70
     - 62.60
     - 63.45
     - 64.29
     - 65.17
   * - 1 µm
     - ``slow_hot``
     - 57.49
     - 59.28
     - 60.25
     - 61.00
     - 61.65
     - 62.25
     - 62.83
     - 63.43
   * - 1 µm
     - ``slow_cold``
     - 57.83
     - 59.25
     - 60.31
     - 61.23
     - 62.08
     - 62.89
     - 63.68
     - 64.51
   * - 1 µm
     - ``fast_hot_low``
     - 57.91
     - 59.64
     - 60.62
     - 61.40
     - 62.08
     - 62.72
     - 63.33
     - 63.96

The change of ratio between 0.9 V and 2.4 V of drain voltage is listed below.
The change is taken against the ratio at 0.9 V, and the error at 2.4 V against
the nominal 60. The gate voltage is that of the reference unit.

.. list-table::
   :header-rows: 1
   :widths: 9 14 17 12 12 12 10 14

   * - ``l``
     - Corner
     - Section
     - Gate voltage
     - Ratio at 0.9 V
     - Ratio at 2.4 V
     - Change
     - Error at 2.4 V
   * - 0.45 µm
     - ``tt``
     - ``mos_tt``, 27 °C
     - 0.867 V
     - 60.38
     - 77.15
     - +27.8 %
     - +28.6 %
   * - 0.45 µm
     - ``fast_cold``
     - ``mos_ff``, −40 °C
     - 0.796 V
     - 61.42
     - 81.70
     - +33.0 %
     - +36.2 %
   * - 0.45 µm
     - ``slow_hot``
     - ``mos_ss``, 125 °C
     - 0.932 V
     - 59.70
     - 72.97
     - +22.2 %
     - +21.6 %
   * - 1 µm
     - ``tt``
     - ``mos_tt``, 27 °C
     - 1.054 V
     - 59.45
     - 63.55
     - +6.9 %
     - +5.9 %
   * - 1 µm
     - ``fast_cold``
     - ``mos_ff``, −40 °C
     - 0.995 V
     - 59.63
     - 64.29
     - +7.8 %
     - +7.1 %
   * - 1 µm
     - ``slow_hot``
     - ``mos_ss``, 125 °C
     - 1.116 V
     - 59.28
     - 62.83
     - +6.0 %
     - +4.7 %
   * - 1 µm
     - ``slow_cold``
     - ``mos_ss``, −40 °C
     - 1.108 V
     - 59.25
     - 63.68
     - +7.5 %
     - +6.1 %
   * - 1 µm
     - ``fast_hot_low``
     - ``mos_ff``, 125 °C
     - 1.000 V
     - 59.64
     - 63.33
     - +6.2 %
     - +5.5 %

The architecture (section 2, item 5) states a gain of 34 % at ``l`` = 0.45 µm
and of 7 % at ``l`` = 1 µm at ff, −40 °C. The drawn unit gives +33.0 % and
+7.8 % at ``fast_cold``, within one percentage point of both figures and in
line with the gain of about a third at ``l`` = 0.45 µm in the design review
(finding 2). At ``l`` = 1 µm the change stays between +6.0 % (``slow_hot``) and
+7.8 % (``fast_cold``) over the five conditions run. At ``l`` = 0.45 µm its
lowest value is still +22.2 %, at ``slow_hot``.

The change depends on how far the unit is from strong inversion, so the same
sweep was run at ``fast_cold`` with narrower units at the same 100 µA reference
and ``ng`` = 2, as listed below. The rows at ``w`` = 10 µm are the drawn unit.

.. list-table::
   :header-rows: 1
   :widths: 9 9 14 12 13 13 12 18

   * - ``l``
     - ``w``
     - Current density
     - Gate voltage
     - Ratio at 0.9 V
     - Ratio at 2.4 V
     - Change
     - Error at 2.4 V
   * - 0.45 µm
     - 1 µm
     - 100 µA/µm
     - 1.274 V
     - 57.19
     - 65.78
     - +15.0 %
     - +9.6 %
   * - 0.45 µm
     - 2 µm
     - 50 µA/µm
     - 1.034 V
     - 58.90
     - 69.03
     - +17.2 %
     - +15.0 %
   * - 0.45 µm
     - 4 µm
     - 25 µA/µm
     - 0.878 V
     - 60.23
     - 74.10
     - +23.0 %
     - +23.5 %
   * - 0.45 µm
     - 10 µm
     - 10 µA/µm
     - 0.796 V
     - 61.42
     - 81.70
     - +33.0 %
     - +36.2 %
   * - 1 µm
     - 1 µm
     - 100 µA/µm
     - 1.682 V
     - 55.74
     - 61.52
     - +10.4 %
     - +2.5 %
   * - 1 µm
     - 2 µm
     - 50 µA/µm
     - 1.317 V
     - 58.16
     - 62.44
     - +7.3 %
     - +4.1 %
   * - 1 µm
     - 4 µm
     - 25 µA/µm
     - 1.163 V
     - 59.07
     - 62.95
     - +6.6 %
     - +4.9 %
   * - 1 µm
     - 10 µm
     - 10 µA/µm
     - 0.995 V
     - 59.63
     - 64.29
     - +7.8 %
     - +7.1 %

At ``l`` = 0.45 µm the change falls from +33.0 % at the drawn 10 µA/µm to
+15.0 % at 100 µA/µm. At ``l`` = 1 µm it stays between +6.6 and +10.4 %
over the widths tried, with the largest value at ``w`` = 1 µm. This supports
the rule of ``l`` ≥ 1 µm in every mirror (the architecture, section 5.4).

The same part draws the VGS difference of two diode-connected mirror units
(``w`` = 10 µm, ``ng`` = 2, ``l`` = 1 µm, 100 µA each, ``mos_tt_mismatch``,
27 °C) over 2000 samples with seeds 1 to 2000, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - σ of VGS difference
     - 95 % interval of σ
     - Mean
     - Samples
   * - 3.250 mV
     - 3.152 to 3.354 mV
     - −0.058 mV
     - 2000

5. rppd mismatch against area
-----------------------------

Each pair is two equal ``rppd`` resistors of one square (``l`` = ``w``), with
``w`` from 0.5 to 4 µm. One square keeps every length at or above the kit's
0.5 µm minimum salicide-block length, which a fixed 0.77 square (200 Ω of
body at 260 Ω/sq) would break at ``w`` = 0.5 µm. The figure is
(Ra − Rb) / mean(Ra, Rb) of each sample, and W and L are the drawn width and
length. The results from 2000 samples with seeds 1 to 2000 are listed below
(``python -m aloft_cells.analysis.characterise --part rppd``). The nominal
resistance is from ``res_typ`` and includes the contact heads.

.. list-table::
   :header-rows: 1
   :widths: 10 10 12 18 20 14 16

   * - ``w``
     - W·L
     - Nominal
     - σ(ΔR/R)
     - 95 % interval of σ
     - σ·√(W·L)
     - Fit residual
   * - 0.5 µm
     - 0.25 µm²
     - 393.9 Ω
     - 4.651 %
     - 4.512 to 4.800 %
     - 2.33 %·µm
     - −2.4 %
   * - 0.7 µm
     - 0.49 µm²
     - 355.6 Ω
     - 3.275 %
     - 3.177 to 3.380 %
     - 2.29 %·µm
     - −1.0 %
   * - 1 µm
     - 1 µm²
     - 326.9 Ω
     - 2.299 %
     - 2.230 to 2.373 %
     - 2.30 %·µm
     - −1.2 %
   * - 1.4 µm
     - 1.96 µm²
     - 307.8 Ω
     - 1.660 %
     - 1.610 to 1.713 %
     - 2.32 %·µm
     - −2.3 %
   * - 2 µm
     - 4 µm²
     - 293.4 Ω
     - 1.146 %
     - 1.111 to 1.183 %
     - 2.29 %·µm
     - −0.9 %
   * - 2.8 µm
     - 7.84 µm²
     - 283.9 Ω
     - 0.775 %
     - 0.752 to 0.800 %
     - 2.17 %·µm
     - +4.7 %
   * - 4 µm
     - 16 µm²
     - 276.7 Ω
     - 0.553 %
     - 0.536 to 0.571 %
     - 2.21 %·µm
     - +2.6 %

A least-squares fit of σ(ΔR/R) = A / √(W·L), weighted by the relative error of
each point, gives the coefficient below. The residual is the fitted value
against the sampled one.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Fit
     - A
     - Largest residual
   * - Pair difference, 0.25 to 16 µm²
     - 2.271 %·µm
     - +4.7 %

The architecture (section 2, item 3) quotes about 1.5 %·µm for the sheet
resistance of one resistor, which is the kit's ``smm_rsh``. For a pair
difference that becomes 1.5 · √2 = 2.12 %·µm. The fitted 2.27 %·µm is 7 %
higher. The model card also draws the width and length of each resistor
(``smm_w`` and ``smm_l``, 0.01 µm), which adds most at small widths, while the
contact heads have no mismatch parameter of their own and dilute the sum at
small widths. Both effects are read from the model card and were not separated
by runs. Over 0.25 to 16 µm² the product σ·√(W·L) stays between 2.17 and
2.33 %·µm, so the single-coefficient form holds within 5 %. The budgets read A
for the pair difference.

In the mismatch section a single resistor reads high on average. The mean of
every resistor lies 2.05 % (``w`` = 0.5 µm) to 0.35 % (``w`` = 4 µm) above the
``res_typ`` value, about one σ of the sheet term. The kit draws its mismatch
factors as ``gauss(1, 1, 1)``, whose mean is 1 and not 0. The shift is common
to both resistors of a pair and leaves the difference unbiased (mean within
0.04 % in every pair), but absolute resistances from a ``res_typ_mismatch``
run must not be read as typical values.

6. Unit pairs at the driver's currents and corners
--------------------------------------------------

The pair bench of section 2 was run with ``Nx`` = 1 units at the two unit
currents of the driver, 20.83 µA (2 mA a side over 96 input units) and 250 µA
(3 mA a side over 12 stage-2 units), at ``tt``, ``slow_hot`` and
``fast_cold``, each in its own mismatch section, over 2000 samples with seeds 1
to 2000 (``python -m aloft_cells.analysis.characterise --part unit_pair``). The
results are listed below. The scaled column is the ``tt`` figure of the same
current multiplied by the ratio of absolute temperatures, and the last column
is the figure that the budget code used before this part existed: the ``Nx`` =
2 figure of section 2 at 27 °C (held at 50 µA below 50 µA, interpolated on
log current above), scaled the same way.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 16 12 14

   * - Corner
     - Current
     - σ
     - 95 % interval of σ
     - Mean
     - ``tt`` scaled
     - Earlier budget figure
   * - ``tt``
     - 20.83 µA
     - 3.986 mV
     - 3.867 to 4.114 mV
     - 0.039 mV
     - 3.986 mV
     - 4.003 mV
   * - ``tt``
     - 250 µA
     - 5.021 mV
     - 4.870 to 5.182 mV
     - 0.048 mV
     - 5.021 mV
     - 4.555 mV
   * - ``slow_hot``
     - 20.83 µA
     - 5.370 mV
     - 5.208 to 5.542 mV
     - 0.053 mV
     - 5.288 mV
     - 5.310 mV
   * - ``slow_hot``
     - 250 µA
     - 6.670 mV
     - 6.469 to 6.883 mV
     - 0.064 mV
     - 6.660 mV
     - 6.042 mV
   * - ``fast_cold``
     - 20.83 µA
     - 3.056 mV
     - 2.965 to 3.154 mV
     - 0.030 mV
     - 3.097 mV
     - 3.109 mV
   * - ``fast_cold``
     - 250 µA
     - 3.815 mV
     - 3.701 to 3.938 mV
     - 0.037 mV
     - 3.900 mV
     - 3.538 mV

Scaling by absolute temperature holds for the spread itself. At ``slow_hot``
the scaled figure is 1.5 % (20.83 µA) and 0.1 % (250 µA) below the measured
one, and at ``fast_cold`` 1.3 % and 2.2 % above it. Because the six runs share
their area factors, these ratios carry no sampling error of their own. The
earlier budget figure was 1.1 % low for the input units at ``slow_hot`` but
9.4 % low for the stage-2 units at every corner, because an ``Nx`` = 1 unit at
250 µA runs at the current density of an ``Nx`` = 2 unit at 500 µA, where the
scaled emitter and base resistances add to the spread (section 2). The budget
now reads these six figures, interpolated on log current and held at the two
ends.

7. VBE of an ``Nx`` = 1 unit
----------------------------

The VBE of a diode-connected ``Nx`` = 1 unit was swept from 5 µA to 2 mA in
fourteen steps, five per decade, at the three corners and the four crossings
(``python -m aloft_cells.analysis.characterise --part unit_vbe``). The budget
reads it for the input-pair and stage-2 levels and for the emitter impedance
of the input pair. Six of the fourteen currents are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 10 10 10 10 10 10

   * - Name
     - Section
     - 5 µA
     - 19.9 µA
     - 50 µA
     - 199 µA
     - 500 µA
     - 1.99 mA
   * - ``tt``
     - ``hbt_typ``, 27 °C
     - 0.7081 V
     - 0.7451 V
     - 0.7703 V
     - 0.8114 V
     - 0.8447 V
     - 0.9229 V
   * - ``slow_hot``
     - ``hbt_wcs``, 125 °C
     - 0.5904 V
     - 0.6402 V
     - 0.6743 V
     - 0.7293 V
     - 0.7734 V
     - 0.8744 V
   * - ``fast_cold``
     - ``hbt_bcs``, −40 °C
     - 0.7850 V
     - 0.8134 V
     - 0.8328 V
     - 0.8641 V
     - 0.8894 V
     - 0.9481 V
   * - ``slow_cold``
     - ``hbt_wcs``, −40 °C
     - 0.7959 V
     - 0.8246 V
     - 0.8445 V
     - 0.8784 V
     - 0.9089 V
     - 0.9922 V
   * - ``fast_hot_low``
     - ``hbt_bcs``, 125 °C
     - 0.5714 V
     - 0.6211 V
     - 0.6547 V
     - 0.7076 V
     - 0.7475 V
     - 0.8280 V
   * - ``passive_slow``
     - ``hbt_bcs``, 27 °C
     - 0.7019 V
     - 0.7388 V
     - 0.7639 V
     - 0.8037 V
     - 0.8347 V
     - 0.9017 V
   * - ``passive_fast``
     - ``hbt_wcs``, 27 °C
     - 0.7160 V
     - 0.7532 V
     - 0.7787 V
     - 0.8209 V
     - 0.8566 V
     - 0.9461 V

At 50 µA the ``Nx`` = 1 unit sits 19 mV above the ``Nx`` = 2 unit of
section 3 at ``tt``, close to VT·ln 2. At 2 mA the difference is 46 mV, because
the ohmic drop of the smaller emitter adds to it.

8. Steering pairs
-----------------

The steering bench holds one steering pair of the driver: two single
``npn13G2`` instances of one ``Nx`` (the quad ``Nx``), emitters joined on an
ideal 2 mA sink, the load collector at ``vdd`` − 0.3 V, the dump collector at
``vdd``, and the bases at ``vdd`` − 0.4 V ± half the steering voltage. The
steering voltage is the load base minus the dump base and was stepped from
−250 to +250 mV in 5 mV steps, for ``Nx`` = 1, 2, 4 and 8, at the three
corners and the four crossings
(``python -m aloft_cells.analysis.characterise --part steering``). The model's
own curves are used, so ohmic drop, high injection and self-heating are all
included. At each step a three-point DC sweep of the tail (±1 %) gives the DC
collector currents and their slopes, and an AC run at 100 MHz gives the
small-signal split. The figures stored per step are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Meaning
   * - ``fraction``, ``dump``
     - DC collector current of the load and the dump device over the tail
   * - ``incremental``, ``incremental_dump``
     - AC collector current of the load and the dump device over the AC tail
       current, 100 MHz
   * - ``static_load``, ``static_dump``
     - change of each collector current over the change of the tail, DC
   * - ``emitter_ohm``, ``emitter_ac_ohm``
     - change of the emitter voltage over the change of the tail, DC and
       100 MHz
   * - ``vbe_load_v``
     - base-emitter voltage of the load device

The gain of stage 1 follows the small-signal split, not the DC one. At full
steering the dump device carries nearly all of the current, and its emitter
resistance, which follows 1/``Nx``, holds its emitter impedance far above
VT/I. The small-signal fraction at −100 and −150 mV is therefore 1.3 to 3.7
times the DC fraction. The small-signal load fraction is listed below at five
steering voltages.

.. list-table::
   :header-rows: 1
   :widths: 8 14 12 12 12 12 12

   * - ``Nx``
     - Corner
     - −150 mV
     - −100 mV
     - 0
     - +190 mV
     - +250 mV
   * - 1
     - ``tt``
     - 0.0698
     - 0.2219
     - 0.4947
     - 0.9750
     - 0.9946
   * - 2
     - ``tt``
     - 0.0210
     - 0.1059
     - 0.4950
     - 0.9927
     - 0.9975
   * - 4
     - ``tt``
     - 0.0095
     - 0.0560
     - 0.4955
     - 0.9962
     - 0.9982
   * - 8
     - ``tt``
     - 0.0059
     - 0.0369
     - 0.4963
     - 0.9973
     - 0.9985
   * - 1
     - ``slow_hot``
     - 0.1638
     - 0.2931
     - 0.4935
     - 0.9052
     - 0.9706
   * - 2
     - ``slow_hot``
     - 0.0695
     - 0.1856
     - 0.4942
     - 0.9663
     - 0.9884
   * - 4
     - ``slow_hot``
     - 0.0360
     - 0.1184
     - 0.4949
     - 0.9823
     - 0.9928
   * - 8
     - ``slow_hot``
     - 0.0238
     - 0.0858
     - 0.4957
     - 0.9877
     - 0.9943
   * - 1
     - ``fast_cold``
     - 0.0136
     - 0.1110
     - 0.4938
     - 0.9966
     - 0.9990
   * - 2
     - ``fast_cold``
     - 0.0037
     - 0.0393
     - 0.4941
     - 0.9988
     - 0.9994
   * - 4
     - ``fast_cold``
     - 0.0017
     - 0.0189
     - 0.4948
     - 0.9993
     - 0.9995
   * - 8
     - ``fast_cold``
     - 0.0011
     - 0.0121
     - 0.4959
     - 0.9995
     - 0.9996

The minimum-gain bound is the steering voltage at which the small-signal
fraction has fallen 22 dB below its value at the maximum-gain steering, which
leaves 2 dB of the 20 dB range row for mismatch. It is listed below for
+190 mV at maximum gain, per corner, from the budget code
(``aloft_cells.analysis.budgets.bounds``). The DC column is the same bound
from the DC fraction at the worst corner, and the planned column is the
architecture's figure (section 5.1).

.. list-table::
   :header-rows: 1
   :widths: 6 9 9 9 9 9 9 9 9 9

   * - ``Nx``
     - ``tt``
     - ``slow_hot``
     - ``fast_cold``
     - ``slow_cold``
     - ``fast_hot_low``
     - ``passive_slow``
     - ``passive_fast``
     - DC
     - Planned
   * - 1
     - −146.5
     - −193.9
     - −109.4
     - −150.1
     - −154.8
     - −126.8
     - −166.4
     - −144.0
     - 
   * - 2
     - −110.2
     - −145.7
     - −83.3
     - −105.7
     - −125.2
     - −99.5
     - −120.9
     - −115.8
     - −112
   * - 4
     - −89.3
     - −118.7
     - −68.0
     - −80.2
     - −107.9
     - −83.6
     - −95.1
     - −101.5
     - −100
   * - 8
     - −77.6
     - −103.8
     - −59.2
     - −65.8
     - −98.1
     - −74.5
     - −80.7
     - −94.4
     - −94

All figures are in mV. ``slow_hot`` is the worst corner at every ``Nx``. The
planned bounds agree within 4 mV with the DC column, which is how they were
derived, but the small-signal bounds lie 9 to 30 mV lower (50 mV at
``Nx`` = 1). With the planned
−100 mV the range by the curves is 14.3 dB at ``slow_hot`` for ``Nx`` = 2,
18.4 dB for ``Nx`` = 4 and 21.2 dB for ``Nx`` = 8.

The self-heating of a single instance is large. The model card sets a thermal
resistance of 3.26 K/mW · (4/``Nx``)^0.9, which is 11.4 K/mW at ``Nx`` = 1 and
6.1 K/mW at ``Nx`` = 2, so a dump device carrying 2 mA at 1.2 V runs 27 K or
15 K above the die. Two properties of the simulation follow, and the budget
code is built around both:

* ngspice's AC result of ``npn13G2`` turns the thermal part of dVBE/dI the
  wrong way. For an ``Nx`` = 1 unit at 1 mA the emitter slope is 48.5 Ω from a
  DC step, 64.2 Ω at 100 MHz, 63.9 Ω at 1 GHz and 79.5 Ω at 1 Hz, where it
  should equal the DC slope
  (``test_ac_thermal_part_of_npn13g2_has_the_wrong_sign`` in
  ``tests/test_characterise.py``). The stored AC figures at 100 MHz are
  therefore isothermal within 0.5 %, and the static slopes are taken from the
  DC steps.
* The area factor of the mismatch sections leaves the temperature rise of a
  device unchanged. The area term of the steering pair therefore takes the
  isothermal slope (the budget datasheet, section 6). With the DC slope in a
  development version of the budget code, a 2000-sample Monte Carlo of the
  pair at ``Nx`` = 1 and ``tt`` came out 38 % above the budget. That run was
  not kept.

9. Reader for the budgets
-------------------------

The budget code reads ``unit_data.json`` only through the functions below, in
``aloft_cells.analysis.characterise``. Every one raises ``UnitDataError`` on a
missing or unreadable file, a missing key, a value that is not a finite number,
a σ or A that is not positive, and a Monte Carlo part with fewer than 200
samples. The sweep readers also refuse a current or VBE that does not rise,
and the steering reader refuses a curve of the wrong length, a figure outside
its range (fractions in 0 to 1.05, VBE in 0 to 1.5 V, slopes in 0 to
10 kΩ), a load fraction that does not rise or a dump fraction that does not
fall.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Function
     - Returns
   * - ``load(path)``
     - the parsed file, after every figure below has been read from it
   * - ``vbe_sigma_mv(data)``
     - {current in µA: σ of the ``Nx`` = 2 pair VBE difference in mV}, at
       least 50, 100 and 400
   * - ``vbe_v(data)``
     - {corner: {current in µA: VBE in V}} for ``tt``, ``fast_cold`` and
       ``slow_hot`` at 47 and 375
   * - ``mirror_change_pct(data)``
     - {(``l`` in µm, corner): change of the 1:60 ratio from 0.9 V to 2.4 V in
       %} for every run of section 4, at least ``tt`` and ``fast_cold`` at
       ``l`` = 0.45 and 1
   * - ``vbe_sweep(data)``
     - {name: [(current in µA, VBE in V)]} from 20 µA to 2 mA, under the seven
       names of section 3
   * - ``mirror_ratio(data)``
     - {(``l`` in µm, corner): [(drain voltage in V, ratio)]} from 0.6 to
       2.7 V, for every run of section 4
   * - ``rppd_a_pct_um(data)``
     - A of the pair-difference fit in %·µm
   * - ``unit_pair_sigma_mv(data)``
     - {corner: {current in µA: σ of the ``Nx`` = 1 pair VBE difference in
       mV}} at ``tt``, ``slow_hot`` and ``fast_cold``, each at 20.8333 and 250
   * - ``unit_vbe_sweep(data)``
     - {name: [(current in µA, VBE of an ``Nx`` = 1 unit in V)]} from 5 µA to
       2 mA, under the seven names of section 7
   * - ``steering_tail_ma(data)``
     - the tail current of the steering bench in mA
   * - ``steering_curves(data)``
     - {(quad ``Nx``, corner): {figure: [value per step]}} for ``Nx`` = 1, 2, 4
       and 8 under the seven names of section 8, with the steering voltages
   * - ``budget_figures(path)``
     - every result above in one dictionary, under the function names

``python -m pytest tests/test_characterise.py`` runs the statistics helpers
against hand and table values, the reader against the cases in
``tests/cases/characterise/`` and against every required key removed in turn,
20-sample pair runs at 100 µA (``tt``) and 20.83 µA (``slow_hot``) that must
fall inside the 99.9 % band of the committed σ, a check that samples drawn
again in a deck of their own keep their seeds, the steering sweep of
``Nx`` = 8 at ``tt`` against the committed curve, the retry with a stand-in
for ngspice, the AC check of section 8, and the ``vbe`` part alone. It took
about 5 s.

10. What was run and what was not
---------------------------------

Run: the full characterisation four times before the hot unit data were added
(twice as ``make characterise``, 60 to 73 s each, identical figures), the
``vbe`` and ``mirror`` parts again after the crossings were added, the three
new parts alone, and then the full characterisation once more
(``make characterise``, 2 min 41 s), which wrote the committed file and
reproduced every earlier figure. ``python -m pytest tests/test_characterise.py``
passed (503 tests, about 5 s).

Not run:

* The pair at a fixed VCE. Only the diode-connected bench was run, with VCE
  equal to VBE (0.75 to 0.82 V), close to the 0.77 V of the input pair.
* Mismatch at the bcs and wcs sections for any device but ``npn13G2``, and
  the ``Nx`` = 1 pair at the crossings. The other Monte Carlo parts use the
  typical mismatch section at 27 °C.
* The steering pair with its load collector on a resistor. The load collector
  is held at ``vdd`` − 0.3 V at every steering voltage, where the driver's
  stage-1 output rises towards ``vdd`` at minimum gain.
* The mirror at the crossings ``slow_cold`` and ``fast_hot_low`` at
  ``l`` = 0.45 µm, and the width sweep at any corner other than ``fast_cold``.
  The mirror was run at ``slow_hot`` and at both crossings at ``l`` = 1 µm, and
  only with ``ng`` = 2.
* Mismatch of the mirror ratio. Only the VGS difference of a unit pair was
  drawn.
* The ``vbe`` and ``mirror`` parts at the ``passive_slow`` and
  ``passive_fast`` crossings.
* ``rppd`` wider than 4 µm or of other than one square. The driver loads of
  about 60 µm² per leg lie outside the fitted range of 0.25 to 16 µm².
* Any check of layout-dependent effects. All figures are from the schematic
  models.
