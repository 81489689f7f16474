import re

from namlay.errors import NamlayError

GRID_UM = 0.005

_SCALE = {"": 1.0, "u": 1.0, "um": 1.0, "n": 1e-3, "nm": 1e-3, "m": 1e3}
_CAP_SCALE = {"f": 1.0, "ff": 1.0, "p": 1e3, "pf": 1e3, "a": 1e-3, "af": 1e-3}


def length_um(value, name="length"):
    """Parse '2.0u', '130n' or a bare number in um, and check the 5 nm grid."""
    if isinstance(value, (int, float)):
        number = float(value)
    else:
        match = re.fullmatch(r"\s*([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)\s*([a-zA-Z]*)\s*", str(value))
        if not match or match.group(2).lower() not in _SCALE:
            raise NamlayError(f"{name} '{value}' is not a length (examples: 2.0, 2.0u, 130n)")
        number = float(match.group(1)) * _SCALE[match.group(2).lower()]
    if number <= 0:
        raise NamlayError(f"{name} must be positive, got {value}")
    steps = round(number / GRID_UM)
    if abs(steps * GRID_UM - number) > 1e-9:
        raise NamlayError(f"{name} {value} is off the {GRID_UM * 1000:.0f} nm grid")
    return steps * GRID_UM


def cap_ff(value):
    """Parse '50f', '0.05p' or a bare number in fF."""
    match = re.fullmatch(r"\s*(\d*\.?\d+(?:[eE][-+]?\d+)?)\s*([a-zA-Z]*)\s*", str(value))
    if not match or match.group(2).lower() not in _CAP_SCALE:
        raise NamlayError(f"capacitance '{value}' is not a value (examples: 50f, 0.05p)")
    number = float(match.group(1)) * _CAP_SCALE[match.group(2).lower()]
    if number <= 0:
        raise NamlayError(f"capacitance must be positive, got {value}")
    return number


def ratio(value):
    """Parse 'M:N' with whole positive M and N."""
    match = re.fullmatch(r"\s*(\d+)\s*:\s*(\d+)\s*", str(value))
    if not match:
        raise NamlayError(f"ratio '{value}' is not of the form M:N (example: 1:4)")
    ref, out = int(match.group(1)), int(match.group(2))
    if ref < 1 or out < 1:
        raise NamlayError(f"ratio '{value}' needs whole numbers of at least 1 on both sides")
    return ref, out


def spice_um(value_um):
    """Format a length in um the way the kit's netlists write it."""
    return f"{value_um:.3f}".rstrip("0").rstrip(".") + "u"
