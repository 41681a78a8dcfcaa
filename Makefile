# ------------------------------------------------------------------
# Makefile      build, check and sign off aloft-cells
# ------------------------------------------------------------------

PYTHON  ?= $(if $(wildcard build/venv/bin/python),build/venv/bin/python,$(PYTHON_EXE))
KLAYOUT ?= klayout
# The kit's PCell library writes each module it preprocesses to the temporary
# folder under a fixed name and removes it once loaded, so every klayout -zz
# run gets a temporary folder of its own under build/tmp.
ZZ       = mkdir -p build/tmp && TMPDIR=$$(mktemp -d $(CURDIR)/build/tmp/klayout-XXXXXX) $(KLAYOUT) -zz
SIGNOFF ?= signoff

export KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONPYCACHEPREFIX = $(CURDIR)/build/pycache

GDS         = build/gds
KIT_NETLIST = build/lvs-kit/vga_driver.spice
SOURCES     = $(shell find aloft_cells -name '*.py')
CELLS       = $(shell $(PYTHON) -c 'from aloft_cells.library import CELLS; print(*CELLS)')
MATCHED     = $(shell $(PYTHON) -c 'from aloft_cells.library import MATCHED; print(*MATCHED)')

.PHONY: layout driver-cells driver-layout netlists schematics kit-netlist test check-rings check-wide-space lvs-kit signoff characterise ft-study budgets trials \
        trials-extracted coupling mc clean

# ------------------------------------------------------------------
# Layout and netlists
# ------------------------------------------------------------------

layout: $(GDS)/.built driver-cells driver-layout

$(GDS)/.built: $(SOURCES)
	@mkdir -p $(GDS)
	$(ZZ) -r aloft_cells/build.py -rd library=$(GDS)
	@touch $@

# the primitives at the sizes of vga_driver, named as its subcircuits
driver-cells: $(GDS)/driver/.built

$(GDS)/driver/.built: $(SOURCES)
	@mkdir -p $(GDS)/driver
	$(PYTHON) -m aloft_cells.driver.cells --folder $(GDS)/driver
	@touch $@

# the driver's top cell, with its primitives generated in the same layout
driver-layout: $(GDS)/vga_driver.gds

$(GDS)/vga_driver.gds: $(SOURCES)
	@mkdir -p $(GDS)
	$(ZZ) -r aloft_cells/build.py -rd driver=$@

netlists: layout
	$(SIGNOFF) extract signoff/primitives.toml
	$(SIGNOFF) extract signoff/driver_cells.toml
	$(SIGNOFF) extract signoff/driver.toml

schematics:
	$(PYTHON) -m aloft_cells.driver.schematic

# the driver with its primitives' dummies and tap areas, for the kit's deck only
kit-netlist: $(KIT_NETLIST)

$(KIT_NETLIST): $(SOURCES)
	$(PYTHON) -m aloft_cells.driver.kit_netlist --output $@

# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

check-rings: layout
	$(PYTHON) -m aloft_cells.rules.ring_and_dummy $(MATCHED:%=$(GDS)/%.gds) $(GDS)/vga_driver.gds

# TM2.bR, which the kit's deck does not report for a line that is wide over its whole width
check-wide-space: layout
	$(PYTHON) -m aloft_cells.rules.wide_space $(GDS)/vga_driver.gds

lvs-kit: layout kit-netlist
	$(PYTHON) -m aloft_cells.lvs_kit $(CELLS) vga_driver --cell-schematic vga_driver=$(KIT_NETLIST)

signoff: layout
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/driver_cells.toml
	$(SIGNOFF) run signoff/driver.toml
	$(SIGNOFF) run signoff/driver_rc.toml

# ------------------------------------------------------------------
# Hand analysis and characterisation, outside CI
# ------------------------------------------------------------------

characterise:
	$(PYTHON) -m aloft_cells.analysis.characterise

ft-study:
	$(PYTHON) -m aloft_cells.analysis.ft_study

budgets:
	$(PYTHON) -m aloft_cells.analysis.budgets

trials:
	$(PYTHON) -m aloft_cells.driver.trials

trials-extracted:
	$(PYTHON) -m aloft_cells.driver.trials --extracted

coupling: netlists
	$(PYTHON) -m aloft_cells.analysis.coupling --wiring 20

mc: layout
	$(PYTHON) -m aloft_cells.analysis.monte_carlo

clean:
	rm -rf build
