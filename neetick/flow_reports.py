# ------------------------------------------------------------------------------
# flow_reports.py  Readers of the logic flow's timing and routing reports
# ------------------------------------------------------------------------------
import json
import re
from pathlib import Path


class ReportError(Exception):
    pass


SECTION     = re.compile(r"^== (.+?)\s*$")
SLACK       = re.compile(r"^\s*(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER      = re.compile(r"^Corner: (\S+)\s*$")
TIME_UNIT   = re.compile(r"^\s*time\s+1(ps|ns)\s*$")
UNCONSTRAINED = re.compile(r"^Warning(?: \d+)?: There (?:is|are) (\d+) unconstrained endpoints?\.\s*$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$")
VIOLATIONS  = re.compile(r"Number of violations = (\d+)\.?")
TIME_TO_NS  = {"ps": 1e-3, "ns": 1.0}


# ---------------------------------------------------------------- sections
def sections(text):
    """{title: [lines]} of every '== title' ... '== end' block of a checks report."""
    found = {}
    title = None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match and match.group(1) == "end":
            if title is None:
                raise ReportError("section end with no section open")
            title = None
        elif match:
            if title is not None:
                raise ReportError(f"section '{title}' is not closed before '{match.group(1)}'")
            title = match.group(1)
            if title in found:
                raise ReportError(f"section '{title}' appears twice")
            found[title] = []
        elif title is not None:
            found[title].append(line)
    if title is not None:
        raise ReportError(f"section '{title}' is not closed")
    return found


def section(text, title):
    found = sections(text)
    if title not in found:
        raise ReportError(f"no section '{title}' in the report")
    return found[title]


def time_scale(text):
    """ns per report time unit, from the report_units section."""
    units = [TIME_UNIT.match(line) for line in section(text, "report_units")]
    units = [match.group(1) for match in units if match]
    if len(units) != 1:
        raise ReportError("report_units gives no single time unit of ps or ns")
    return TIME_TO_NS[units[0]]


# ---------------------------------------------------------------- figures
def worst_slack_ns(text, corner, min_max):
    """Worst slack of the report_checks section of one corner, in ns.

    report_checks gives one path for each path group, so the section can
    hold several slacks and the least is taken.
    """
    lines = section(text, f"report_checks -path_delay {min_max} -corner {corner}")
    slacks = []
    for line in lines:
        named = CORNER.match(line)
        if named and named.group(1) != corner:
            raise ReportError(f"a path of corner {named.group(1)} in the section of corner {corner}")
        match = SLACK.match(line)
        if match:
            value = float(match.group(1))
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"slack {value} marked {match.group(2)} at {corner}")
            slacks.append(value)
        elif "slack" in line:
            raise ReportError(f"unread slack line at {corner}: {line.strip()}")
    if not slacks:
        raise ReportError(f"no path slack in the {min_max} section of corner {corner}")
    return min(slacks) * time_scale(text)


def setup_slack_ns(text, corner="slow"):
    return worst_slack_ns(text, corner, "max")


def hold_slack_ns(text, corner="fast"):
    return worst_slack_ns(text, corner, "min")


def unconstrained_endpoints(text):
    """Endpoints that check_setup finds with no constraint.

    check_setup prints nothing when every endpoint is constrained, so a
    count of 0 needs the closed section, and a count must match the
    endpoints listed under it.
    """
    lines = [line for line in section(text, "check_setup -unconstrained_endpoints") if line.strip()]
    count = 0
    listed = 0
    for line in lines:
        match = UNCONSTRAINED.match(line)
        if match:
            if count:
                raise ReportError("check_setup gives two unconstrained counts")
            count = int(match.group(1))
        elif line.startswith("  ") and count:
            listed += 1
        else:
            raise ReportError(f"unread check_setup line: {line.strip()}")
    if listed != count:
        raise ReportError(f"check_setup counts {count} unconstrained endpoints and lists {listed}")
    return count


def power_mw(text, corner):
    """Total power of one corner from its report_power section, in mW."""
    lines = section(text, f"report_power -corner {corner}")
    if not any("Power (Watts)" in line for line in lines):
        raise ReportError(f"report_power at {corner} does not give its power in watts")
    totals = [POWER_TOTAL.match(line) for line in lines]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise ReportError(f"report_power at {corner} has {len(totals)} total lines")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    except ValueError as error:
        raise ReportError(f"unread power total at {corner}: {error}") from error
    if abs(internal + switching + leakage - total) > 0.02 * abs(total) + 1e-12:
        raise ReportError(f"power parts at {corner} do not add up to the total {total}")
    return total * 1e3


def route_violations(log_text):
    """Violations left by the detailed router, from its last iteration in the route log."""
    if "Complete detail routing" not in log_text:
        raise ReportError("the route log does not reach the end of detailed routing")
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise ReportError("no violation count in the route log")
    return int(counts[-1])


# ---------------------------------------------------------------- metrics
def metric(path, key):
    """One number from a stage's metrics file (logs/.../*.json)."""
    try:
        value = json.loads(Path(path).read_text())[key]
    except FileNotFoundError as error:
        raise ReportError(f"missing metrics file {path}") from error
    except (ValueError, KeyError) as error:
        raise ReportError(f"no metric {key} in {path}") from error
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ReportError(f"metric {key} in {path} is not a number: {value!r}")
    return value


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")
