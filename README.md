# aloft-cells

aloft-cells is a library of matched layout primitives for IHP SG13G2 bipolar design, and a DC-coupled, inductorless differential variable-gain driver (`vga_driver`) for radar front ends that is built only from them. Each primitive is generated from parameters with KLayout's Python API on top of the kit's own PCells, is paired with a SPICE schematic written apart from its generator, and is signed off on its own.

## 1. Cells

The library holds the cells below. Their geometry, ports and signed-off figures are given in the datasheets under `doc/`.

| Cell | Contents | State |
|---|---|---|
| `hbt_pair_abba` | `npn13G2` pair in A B B A rows that face each other in pairs and share their collector or base channels, end dummies, double guard ring | built, signed off |
| `guard_ring` | p+ substrate ring inside an n-well ring tied to `vdd` | built; LVS by the kit's deck only (see `signoff/pending`) |
| `hbt_bias_mirror` | 1:5 resistor-ratioed `npn13G2` mirror, reference at the centre | built, signed off |
| `hvnmos_tail_mirror`, `hvnmos_tail_mirror_60` | 1:30 and 1:60 `sg13_hv_nmos` mirrors, `l` = 1 µm | built, signed off |
| `hvnmos_cg_pair` | matched `sg13_hv_nmos` pair, A B B A, separate gates, sources and drains, end dummies | built, signed off |
| `hvnmos_mirror_bank` | one `sg13_hv_nmos` reference with 1:40, 1:60 and 1:2 output groups, each common-centroid about it, `l` = 1 µm | built; DRC and LVS clean, the 1:60 group's budget rows open (see `signoff/pending`) |
| `rppd_load_pair` | two interleaved `rppd` legs of parallel segments, end dummies | built, signed off |
| `cmim_array` | two common-centroid groups of `cap_cmim` units inside a dummy ring | built, signed off |
| `hbt_steering_quad` | four single `npn13G2` in one row, L+ D+ L− D−, side n a translate of side p, end dummies, double guard ring | built; `quad_mismatch_hot` misses at `slow_hot` (see `signoff/pending`) |
| `vga_driver` | two-stage steering driver with its gain-control interface, built from the cells above (`schematics/vga_driver.spice`, `doc/vga_driver.rst`) | schematic, benches and layout built; DRC and LVS clean, rows judged on the extracted layout, open rows in `signoff/pending` |

The datasheet of the primitives is `doc/primitives.rst`, and the mismatch sources of every device are stated in `models/mismatch.md`.

## 2. Tools

The project needs the tools below on `PATH`, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

| Tool | Use |
|---|---|
| KLayout with its Python module | generators (`klayout -zz`), ring, centroid and TopMetal2 wide-line rules, the kit's DRC and LVS decks |
| Magic, Netgen, ngspice | used by `signoff` |
| `signoff` | the project's sign-off command |
| Python 3.11 with `klayout`, `pytest` | tests |

Sign-off is the `signoff` command, which runs the kit's DRC deck, matches every layout to its schematic, extracts parasitics and re-simulates the benches over corners. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is still listed in `signoff/pending`.

Because `signoff` matches layouts with Magic and Netgen, `make lvs-kit` also runs the kit's own KLayout LVS deck (`run_lvs.py`) on every cell. The schematics use the kit's CDL forms (`Q ... npn13G2`, `R ... ptap1`) so that both tools read the same file. The driver is the exception: its schematic leaves out the dummies and the tap figures that only the kit's deck extracts, so the deck reads the netlist of `make kit-netlist` for it.

## 3. Set-up and use

On a fresh machine with the tools above, one command builds every layout and netlist, runs every check and signs off the library and the driver:

```
bash .ci/run
```

The tests alone need a Python with the `klayout` module and `pytest`:

```
python3 -m venv --system-site-packages build/venv && build/venv/bin/pip install -r requirements.txt && make test
```

The Makefile targets are listed below.

