"""The zin bench of one active inductor, at the V_D that the filter's calibration found at each corner."""

import re
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from namlay.bench.ac import read_table, signoff_environment
from namlay.bench.bpf import CORNER_POINTS, read_corner_point, read_point
from namlay.errors import NamlayError
from namlay.sim import measure, ngspice

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "zin.sp"
CELLS = (ROOT / "cells" / "ai.spice",)
RUNS = ("low", "mid", "high")
CENTRE_HZ = 2.44e9
UNITS = ("_ghz", "_nh")

_INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.I)


# the deck as an ngspice job

@dataclass(frozen=True)
class Deck:
    """A plain deck cut into the netlist that signoff would see and the lines of its control section."""
    netlist: str
    control: str


def read_deck(path=DECK):
    """Split a plain deck, with its .include $ROOT/... files inlined as signoff does."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NamlayError(f"cannot read the deck {path}: {error}") from None
    lowered = [line.strip().lower() for line in lines]
    if ".control" not in lowered or ".endc" not in lowered:
        raise NamlayError(f"{path} has no .control ... .endc section")
    start, stop = lowered.index(".control"), lowered.index(".endc")

    body = []
    for line in lines[1:start]:
        match = _INCLUDE.match(line.strip())
        if not match:
            body.append(line)
            continue
        included = ROOT / match.group(1)
        try:
            body.append(included.read_text().rstrip())
        except OSError as error:
            raise NamlayError(f"{path} includes {included}, which cannot be read: {error}") from None

    # ngspice.deck sets the thread count itself
    control = [line for line in lines[start + 1:stop] if line.strip().lower() != "set num_threads=1"]
    return Deck("\n".join(body), "\n".join(control))


def job(corner, control=None, path=DECK, cells=CELLS, vdd=1.2, vd=None, header=None):
    """The deck as an ngspice job at a corner with the committed cells, or under signoff's header,
    which then also sets vdd.

    With the deck's own control lines V_D is the corner's calibrated one unless vd is given. control
    replaces those lines, so a test can reuse the netlist with other settings. Such lines alter vvd
    themselves, and the netlist then starts from the typical point's V_D."""
    deck = read_deck(path)
    if vd is None:
        vd = read_point()[0] if control is not None else read_corner_point(corner.name)[0]
    lines = [f".param vd_set={vd:.7g}"]
    if header is None:
        lines.append(f".param vdd={vdd:.6g}")
    return ngspice.Job(Path(path).stem, "\n".join([*lines, deck.netlist]),
                       control if control is not None else deck.control, corner, includes=tuple(cells),
                       header=header)


def run_deck(folder, corner, control=None, path=DECK, cells=CELLS, vdd=1.2, vd=None):
    """Run the deck in folder, which is kept for the post script."""
    ran = job(corner, control, path, cells, vdd, vd)
    result = ngspice.run(ran, folder=folder, keep=True)
    if result.failed:
        raise NamlayError(f"{ran.name} at {corner.name} failed in {folder}: {result.failed}{result._why()}")
    return result


# the bench

@dataclass(frozen=True)
class ZinBench:
    """The deck at one corner. Without a header the corner's models come from the kit, with one they
    come from signoff."""
    corner: str
    folder: Path | None = None
    header: Path | None = None
    cells: tuple = CELLS
    points: Path = CORNER_POINTS

    def __post_init__(self):
        if self.header is None:
            ngspice.corner(self.corner)

    @classmethod
    def from_signoff(cls):
        env = signoff_environment("SIGNOFF_CORNER")
        return cls(env["SIGNOFF_CORNER"], Path(env["SIGNOFF_DIR"]), Path(env["SIGNOFF_HEADER"]),
                   (Path(env["SIGNOFF_NETLIST"]),))

    def vd(self):
        return read_corner_point(self.corner, self.points)[0]

    def job(self):
        corner = None if self.header else ngspice.corner(self.corner)
        return job(corner, cells=self.cells, vd=self.vd(), header=self.header)

    def figures(self):
        """Run the deck and read its figures, with the V_D that ngspice saw as vd_v."""
        ran = self.job()
        folder = Path(self.folder or tempfile.mkdtemp(prefix="namlay-zin-"))
        result = ngspice.run(ran, folder=folder, keep=True)
        if result.failed:
            raise NamlayError(f"the zin run at {self.corner} failed in {folder}: {result.failed}{result._why()}")
        figures = {"vd_v": result["vd_v"], **post_zin(folder)}
        if self.folder is None:
            shutil.rmtree(folder, ignore_errors=True)
        return figures


# post script

def read_zin(path):
    """Frequency and complex Zin from a wrdata file of the real and the imaginary part."""
    data = read_table(path, 4)
    if data.shape[1] != 4:
        raise NamlayError(f"{path} has {data.shape[1]} columns, not the 4 of two wrdata vectors")
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise NamlayError(f"{path} holds two different frequency columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def zin_figures(freq_hz, zin):
    # q and l_nh are read at 2.44 GHz, where the filter uses the inductor. Below a few hundred MHz
    # Im(Zin) / omega is not flat (a slow capacitive term pulls it down, and below zero at 45 uA),
    # so no low frequency gives one inductance. The peak Q below f0 is printed beside as q_max.
    figures = {"f0_ghz": measure.self_resonance_hz(freq_hz, zin) / 1e9,
               "q": measure.quality(freq_hz, zin, CENTRE_HZ),
               "l_nh": measure.inductance_h(freq_hz, zin, CENTRE_HZ) * 1e9,
               "f_ind_max_ghz": measure.highest_inductive_hz(freq_hz, zin) / 1e9}

    # A negative loss below f0 leaves the peak Q unbounded, and it is then left out rather than
    # voiding the other figures.
    try:
        peak, at = measure.peak_quality(freq_hz, zin)
    except NamlayError as error:
        print(f"no q_max: {error}", file=sys.stderr)
        return figures
    return {**figures, "q_max": peak, "q_max_ghz": at / 1e9}


def post_zin(folder):
    """Figures of each control current, the run's name before the unit (f0_low_ghz, q_low)."""
    figures = {}
    for run in RUNS:
        freq, zin = read_zin(Path(folder) / f"zin_{run}.txt")
        try:
            found = zin_figures(freq, zin)
        except NamlayError as error:
            raise NamlayError(f"zin_{run}.txt: {error}") from None
        for name, value in found.items():
            base, unit = name.rsplit("_", 1) if name.endswith(UNITS) else (name, "")
            figures["_".join(filter(None, (base, run, unit)))] = value
    return figures
