"""The calibration that every filter bench runs before it measures.

V_D is stepped up from its lower bound until the peak of the first resonator reaches the target,
then refined by halving the last step. With V_D held, the control current is swept over its range
and the step that brackets the centre frequency is halved down. The two alternate a fixed number
of rounds. Every count is fixed, so a calibration never takes more than a known number of runs.
"""

import math
import tomllib
from dataclasses import dataclass, field, fields
from pathlib import Path

from namlay.errors import NamlayError

ROOT = Path(__file__).resolve().parents[2]
SETTINGS = ROOT / "specs" / "bpf_calibration.toml"


@dataclass(frozen=True)
class Settings:
    vd_range: tuple            # V, the datasheet range of VD
    ib_range: tuple            # A, the datasheet range of IB1
    target_db: float           # peak of |V(X1) / V(IN)| that V_D is set for
    centre_hz: float = 2.44e9
    vd_steps: int = 11
    vd_halvings: int = 5
    ib_steps: int = 12
    ib_halvings: int = 5
    rounds: int = 3

    def __post_init__(self):
        for name in ("vd_range", "ib_range"):
            low, high = getattr(self, name)
            if not (math.isfinite(low) and math.isfinite(high) and low < high):
                raise NamlayError(f"calibration {name} must be a rising pair of numbers, got {(low, high)}")
        for name in ("vd_steps", "ib_steps"):
            if getattr(self, name) < 2:
                raise NamlayError(f"calibration {name} must be at least 2, got {getattr(self, name)}")
        for name in ("vd_halvings", "ib_halvings", "rounds"):
            if getattr(self, name) < 0 or (name == "rounds" and self.rounds < 1):
                raise NamlayError(f"calibration {name} is out of range: {getattr(self, name)}")