| Target | Does |
|---|---|
| `make layout` | writes every library cell to `build/gds/`, the primitives at the driver's sizes to `build/gds/driver/` (`make driver-cells`), and the driver's top cell to `build/gds/vga_driver.gds` (`make driver-layout`) |
| `make netlists` | extracts every cell of `signoff/primitives.toml`, `signoff/driver_cells.toml` and `signoff/driver.toml` (the driver with R+C) with `signoff extract` into `build/extracted/` |
| `make test` | runs pytest |
| `make check-rings` | the guard-ring and end-dummy rule on every cell with a matched group, and on every primitive placed in the driver, each in its own frame |
| `make check-wide-space` | the kit's TM2.bR (5 µm of TopMetal2 beside a line wider than 5 µm over a parallel run of more than 50 µm) on the driver, which the kit's deck does not report for a line that is wide over its whole width (section 12.3 of the design sheet) |
| `make kit-netlist` | writes `build/lvs-kit/vga_driver.spice`, the driver's schematic with each primitive's dummies and its `ptap1` and `ntap1` area and perimeter from its generator's plan, for the kit's deck only |
| `make lvs-kit` | the kit's KLayout LVS deck on every cell, and on the driver against the netlist of `make kit-netlist` |
| `make signoff` | `signoff run` on `signoff/primitives.toml`, `signoff/driver_cells.toml`, `signoff/driver.toml` (every row on the C-extracted layout) and `signoff/driver_rc.toml` (the rows that wire resistance moves, on the R+C-extracted layout, and again with the HBT cells' own wiring added by `benches/cell_wiring.py`); `driver_cells.toml` and `driver_rc.toml` run under the names `driver-cells` and `driver-rc`, as variants of the driver |
| `make characterise` | unit data of the kit devices into `aloft_cells/analysis/unit_data.json` (about 3 min, outside CI) |
| `make ft-study` | fT of `npn13G2` by hand against the simulated \|h21\| (extrapolated and crossing), for `doc/ft_study.rst` (under a minute, outside CI) |
| `python -m aloft_cells.rules.translation build/gds/hbt_steering_quad.gds` | side n of the steering quad against side p moved, on every layer and net |
| `python -m aloft_cells.analysis.passives` | mismatch of the load pair and capacitor array by hand against Monte Carlo (a few seconds) |
| `python3 tests/faults/refresh.py` | rewrites the planted-fault patches against the current sources, applying each with `patch --no-backup-if-mismatch` so that no `.orig` copy is left |
| `make schematics` | writes `schematics/vga_driver.spice` from `aloft_cells/driver/sizes.py` (pytest fails if the committed file differs) |
| `make trials` | sizing trials of `vga_driver` on a copy of the schematic with 40 fF of wiring per node, into `doc/driver_trials.rst` (about 30 min, outside CI) |
| `make trials-extracted` | the same trials with the signal-path primitives drawn at each trial's sizes, extracted and put in place of their subcircuits, and 20 fF of top-level wiring per node, into `doc/driver_trials_extracted.rst` (about 30 min, outside CI) |
| `make coupling` | capacitance to ground, to the partner and to other nets of every signal port of the driver's primitives, and the sum on each internal node of the driver |
| `python -m aloft_cells.analysis.balance NETLIST` | each internal node of `vga_driver` against its node budget, and the capacitance and wiring-resistance difference of each differential pair (3 % limit, reported only), from the R+C extracted netlist; `benches/balance.py` prints the same as a signoff bench |
| `python3 benches/layout_checks.py density` and `... paths` | current density of the driver's top-level wiring against the technology LEF at each port's largest DC current plus 10 %, and the resistance of the two sides of each emitter, degeneration, tail and load path (signoff benches of `signoff/driver.toml`) |
| `python -m aloft_cells.analysis.hbt_wiring` | resistance of the wiring inside the input pair, the quad and stage 2, from each side's units (an equal share of the side's current each) to each port's pin, with the technology LEF's and Magic's sheet and cut values; `--reference driver` takes it to where the driver's wiring lands on the cell instead, and `--reference label` on through that wiring to the net's label, the node on which Magic's R+C netlist hangs the units (under a minute) |
| `python3 benches/cell_wiring.py` | the ac and offset decks on the R+C netlist with each side's units of those cells tied to their net through that resistance (`--reference label`, LEF values), as a signoff command bench at each corner (about 4 min a corner) |
| `python -m aloft_cells.analysis.sidewall` | coupling of `a2` to `b2` in the load pair by hand from the drawn metal and Magic's rules of the kit, against the extracted netlist (run by pytest) |
| `make mc` | every row with samples at 300 seeds, with its 40-seed figure beside it, the driver's on its C-extracted layout and its schematic, into `doc/monte_carlo.rst` and two offset histograms (2 h 19 min with `--jobs 3` on a shared machine, 1 h 51 min of it the extracted driver; outside CI) |
| `python -m aloft_cells.analysis.crossings --jobs 3` | the driver's benches at the four corner crossings on its C-extracted layout and its schematic, its `ac` bench on the R+C extraction, and the primitives' `mirror` and `pair` benches, into `doc/corner_crossings.rst` (about 15 min, outside CI; `--reuse` reads the last runs again) |
| `python -m aloft_cells.driver.law_plot` | gain against `vctrl` of the committed schematic and of the first interface, at three corners and at three supplies, into `doc/gain_law.png` and `doc/gain_law.csv` (about 5 min, outside CI) |
| `python -m aloft_cells.analysis.gain_law` | gain at the middle of the control law by hand, from the quad's steering curve, against the `gain_law` bench (about 2 min, outside CI) |
| `python -m aloft_cells.analysis.input_capacitance` | input capacitance of `vga_driver` by hand from the operating point of one input unit |
| `make budgets` | quad `Nx`, steering settings, unit counts, and the offset, gain-range, DC level and current budgets of `vga_driver` from the unit data (`doc/budgets.rst`); `python -m aloft_cells.analysis.budgets --compare` also runs the second simulations (about 10 min) |

Built files go to `build/` and are never committed.

## 4. Packages not served

Every package named in the architecture is served on this machine.
