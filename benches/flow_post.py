"""Worst slacks and violation count of the routed logic, from the reports that flow/flow.sh leaves."""

import math
import re
from pathlib import Path

from wrdata import run

CORNERS = ("slow", "fast")
SLACK = re.compile(r"worst slack (max|min) (\S+)")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def slacks(path):
    """Setup and hold slack in ns from report_worst_slack -max and -min."""
    text = Path(path).read_text()
    values = {}
    for kind, value in SLACK.findall(text):
        if kind in values:
            raise ValueError(f"{path}: worst slack {kind} given twice")
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"{path}: worst slack {kind} is {value}, so no path was timed")
        values[kind] = number
    if set(values) != {"max", "min"}:
        raise ValueError(f"{path}: expected worst slack max and min, found {sorted(values)}")
    return values["max"], values["min"]


def drc_count(path):
    """Entries of a detailed-router DRC report; an empty report means none."""
    count = 0
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (count and line[0].isspace()):
            raise ValueError(f"{path}:{number}: unexpected line {line!r}")
    return count


def antenna_count(path):
    found = ANTENNA_NETS.findall(Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: expected one antenna net count, found {len(found)}")
    return int(found[0])


def main(folder):
    folder = Path(folder)
    corners = [slacks(folder / f"6_sta_{corner}.rpt") for corner in CORNERS]
    violations = drc_count(folder / "6_final_drc.rpt") + antenna_count(folder / "6_final_checks.log")
    print(f"setup_slack_ns = {min(setup for setup, _ in corners):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in corners):.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    run(main, "flow_post")
