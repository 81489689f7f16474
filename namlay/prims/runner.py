import json
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from namlay.errors import NamlayError

KIT = "ihp-sg13g2"
SCRIPTS = Path(__file__).parent / "kl"


def kit_klayout_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NamlayError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    path = Path(root) / KIT / "libs.tech" / "klayout"
    if not path.is_dir():
        raise NamlayError(f"kit folder {path} is missing; is {KIT} installed under PDK_ROOT?")
    return path


def klayout_binary():
    binary = shutil.which("klayout")
    if not binary:
        raise NamlayError("the klayout binary is not on PATH")
    return binary


def run_script(script, params, outputs):
    """Run a generator under `klayout -zz -r` and move its outputs into place.

    outputs maps a key of params to the final path. The script writes each
    output into a scratch folder, so a failed run leaves no partial file.
    """
    with tempfile.TemporaryDirectory(prefix="namlay-") as scratch:
        scratch = Path(scratch)

        # The kit's PCell library writes its preprocessed modules under fixed
        # names in the temp folder, so parallel runs each get their own.
        env = dict(os.environ, KLAYOUT_PATH=str(kit_klayout_path()), TMPDIR=str(scratch))
        params = dict(params)
        for key, final in outputs.items():
            params[key] = str(scratch / Path(final).name)
        param_file = scratch / "params.json"
        param_file.write_text(json.dumps(params, indent=1))
        command = [klayout_binary(), "-zz", "-r", str(SCRIPTS / script), "-rd", f"params={param_file}"]
        done = subprocess.run(command, env=env, capture_output=True, text=True)
        # klayout -r exits 0 on some script errors, so the marker decides
        if done.returncode != 0 or "NAMLAY DONE" not in done.stdout:
            reason = re.search(r"RuntimeError: (.*?)(?: in Executable::execute|$)", done.stdout + done.stderr, re.M)
            if reason:
                raise NamlayError(reason.group(1).strip())
            tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-15:])
            raise NamlayError(f"klayout generator {script} failed:\n{tail}")
        for key, final in outputs.items():
            made = Path(params[key])
            if not made.is_file():
                raise NamlayError(f"klayout generator {script} wrote no {made.name}")
        for key, final in outputs.items():
            final = Path(final)
            final.parent.mkdir(parents=True, exist_ok=True)
            shutil.move(params[key], final)
        report = outputs.get("report")
        return json.loads(Path(report).read_text()) if report else {}


def write_text_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)
