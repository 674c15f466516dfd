#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_lock_time.py  Lock time and its phases over noise seeds
# ------------------------------------------------------------------------------
import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic as bench  # noqa: E402
from neetick import logic_loop, model  # noqa: E402
from neetick.logic_loop import Case, held_lock_cycle, target_scale  # noqa: E402

SEEDS         = range(1, 17)
NOISES_S      = (0.75e-12, 1.5e-12)
LIMIT_CYCLES  = 1200
RUN_CYCLES    = logic_loop.LOCK_LIMIT_CYCLES


def lock_order(row):
    """Sort key of a row by its lock cycle, a run that never held being the latest."""
    return float("inf") if row["lock_cycle"] is None else row["lock_cycle"]


def worst_row(rows):
    """Row of the latest lock, the first such row on a tie."""
    if not rows:
        raise ValueError("no runs to take the worst of")
    return max(rows, key=lock_order)


def cases(noises_s, seeds=SEEDS, run_out=False, edge_s=0.0, fractions=(None,)):
    """One case a corner, ratio, seed, walk and target fraction.

    A fraction places the target that far above the whole code below the
    model's lock point, by scaling the period map; None keeps the map.
    """
    made = []
    hold = 0 if run_out else logic_loop.HOLD_CYCLES
    for noise in noises_s:
        for corner in bench.CORNERS:
            parameters = model.parameters_for(corner)
            for ratio in bench.RATIOS:
                band, code = model.lock_point(parameters, ratio)
                for fraction in fractions:
                    scale = 1.0 if fraction is None else target_scale(parameters, ratio, band,
                                                                       math.floor(code) + fraction)
                    for seed in seeds:
                        made.append(Case(f"{corner}/{ratio}/{seed}/{noise * 1e12:.2f}/{fraction}", parameters,
                                         ratio=ratio, seed=seed, period_jitter_s=noise, jitter_s=edge_s,
                                         period_scale=scale, cycles=RUN_CYCLES, stop_after_hold=hold))
    return made


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/studies/logic_lock_time")
    parser.add_argument("--noise-ps", type=float, nargs="*", default=[n * 1e12 for n in NOISES_S])
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="seeds 1 to this")
    parser.add_argument("--edge-ps", type=float, default=0.0, help="white noise on every fb edge, ps rms")
    parser.add_argument("--fractions", type=float, nargs="*", default=[None],
                        help="targets this far above the whole code below the lock point")
    parser.add_argument("--run-out", action="store_true",
                        help=f"run every case the whole {RUN_CYCLES} cycles, so a later loss of lock shows")
    arguments = parser.parse_args()

    made = cases([noise * 1e-12 for noise in arguments.noise_ps], range(1, arguments.seeds + 1), arguments.run_out,
                 arguments.edge_ps * 1e-12, arguments.fractions)
    traces = logic_loop.run_cases(made, arguments.folder)

    rows = []
    for case, trace in zip(made, traces):
        corner, ratio, seed, noise, fraction = case.name.split("/")
        rise = held_lock_cycle(trace["lock"])
        phases = logic_loop.phase_cycles(trace) if rise is not None else None
        rows.append({"corner": corner, "ratio": int(ratio), "seed": int(seed), "noise_ps": float(noise),
                     "fraction": None if fraction == "None" else float(fraction),
                     "lock_cycle": rise, "phases": phases, "lol": logic_loop.rising_count(trace["lol"])})
    Path(arguments.folder, "rows.json").write_text(json.dumps(rows, indent=1))

    # Worst seed of each ratio at each corner
    names = [name for name, _ in logic_loop.PHASES]
    print(f"{'noise':>5} {'corner':<15} {'ratio':>5} {'seed':>4} {'frac':>5} {'lock':>5} "
          + " ".join(f"{name:>11}" for name in names) + "  over  lol")
    for noise in sorted({row["noise_ps"] for row in rows}):
        worsts = []
        for corner in bench.CORNERS:
            for ratio in bench.RATIOS:
                group = [row for row in rows if row["corner"] == corner and row["ratio"] == ratio
                         and row["noise_ps"] == noise]
                over = sum(lock_order(row) > LIMIT_CYCLES for row in group)
                worst = worst_row(group)
                worsts.append(worst)
                phases = worst["phases"] or {}
                lol = sum(row["lol"] for row in group)
                print(f"{noise:5.2f} {corner:<15} {ratio:5d} {worst['seed']:4d} {str(worst['fraction']):>5} "
                      f"{str(worst['lock_cycle']):>5} "
                      + " ".join(f"{phases.get(name, '-'):>11}" for name in names) + f"  {over:4d} {lol:4d}")
        worst_all = worst_row(worsts)
        cycle = worst_all["lock_cycle"]
        shown = "never" if cycle is None else f"{cycle} cycles ({cycle * 2.5e-3:.3f} us)"
        print(f"worst at {noise:.2f} ps a cycle: {shown}, {worst_all['corner']}, divide by {worst_all['ratio']}, "
              f"seed {worst_all['seed']}, fraction {worst_all['fraction']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
