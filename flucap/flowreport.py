# ==========================================================================
# flowreport.py  slack and violations from the OpenROAD flow's reports
# ==========================================================================

import re
from dataclasses import dataclass

from flucap.measure import MeasureError

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

SECTION = re.compile(r"^==== (\w+)(?: (\w+))?\s*$", re.M)
GROUPS = re.compile(r"^Group\s+Slack\s*\n(?:-+\s*\n)?((?:.+?\s{2,}\S+[ \t]*\n)+)", re.M)
PATH = re.compile(r"^Startpoint: (\S+).*?^Endpoint: (\S+).*?^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)",
                  re.M | re.S)


@dataclass(frozen=True)
class Path:
    start: str
    end: str
    slack: float


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what}: {text!r} is not a number") from None
    if value != value or abs(value) == float("inf"):
        raise MeasureError(f"{what}: {text!r} is not a finite number")
    return value


def sections(text):
    """Bodies of the report's '==== name [corner]' sections, keyed by
    (name, corner) with corner None where it has none."""
    marks = list(SECTION.finditer(text))
    found = {}
    for mark, following in zip(marks, marks[1:] + [None]):
        key = (mark.group(1), mark.group(2))
        if key in found:
            raise MeasureError(f"section {' '.join(filter(None, key))} appears twice")
        found[key] = text[mark.end():following.start() if following else len(text)]
    return found


def section(found, name, corner=None):
    key = (name, corner)
    if key not in found:
        raise MeasureError(f"no section {' '.join(filter(None, key))} in the report")
    return found[key]


def group_slacks(body, check):
    """Slack of each path group from report_checks' slack_only table."""
    tables = GROUPS.findall(body)
    if len(tables) != 1:
        raise MeasureError(f"{len(tables)} {check} group tables, expected one")
    slacks = {}
    for line in tables[0].splitlines():
        name, value = line.rstrip().rsplit(None, 1)
        slacks[name.strip()] = number(value, f"{check} slack of group {name.strip()}")
    return slacks


def worst_path(body, check):
    """Worst slack of a check and the path that sets it.

    The slack is the least over report_checks' path groups, and the path is
    the one of least slack among its paths, which must agree with it.
    """
    worst = min(group_slacks(body, check).values())
    paths = [Path(start, end, number(slack, f"{check} path slack")) for start, end, slack in PATH.findall(body)]
    if not paths:
        raise MeasureError(f"no {check} path in the report")
    path = min(paths, key=lambda path: path.slack)
    if abs(path.slack - worst) > 0.0015:
        raise MeasureError(f"worst {check} path slack {path.slack} differs from the worst group slack {worst}")
    return path


def corner_paths(text):
    """Worst path of each check at each corner, keyed by (check, corner)."""
    found = sections(text)
    return {(check, corner): worst_path(section(found, check, corner), check)
            for check in CHECKS for corner in CORNERS}


def worst_over_corners(paths, check):
    """The corner and path of least slack of one check."""
    corners = [(paths[check, corner], corner) for corner in CORNERS if (check, corner) in paths]
    if len(corners) != len(CORNERS):
        raise MeasureError(f"{check} is missing at some corner")
    path, corner = min(corners, key=lambda item: item[0].slack)
    return corner, path


def unrouted_nets(text):
    body = section(sections(text), "routing")
    match = re.fullmatch(r"\s*unrouted nets (\d+)\s*", body)
    if not match:
        raise MeasureError("unrouted net count not found")
    return int(match.group(1))


def size(text):
    """Cell count and area in um^2 from the size section."""
    body = section(sections(text), "size")
    cells = re.search(r"^cells (\d+)\s*$", body, re.M)
    area = re.search(r"^Design area (\S+) um\^2", body, re.M)
    if not cells or not area:
        raise MeasureError("cell count or design area not found")
    return int(cells.group(1)), number(area.group(1), "design area")


def route_violations(log):
    """Violations left by the last detailed-route iteration."""
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", log, re.M)
    if not counts:
        raise MeasureError("no violation count in the detailed-route log")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise MeasureError(f"violation count {counts[-1]!r} is not a whole number")
    return int(counts[-1])


def antenna_violations(log):
    """Nets and pins that break the antenna rule in the last check_antennas."""
    nets = re.findall(r"Found (\S+) net violations", log)
    pins = re.findall(r"Found (\S+) pin violations", log)
    if not nets or not pins:
        raise MeasureError("no antenna check in the detailed-route log")
    if not re.fullmatch(r"\d+", nets[-1]) or not re.fullmatch(r"\d+", pins[-1]):
        raise MeasureError("antenna counts are not whole numbers")
    return int(nets[-1]), int(pins[-1])
