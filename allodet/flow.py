"""Figures of the flow bench, read from the reports that flow/run.sh leaves under build/flow."""

import json
import math
import sys
from pathlib import Path

ROUTE_METRIC = "detailedroute__route__drc_errors"

# OpenSTA prints an infinite slack as a huge number when no path is constrained
LARGEST_SLACK_NS = 1e6


class ReportError(Exception):
    pass


def sections(text):
    found = {}
    title = None
    for line in text.splitlines():
        if line.startswith("== "):
            title = line[3:].strip()
            if title in found:
                raise ReportError(f"section '{title}' appears twice")
            found[title] = []
        elif title is not None:
            found[title].append(line)
    return found


def worst_slack(text, title, kind):
    lines = sections(text).get(title)
    if lines is None:
        raise ReportError(f"the timing report has no section '{title}'")
    words = [line.split() for line in lines if line.startswith("worst slack")]
    if len(words) != 1 or len(words[0]) != 4 or words[0][2] != kind:
        raise ReportError(f"section '{title}' holds no single 'worst slack {kind}' line")
    try:
        value = float(words[0][3])
    except ValueError:
        raise ReportError(f"section '{title}' gives a slack of '{words[0][3]}'") from None
    if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
        raise ReportError(f"section '{title}' gives a slack of {words[0][3]} ns, so no path is constrained")
    return value


def route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"the route metrics are not JSON ({error})") from None
    value = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if value is None:
        raise ReportError(f"the route metrics have no {ROUTE_METRIC}")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"the route metrics give {ROUTE_METRIC} = {value!r}")
    return value


def figures(timing_report, route_metrics):
    timing = Path(timing_report).read_text()
    route = Path(route_metrics).read_text()
    return {
        "setup_slack_ns": worst_slack(timing, "setup", "max"),
        "hold_slack_ns": worst_slack(timing, "hold", "min"),
        "route_violations": route_violations(route),
    }


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m allodet.flow TIMING_REPORT ROUTE_METRICS", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1], argv[2])
    except (OSError, UnicodeDecodeError, ReportError) as error:
        print(f"error: flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"route_violations = {found['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
