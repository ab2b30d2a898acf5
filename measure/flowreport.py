"""Routing violations and per-corner slack of kd1s_logic after the OpenROAD flow (flow/run_flow.sh)."""

import json
import re
import sys
from pathlib import Path

from .wave import MeasureError, main_guard

DRC_KEY = "detailedroute__route__drc_errors"
DRT_0199 = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
SLACK_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")
CLOCK = "CK100"


def route_violations(json_text, log_text):
    """Violations left by the detailed router, which its JSON metrics and its log must agree on."""
    try:
        metrics = json.loads(json_text)
    except ValueError as error:
        raise MeasureError(f"route metrics are not JSON ({error})") from None
    if not isinstance(metrics, dict) or DRC_KEY not in metrics:
        raise MeasureError(f"route metrics hold no {DRC_KEY}")
    from_metrics = metrics[DRC_KEY]
    if isinstance(from_metrics, bool) or not isinstance(from_metrics, int) or from_metrics < 0:
        raise MeasureError(f"{DRC_KEY} is {from_metrics!r}, not a count")

    counts = []
    for line in log_text.splitlines():
        if "DRT-0199" not in line:
            continue
        match = DRT_0199.match(line.strip())
        if not match:
            raise MeasureError(f"unreadable DRT-0199 line: {line.strip()!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise MeasureError("the route log has no DRT-0199 line")

    # the last iteration is what the router left
    if counts[-1] != from_metrics:
        raise MeasureError(f"the route log ends with {counts[-1]} violations, its metrics say {from_metrics}")
    return from_metrics


def worst_slacks(text):
    """Worst setup and hold slack in ns of one corner's report_checks -format slack_only tables."""
    sections = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        if line in ("setup:", "hold:"):
            current = line[:-1]
            if current in sections:
                raise MeasureError(f"two {current} sections")
            sections[current] = {}
            continue
        if current is None or not line or line.startswith("---") or line.split() == ["Group", "Slack"]:
            continue
        match = SLACK_ROW.match(line)
        if not match:
            raise MeasureError(f"unreadable line in the {current} section: {line!r}")
        sections[current][match.group(1)] = float(match.group(2))

    worst = []
    for check in ("setup", "hold"):
        groups = sections.get(check)
        if not groups:
            raise MeasureError(f"no {check} slack in the timing report")
        if CLOCK not in groups:
            raise MeasureError(f"the {check} section has no {CLOCK} group")
        worst.append(min(groups.values()))
    return tuple(worst)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path.read_text(errors="replace")


def figures(logs, sta_slow, sta_fast):
    """The bench figures from the route stage's logs and the two corners' timing reports."""
    logs = Path(logs)
    violations = route_violations(read(logs / "5_2_route.json"), read(logs / "5_2_route.log"))
    slow = worst_slacks(read(sta_slow))
    fast = worst_slacks(read(sta_fast))
    return {
        "setup_slack_slow_ns": slow[0],
        "setup_slack_fast_ns": fast[0],
        "hold_slack_slow_ns": slow[1],
        "hold_slack_fast_ns": fast[1],
        "violations": violations,
        "setup_slack_ns": min(slow[0], fast[0]),
        "hold_slack_ns": min(slow[1], fast[1]),
    }


def main():
    if len(sys.argv) != 4:
        raise MeasureError("usage: python3 -m measure.flowreport LOG_DIR STA_SLOW_LOG STA_FAST_LOG")
    for name, value in figures(*sys.argv[1:]).items():
        print(f"{name} = {value}" if name == "violations" else f"{name} = {value:.3f}")


if __name__ == "__main__":
    main_guard(main)
