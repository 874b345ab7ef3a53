"""Violations and slack of the calibration logic from the stock OpenROAD flow's reports."""

import json
import math
import re
import xml.etree.ElementTree as ElementTree

CHECKS = ("setup", "hold")

STA_LINE = re.compile(r"^slack (\S+) (\S+) (\S+)\s*$")
ELECTRICAL_LINE = re.compile(r"^electrical (\S+)\s*$")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")


def read_sta(text, corners):
    """Slack by corner and check, and the electrical violation count, from the STA script's output."""
    if "sta finished" not in text:
        raise ValueError("the STA script did not finish")
    slack = {}
    electrical = None
    for line in text.splitlines():
        match = STA_LINE.match(line)
        if match:
            corner, check, value = match.groups()
            if corner not in corners or check not in CHECKS:
                raise ValueError(f"unexpected slack line: {line!r}")
            if (corner, check) in slack:
                raise ValueError(f"{check} slack at {corner} printed twice")
            slack[corner, check] = float(value)
            if not math.isfinite(slack[corner, check]):
                raise ValueError(f"{check} slack at {corner} is {value}")
            continue
        match = ELECTRICAL_LINE.match(line)
        if match:
            if electrical is not None:
                raise ValueError("electrical violations printed twice")
            electrical = int(match.group(1))
    missing = [f"{check} at {corner}" for corner in corners for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise ValueError(f"no slack for {', '.join(missing)}")
    if electrical is None or electrical < 0:
        raise ValueError("no electrical violation count")
    return slack, electrical


def worst(slack, check):
    """The least slack of one check over every corner."""
    values = [value for (corner, kind), value in slack.items() if kind == check]
    if not values:
        raise ValueError(f"no {check} slack")
    return min(values)


def read_route_violations(path):
    """Violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(path.read_text())
        count = metrics["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: no detailed-route violation count ({error})") from error
    if not isinstance(count, int) or count < 0:
        raise ValueError(f"{path}: violation count {count!r}")
    return count


def read_antenna_violations(text):
    """Nets that break the antenna rule in the router's last check."""
    counts = ANTENNA_LINE.findall(text)
    if not counts:
        raise ValueError("no antenna check in the routing log")
    return int(counts[-1])


def count_drc_items(path):
    """Markers in KLayout's DRC report database."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ValueError(f"{path}: unreadable DRC report ({error})") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise ValueError(f"{path}: not a finished KLayout report database")
    return len(items.findall("item"))
