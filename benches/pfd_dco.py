#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pfd_dco.py  Phase transfer of the PFD driving the DCO
# ------------------------------------------------------------------------------
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neetick import dco, ngspice, transfer, waves  # noqa: E402

TARGET_HZ    = 3.2e9
COARSE_BANDS = (0, 10, 20, 31)
SKEWS_S      = np.array([-40, -10, -5, -2, 2, 5, 10, 40]) * 1e-12
PHASES       = 8
SMALL_S      = 5e-12
LARGE_S      = 40e-12
WIDE_FROM_S  = 10e-12


# ---------------------------------------------------------------- operating point
def operating_point(where, folder):
    """Band and whole fine code nearest 3.2 GHz, from the transistor DCO at this corner."""
    coarse = dco.measure(where, [(band, 16) for band in COARSE_BANDS], folder / "dco_coarse", transfer.LOAD)
    band = int(round(np.interp(1 / TARGET_HZ, 1 / np.asarray(coarse), COARSE_BANDS)))
    for _ in range(3):
        low, high = dco.measure(where, [(band, 4), (band, 28)], folder / f"dco_band{band}", transfer.LOAD)
        code = 4 + 24 * (TARGET_HZ - low) / (high - low)
        if 0 <= code <= 31:
            return band, int(round(code)), low + (round(code) - 4) * (high - low) / 24
        band = min(31, max(0, band + (1 if code < 0 else -1)))
    raise transfer.TransferError(f"no band reaches {TARGET_HZ / 1e9:g} GHz (last: band {band}, code {code:.1f})")


# ---------------------------------------------------------------- figures
def figures(found):
    """Gains and PFD slopes from one transfer."""
    small = [error for error in (-3.5e-12, 0.0, 3.5e-12)]
    up_small = max(found.slope(3.5e-12), found.gain(2e-12), found.gain(SMALL_S))
    dn_small = max(found.slope(-3.5e-12), found.gain(-2e-12), found.gain(-SMALL_S))

    difference = np.mean(found.up_width_s - found.dn_width_s, axis=0)
    skews = found.skews_s

    def at(skew):
        return float(np.interp(skew, skews, difference))

    pfd_small = (at(2e-12) - at(-2e-12)) / 4e-12
    pfd_large = 0.5 * ((at(LARGE_S) - at(WIDE_FROM_S)) + (at(-WIDE_FROM_S) - at(-LARGE_S))) / (LARGE_S - WIDE_FROM_S)
    return {
        "gain_small": max(found.slope(error) for error in small),
        "gain_large": max(found.gain(LARGE_S), found.gain(-LARGE_S)),
        "up_gain_small": up_small,
        "dn_gain_small": dn_small,
        "up_gain_large": found.gain(LARGE_S),
        "dn_gain_large": found.gain(-LARGE_S),
        "pfd_slope_small": pfd_small,
        "pfd_slope_large": pfd_large,
        "slope_ratio": pfd_small / pfd_large,
        "offset_ps": 1e12 * float(np.mean(found.shift_s[:, skews.size // 2 - 1:skews.size // 2 + 1])),
        "pin_error_ps": 1e12 * float(np.max(np.abs(found.pin_skew_s - skews[None, :]))),
        "min_pulse_ps": 1e12 * float(min(found.up_width_s.min(), found.dn_width_s.min())),
    }


def table(found):
    """Shift against skew and arrival phase, for the log."""
    lines = ["phase  arrival  " + "  ".join(f"{skew * 1e12:+7.0f}" for skew in found.skews_s)]
    for phase in range(found.phases):
        arrival = np.mean(found.arrival[phase])
        shifts = "  ".join(f"{value * 1e12:+7.3f}" for value in found.shift_s[phase])
        lines.append(f"{phase:5d}  {arrival:7.3f}  {shifts}")
    up = np.mean(found.up_width_s, axis=0) * 1e12
    dn = np.mean(found.dn_width_s, axis=0) * 1e12
    lines.append("up ps           " + "  ".join(f"{value:7.2f}" for value in up))
    lines.append("dn ps           " + "  ".join(f"{value:7.2f}" for value in dn))
    return "\n".join(lines)


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return (usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime) / 60


# ---------------------------------------------------------------- main
def main():
    started = time.time()
    try:
        where = ngspice.corner()
        folder = where["folder"]
        folder.mkdir(parents=True, exist_ok=True)
        band, code, frequency = operating_point(where, folder)
        found = transfer.measure(where, folder, band, code, SKEWS_S, PHASES)
        results = figures(found)
    except (ngspice.SimulationError, waves.WaveError, dco.DcoError, transfer.TransferError) as error:
        print(f"pfd_dco bench failed: {error}", file=sys.stderr)
        return 1

    print(table(found), file=sys.stderr)
    print(f"band {band}, code {code}, about {frequency / 1e9:.3f} GHz, period {found.period_s * 1e12:.2f} ps",
          file=sys.stderr)
    print(f"band = {band}")
    print(f"code = {code}")
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    print(f"wall time {time.time() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
