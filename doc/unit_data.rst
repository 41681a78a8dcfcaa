.. ------------------------------------------------------------------
.. unit_data.rst   unit characterisation of the kit devices
.. ------------------------------------------------------------------

=====================================
Unit characterisation of kit devices
=====================================

The offset, headroom and current budgets of ``vga_driver`` are built from the
figures of single kit devices: the VBE mismatch of an ``npn13G2`` unit pair,
the VBE of a unit over current and temperature, the drain-voltage dependence of
an ``sg13_hv_nmos`` 1:60 tail mirror and the mismatch of ``rppd`` against area.
Every figure on this sheet was produced by one command, which runs ngspice
with the PDK models through ``aloft_cells/analysis/spice.py`` and writes
``aloft_cells/analysis/unit_data.json``::

    make characterise
    python -m aloft_cells.analysis.characterise              # the same
    python -m aloft_cells.analysis.characterise --part pair  # one part: pair, vbe, mirror or rppd

A full run took 60 to 73 s of wall time in four runs on this machine, with
one ngspice process at a time, and gave the same file each time. It is not part
of CI. ``unit_data.json`` is generated and committed, and its ``generator`` key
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
operating point.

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
read the ``Nx`` = 2 values of this table.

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

6. Reader for the budgets
-------------------------

The budget code reads ``unit_data.json`` only through the functions below, in
``aloft_cells.analysis.characterise``. Every one raises ``UnitDataError`` on a
missing or unreadable file, a missing key, a value that is not a finite number,
a σ or A that is not positive, and a Monte Carlo part with fewer than 200
samples.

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
   * - ``budget_figures(path)``
     - every result above in one dictionary, under the function names

``python -m pytest tests/test_characterise.py`` runs the statistics helpers
against hand and table values, the reader against the cases in
``tests/cases/characterise/`` and against every required key removed in turn,
a 20-sample pair run at 100 µA that must fall inside the 99.9 % band of the
committed σ, and the ``vbe`` part alone. It took about 1 s.

7. What was run and what was not
--------------------------------

Run: the full characterisation four times (twice as ``make characterise``,
60 to 73 s each, identical figures), and
``python -m pytest tests/test_characterise.py`` (122 tests, about 1 s). After
the crossings were added to the ``vbe`` part and the mirror was moved to the
drawn unit, the two parts were rerun alone in about 25 s::

    python -m aloft_cells.analysis.characterise --part vbe --part mirror

The ``pair`` and ``rppd`` figures are kept from the full runs. The full
characterisation was not repeated after the change. The added decks took about
0.1 s each in the rerun, so a full run should still take 60 to 75 s.

Not run:

* The pair at a fixed VCE. Only the diode-connected bench was run, with VCE
  equal to VBE (0.75 to 0.82 V), close to the 0.77 V of the input pair.
* Mismatch at the bcs and wcs sections or at other temperatures. Every Monte
  Carlo part uses the typical mismatch section at 27 °C.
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
