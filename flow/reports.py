import math
import re


class ReportError(ValueError):
    pass


def _number(text, pattern, what):
    matches = re.findall(pattern, text, flags=re.MULTILINE)
    if len(matches) != 1:
        raise ReportError(f"{what}: {len(matches)} matching lines instead of one")
    try:
        value = float(matches[0])
    except ValueError as error:
        raise ReportError(f"{what}: {matches[0]!r} is not a number") from error
    if not math.isfinite(value):
        raise ReportError(f"{what}: {value} is not finite")
    return value


# The detailed router writes three lines a violation: its type, the nets and the box.
BOX = re.compile(r"\s*bbox = \( [^,]+, [^)]+ \) - \( [^,]+, [^)]+ \) on Layer \S+")


def route_drc_count(text):
    """Violations in the detailed router's DRC report; an empty report is clean."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise ReportError(f"route DRC report: {len(lines)} lines, not three a violation")
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if not (re.match(r"\s*violation type: \S", kind) and sources.strip().startswith("srcs:")
                and BOX.fullmatch(box)):
            raise ReportError(f"route DRC report: unreadable violation at line {start + 1}")
    return len(lines) // 3


def antenna_and_unrouted(text):
    """Antenna net violations and unrouted signal nets from flow/checks.tcl's log."""
    antenna = _number(text, r"^\[INFO ANT-0002\] Found (\S+) net violations\.$", "antenna nets")
    unrouted = _number(text, r"^unrouted_nets = (\S+)$", "unrouted nets")
    nets = _number(text, r"^nets = (\S+)$", "nets")
    if nets < 1:
        raise ReportError("the routed block has no nets")
    return int(antenna), int(unrouted)


def worst_slack(text):
    """Worse of the setup and hold slack in ns from flow/slack.tcl's log."""
    endpoints = _number(text, r"^timed_endpoints = (\S+)$", "timed endpoints")
    if endpoints < 1:
        raise ReportError("no timed endpoint")
    setup = _number(text, r"^worst slack max (\S+)$", "setup slack")
    hold = _number(text, r"^worst slack min (\S+)$", "hold slack")
    return min(setup, hold)
