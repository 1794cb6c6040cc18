#!/usr/bin/env python3
# ============================================================================
# figures.py            slack, routing, power and output window of the flow
# ============================================================================
"""Print the flow's figures from its reports.

Usage: figures.py REPORTS_DIR LOGS_DIR
"""

import json
import math
import os
import re
import sys

CORNERS = ("slow_cold", "slow_hot", "fast_cold", "fast_hot")
SLOW = ("slow_cold", "slow_hot")
FAST = ("fast_cold", "fast_hot")
LINES = 19

SLACK = re.compile(r"^slack\s+(setup|hold)\s+(\S+)\s+(\S+)$")
OUTPUT = re.compile(r"^output\s+(max|min)\s+(\S+)\s+(out\[(\d+)\])\s+(\S+)$")
CORNER = re.compile(r"^Corner:\s+(\S+)\s*$")
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+")


class ReportError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: not finite: {text!r}")
    return value


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def read_timing(text):
    """Slack by (check, corner) and arrival by (side, corner, line), in ns."""
    slacks, arrivals = {}, {}
    for count, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK.match(line.strip())
        if match:
            check, corner, value = match.groups()
            slacks[(check, corner)] = number(value, f"timing line {count}")
            continue
        match = OUTPUT.match(line.strip())
        if match:
            side, corner, _, index, value = match.groups()
            arrivals[(side, corner, int(index))] = number(value, f"timing line {count}")
            continue
        raise ReportError(f"timing line {count}: not understood: {line!r}")

    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (check, corner) not in slacks:
                raise ReportError(f"no {check} slack at {corner}")
        for side in ("max", "min"):
            for index in range(LINES):
                if (side, corner, index) not in arrivals:
                    raise ReportError(f"no {side} arrival of out[{index}] at {corner}")
    return slacks, arrivals


def read_power(text):
    """Total power in W by corner from the flow's report_power section."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.endswith("report_power")), None)
    if start is None:
        raise ReportError("no report_power section")
    power, corner = {}, None
    for line in lines[start:]:
        match = CORNER.match(line)
        if match:
            corner = match.group(1)
            continue
        match = TOTAL.match(line)
        if match and corner is not None:
            power[corner] = number(match.group(4), f"power total at {corner}")
            corner = None
    for corner in CORNERS:
        if corner not in power:
            raise ReportError(f"no power total at {corner}")
    return power


def read_route(text):
    """DRC count of the detailed router's last iteration."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError("route metrics: no detailedroute__route__drc_errors count")
    return value


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(timing, power, route):
    slacks, arrivals = read_timing(timing)
    totals = read_power(power)
    setup = min(slacks[("setup", corner)] for corner in CORNERS)
    hold = min(slacks[("hold", corner)] for corner in CORNERS)
    least = min(arrivals[("min", corner, index)] for corner in FAST for index in range(LINES))
    greatest = max(arrivals[("max", corner, index)] for corner in SLOW for index in range(LINES))
    return {
        "setup_slack_ns":     setup,
        "hold_slack_ns":      hold,
        "route_violations":   read_route(route),
        "logic_power_mw":     max(totals.values()) * 1e3,
        "logic_delay_min_ns": least,
        "logic_delay_max_ns": greatest,
    }


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def main(arguments):
    if len(arguments) != 2:
        sys.stderr.write(__doc__)
        return 2
    reports, logs = arguments
    try:
        values = figures(read(os.path.join(reports, "csdac_timing.rpt")),
                         read(os.path.join(reports, "6_finish.rpt")),
                         read(os.path.join(logs, "5_2_route.json")))
    except ReportError as error:
        sys.stderr.write(f"figures: {error}\n")
        return 1
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
