import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from namlay.prims.runner import kit_klayout_path

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "tmpdir_shared.patch"
BLOCKED_RUN = "tests/test_tmpdir.py::test_generator_ignores_callers_temp_folder"


def preprocessed_names():
    """Names the kit's PCell loader writes into the temp folder, one for each module with an #ifdef."""
    library = kit_klayout_path() / "python" / "sg13g2_pycell_lib"
    loader = (library / "__init__.py").read_text()
    assert 'os.path.join(tempfile.gettempdir(), f"{moduleName}_pre.py")' in loader, \
        "the kit's PCell loader no longer writes MODULE_pre.py into the temp folder"
    modules = re.findall(r"'(\w+_code)'", loader)
    return [f"{module}_pre.py" for module in modules
            if re.search(r"^#ifdef", (library / "ihp" / f"{module}.py").read_text(), re.M)]


def blocked_folder(folder):
    # A directory under each of the loader's names makes its open() for writing
    # fail, so a klayout run that uses this folder cannot register SG13_dev.
    folder.mkdir()
    names = preprocessed_names()
    assert "via_stack_code_pre.py" in names
    for name in names:
        (folder / name).mkdir()
    return names


# the kit's loader and a blocked folder

@pytest.mark.parametrize("blocked, expected", [(True, "no SG13_dev"), (False, "SG13_dev")])
def test_blocked_folder_stops_the_kit(blocked, expected, tmp_path):
    shared = tmp_path / "shared"
    if blocked:
        blocked_folder(shared)
    else:
        shared.mkdir()
    script = tmp_path / "library.py"
    script.write_text('import pya\nprint("SG13_dev" if pya.Library.library_by_name("SG13_dev") else "no SG13_dev")\n')
    env = dict(os.environ, KLAYOUT_PATH=str(kit_klayout_path()), TMPDIR=str(shared))
    done = subprocess.run(["klayout", "-zz", "-r", str(script)], env=env, capture_output=True, text=True)
    assert done.stdout.splitlines()[-1:] == [expected], done.stdout + done.stderr


# generator run

def test_generator_ignores_callers_temp_folder(tmp_path):
    shared = tmp_path / "shared"
    names = blocked_folder(shared)
    out = tmp_path / "out" / "p.gds"
    env = dict(os.environ, PYTHONPATH=str(ROOT), TMPDIR=str(shared))
    done = subprocess.run([sys.executable, "-m", "namlay", "prim", "pair", "-o", str(out)],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.is_file()
    assert sorted(path.name for path in shared.iterdir()) == sorted(names)
    assert not any(path for name in names for path in (shared / name).iterdir())


# fault patch on a copy of the tree

def patched_copy(patch, folder):
    copy = folder / "tree"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(
        ".venv", "build", ".git", ".pytest_cache", "__pycache__", "*.egg-info"))
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                          cwd=copy, capture_output=True, text=True)
    if done.returncode != 0:
        raise AssertionError(f"{patch.name} no longer applies:\n{done.stdout}{done.stderr}")
    return copy


def test_shared_temp_folder_fault_is_caught(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    copy = patched_copy(FAULT, tmp_path)
    env = dict(os.environ, PYTHONPATH=str(copy))
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", BLOCKED_RUN],
                          cwd=copy, env=env, capture_output=True, text=True)
    assert done.returncode == 1 and "1 failed" in done.stdout, done.stdout + done.stderr
    assert "the kit has no PCell" in done.stdout


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("TMPDIR=str(scratch))", "TMPDIR=str(scratch.parent))"),
    lambda text: text.split("--- a/")[0],
], ids=["stale", "no-diff"])
def test_fault_patch_that_does_not_apply_fails(garble, tmp_path):
    broken = tmp_path / "broken.patch"
    broken.write_text(garble(FAULT.read_text()))
    with pytest.raises(AssertionError, match="no longer applies"):
        patched_copy(broken, tmp_path)
