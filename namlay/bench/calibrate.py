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
from namlay.sim.measure import finite_number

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
    # the loss knob (IB2 where it feeds the P nodes alone): its datasheet range in A, its steps, and
    # the gain it is stepped up to, with the tolerance of the final check
    knob_range: tuple | None = None
    knob_steps: int = 12
    gain_target_db: float = 12.0
    gain_tolerance_db: float = 0.5

    def __post_init__(self):
        if self.knob_range is not None:
            if len(self.knob_range) != 2:
                raise NamlayError(f"calibration knob_range must be a pair of numbers, got {self.knob_range}")
            low, high = self.knob_range
            if not (math.isfinite(low) and math.isfinite(high) and 0 <= low < high):
                raise NamlayError(f"calibration knob_range must be a rising pair of numbers, got {(low, high)}")
        if self.knob_steps < 2:
            raise NamlayError(f"calibration knob_steps must be at least 2, got {self.knob_steps}")
        for name in ("gain_target_db", "gain_tolerance_db"):
            if not math.isfinite(getattr(self, name)) or (name == "gain_tolerance_db" and self.gain_tolerance_db < 0):
                raise NamlayError(f"calibration {name} is out of range: {getattr(self, name)}")
        for name in ("vd_range", "ib_range"):
            if len(getattr(self, name)) != 2:
                raise NamlayError(f"calibration {name} must be a pair of numbers, got {getattr(self, name)}")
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
    known = {item.name for item in fields(Settings)} - {"ib_range", "knob_range"} | {"ib_range_ua", "knob_range_ua"}
    unknown = set(data) - known
    if unknown:
        raise NamlayError(f"{path} has unknown keys: {', '.join(sorted(unknown))}")
    try:
        data["vd_range"] = tuple(float(value) for value in data["vd_range"])
        data["ib_range"] = tuple(float(value) * 1e-6 for value in data.pop("ib_range_ua"))
        if "knob_range_ua" in data:
            data["knob_range"] = tuple(float(value) * 1e-6 for value in data.pop("knob_range_ua"))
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
    knob: float | None = None


@dataclass
class Outcome:
    vd: float
    ib: float
    point: object
    steps: list = field(default_factory=list)
    runs: int = 0
    problem: str = ""
    window: tuple | None = None    # V_D window of the last round, (low, high) in V
    knob: float | None = None      # the loss knob at the final point, where there is one

    @property
    def met(self):
        """Both searches reached their aims in the last round."""
        return self.problem == ""


def _db(gain):
    return "no passband" if gain is None else f"{gain:.2f} dB"


def _grid(low, high, count):
    return [low + (high - low) * index / (count - 1) for index in range(count)]


