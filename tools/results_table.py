#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results_table.py  Results table of a sign-off run, by row and corner
# ------------------------------------------------------------------------------
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class TableError(Exception):
    pass


# ---------------------------------------------------------------- rows
def rows(config_path):
    """[[spec]] rows of the configuration and every file it includes, in order."""
    config_path = Path(config_path)
    try:
        config = tomllib.loads(config_path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config_path}: {error}") from None
    found = []
    include = config.get("include")
    if include:
        root = config_path.parent.parent
        found += rows(root / include)
    for row in config.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise TableError(f"{config_path}: a row lacks a name or a figure: {row}")
        if "max" not in row and "min" not in row and not row.get("stretch"):
            raise TableError(f"{config_path}: row {row['name']} has no bound")
        found.append(row)
    return found


def folder_name(corner, at):
    """Run folder of a corner with the row's settings, as signoff names it."""
    name = corner
    for key in sorted(at or {}):
        name += f"_{key}_{float(at[key])}"
    return name


# ---------------------------------------------------------------- figures
def figures(log_path):
    """{name: value} of the name = value lines of a command log; a later line wins."""
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise TableError(f"{log_path}: {error}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise TableError(f"{log_path}: figure {match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise TableError(f"{log_path}: figure {match.group(1)} is not finite")
            found[match.group(1)] = value
    return found


def margin(row, value):
    """Distance from value to the row's nearer bound, negative where the row is missed."""
    distances = []
    if "max" in row:
        distances.append(row["max"] - value)
    if "min" in row:
        distances.append(value - row["min"])
    return min(distances)


def least_margin(row, values):
    """(margin, corner) of the corner with the least margin; values maps corners to figures or None."""
    if "max" not in row and "min" not in row:
        return None
    measured = [(margin(row, value), corner) for corner, value in values.items() if value is not None]
    return min(measured) if measured else None


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "max" in row:
        return f"at most {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return "none"


def number(value):
    return "" if value is None else f"{value:.4g}"


# ---------------------------------------------------------------- table
def table(config_path, run_folder):
    run_folder = Path(run_folder)
    if not run_folder.is_dir():
        raise TableError(f"no run folder {run_folder}")
    lines = ["| Row | Limit | Bench | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Least margin (corner) | Status |",
             "|---|---|---|---:|---:|---:|---|---|"]
    for row in rows(config_path):
        bench, name = row["figure"].split(".", 1)
        corners = row.get("corners", list(CORNERS))
        values = {}
        for corner in corners:
            log = run_folder / bench / folder_name(corner, row.get("at")) / "command.log"
            values[corner] = figures(log).get(name) if log.exists() else None
        least = least_margin(row, values)
        if all(value is None for value in values.values()):
            status = "no figure"
        elif least is None:
            status = "printed only"
        elif least[0] < 0:
            status = "missed"
        else:
            status = "met"
        if row.get("stretch"):
            status += ", stretch"
        where = "" if least is None else f"{least[0]:.4g} ({least[1].split('_')[0]})"
        cells = [number(values.get(corner)) for corner in CORNERS]
        lines.append(f"| {row['name']} | {limit_text(row)} | {bench} | " + " | ".join(cells) + f" | {where} | {status} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="results table of a sign-off run, in Markdown")
    parser.add_argument("config", help="signoff configuration, e.g. signoff/neetick.toml")
    parser.add_argument("spec_folder", help="the run's spec folder, e.g. build/signoff/neetick/spec")
    arguments = parser.parse_args()
    try:
        sys.stdout.write(table(arguments.config, arguments.spec_folder))
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
