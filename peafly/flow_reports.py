# Flow report readers

import json
import re

SCENES = ("slow", "fast")
SIDES = ("max", "min")

SECTION = re.compile(r"^== scene (\S+) path_delay (max|min)\s*$")
GROUP = re.compile(r"^(\S(?:.*\S)?)\s+(-?\d+(?:\.\d+)?)\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)


class ReportError(ValueError):
    pass


def corner_slacks(text):
    """Worst slack in ps of every scene and side, from the flow's per-corner slack report.

    Each section holds OpenSTA's slack_only table, one row a path group. The worst row of a
    section is its slack, and a section without a row, a row that does not parse, or a missing
    scene or side is an error."""
    groups = {}
    current = None
    in_table = False
    for line in text.splitlines():
        heading = SECTION.match(line)
        if heading:
            current = (heading.group(1), heading.group(2))
            if current in groups:
                raise ReportError(f"section {current} appears twice")
            groups[current] = {}
            in_table = False
            continue
        if line.startswith("== "):
            current = None
            continue
        if current is None:
            continue
        stripped = line.strip()
        if not stripped:
            if in_table:
                current = None
            continue
        if stripped.startswith("Group") and stripped.endswith("Slack"):
            in_table = True
            continue
        if set(stripped) == {"-"}:
            continue
        if not in_table:
            raise ReportError(f"unexpected line before the table of {current}: {line!r}")
        row = GROUP.match(stripped)
        if not row:
            raise ReportError(f"unparsed line in {current}: {line!r}")
        groups[current][row.group(1)] = float(row.group(2))

    worst = {}
    for scene in SCENES:
        for side in SIDES:
            rows = groups.get((scene, side))
            if not rows:
                raise ReportError(f"no slack for scene {scene}, path_delay {side}")
            worst[(scene, side)] = min(rows.values())
    return worst


def route_violations(metrics_text, drc_text):
    """Violations left by detailed routing, from its metrics, checked against its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics do not parse: {error}") from error
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ReportError(f"route metrics lack {key}")
    count = metrics[key]
    if not isinstance(count, int) or count < 0:
        raise ReportError(f"{key} is not a count: {count!r}")
    listed = sum(1 for line in drc_text.splitlines() if DRC_ENTRY.match(line))
    if listed != count:
        raise ReportError(f"route metrics give {count} violations, the DRC report lists {listed}")
    return count


def design_size(metrics_text):
    """Instance count and area in um2 of the finished design, from the final report's metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"final metrics do not parse: {error}") from error
    found = {}
    for name, key in (("cells", "finish__design__instance__count__stdcell"),
                      ("area_um2", "finish__design__instance__area__stdcell")):
        if key not in metrics:
            raise ReportError(f"final metrics lack {key}")
        found[name] = float(metrics[key])
    return found
