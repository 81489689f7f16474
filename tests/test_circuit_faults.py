import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "faults"))

import circuit_faults  # noqa: E402

NAMES = ("m4_upsized", "cc_open", "mirror_shrunk")


def test_committed_patches_are_the_generated_ones():
    for name, text in circuit_faults.patches().items():
        assert (ROOT / "tests" / "faults" / f"{name}.patch").read_text() == text, name


@pytest.mark.parametrize("name", NAMES)
def test_patch_says_what_it_is_and_applies(name):
    path = ROOT / "tests" / "faults" / f"{name}.patch"
    assert path.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-d", str(ROOT), "-i", str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_patched_copy_holds_the_fault(tmp_path):
    copy = circuit_faults.patched_copy("cc_open", tmp_path)
    assert "XCC " not in (copy / "cells" / "bpf.spice").read_text()
    assert "XCC " in (ROOT / "cells" / "bpf.spice").read_text()


@pytest.mark.parametrize("corner", ["tt", "ff_cold"])
def test_upsized_m4_reaches_g_m3_at_the_calibrated_point(tmp_path, corner):
    # the wide M4 takes over from M3, where g_m4 / g_m3 is about 3.6 at tt and 37 at ff_cold
    copy = circuit_faults.patched_copy("m4_upsized", tmp_path)
    found = circuit_faults.calibrated(copy, corner)
    print(f"g_m4 / g_m3 {circuit_faults.gm_ratio(found.point.op):.2f}")
    assert circuit_faults.gm_ratio(found.point.op) >= 1.0
