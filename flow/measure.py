import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE = Path("ihp-sg13g2/touna_seq/base")
CORNER_REPORT = Path("reports") / STAGE / "6_corners.rpt"
ROUTE_METRICS = Path("logs") / STAGE / "5_2_route.json"
ROUTE_KEY = "detailedroute__route__drc_errors"

# OpenSTA gives an unconstrained corner a slack of about 1e30 s.
UNCONSTRAINED_NS = 1e20


class MeasureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def read_slacks(path):
    """{(corner, check): slack in ns} from the final report's lines 'CORNER CHECK SLACK'."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in CHECKS:
            raise MeasureError(f"{path}, line {number}: expected 'corner check slack', found '{line.strip()}'")
        try:
            slack = float(words[2])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: '{words[2]}' is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_NS:
            raise MeasureError(f"{path}, line {number}: the {words[0]} corner has no constrained {words[1]} path")
        key = (words[0], words[1])
        if key in slacks:
            raise MeasureError(f"{path}, line {number}: a second {words[1]} slack for the {words[0]} corner")
        slacks[key] = slack
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise MeasureError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def read_violations(path):
    """The detailed router's final violation count from its stage's metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise MeasureError(f"{path}: no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise MeasureError(f"{path}: {ROUTE_KEY} is {count!r}, not a count")
    return count


def measure(work):
    work = Path(work)
    slacks = read_slacks(work / CORNER_REPORT)
    return {
        "setup_slack_ns": worst(slacks, "setup"),
        "hold_slack_ns": worst(slacks, "hold"),
        "route_violations": read_violations(work / ROUTE_METRICS),
    }


def main(arguments):
    if len(arguments) > 1:
        print("usage: measure.py [WORK_HOME]", file=sys.stderr)
        return 2
    work = arguments[0] if arguments else "build/flow"
    try:
        figures = measure(work)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
