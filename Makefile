# ------------------------------------------------------------------
# Makefile      build, check and sign off aloft-cells
# ------------------------------------------------------------------

PYTHON  ?= $(if $(wildcard build/venv/bin/python),build/venv/bin/python,$(PYTHON_EXE))
KLAYOUT ?= klayout
SIGNOFF ?= signoff

export KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONPYCACHEPREFIX = $(CURDIR)/build/pycache

GDS      = build/gds
SOURCES  = $(shell find aloft_cells -name '*.py')
CELLS    = $(shell $(PYTHON) -c 'from aloft_cells.library import CELLS; print(*CELLS)')
MATCHED  = $(shell $(PYTHON) -c 'from aloft_cells.library import MATCHED; print(*MATCHED)')

.PHONY: layout netlists schematics test check-rings lvs-kit signoff characterise ft-study budgets trials mc clean

# ------------------------------------------------------------------
# Layout and netlists
# ------------------------------------------------------------------

layout: $(GDS)/.built

$(GDS)/.built: $(SOURCES)
	@mkdir -p $(GDS)
	$(KLAYOUT) -zz -r aloft_cells/build.py -rd library=$(GDS)
	@touch $@

netlists: layout
	$(SIGNOFF) extract signoff/primitives.toml

schematics:
	$(PYTHON) -m aloft_cells.driver.schematic

# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

check-rings: layout
	$(PYTHON) -m aloft_cells.rules.ring_and_dummy $(MATCHED:%=$(GDS)/%.gds)

lvs-kit: layout
	$(PYTHON) -m aloft_cells.lvs_kit $(CELLS)

signoff: layout
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/driver.toml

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

mc: layout
	$(PYTHON) -m aloft_cells.analysis.monte_carlo

clean:
	rm -rf build
