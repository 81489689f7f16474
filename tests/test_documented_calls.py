import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_documented_calls_work_from_a_fresh_folder(tmp_path, run_namlay):
    calls = [
        ["prim", "pair", "--dev", "sg13_lv_nmos", "--w", "2.0", "--l", "0.13", "--style", "cross", "--dummies", "1",
         "-o", "build/xpair.gds"],
        ["prim", "pair", "--w", "5.29:1.11", "--l", "0.13:0.295", "--fingers", "1", "--style", "apart", "--open-gate",
         "-o", "build/xpair_ai.gds"],
        ["prim", "mos", "--dev", "sg13_lv_pmos", "--w", "1.03", "--l", "0.3", "--fingers", "4"],
        ["prim", "mirror", "--dev", "sg13_lv_pmos", "--ratio", "1:2", "--style", "centroid"],
        ["prim", "ring", "--kind", "ptap", "--around", "build/xpair.gds"],
        ["prim", "ring", "--kind", "ntap", "--around", "build/mirror_1to2.gds"],
        ["prim", "cap", "--kind", "cap_cmim", "--value", "50f"],
        ["prim", "cap", "--kind", "cap_cmim", "--value", "5.72f", "--exit", "top"],
    ]
    for call in calls:
        done = run_namlay(*call, cwd=tmp_path)
        assert done.returncode == 0, done.stderr
    made = sorted(path.name for path in (tmp_path / "build").glob("*.gds"))
    assert made == ["cap_50f.gds", "cap_5p72f.gds", "mirror_1to2.gds", "mirror_1to2_ring.gds", "mos.gds", "xpair.gds",
                    "xpair_ai.gds", "xpair_ring.gds"]
    for gds in made:
        assert (tmp_path / "build" / gds).with_suffix(".spice").is_file()


def test_python_call_writes_the_pair(tmp_path):
    script = "from namlay import prims; print(prims.cross_pair(w='2.0u', l='0.13u', dummies=1).gds)"
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "build" / "xpair.gds").is_file()
    assert (tmp_path / "build" / "xpair.spice").read_text().count("sg13_lv_nmos") == 2
