# ------------------------------------------------------------------------------
# spur.py  Reference spur from the PFD's kick at lock
# ------------------------------------------------------------------------------
import math

import numpy as np

CARRIER_HZ = 3.2e9


class SpurError(Exception):
    """A kick or carrier that no spur can be taken from."""


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise SpurError(f"{what} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise SpurError(f"{what} is not finite")
    return value


# ---------------------------------------------------------------- kick at lock
def lock_kick_s(transfer, skews_s):
    """Signed ring shift of largest size over every phase of transfer at each of skews_s.

    transfer is a neetick.transfer.Transfer. The shift at a skew between two
    measured ones is interpolated on a straight line, so a skew of zero
    takes the mean of the -3 and +3 ps events.
    """
    if transfer is None:
        raise SpurError("no transfer")
    skews = [_number(skew, "lock skew") for skew in skews_s]
    if not skews:
        raise SpurError("no lock skew")
    measured = np.asarray(transfer.skews_s, dtype=float)
    worst = None
    for skew in skews:
        if not measured[0] <= skew <= measured[-1]:
            raise SpurError(f"lock skew {skew * 1e12:.2f} ps is outside the measured skews")
        for phase in range(transfer.phases):
            shift = _number(transfer.curve(phase, skew), "shift")
            if worst is None or abs(shift) > abs(worst):
                worst = shift
    return worst


# ---------------------------------------------------------------- sideband
def sideband_dbc(kick_s, carrier_hz=CARRIER_HZ):
    """Level of the first reference sideband for a phase kick of kick_s every reference cycle.

    The ring integrates each kick into a phase step, and the loop holds the
    mean phase by pulling the frequency back over the rest of the cycle, so
    the output carries a sawtooth of kick_s whatever the loop gains are. Its
    fundamental is kick_s / pi of time, or beta = 2 carrier_hz kick_s
    radians, and each sideband sits beta / 2 below the carrier.
    """
    kick = abs(_number(kick_s, "kick"))
    carrier = _number(carrier_hz, "carrier")
    if carrier <= 0:
        raise SpurError(f"carrier of {carrier!r} Hz")
    if kick == 0:
        return -math.inf
    beta = 2 * carrier * kick
    if beta > 0.2:
        raise SpurError(f"a kick of {kick * 1e12:.2f} ps is past the small-angle range of the sideband")
    return 20 * math.log10(beta / 2)
