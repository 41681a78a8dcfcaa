# ------------------------------------------------------------------
# test_fault_patches.py   planted-fault patches apply exactly
# ------------------------------------------------------------------

import shutil
import subprocess

import pytest

from conftest import ROOT

FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def tracked():
    done = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True)
    return done.stdout.split()


def copy_of_project(folder):
    for name in tracked():
        source = ROOT / name
        if source.is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return folder


def test_no_patch_leftover_is_tracked():
    assert [name for name in tracked() if name.endswith((".orig", ".rej"))] == []


def test_faults_exist():
    assert FAULTS, "tests/faults holds no patch"


@pytest.mark.parametrize("path", FAULTS, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(path):
    assert path.read_text().splitlines()[0].startswith("deliberate test bug")


@pytest.mark.parametrize("path", FAULTS, ids=lambda path: path.stem)
def test_patch_applies_without_fuzz_or_leftover(tmp_path, path):
    # A patch that needs fuzz or an offset is stale; patch would also leave
    # an .orig copy behind, so it is applied exactly or not at all.
    copy = copy_of_project(tmp_path / "copy")
    done = subprocess.run(["patch", "-p1", "--fuzz=0", "--no-backup-if-mismatch", "--batch", "-i", str(path)],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout
    assert list(copy.rglob("*.orig")) == [] and list(copy.rglob("*.rej")) == []
