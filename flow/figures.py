"""Sequencer flow figures"""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
PLATFORM_PATH = Path("ihp-sg13g2") / "pelad_seq" / "base"


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report {path}")
    return path.read_text()


def last_number(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ReportError(f"no line with {what}")
    return int(found[-1])


def drc_violations(report, route_log):
    """Markers in the detailed router's DRC report, which must agree with its log."""
    count = 0
    for number, line in enumerate(report.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise ReportError(f"DRC report line {number} not understood: {line!r}")
    logged = last_number(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log,
                         "the router's number of violations")
    if logged != count:
        raise ReportError(f"the DRC report holds {count} markers and the route log says {logged}")
    return count


def antenna_violations(route_log):
    """Nets and pins that break the antenna rule in the last check after routing."""
    if "[INFO DRT-0198] Complete detail routing." not in route_log:
        raise ReportError("the route log does not show detailed routing complete")
    tail = route_log.split("[INFO DRT-0198] Complete detail routing.")[-1]
    nets = last_number(r"^\[INFO ANT-0002\] Found (\d+) net violations\.", tail,
                       "the antenna check's net violations")
    pins = last_number(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.", tail,
                       "the antenna check's pin violations")
    if (nets == 0) != (pins == 0):
        raise ReportError(f"the antenna check gives {nets} nets but {pins} pins")
    return nets


def worst_slacks(sta_log):
    """Worst setup and hold slack in ns from one corner's OpenSTA log."""
    for line in sta_log.splitlines():
        if re.match(r"^Error|^\[ERROR|^Warning: There (is|are) \d+", line):
            raise ReportError(f"OpenSTA reported: {line}")
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)$", sta_log, re.M)
        if len(found) != 1:
            raise ReportError(f"{len(found)} lines of worst slack {kind}, not one")
        try:
            slacks[kind] = float(found[0])
        except ValueError:
            raise ReportError(f"worst slack {kind} is not a number: {found[0]!r}") from None
    return slacks["max"], slacks["min"]


def figures(work):
    work = Path(work)
    reports = work / "reports" / PLATFORM_PATH
    route_log = read(work / "logs" / PLATFORM_PATH / "5_2_route.log")
    drc = drc_violations(read(reports / "5_route_drc.rpt"), route_log)
    antenna = antenna_violations(route_log)
    result = {"drc_violations": drc, "antenna_violations": antenna, "violations": drc + antenna}
    for corner in CORNERS:
        setup, hold = worst_slacks(read(work / f"sta_{corner}.log"))
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    result["setup_slack_ns"] = min(result[f"setup_slack_{c}_ns"] for c in CORNERS)
    result["hold_slack_ns"] = min(result[f"hold_slack_{c}_ns"] for c in CORNERS)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's work folder")
    args = parser.parse_args(argv)
    try:
        result = figures(args.work)
    except ReportError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
