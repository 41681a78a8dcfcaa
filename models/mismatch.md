# Device mismatch

Every device the project uses takes its mismatch from the kit's ngspice models. Monte Carlo runs include the `_mismatch` section of the corner library named below, and every sample draws its values from a fixed seed (1 to N). No netlist of the project sets the kit's `mm_ok` switch. The measured figures are in `doc/unit_data.rst` and were made by `make characterise`.

## 1. Sources

The kit's mismatch statement for each device is listed below.

| Device | Library and section | What varies | Measured here |
|---|---|---|---|
| `npn13G2` | `cornerHBT.lib`, `hbt_typ_mismatch` (`hbt_bcs_mismatch`, `hbt_wcs_mismatch`) | the area factor `area` of each instance, Gaussian with 10 % sigma (`qarea = agauss(1, 0.1, 1)`), independent of `Nx` | 4.00 mV (50 µA), 4.11 mV (100 µA) and 4.78 mV (400 µA) sigma of the VBE difference of two `Nx` = 2 units, 2000 samples |
| `sg13_hv_nmos` | `cornerMOShv.lib`, `mos_tt_mismatch` (and the other process sections) | threshold shift `delvto` with sigma 7 mV·µm / sqrt(W·L·m), mobility factor `factuo` with sigma 0.5 %·µm / sqrt(W·L·m), and 3 nm sigma of W and of L | 3.25 mV sigma of the VGS difference of two mirror units (w = 10 µm, ng = 2, l = 1 µm, 100 µA), 2000 samples |
| `rppd` | `cornerRES.lib`, `res_typ_mismatch` | sheet resistance (`smm_rsh` = 1.5 %·µm over sqrt(W·L)), width (`smm_w` = 0.01 µm over sqrt(L)) and length (`smm_l` = 0.01 µm over sqrt(W)) of each instance, through the R3_CMC mismatch model with Gaussian multipliers `nsmm_rsh`, `nsmm_w`, `nsmm_l` | pair difference sigma(dR/R) = 2.27 %·µm / sqrt(W·L) for one-square pairs of 0.25 to 16 µm²; 0.279 % for the two legs of `rppd_load_pair` (200 samples) against 0.287 % by hand |
| `cap_cmim` | `cornerCAP.lib`, `cap_typ_mismatch` | the capacitance of each instance, scaled by 1 + (`cap_carea_mm` − 1) / sqrt(W·L) with `cap_carea_mm = agauss(1, 0.01, 1)`, so 1 %·µm / sqrt(W·L) | 0.059 % sigma of the ratio of two groups of eight 9 × 9 µm units, 200 samples (`python -m aloft_cells.analysis.passives`), against 0.056 % by hand |
| `ptap1`, `ntap1` | none | substrate and well ties; no mismatch | |

## 2. Consequences for the layouts and benches

Three properties follow from these statements and are used by the generators and the budgets.

1. An `npn13G2` improves its matching only with the number of instances (sigma falls as 1/sqrt(n)), never with a larger `Nx`, because the 10 % spread applies to each instance whatever its size. Matched HBT groups are therefore built from many unit instances.
2. A device written once with `m` = k draws one sample for all k parts. For `npn13G2` and `cap_cmim` this keeps the single-instance spread. For `sg13_hv_nmos` and `rppd` the spread is divided by sqrt(m), as if the parts were drawn separately (for `rppd` a 200-sample run gave 0.583 % at m = 1 and 0.292 % at m = 4). A schematic bench that stands for k separate units must write k instances to see the averaging of the layout, where every unit is its own device.
3. The `rppd` and `cap_cmim` spreads fall with area, so matched loads and degeneration resistors need tens of µm² per leg (the architecture, section 5.5), and a ratio of two groups of 81 µm² capacitors is held to a few hundredths of a percent.

## 3. Devices without a kit mismatch model

Every device used so far has a mismatch model in the kit. A device added later without one is stated here with its own model and source.
