#!/usr/bin/env python3
# ------------------------------------------------------------------
# refresh.py    rewrites fault patches against the current sources
# ------------------------------------------------------------------
# python3 tests/faults/refresh.py [PATCH ...]   (default: every patch)

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FAULTS = ROOT / "tests" / "faults"


def refresh(path):
    text = path.read_text()
    header = text[:text.index("\n--- a/") + 1] if "\n--- a/" in text else None
    if header is None or not header.startswith("deliberate test bug"):
        raise ValueError(f"{path.name}: no 'deliberate test bug' header ahead of the first hunk")
    touched = sorted(set(re.findall(r"^\+\+\+ b/(\S+)", text, flags=re.M)))
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder)
        for name in touched:
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, copy / name)

        # --no-backup-if-mismatch: an applied patch that needed fuzz must leave no .orig behind
        done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "--batch", "-i", str(path)],
                              cwd=copy, capture_output=True, text=True)
        if done.returncode != 0:
            raise ValueError(f"{path.name} no longer applies: {done.stdout.strip()}")
        body = []
        for name in touched:
            diff = subprocess.run(["diff", "-u", "--label", f"a/{name}", "--label", f"b/{name}", str(ROOT / name),
                                   str(copy / name)], capture_output=True, text=True)
            if diff.returncode != 1:
                raise ValueError(f"{path.name}: diff of {name} exited {diff.returncode}")
            body.append(diff.stdout)
    path.write_text(header + "".join(body))
    return done.stdout.strip()


def main(argv):
    paths = [Path(name).resolve() for name in argv] or sorted(FAULTS.glob("*.patch"))
    for path in paths:
        try:
            print(f"{path.name}: {refresh(path)}")
        except (ValueError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
