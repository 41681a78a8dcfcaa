# ------------------------------------------------------------------
# build.py      klayout -zz entry that writes primitive GDS files
# ------------------------------------------------------------------
# klayout -zz -r aloft_cells/build.py -rd library=FOLDER
# klayout -zz -r aloft_cells/build.py -rd jobs=JSON
# klayout -zz -r aloft_cells/build.py -rd driver=GDS
# klayout -zz -r aloft_cells/build.py -rd kit_netlist=SPICE
# JSON holds a list of {"cell", "out", "params", "name"}.

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aloft_cells.generate import generate  # noqa: E402
from aloft_cells.params import ParameterError  # noqa: E402
from aloft_cells.kit import KitError  # noqa: E402
from aloft_cells.library import jobs as library_jobs  # noqa: E402


def tuples(given):
    """JSON has no tuple, so an array given for a parameter stands for one."""
    if not isinstance(given, dict):
        return given
    return {key: tuple(value) if isinstance(value, list) else value for key, value in given.items()}


def main(text):
    try:
        jobs = json.loads(text)
    except json.JSONDecodeError as error:
        print(f"error: jobs: {error}", file=sys.stderr)
        return 2
    failed = 0
    for job in jobs if isinstance(jobs, list) else [jobs]:
        try:
            generate(job["cell"], job["out"], tuples(job.get("params")), job.get("name"))
            print(f"wrote {job['out']}")
        except (ParameterError, KitError, KeyError, TypeError) as error:
            print(f"error: {job.get('cell', '?')}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if "driver" in globals():
    from aloft_cells.driver import layout as driver_layout  # noqa: E402
    try:
        driver_layout.build(globals()["driver"])
        print(f"wrote {globals()['driver']}")
    except (ParameterError, KitError, KeyError, ValueError) as error:
        print(f"error: vga_driver: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(0)
if "kit_netlist" in globals():
    from aloft_cells.driver import kit_netlist as kit_writer  # noqa: E402
    try:
        kit_writer.write(globals()["kit_netlist"])
        print(f"wrote {globals()['kit_netlist']}")
    except (kit_writer.NetlistError, ParameterError, KitError) as error:
        print(f"error: vga_driver: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(0)
if "library" in globals():
    sys.exit(main(json.dumps(library_jobs(globals()["library"]))))
sys.exit(main(globals().get("jobs", "")))
