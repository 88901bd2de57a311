"""Trim code from UP-only and DN-only readings."""

import dataclasses
import math

from . import ICP

CODE_MIN = 0
CODE_MAX = 31
CODE_NOMINAL = 16
BASE_UNITS = 184
"""The DN base of 46 uA counted in DAC units of 0.25 uA."""
READING_SPAN = 0.20
"""A reading farther than this from Icp is refused."""


class TrimError(ValueError):
    """A reading or a result that the procedure refuses."""


@dataclasses.dataclass(frozen=True)
class Trim:
    code: int
    exact: float
    saturated: bool


def _reading(value, name, sign):
    if value is None:
        raise TrimError(f"{name} reading is missing")
    if isinstance(value, bool):
        raise TrimError(f"{name} reading {value!r} is not a number")
    try:
        amps = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{name} reading {value!r} is not a number") from None
    if not math.isfinite(amps):
        raise TrimError(f"{name} reading {value!r} is not a number")
    if amps * sign <= 0:
        raise TrimError(f"{name} reading {amps:.4g} A has the wrong sign")
    if abs(abs(amps) - ICP) > READING_SPAN * ICP:
        raise TrimError(f"{name} reading {amps:.4g} A lies outside Icp +-{READING_SPAN:.0%}")
    return abs(amps)


def trim_code(up_amps, dn_amps, code_now=CODE_NOMINAL):
    """The DN code that makes the DN source equal the UP source.

    Readings are currents out of OUT into the tester's forcing source, taken at code_now:
    UP-only is positive, DN-only negative.
    """
    if not (isinstance(code_now, int) and CODE_MIN <= code_now <= CODE_MAX):
        raise TrimError(f"present code {code_now!r} is not one of {CODE_MIN} to {CODE_MAX}")
    up = _reading(up_amps, "UP-only", +1)
    dn = _reading(dn_amps, "DN-only", -1)

    # DN scales with its unit count, so solve for the units that reach the UP current
    exact = (BASE_UNITS + code_now) * up / dn - BASE_UNITS
    if not CODE_MIN - 0.5 <= exact <= CODE_MAX + 0.5:
        raise TrimError(f"the readings need code {exact:.1f}, outside {CODE_MIN} to {CODE_MAX}")
    code = min(CODE_MAX, max(CODE_MIN, int(math.floor(exact + 0.5))))
    return Trim(code, exact, code in (CODE_MIN, CODE_MAX))
