"""ngspice measurement parser"""

import math
import re

from .errors import SpiceError

SECTION = "Measurements for Transient Analysis"
RESULT = re.compile(r"^(\w+)\s*=\s*(\S+)((?:\s+\w+=\s*\S+)*)\s*$")
FAILED = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\w+)\b.*failed!", re.IGNORECASE | re.MULTILINE)


def finite_number(text, where, error=SpiceError):
    """A report's number as a finite float, or error naming where it stands."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {text!r} is not finite")
    return value


def parse_measures(stdout, stderr, expected, source, any_sign=()):
    """Every expected measurement of one run. A name ending in _charge or listed in any_sign may be
    negative, and any other is a time."""
    failed = FAILED.findall(stdout + "\n" + stderr)
    if failed:
        raise SpiceError(f"{source}: measurement failed: {', '.join(failed)}")
    errors = [line.strip() for line in stderr.splitlines() if "error" in line.lower()]
    errors += [line.strip() for line in stdout.splitlines() if line.strip().lower().startswith("error")]
    if errors:
        raise SpiceError(f"{source}: ngspice reported: {errors[0]}")
    if SECTION not in stdout:
        raise SpiceError(f"{source}: no measurement section in the ngspice output")

    # Read every line of the section up to the run totals
    values = {}
    for line in stdout.split(SECTION, 1)[1].splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("Total "):
            break
        match = RESULT.match(line)
        if not match:
            raise SpiceError(f"{source}: unparsed line in the measurement section: {line!r}")
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"{source}: measurement {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"{source}: measurement {name} is not finite: {text!r}")
        if name not in expected:
            raise SpiceError(f"{source}: unexpected measurement {name}")
        if name in values:
            raise SpiceError(f"{source}: measurement {name} appears twice")
        values[name] = value

    missing = [name for name in expected if name not in values]
    if missing:
        raise SpiceError(f"{source}: measurement missing: {', '.join(missing)}")

    # Reject a time that is not positive
    for name, value in values.items():
        if not name.endswith("_charge") and name not in any_sign and value <= 0:
            raise SpiceError(f"{source}: measurement {name} is not a positive time: {value:g}")
    return values
