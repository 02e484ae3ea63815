"""Route violations and the worst slack at slow and fast from a run of flow/run.sh."""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
ROUTE_LOG = Path("logs/ihp-sg13g2/praxel_logic/base/5_2_route.json")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")


def read_slacks(text):
    """{'max': setup slack, 'min': hold slack} from one report_worst_slack pair, in ns."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ValueError(f"unparsed line: {line!r}")
        side, value = match.groups()
        if side in found:
            raise ValueError(f"worst slack {side} given twice")
        slack = float(value)
        if not math.isfinite(slack):
            raise ValueError(f"worst slack {side} is {value}: no constrained path")
        found[side] = slack
    for side in ("max", "min"):
        if side not in found:
            raise ValueError(f"no worst slack {side}")
    return found


def read_route_violations(text):
    metrics = json.loads(text)
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ValueError(f"{key} missing or not a count: {value!r}")
        total += value
    return total


def figures(work):
    """The three figures as (name, value or the reason it could not be read)."""
    work = Path(work)
    results = []
    try:
        results.append(("route_violations", read_route_violations((work / ROUTE_LOG).read_text())))
    except (OSError, ValueError) as error:
        results.append(("route_violations", error))
    slacks = {}
    for corner in CORNERS:
        try:
            slacks[corner] = read_slacks((work / "sta" / f"{corner}.rpt").read_text())
        except (OSError, ValueError) as error:
            slacks[corner] = error
    for name, side in (("setup_slack_ns", "max"), ("hold_slack_ns", "min")):
        failed = [f"{corner}: {value}" for corner, value in slacks.items() if isinstance(value, Exception)]
        if failed:
            results.append((name, ValueError("; ".join(failed))))
        else:
            results.append((name, min(value[side] for value in slacks.values())))
    return results, slacks


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py BUILD_FLOW_DIR", file=sys.stderr)
        return 2
    results, slacks = figures(argv[1])
    failed = False
    for name, value in results:
        if isinstance(value, Exception):
            print(f"{name} not read: {value}", file=sys.stderr)
            failed = True
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    for corner, value in slacks.items():
        if not isinstance(value, Exception):
            print(f"{corner}: setup {value['max']:.4f} ns, hold {value['min']:.4f} ns", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