def load(path=SETTINGS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NamlayError(f"cannot read the calibration settings {path}: {error}") from None
    known = {item.name for item in fields(Settings)} - {"ib_range"} | {"ib_range_ua"}
    unknown = set(data) - known
    if unknown:
        raise NamlayError(f"{path} has unknown keys: {', '.join(sorted(unknown))}")
    try:
        data["vd_range"] = tuple(float(value) for value in data["vd_range"])
        data["ib_range"] = tuple(float(value) * 1e-6 for value in data.pop("ib_range_ua"))
    except KeyError as error:
        raise NamlayError(f"{path} lacks {error}") from None
    except (TypeError, ValueError) as error:
        raise NamlayError(f"{path} holds a garbled range ({error})") from None
    try:
        return Settings(**data)
    except TypeError as error:
        raise NamlayError(f"{path} is incomplete or garbled ({error})") from None


@dataclass
class Step:
    """One evaluated point of the search and why it was taken or refused."""
    stage: str
    vd: float
    ib: float
    reading: object
    note: str = ""


@dataclass
class Outcome:
    vd: float
    ib: float
    point: object
    steps: list = field(default_factory=list)
    runs: int = 0
    problem: str = ""

    @property
    def met(self):
        """Both searches reached their aims in the last round."""
        return self.problem == ""


def _grid(low, high, count):
    return [low + (high - low) * index / (count - 1) for index in range(count)]


class Calibration:
    """evaluate(points) runs every (vd, ib) of the list in one simulation and returns one reading
    each. A reading has first_peak_db, f0_hz (None when no centre can be taken), first_stable (the
    first resonator alone) and stable (the first resonator and S21)."""

    def __init__(self, evaluate, settings, log=None):
        self.evaluate = evaluate
        self.settings = settings
        self.log = log
        self.steps = []
        self.runs = 0

    def _run(self, stage, points, note=""):
        readings = self.evaluate(points)
        if len(readings) != len(points):
            raise NamlayError(f"{stage}: {len(points)} points were run but {len(readings)} came back")
        self.runs += 1
        for (vd, ib), reading in zip(points, readings):
            self.steps.append(Step(stage, vd, ib, reading, note))
        return readings

    # V_D on the first resonator

    def tune_vd(self, ib):
        settings = self.settings
        target = settings.target_db
        steps = _grid(*settings.vd_range, settings.vd_steps)
        readings = self._run("vd steps", [(vd, ib) for vd in steps])

        # walk up from the stable side and stop at the first step that reaches the target or is unstable
        below = None
        for vd, reading in zip(steps, readings):
            if not reading.first_stable:
                if below is None:
                    return steps[0], "is unstable at its lower bound"
                return self._refine_vd(below, vd, ib, "unstable")
            if reading.first_peak_db >= target:
                return self._refine_vd(below, vd, ib, "reached") if below is not None else (vd, "")
            below = vd

        # the target is out of reach: the stable step with the highest peak, and the reason
        best = max((item for item in zip(steps, readings) if item[1].first_stable),
                   key=lambda item: item[1].first_peak_db)
        return best[0], f"never reaches the target (highest peak {best[1].first_peak_db:.2f} dB)"

    def _refine_vd(self, low, high, ib, why):
        """Halve between a step below the target and the next one; keep a stable point that reaches it,
        or else the stable point below."""
        target = self.settings.target_db
        reached = high if why == "reached" else None
        for _ in range(self.settings.vd_halvings):
            middle = (low + high) / 2
            reading = self._run("vd halving", [(middle, ib)])[0]
            if reading.first_stable and reading.first_peak_db < target:
                low = middle
            else:
                high = middle
                if reading.first_stable:
                    reached = middle
        if reached is not None:
            return reached, ""
        return low, "stops below the target, because the next step is unstable"

    # the control current on the centre

    def tune_ib(self, vd):
        settings = self.settings
        centre = settings.centre_hz
        steps = _grid(*settings.ib_range, settings.ib_steps)
        readings = self._run("ib steps", [(vd, ib) for ib in steps])
        usable = [(ib, reading) for ib, reading in zip(steps, readings) if reading.stable and reading.f0_hz]
        if not usable:
            return None, "no step of the control current gives a stable centre"

        # the lowest-current bracket whose centre crosses the target
        bracket = None
        for (low_ib, low), (high_ib, high) in zip(usable, usable[1:]):
            if (low.f0_hz - centre) * (high.f0_hz - centre) <= 0:
                bracket = (low_ib, low), (high_ib, high)
                break
        if bracket is None:
            ib, reading = min(usable, key=lambda item: abs(item[1].f0_hz - centre))
            return ib, f"no step brackets {centre / 1e9:g} GHz (nearest centre {reading.f0_hz / 1e9:.4g} GHz)"

        (low_ib, low), (high_ib, high) = bracket
        for _ in range(settings.ib_halvings):
            middle_ib = (low_ib + high_ib) / 2
            middle = self._run("ib halving", [(vd, middle_ib)])[0]
            if not (middle.stable and middle.f0_hz):
                break
            if (low.f0_hz - centre) * (middle.f0_hz - centre) <= 0:
                high_ib, high = middle_ib, middle
            else:
                low_ib, low = middle_ib, middle
        ib, _ = min(((low_ib, low), (high_ib, high)), key=lambda item: abs(item[1].f0_hz - centre))
        return ib, ""

    def run(self, ib_start=None):
        settings = self.settings
        ib = ib_start if ib_start is not None else sum(settings.ib_range) / 2
        vd, problem = settings.vd_range[0], ""
        for round_index in range(settings.rounds):
            vd, vd_problem = self.tune_vd(ib)
            found, ib_problem = self.tune_ib(vd)
            ib = found if found is not None else ib
            problem = "; ".join(text for text in (vd_problem and f"V_D {vd_problem}", ib_problem) if text)
            if self.log:
                self.log(f"round {round_index + 1}: V_D {vd:.4f} V, IB1 {ib * 1e6:.3f} uA{' (' + problem + ')' if problem else ''}")

        # every figure is measured last, at the final point
        final = self._run("final", [(vd, ib)])[0]
        return Outcome(vd, ib, final, self.steps, self.runs, problem)


def calibrate(evaluate, settings, ib_start=None, log=None):
    return Calibration(evaluate, settings, log).run(ib_start)
