import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from namlay.errors import NamlayError

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "bpf.limits.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
DEFAULT_SEED = 20261223


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float = 1.2
    res: str = "typ"
    cap: str = "typ"

    def library_lines(self, models, mismatch=False):
        """The kit's corner sections and the temperature; mismatch picks the sections that add it."""
        suffix = "_mismatch" if mismatch else ""
        return [
            f".lib {models}/cornerMOSlv.lib mos_{self.process}{suffix}",
            f".lib {models}/cornerRES.lib res_{self.res}{suffix}",
            f".lib {models}/cornerCAP.lib cap_{self.cap}{suffix}",
            f".temp {self.temp:g}",
        ]


# the two crossings used for headroom, beside the specification's corners
CROSSINGS = {
    "ss_cold": Corner("ss_cold", "ss", -40.0),
    "ff_hot": Corner("ff_hot", "ff", 85.0),
}


def spec_corners(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NamlayError(f"cannot read the corners of {path}: {error}") from None
    corners = {}
    for entry in data.get("corner", []):
        try:
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["temp"]),
                                            float(entry.get("vdd", 1.2)), entry.get("res", "typ"),
                                            entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise NamlayError(f"corner entry {entry!r} of {path} is incomplete ({error})") from None
    if not corners:
        raise NamlayError(f"{path} names no corner")
    return corners


def corner(name):
    corners = {**spec_corners(), **CROSSINGS}
    if name not in corners:
        raise NamlayError(f"unknown corner '{name}' (known: {', '.join(corners)})")
    return corners[name]


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NamlayError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    path = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (path / "models").is_dir():
        raise NamlayError(f"kit folder {path} is missing; is {KIT} installed under PDK_ROOT?")
    return path


@dataclass
class Result:
    name: str
    figures: dict
    stdout: str
    stderr: str
    folder: Path
    seconds: float
    returncode: int
    failed: str = ""

    def __getitem__(self, key):
        if key not in self.figures:
            raise NamlayError(f"run {self.name} printed no figure '{key}'{self._why()}")
        return self.figures[key]

    def _why(self):
        if self.failed:
            return f" ({self.failed})"
        tail = "\n".join((self.stdout + self.stderr).strip().splitlines()[-8:])
        return f"; its output ended:\n{tail}"


@dataclass
class Job:
    """One deck: a netlist body and the control lines that run it."""
    name: str
    netlist: str
    control: str
    corner: Corner = field(default_factory=lambda: corner("tt"))
    seed: int = DEFAULT_SEED
    includes: tuple = ()
    # signoff's header of models, temperature and mismatch seed, used in place of the corner
    header: Path | None = None


def deck(job, models):
    if job.header:
        lines = [f"* {job.name} under {Path(job.header).name}", f".include {Path(job.header).resolve()}"]
        seeding = []
    else:
        lines = [f"* {job.name} at {job.corner.name}"] + job.corner.library_lines(models)
        seeding = [f"set rndseed={job.seed}"]
    lines += [f".include {Path(path).resolve()}" for path in job.includes]
    lines += [job.netlist.strip(), ".control", "set num_threads=1", *seeding,
              "option noinit", job.control.strip(), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                continue
            figures[match.group(1)] = value
    return figures


def run(job, folder=None, keep=False):
    """Run one job in a folder of its own; the figures are the 'name = number' lines it printed."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise NamlayError("ngspice is not on PATH")
    kit = kit_root()
    own = folder is None
    folder = Path(folder or tempfile.mkdtemp(prefix=f"namlay-{job.name}-"))
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.cir").write_text(deck(job, kit / "models"))
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    start = time.monotonic()
    done = subprocess.run([ngspice, "-b", "deck.cir"], cwd=folder, env=env, capture_output=True, text=True)
    seconds = time.monotonic() - start
    result = Result(job.name, parse_figures(done.stdout), done.stdout, done.stderr, folder, seconds, done.returncode)
    output = done.stdout + done.stderr
    fatal = re.search(r"^(Error|error).*$", output, re.M)
    aborted = re.search(r"^.*simulation\(s\) aborted.*$", output, re.M)
    if done.returncode != 0:
        result.failed = f"ngspice exited {done.returncode}"
    elif aborted:
        # an analysis that stops early (a time step too small, say) still leaves its partial
        # vectors behind, and ngspice goes on with the next line
        cause = re.search(r"^.*(Timestep too small|trouble with node).*$", output, re.M)
        result.failed = (fatal or cause or aborted).group(0).strip()
    if own and not keep and not result.failed:
        shutil.rmtree(folder, ignore_errors=True)
    return result


def batch(jobs, workers=None, progress=True, root=None):
    """Run jobs side by side, one ngspice thread and one run folder each, in the order given."""
    jobs = list(jobs)
    workers = max(1, min(workers or os.cpu_count() or 1, len(jobs) or 1))
    root = Path(root) if root else None
    done_count = 0
    start = time.monotonic()

    def one(indexed):
        nonlocal done_count
        index, job = indexed
        folder = root / f"{index:04d}_{job.name}" if root else None
        result = run(job, folder)
        done_count += 1
        if progress and (done_count == len(jobs) or done_count % max(1, len(jobs) // 20) == 0):
            print(f"  {done_count}/{len(jobs)} runs, {time.monotonic() - start:.0f} s", file=sys.stderr, flush=True)
        return result

    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(one, enumerate(jobs)))
