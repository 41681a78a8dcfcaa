# ------------------------------------------------------------------
# test_klayout_run.py   each klayout -zz run has a temporary folder of its own
# ------------------------------------------------------------------

import tempfile
from pathlib import Path

from aloft_cells import kit


def test_each_run_has_its_own_temporary_folder(tmp_path):
    script = tmp_path / "where.py"
    script.write_text("import tempfile\n"
                      "open(out, 'a').write(tempfile.gettempdir() + '\\n')\n")
    out = tmp_path / "where.txt"
    for _ in range(2):
        done = kit.klayout_zz(["-r", script, "-rd", f"out={out}"], capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr
    first, second = out.read_text().split()
    assert first != second
    assert tempfile.gettempdir() not in (first, second)
    assert not Path(first).exists() and not Path(second).exists()
