# ------------------------------------------------------------------
# kit_statements.py   klayout -zz entry: library cells' dummies and taps
# ------------------------------------------------------------------
# klayout -zz -r tests/kit_statements.py -rd out=JSON

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aloft_cells.driver.kit_netlist import PLANS, statement  # noqa: E402
from aloft_cells.generate import make_params  # noqa: E402
from aloft_cells.layout import pcells  # noqa: E402
from aloft_cells.library import CELLS  # noqa: E402

layout = pcells.new_layout()
found = {}
for name, (generator, given) in CELLS.items():
    if generator in PLANS:
        count, taps = statement(layout, generator, make_params(generator, given))
        found[name] = {"dummies": count, **taps}
Path(globals()["out"]).write_text(json.dumps(found, indent=1))
