import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def namlay(*args, cwd=None):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "namlay", *args], cwd=cwd or ROOT, env=env,
                          capture_output=True, text=True)


@pytest.fixture
def run_namlay():
    return namlay
