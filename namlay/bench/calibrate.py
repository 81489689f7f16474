"""The calibration that every filter bench runs before it measures.

V_D is set from the headroom of M1 and M3: the middle of the span of a fixed V_D grid in which both
keep their margin of V_DS - V_DSsat at the control current of the last round. With V_D held, the
control current is swept over its range and the step that brackets the centre frequency is halved
down. Every round ends on that placement, and every count is fixed.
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
    headroom_v: float = 0.05   # least V_DS - V_DSsat of M1 and M3 inside the V_D window
    centre_hz: float = 2.44e9
    centre_tolerance_hz: float = 10e6
    vd_steps: int = 23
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
        for name in ("headroom_v", "centre_tolerance_hz"):
            if not (math.isfinite(getattr(self, name)) and getattr(self, name) >= 0):
                raise NamlayError(f"calibration {name} must be a number of at least 0, got {getattr(self, name)}")
        for name in ("ib_halvings", "rounds"):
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
    window: tuple | None = None    # V_D window of the last round, (low, high) in V

    @property
    def met(self):
        """Both searches reached their aims in the last round."""
        return self.problem == ""


def _grid(low, high, count):
    return [low + (high - low) * index / (count - 1) for index in range(count)]


class Calibration:
    """evaluate(points) runs every (vd, ib) of the list in one simulation and returns one reading
    each. A reading has first_peak_db, f0_hz (None when no centre can be taken), first_stable (the
    first resonator alone), stable (the first resonator and S21) and headroom (the least
    V_DS - V_DSsat of M1 and of M3, in V)."""

    def __init__(self, evaluate, settings, log=None):
        self.evaluate = evaluate
        self.settings = settings
        self.log = log
        self.steps = []
        self.runs = 0
        self.window = None

    def _run(self, stage, points, note=""):
        readings = self.evaluate(points)
        if len(readings) != len(points):
            raise NamlayError(f"{stage}: {len(points)} points were run but {len(readings)} came back")
        self.runs += 1
        for (vd, ib), reading in zip(points, readings):
            self.steps.append(Step(stage, vd, ib, reading, note))
        return readings

    # V_D from the headroom of M1 and M3

    def margins(self, reading):
        """Least V_DS - V_DSsat of M1 and of M3 at a reading; a missing or garbled one fails."""
        found = getattr(reading, "headroom", None)
        try:
            m1, m3 = (float(value) for value in found)
        except (TypeError, ValueError):
            raise NamlayError(f"a calibration step has no headroom reading of M1 and M3 ({found!r})") from None
        if not (math.isfinite(m1) and math.isfinite(m3)):
            raise NamlayError(f"a calibration step has a garbled headroom reading ({m1}, {m3})")
        return m1, m3

    def tune_vd(self, ib):
        """The middle of the V_D window at this control current, walking up the grid.

        The walk ends at the first step whose first resonator shows a negative node conductance,
        so no window reaches past it. The window is the first run of steps in which M1 and M3 both
        keep the margin."""
        settings = self.settings
        steps = _grid(*settings.vd_range, settings.vd_steps)
        readings = self._run("vd steps", [(vd, ib) for vd in steps])

        window, walked, ended = [], [], ""
        for vd, reading in zip(steps, readings):
            if not reading.first_stable:
                ended = f", the walk ended at {vd:.3f} V on a negative node conductance"
                break
            margins = self.margins(reading)
            walked.append((vd, margins))
            if min(margins) >= settings.headroom_v:
                window.append(vd)
            elif window:
                break
        self.window = (window[0], window[-1]) if window else None
        if window:
            return (window[0] + window[-1]) / 2, ""
        if not walked:
            return steps[0], "is unstable at its lower bound"

        # no step keeps both margins: the step nearest to it, with the reason
        vd, (m1, m3) = max(walked, key=lambda item: min(item[1]))
        return vd, (f"has no window with {settings.headroom_v * 1e3:.0f} mV on M1 and M3"
                    f" (best {m1 * 1e3:.0f} and {m3 * 1e3:.0f} mV at {vd:.3f} V{ended})")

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

        # every figure is measured last, at the final point, and the aims are checked there
        final = self._run("final", [(vd, ib)])[0]
        misses = [problem] if problem else []
        if getattr(final, "problem", ""):
            misses.append(f"the final point failed ({final.problem})")
            return Outcome(vd, ib, final, self.steps, self.runs, "; ".join(misses), self.window)
        m1, m3 = self.margins(final)
        if min(m1, m3) < settings.headroom_v:
            misses.append(f"headroom at the final point is {m1 * 1e3:.0f} mV on M1 and {m3 * 1e3:.0f} mV on M3")
        if not ib_problem:
            if final.f0_hz is None or not final.stable:
                misses.append("the final point has no stable centre")
            elif abs(final.f0_hz - settings.centre_hz) > settings.centre_tolerance_hz:
                misses.append(f"the final centre {final.f0_hz / 1e9:.4f} GHz is more than "
                              f"{settings.centre_tolerance_hz / 1e6:g} MHz from {settings.centre_hz / 1e9:g} GHz")
        return Outcome(vd, ib, final, self.steps, self.runs, "; ".join(misses), self.window)


def calibrate(evaluate, settings, ib_start=None, log=None):
    return Calibration(evaluate, settings, log).run(ib_start)
