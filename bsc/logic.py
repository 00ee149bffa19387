"""Results of the logic bench, read from its simulation logs."""

import math
import re

from bsc.measure import MeasureError

RESULTS = ("pass", "fail")


def case_result(text, name):
    """True for a passed case and False for a failed one; a log without exactly one result line is an error."""
    found = re.findall(rf"^case {re.escape(name)}: (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"case {name}: {len(found)} result lines")
    if found[0] not in RESULTS:
        raise MeasureError(f"case {name}: result {found[0]!r}")
    return found[0] == "pass"


def figure(text, name):
    """The finite number printed once on a line 'name = value'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"{name}: {len(found)} lines")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name}: not a number in {found[0]!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name}: {value} is not finite")
    return value


def finished(text, marker):
    """Whether the simulation reached its closing line."""
    return re.search(rf"^{re.escape(marker)}\s*$", text, re.M) is not None
