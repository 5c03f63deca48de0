"""Figures from the OpenROAD flow's reports."""

import json
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from spikel.measure import MeasureError, least

HEADER = re.compile(r"^finish report_checks -path_delay (max|min) -scenes (\S+)$")
GROUP = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?)$")
RULE = re.compile(r"^[-=]+$")

# metrics that the per-corner slack must agree with, and the rounding allowed
SLACK_METRICS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}
SLACK_ROUNDING_NS = 0.002


def _text(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    return path.read_text()


def corner_slacks(path: Path, corners: list[str]) -> dict[str, dict[str, float]]:
    """Worst setup and hold slack (ns) of each corner, from 6_corner_slack.rpt."""
    tables: dict[tuple[str, str], dict[str, float]] = {}
    current = None
    for number, line in enumerate(_text(path).splitlines(), 1):
        line = line.strip()
        header = HEADER.match(line)
        if header:
            current = (header.group(2), header.group(1))
            if current in tables:
                raise MeasureError(f"{path}:{number}: second section for {current[1]} at {current[0]}")
            tables[current] = {}
            continue
        if not line or RULE.match(line) or line.split() == ["Group", "Slack"]:
            continue
        group = GROUP.match(line)
        if current is None or not group:
            raise MeasureError(f"{path}:{number}: cannot read {line!r}")
        tables[current][group.group(1)] = float(group.group(2))

    slacks = {}
    for corner in corners:
        slacks[corner] = {}
        for kind, delay in (("setup", "max"), ("hold", "min")):
            groups = tables.get((corner, delay))
            if not groups:
                raise MeasureError(f"{path}: no {kind} slack at corner {corner}")
            slacks[corner][kind] = least(groups.values())
    return slacks


def worst_slacks(slacks: dict[str, dict[str, float]]) -> dict[str, float]:
    """Least setup and hold slack over the corners."""
    if not slacks:
        raise MeasureError("no corners")
    return {kind: least(corner[kind] for corner in slacks.values()) for kind in ("setup", "hold")}


def metrics(path: Path) -> dict:
    """One of the flow's metrics files."""
    try:
        values = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from error
    if not isinstance(values, dict):
        raise MeasureError(f"{path}: not a table of metrics")
    return values


def metric(values: dict, name: str, path: Path) -> float:
    if name not in values:
        raise MeasureError(f"{path}: no metric {name}")
    value = values[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasureError(f"{path}: metric {name} is {value!r}")
    return float(value)


def check_slacks(worst: dict[str, float], values: dict, path: Path) -> None:
    """Fail unless the per-corner figures agree with the flow's own worst slack."""
    for kind, name in SLACK_METRICS.items():
        expected = metric(values, name, path)
        if abs(worst[kind] - expected) > SLACK_ROUNDING_NS:
            raise MeasureError(f"{kind} slack {worst[kind]} ns over the corners, but {name} is {expected} ns")


def router_violations(route_metrics: Path, route_report: Path) -> int:
    """Violations left by the detailed router, from its metrics and 5_route_drc.rpt, which must agree."""
    count = metric(metrics(route_metrics), "detailedroute__route__drc_errors", route_metrics)
    if count != int(count) or count < 0:
        raise MeasureError(f"{route_metrics}: violation count {count}")
    listed = sum(1 for line in _text(route_report).splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise MeasureError(f"{route_report} lists {listed} violations, the metrics {int(count)}")
    return int(count)


def drc_violations(count_report: Path, database: Path) -> int:
    """Violations in the flow's KLayout DRC, from 6_drc_count.rpt and the report database."""
    words = _text(count_report).split()
    if len(words) != 1 or not words[0].isdigit():
        raise MeasureError(f"{count_report}: not a count ({' '.join(words)!r})")
    try:
        root = ElementTree.fromstring(_text(database))
    except ElementTree.ParseError as error:
        raise MeasureError(f"{database}: not a report database ({error})") from error
    if root.tag != "report-database" or root.find("items") is None:
        raise MeasureError(f"{database}: not a report database")
    items = len(root.findall("items/item"))
    if items != int(words[0]):
        raise MeasureError(f"{database} holds {items} items, {count_report} says {words[0]}")
    return items