class Calibration:
    """evaluate(points) runs every (vd, ib) of the list, or (vd, ib, knob) where the filter has a
    loss knob, in one simulation and returns one reading each. A reading has first_peak_db, f0_hz
    (None when no centre can be taken), first_stable (the first resonator alone), stable (the first
    resonator and S21), headroom (the least V_DS - V_DSsat of M1 and of M3, in V) and, for the loss
    knob, passband (whose gain_db is S21 at the centre).

    knob holds the loss knob at a value; with tune_knob it is where the knob's walk starts, and the
    walk steps it from the bottom of its range in every round."""

    def __init__(self, evaluate, settings, log=None, knob=None, tune_knob=False):
        if tune_knob and settings.knob_range is None:
            raise NamlayError("the loss knob cannot be tuned without a knob range in the calibration settings")
        self.evaluate = evaluate
        self.settings = settings
        self.log = log
        self.knob = settings.knob_range[0] if tune_knob and knob is None else knob
        self.tune_knob_enabled = tune_knob
        self.knob_note = ""
        self.steps = []
        self.runs = 0
        self.window = None

    def _run(self, stage, points, note=""):
        if self.knob is not None:
            points = [point if len(point) == 3 else (*point, self.knob) for point in points]
        readings = self.evaluate(points)
        if len(readings) != len(points):
            raise NamlayError(f"{stage}: {len(points)} points were run but {len(readings)} came back")
        self.runs += 1
        for (vd, ib, *knob), reading in zip(points, readings):
            self.steps.append(Step(stage, vd, ib, reading, note, knob[0] if knob else None))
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
                problem = getattr(reading, "problem", "")
                ended = f", the walk ended at {vd:.3f} V " + (f"where {problem}" if problem
                                                               else "on a negative node conductance")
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

    # the loss knob up to the gain target

    @staticmethod
    def gain_db(reading):
        """S21 at the centre of a reading, or None where S21 was measured but has no passband
        (band_problem says why); a reading without either, or with a garbled gain, fails."""
        if getattr(reading, "band_problem", ""):
            return None
        band = getattr(reading, "passband", None)
        return finite_number(getattr(band, "gain_db", None), "the gain reading of a loss-knob step")

    def tune_knob(self, vd, ib):
        """The loss knob stepped up from the bottom of its range until S21 at the centre reaches the
        gain target. A step whose first resonator or S21 shows a negative conductance by its phase
        slope ends the walk, and the knob stays on the step before it.

        It returns the knob and a problem, which only a negative conductance at the bottom of the
        range gives; a walk that ends short of the target says so in knob_note, and the final check
        of the gain judges it."""
        settings = self.settings
        self.knob_note = ""
        steps = _grid(*settings.knob_range, settings.knob_steps)
        readings = self._run("knob steps", [(vd, ib, knob) for knob in steps])
        chosen, gain = None, None
        for knob, reading in zip(steps, readings):
            # a negative conductance shows as a falling phase lag at the first resonator's peak or at S21's
            if not reading.first_stable or (reading.f0_hz is not None and not reading.stable):
                what = getattr(reading, "problem", "") or "a negative conductance"
                if chosen is None:
                    return steps[0], f"shows {what} at the bottom of its range ({knob * 1e6:.2f} uA)"
                self.knob_note = f"stopped at {chosen * 1e6:.2f} uA ({_db(gain)}), since the next step shows {what}"
                return chosen, ""
            chosen, gain = knob, self.gain_db(reading)
            if gain is not None and gain >= settings.gain_target_db:
                return chosen, ""
        self.knob_note = f"reaches only {_db(gain)} at the top of its range"
        return chosen, ""

    def run(self, ib_start=None):
        settings = self.settings
        ib = ib_start if ib_start is not None else sum(settings.ib_range) / 2
        vd, problem, ib_problem = settings.vd_range[0], "", ""
        for round_index in range(settings.rounds):
            vd, vd_problem = self.tune_vd(ib)
            knob_problem = ""
            if self.tune_knob_enabled:
                self.knob, knob_problem = self.tune_knob(vd, ib)
            # every round ends on the placement of the centre
            found, ib_problem = self.tune_ib(vd)
            ib = found if found is not None else ib
            problem = "; ".join(text for text in (vd_problem and f"V_D {vd_problem}",
                                                  knob_problem and f"the loss knob {knob_problem}", ib_problem) if text)
            if self.log:
                knob_text = f", IB2 {self.knob * 1e6:.3f} uA" if self.knob is not None else ""
                if self.tune_knob_enabled and self.knob_note:
                    knob_text += f" (the loss knob {self.knob_note})"
                self.log(f"round {round_index + 1}: V_D {vd:.4f} V{knob_text}, IB1 {ib * 1e6:.3f} uA"
                         f"{' (' + problem + ')' if problem else ''}")

        # every figure is measured last, at the final point, and the aims are checked there
        final = self._run("final", [(vd, ib)])[0]
        misses = [problem] if problem else []

        def outcome():
            return Outcome(vd, ib, final, self.steps, self.runs, "; ".join(misses), self.window, self.knob)

        if getattr(final, "problem", ""):
            misses.append(f"the final point failed ({final.problem})")
            return outcome()
        m1, m3 = self.margins(final)
        if min(m1, m3) < settings.headroom_v:
            misses.append(f"headroom at the final point is {m1 * 1e3:.0f} mV on M1 and {m3 * 1e3:.0f} mV on M3")
        if not ib_problem:
            if final.f0_hz is None or not final.stable:
                misses.append("the final point has no stable centre")
            elif abs(final.f0_hz - settings.centre_hz) > settings.centre_tolerance_hz:
                misses.append(f"the final centre {final.f0_hz / 1e9:.4f} GHz is more than "
                              f"{settings.centre_tolerance_hz / 1e6:g} MHz from {settings.centre_hz / 1e9:g} GHz")
        if self.tune_knob_enabled and final.f0_hz is not None:
            gain = self.gain_db(final)
            if gain is not None and gain < settings.gain_target_db - settings.gain_tolerance_db:
                misses.append(f"the gain at the final point is {gain:.2f} dB, more than "
                              f"{settings.gain_tolerance_db:g} dB under the target of {settings.gain_target_db:g} dB")
        return outcome()


def calibrate(evaluate, settings, ib_start=None, log=None, knob=None, tune_knob=False):
    return Calibration(evaluate, settings, log, knob, tune_knob).run(ib_start)
