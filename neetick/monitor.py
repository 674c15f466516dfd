# ------------------------------------------------------------------------------
# monitor.py  Frequency and gain readings of the self-test monitor
# ------------------------------------------------------------------------------
import math

WINDOW_CYCLES = 4096
SETTLE_CYCLES = 8
COUNT_BITS    = 13
GAIN_CODES    = 16
MONITOR_STATE = 5

# A reading further than this from its expected value is taken as wrapped
PLAUSIBLE     = 0.5

MON_COUNT     = 8
MON_GAIN      = 9


class MonitorError(Exception):
    """A monitor reading that is missing, wrapped or not a count."""


def _word(value, what):
    if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= 0xFFFF:
        raise MonitorError(f"{what} {value!r} is not a 16-bit register word")
    return value


def read(trace, address):
    """The last value read from a register in a trace, or MonitorError."""
    reads = trace.get("reads") if isinstance(trace, dict) else None
    values = [value for _, where, value in reads or () if where == address]
    if not values:
        raise MonitorError(f"trace {trace.get('name', '?') if isinstance(trace, dict) else '?'} "
                           f"holds no read of register {address}")
    return _word(values[-1], f"register {address}")


def count_of(word):
    """MON_COUNT as a count of fb edges."""
    word = _word(word, "MON_COUNT")
    if word >> COUNT_BITS:
        raise MonitorError(f"MON_COUNT {word:#06x} has bits above the {COUNT_BITS}-bit count")
    return word


def gain_of(word):
    """MON_GAIN, a sign-extended difference of two counts."""
    word = _word(word, "MON_GAIN")
    value = word - (1 << 16) if word & 0x8000 else word
    if not -(1 << COUNT_BITS) < value < (1 << COUNT_BITS):
        raise MonitorError(f"MON_GAIN {word:#06x} is not a sign-extended count difference")
    return value


def frequency_window(states, request):
    """(first, end) cycles of the frequency count that followed a request at cycle request.

    The count starts SETTLE_CYCLES after the sequencer enters MONITOR and
    lasts WINDOW_CYCLES, all of them in MONITOR.
    """
    if not isinstance(states, list) or not all(isinstance(state, int) and not isinstance(state, bool)
                                               for state in states):
        raise MonitorError("the state trace is not a list of state codes")
    entry = next((cycle for cycle in range(max(request, 0), len(states)) if states[cycle] == MONITOR_STATE), None)
    if entry is None:
        raise MonitorError(f"the sequencer never entered MONITOR after the request at cycle {request}")
    first = entry + SETTLE_CYCLES
    end = first + WINDOW_CYCLES
    if end > len(states) or any(state != MONITOR_STATE for state in states[entry:end]):
        raise MonitorError(f"the sequencer left MONITOR or the trace ended before cycle {end} "
                           f"of the count that started at cycle {first}")
    return first, end


def mean_fb_hz(rises_ps, first_cycle, last_cycle):
    """Mean fb frequency from the rises whose cycle lies in [first_cycle, last_cycle)."""
    times = [time_ps for cycle, time_ps in rises_ps if first_cycle <= cycle < last_cycle]
    if len(times) < 2 or times[-1] <= times[0]:
        raise MonitorError(f"fewer than two fb rises in cycles {first_cycle} to {last_cycle}")
    return (len(times) - 1) / ((times[-1] - times[0]) * 1e-12)


def expected_count(fb_hz, reference_hz):
    """fb edges in one monitor window at a steady fb frequency."""
    for name, value in (("fb", fb_hz), ("reference", reference_hz)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MonitorError(f"{name} frequency {value!r} is not a positive number")
    return WINDOW_CYCLES * fb_hz / reference_hz


def expected_gain(low_period_s, high_period_s, ratio, reference_hz):
    """Count difference between the DCO periods at codes MON_CODE and MON_CODE + 16."""
    if ratio not in (6, 7, 8):
        raise MonitorError(f"ratio {ratio!r} is not 6, 7 or 8")
    for name, period in (("low", low_period_s), ("high", high_period_s)):
        if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
            raise MonitorError(f"{name} code period {period!r} is not a positive number")
    return (expected_count(1.0 / (ratio * high_period_s), reference_hz)
            - expected_count(1.0 / (ratio * low_period_s), reference_hz))


def error_pct(reading, expected):
    """Relative error of a reading in percent; a reading far off is taken as wrapped."""
    if not (isinstance(expected, (int, float)) and math.isfinite(expected) and expected > 0):
        raise MonitorError(f"expected value {expected!r} is not a positive number")
    error = (reading - expected) / expected
    if abs(error) > PLAUSIBLE:
        raise MonitorError(f"reading {reading} against {expected:.2f} expected is wrapped or missing")
    return 100.0 * error
