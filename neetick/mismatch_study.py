# ------------------------------------------------------------------------------
# mismatch_study.py  Seed groups and spread of the mismatch staircases
# ------------------------------------------------------------------------------
import csv
import math
import re
from pathlib import Path

import numpy as np

DEVIATIONS_FILE = "step_deviations.csv"
COLUMNS = ["seed", "band", "step_dev_pct"]


class StudyError(Exception):
    """A seed list, run folder or deviation file that the study can't be read from."""


# ---------------------------------------------------------------- seeds
def parse_seeds(text):
    """Seeds from text such as "1-8", "9,12" or "1-4,9": a sorted tuple of distinct positive integers."""
    seeds = []
    for part in str(text).split(","):
        match = re.fullmatch(r"\s*(\d+)\s*(?:-\s*(\d+)\s*)?", part)
        if not match:
            raise StudyError(f"seeds {text!r}: {part!r} is not a number or a range such as 9-16")
        first = int(match.group(1))
        last = int(match.group(2)) if match.group(2) else first
        if first < 1 or last < first:
            raise StudyError(f"seeds {text!r}: {part!r} is not a rising range of positive seeds")
        seeds += range(first, last + 1)
    if len(set(seeds)) != len(seeds):
        raise StudyError(f"seeds {text!r}: a seed is given twice")
    return tuple(sorted(seeds))


# ---------------------------------------------------------------- deviation files
def write_deviations(path, deviations):
    """Write {(seed, band): step_dev_pct} as one CSV row each."""
    if not deviations:
        raise StudyError("no deviations to write")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for (seed, band), value in sorted(deviations.items()):
            writer.writerow([seed, band, f"{value:.4f}"])


def read_deviations(path):
    """{(seed, band): step_dev_pct} of one file; every seed must carry the same bands."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no deviation file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise StudyError(f"{path}: the first line is not {','.join(COLUMNS)}")
    found = {}
    for number, row in enumerate(rows[1:], start=2):
        try:
            if len(row) != len(COLUMNS):
                raise ValueError
            seed, band, value = int(row[0]), int(row[1]), float(row[2])
        except ValueError:
            raise StudyError(f"{path}, line {number}: {','.join(row)!r} is not seed,band,percent") from None
        if not (math.isfinite(value) and value >= 0):
            raise StudyError(f"{path}, line {number}: deviation {value!r} is not a finite percentage")
        if (seed, band) in found:
            raise StudyError(f"{path}, line {number}: seed {seed}, band {band} given twice")
        found[(seed, band)] = value
    if not found:
        raise StudyError(f"{path}: no seed in the file")
    _bands_of(found, str(path))
    return found


def _bands_of(deviations, what):
    bands = {}
    for seed, band in deviations:
        bands.setdefault(seed, set()).add(band)
    sets = {frozenset(value) for value in bands.values()}
    if len(sets) != 1:
        raise StudyError(f"{what}: the seeds do not all carry the same bands")
    return sorted(next(iter(sets)))


def run_file(folder):
    """The one deviation file under a run folder given to signoff sim --out."""
    folder = Path(folder)
    if not folder.is_dir():
        raise StudyError(f"{folder}: no run folder")
    found = sorted(folder.glob(f"spec/*/*/{DEVIATIONS_FILE}"))
    if len(found) != 1:
        raise StudyError(f"{folder}: {len(found)} deviation files where one is needed")
    return found[0]


def collect(folders, least=1):
    """Deviations of every run folder together, at least `least` seeds, no seed twice."""
    merged = {}
    for folder in folders:
        for key, value in read_deviations(run_file(folder)).items():
            if key in merged:
                raise StudyError(f"seed {key[0]}, band {key[1]} is in two runs")
            merged[key] = value
    if not merged:
        raise StudyError("no run folder given")
    _bands_of(merged, "the runs together")
    seeds = {seed for seed, _ in merged}
    if len(seeds) < least:
        raise StudyError(f"{len(seeds)} seeds where at least {least} are needed")
    return merged


# ---------------------------------------------------------------- spread
def spread(values):
    """(count, mean, sample sigma, mean + 3 sigma, worst) of the values."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
        raise StudyError("the spread needs two or more finite values")
    mean = float(array.mean())
    sigma = float(array.std(ddof=1))
    return array.size, mean, sigma, mean + 3 * sigma, float(array.max())


def summary(deviations):
    """[(label, spread)] for each band and for each seed's worst band."""
    bands = _bands_of(deviations, "the deviations")
    seeds = sorted({seed for seed, _ in deviations})
    lines = [(f"band {band}", spread([deviations[(seed, band)] for seed in seeds])) for band in bands]
    worst = [max(deviations[(seed, band)] for band in bands) for seed in seeds]
    lines.append(("worst band of each seed", spread(worst)))
    return lines
