# Reports of the logic's place-and-route flow

import itertools
import re

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SECTIONS = ("section derates", "section constraints", "section end")
EDGES = ("early", "late")
KINDS = ("cell_delay", "net_delay")
PATHS = ("data", "clock")

_DERATE = re.compile(r"^set_timing_derate((?:\s+-[a-z_]+)*)\s+([-+0-9.eE]+)\s*$")
_SLACK = re.compile(r"^slack (setup|hold) (slow|fast) (\S+)\s*$")
_VIOLATIONS = re.compile(r"Number of violations = (\d+)\.?\s*$")


def derate_pct(lines):
    """Smallest timing derate in percent over cell and net delays, data and clock,
    early and late, from set_timing_derate lines as the timer wrote them back.

    A kind that no line covers counts as 0 %. An early factor above 1 or a late
    factor below 1 gives a negative derate. A line with objects or an option that
    this function does not know fails.
    """
    factors = {}
    for line in lines:
        line = line.strip()
        if not line:
            continue
        match = _DERATE.match(line)
        if not match:
            raise ValueError(f"unparsed derate line: {line!r}")
        options = match.group(1).split()
        factor = float(match.group(2))
        known = {"-early", "-late", "-cell_delay", "-net_delay", "-data", "-clock", "-rise", "-fall"}
        unknown = [option for option in options if option not in known]
        if unknown:
            raise ValueError(f"derate line with {' '.join(unknown)}: {line!r}")
        named = [[item for item in group if f"-{item}" in options] or list(group)
                 for group in (EDGES, KINDS, PATHS)]
        for key in itertools.product(*named):
            factors[key] = factor
    worst = None
    for key in itertools.product(EDGES, KINDS, PATHS):
        factor = factors.get(key, 1.0)
        percent = (1 - factor) * 100 if key[0] == "early" else (factor - 1) * 100
        worst = percent if worst is None else min(worst, percent)
    return worst


def _section(text, first, last):
    lines = text.splitlines() if text else []
    for name in (first, last):
        if name not in lines:
            raise ValueError(f"timing report has no '{name}'")
    return lines[lines.index(first) + 1:lines.index(last)]


def held_derates(text):
    """The set_timing_derate lines that the timer wrote back."""
    section = _section(text, "section derates", "section constraints")
    return [line[len("held: "):] for line in section if line.startswith("held: ")]


def constraint_check(text):
    """The timer's check of the constraints, as printed."""
    return "\n".join(_section(text, "section constraints", "section end"))


def read_report(text, corner):
    """Slack of each check (ps) and the derate (%) from the report session of one
    corner. Every section and both slacks of that corner must be there."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    if not text or not text.strip():
        raise ValueError("timing report is empty")
    lines = text.splitlines()
    for section in SECTIONS:
        if section not in lines:
            raise ValueError(f"timing report has no '{section}'")
    slacks = {}
    for line in lines:
        match = _SLACK.match(line)
        if match:
            check, named, value = match.groups()
            if named != corner:
                raise ValueError(f"slack of the {named} corner in the {corner} report: {line!r}")
            try:
                slacks[check] = float(value)
            except ValueError as error:
                raise ValueError(f"unparsed slack line: {line!r}") from error
        elif line.startswith("slack "):
            raise ValueError(f"unparsed slack line: {line!r}")
    missing = [f"{check} {corner}" for check in CHECKS if check not in slacks]
    if missing:
        raise ValueError("timing report has no slack for " + ", ".join(missing))
    return slacks, derate_pct(held_derates(text))


def route_violations(log):
    """Violations left by the detailed router, from the last count in its log."""
    counts = [int(match.group(1)) for match in
              (_VIOLATIONS.search(line) for line in log.splitlines()) if match]
    if not counts:
        raise ValueError("detailed route log has no violation count")
    if "Complete detail routing" not in log:
        raise ValueError("detailed route log does not reach the end of routing")
    return counts[-1]
