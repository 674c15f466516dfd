# ------------------------------------------------------------------------------
# test_transfer.py  Tests of the PFD-to-DCO phase transfer
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from neetick import transfer
from neetick.transfer import Transfer, TransferError

PERIOD = 312.5e-12
VDD = 0.7
EDGE = 20e-12
SKEWS = np.array([-10e-12, -2e-12, 2e-12, 10e-12])
PHASES = 2
RESET = 25e-12


# ---------------------------------------------------------------- synthetic runs
def square(edges, width, stop):
    """Corner points of a wave that rises at each edge and falls width later."""
    times, values = [0.0], [0.0]
    for edge in edges:
        times += [edge - EDGE / 2, edge + EDGE / 2, edge + width - EDGE / 2, edge + width + EDGE / 2]
        values += [0.0, VDD, VDD, 0.0]
    times.append(stop)
    values.append(0.0)
    return np.array(times), np.array(values)


def resample(time, pieces):
    return np.interp(time, *pieces)


def synthetic(gain_up=0.13, gain_dn=0.13, phase_scale=(1.0, 1.0), swap_inputs=False, drop_edge=None,
              extra_pulse=False, offset=0.0, delay=0.0, after_pins=False):
    """Reference edges, events and a pulsed run in which each event shifts ph0 by -gain x skew.

    The shift moves the edges from the planned cycle on, or with after_pins
    every edge that comes more than EARLY_ARRIVAL periods after the event's
    first input edge, which the reading counts as already under way.
    """
    count = transfer.LEAD_CYCLES + (PHASES * SKEWS.size + 2) * transfer.SPACING
    reference = 1e-9 + PERIOD * np.arange(count)
    events = transfer.plan(reference, PERIOD, SKEWS, PHASES)

    shifted = reference.copy()
    ref_pins, fb_pins = [], []
    for phase, column, start, cycle in events:
        skew = SKEWS[column]
        gain = gain_up if skew > 0 else gain_dn
        ref_at = start - min(skew, 0.0) + delay
        moved = -gain * skew * phase_scale[phase] + offset
        if after_pins:
            shifted[shifted > min(ref_at, ref_at + skew) + transfer.EARLY_ARRIVAL * PERIOD] += moved
        else:
            shifted[cycle + 1:] += moved
        ref_pins.append(ref_at)
        fb_pins.append(ref_at + skew)
    if swap_inputs:
        ref_pins, fb_pins = fb_pins, ref_pins
    if drop_edge is not None:
        shifted = np.delete(shifted, drop_edge)

    stop = reference[-1] + PERIOD
    return events, reference, pulsed_waves(shifted, ref_pins, fb_pins, stop, extra_pulse)


def pulsed_waves(shifted, ref_pins, fb_pins, stop, extra_pulse=False, high=0.5 * PERIOD):
    """Waves of a pulsed run whose PFD pulses UP by fb - ref and DN by ref - fb, each with the reset width.

    The inputs stay high for high, and a pulse whose own input falls first
    ends 10 ps after that fall, as the PFD's set nodes do.
    """
    up_rises = [min(r, f) + 10e-12 for r, f in zip(ref_pins, fb_pins)]
    pieces = {
        "v(ph0)": square(shifted, PERIOD / 2, stop),
        "v(ref)": square(ref_pins, high, stop),
        "v(fb)": square(fb_pins, high, stop),
    }
    up_edges = [start for start in up_rises]
    up_widths = [min(max(f - r, 0.0) + RESET, r + high + 10e-12 - start)
                 for r, f, start in zip(ref_pins, fb_pins, up_rises)]
    dn_widths = [min(max(r - f, 0.0) + RESET, f + high + 10e-12 - start)
                 for r, f, start in zip(ref_pins, fb_pins, up_rises)]
    if extra_pulse:
        up_edges.append(up_edges[3] + 100e-12)
        up_widths.append(RESET)
    time = np.unique(np.concatenate([piece[0] for piece in pieces.values()]
                                    + [np.linspace(0, stop, 20001)]))
    wave = {name: resample(time, piece) for name, piece in pieces.items()}
    wave["v(up)"] = np.zeros_like(time)
    wave["v(dn)"] = np.zeros_like(time)
    for start, width in sorted(zip(up_edges, up_widths)):
        wave["v(up)"] = np.maximum(wave["v(up)"], resample(time, square([start], width, stop)))
    for start, width in zip(up_rises, dn_widths):
        wave["v(dn)"] = np.maximum(wave["v(dn)"], resample(time, square([start], width, stop)))
    return time, wave


def reduced(**options):
    events, reference, run = synthetic(**options)
    return transfer.reduce(events, SKEWS, PHASES, PERIOD, reference, run, VDD)


# ---------------------------------------------------------------- known answers
def test_known_gain_is_read_back():
    found = reduced()
    assert found.shift_s.shape == (PHASES, SKEWS.size)
    assert found.gain(10e-12) == pytest.approx(0.13, rel=1e-3)
    assert found.gain(-2e-12) == pytest.approx(0.13, rel=1e-3)
    assert found.slope(0.0) == pytest.approx(0.13, rel=1e-3)
    assert found.shift_s[0, -1] == pytest.approx(-1.3e-12, rel=1e-3)


def test_doubled_up_gain_shows_on_the_up_side_only():
    found = reduced(gain_up=0.26)
    assert found.gain(10e-12) == pytest.approx(0.26, rel=1e-3)
    assert found.gain(-10e-12) == pytest.approx(0.13, rel=1e-3)


def test_pulse_widths_follow_the_skew():
    found = reduced()
    assert found.up_width_s[0, -1] == pytest.approx(10e-12 + RESET, abs=1e-14)
    assert found.dn_width_s[0, 0] == pytest.approx(10e-12 + RESET, abs=1e-14)
    assert found.up_width_s[0, 0] == pytest.approx(RESET, abs=1e-14)


def test_arrival_phases_are_spread():
    found = reduced()
    def distance(arrival, phase):
        return np.abs((arrival - phase + 0.5) % 1.0 - 0.5)

    assert np.all(distance(found.arrival[0], 0.0) < 0.02)
    assert np.all(distance(found.arrival[1], 0.5) < 0.02)


def ring_shape(x):
    return 1.0 + 0.3 * np.cos(6 * np.pi * x + 0.4) + 0.1 * np.sin(2 * np.pi * x)


def test_resample_puts_uneven_arrivals_on_the_grid():
    arrival = np.arange(8) / 8 + 0.004 * np.arange(8) + 0.01
    found = transfer.resample(arrival, ring_shape(arrival), 8)
    assert np.allclose(found, ring_shape(np.arange(8) / 8), atol=1e-9)


def test_resample_refuses_bunched_arrivals():
    with pytest.raises(TransferError):
        transfer.resample(np.full(8, 0.3) + 1e-4 * np.arange(8), np.ones(8), 8)


# ---------------------------------------------------------------- worst phase and sign
@pytest.mark.parametrize("scale", [(1.0, 1.6), (1.6, 1.0)])
def test_worst_phase_is_taken_in_either_order(scale):
    found = reduced(phase_scale=scale)
    assert found.gain(10e-12) == pytest.approx(0.13 * 1.6, rel=1e-3)
    assert found.slope(0.0) == pytest.approx(0.13 * 1.6, rel=1e-3)


def test_reversed_legs_give_a_negative_gain():
    found = reduced(gain_up=-0.13, gain_dn=-0.13)
    assert found.gain(10e-12) == pytest.approx(-0.13, rel=1e-3)


def test_swapped_inputs_fail():
    with pytest.raises(TransferError):
        reduced(swap_inputs=True)


# ---------------------------------------------------------------- garbled input
def test_missing_edge_fails():
    with pytest.raises(TransferError):
        reduced(drop_edge=20)


def test_extra_pulse_fails():
    with pytest.raises(TransferError):
        reduced(extra_pulse=True)


def test_drift_past_a_period_is_read_from_the_ring_edges():
    found = reduced(offset=-30e-12, delay=0.3 * PERIOD, after_pins=True)
    expected = -0.13 * SKEWS[None, :] - 30e-12
    assert np.allclose(found.event_shift_s, expected, rtol=0, atol=1e-15)
    assert found.arrival.min() >= -transfer.EARLY_ARRIVAL
    assert found.arrival.max() < 1.0 - transfer.EARLY_ARRIVAL


def test_ring_moved_past_a_quarter_period_fails():
    with pytest.raises(TransferError):
        reduced(offset=-90e-12)


def test_gain_at_zero_or_outside_fails():
    found = reduced()
    with pytest.raises(TransferError):
        found.gain(0.0)
    with pytest.raises(TransferError):
        found.slope(20e-12)


@pytest.mark.parametrize("shape", [(2, 3), (3, 4)])
def test_wrong_shape_fails(shape):
    with pytest.raises(TransferError):
        Transfer(SKEWS, 2, np.zeros(shape))


def test_unsorted_or_not_finite_fails():
    with pytest.raises(TransferError):
        Transfer(SKEWS[::-1], 2, np.zeros((2, 4)))
    shift = np.zeros((2, 4))
    shift[1, 2] = np.nan
    with pytest.raises(TransferError):
        Transfer(SKEWS, 2, shift)


def test_measure_refuses_a_zero_skew(tmp_path):
    with pytest.raises(TransferError):
        transfer.measure({"process": "tt", "vdd": VDD}, tmp_path, 0, 16, [-2e-12, 0.0, 2e-12])


# ---------------------------------------------------------------- integration methods
def collapsing(monkeypatch, collapses):
    """simulate stand-in that collapses for the methods named; returns the methods tried."""
    tried = []

    def simulate(where, folder, band, code, skews, phases, load, cycles, method, max_step, options):
        tried.append((method, max_step, options))
        if method in collapses:
            raise TransferError("transfer_pulsed.sp: ngspice failed (doAnalyses: TRAN:  Timestep too small)")
        raise TransferError("stop here")

    monkeypatch.setattr(transfer, "simulate", simulate)
    return tried


def test_measure_falls_back_only_where_allowed(monkeypatch, tmp_path):
    tried = collapsing(monkeypatch, {"trap"})
    with pytest.raises(TransferError, match="stop here"):
        transfer.measure({"process": "tt", "vdd": VDD}, tmp_path, 0, 16, [-2e-12, 2e-12])
    assert [entry[0] for entry in tried] == ["trap", "gear"]


def test_measure_with_one_method_fails_on_a_collapse(monkeypatch, tmp_path):
    tried = collapsing(monkeypatch, {"trap"})
    with pytest.raises(TransferError, match="no other method.*Timestep too small"):
        transfer.measure({"process": "tt", "vdd": VDD}, tmp_path, 0, 16, [-2e-12, 2e-12], methods=("trap",),
                         max_step=3e-12, options="rshunt=1e9 reltol=1e-3")
    assert tried == [("trap", 3e-12, "rshunt=1e9 reltol=1e-3")]


def test_measure_without_a_method_fails(tmp_path):
    with pytest.raises(TransferError):
        transfer.measure({"process": "tt", "vdd": VDD}, tmp_path, 0, 16, [-2e-12, 2e-12], methods=())


# ---------------------------------------------------------------- one arrival phase
BUFFER = 30e-12


def synthetic_at(arrival=0.2, gain_up=0.13, gain_dn=0.13, planned_buffer=BUFFER, swap_inputs=False,
                 drop_edge=None, groups=None):
    """Pulsed runs of the one-phase transfer, planned with planned_buffer and delayed by BUFFER to the pins."""
    count = transfer.LEAD_CYCLES + (SKEWS.size + 2) * transfer.SPACING
    reference = 1e-9 + PERIOD * np.arange(count)
    runs = []
    for group in transfer.event_groups(SKEWS) if groups is None else groups:
        events = transfer.plan(reference, PERIOD, SKEWS, 1, offset=arrival * PERIOD - planned_buffer, fired=group)
        shifted = reference.copy()
        ref_pins, fb_pins = [], []
        for _, column, start, _ in events:
            skew = SKEWS[column]
            ref_at = start - min(skew, 0.0) + BUFFER
            moved = -(gain_up if skew > 0 else gain_dn) * skew
            shifted[shifted > min(ref_at, ref_at + skew) + transfer.EARLY_ARRIVAL * PERIOD] += moved
            ref_pins.append(ref_at)
            fb_pins.append(ref_at + skew)
        if swap_inputs:
            ref_pins, fb_pins = fb_pins, ref_pins
        if drop_edge is not None:
            shifted = np.delete(shifted, drop_edge)
        runs.append((events, pulsed_waves(shifted, ref_pins, fb_pins, reference[-1] + PERIOD)))
    return runs, reference


def reduced_at(arrival=0.2, **options):
    runs, reference = synthetic_at(arrival=arrival, **options)
    return transfer.reduce_at(runs, SKEWS, arrival, PERIOD, reference, VDD)


def test_groups_keep_the_drift_before_each_event_small():
    assert transfer.event_groups([-40e-12, -3e-12, 3e-12, 40e-12]) == [[-3e-12, 3e-12, -40e-12], [40e-12]]
    assert transfer.event_groups(SKEWS, limit=1.0) == [list(transfer.event_order(list(SKEWS)))]
    assert transfer.event_groups(SKEWS, limit=0.0) == [[skew] for skew in transfer.event_order(list(SKEWS))]


@pytest.mark.parametrize("arrival", [0.2, 0.9])
def test_one_phase_gain_is_read_back_at_the_arrival(arrival):
    found = reduced_at(arrival)
    assert found.shift_s.shape == (1, SKEWS.size)
    assert found.shift_s[0] == pytest.approx(-0.13 * SKEWS, rel=1e-3)
    assert found.gain(10e-12) == pytest.approx(0.13, rel=1e-3)
    assert found.arrival_phase == arrival
    landed = (found.arrival - arrival + 0.5) % 1.0 - 0.5
    assert np.all(np.abs(landed) < 0.01)


def test_one_phase_reads_the_up_delay_from_ref():
    # the synthetic PFD raises UP 10 ps after the earlier input
    assert reduced_at().up_delay_s == pytest.approx(10e-12, rel=1e-3)


def test_one_phase_doubled_up_gain_shows_on_the_up_side_only():
    found = reduced_at(gain_up=0.26)
    assert found.gain(10e-12) == pytest.approx(0.26, rel=1e-3)
    assert found.gain(-10e-12) == pytest.approx(0.13, rel=1e-3)
    assert found.up_width_s[0, -1] == pytest.approx(10e-12 + RESET, abs=1e-14)


def test_one_phase_events_planned_off_the_arrival_fail():
    with pytest.raises(TransferError, match="landed"):
        reduced_at(planned_buffer=BUFFER - 12e-12)
    with pytest.raises(TransferError, match="landed"):
        reduced_at(planned_buffer=BUFFER + 12e-12)


def test_one_phase_events_after_a_large_skew_fail():
    with pytest.raises(TransferError, match="landed"):
        reduced_at(gain_dn=0.8, groups=[list(transfer.event_order(list(SKEWS)))])


def test_one_phase_swapped_inputs_fail():
    with pytest.raises(TransferError):
        reduced_at(swap_inputs=True)


def test_one_phase_missing_edge_fails():
    with pytest.raises(TransferError):
        reduced_at(drop_edge=8)


def test_one_phase_missing_or_repeated_run_fails():
    runs, reference = synthetic_at()
    with pytest.raises(TransferError, match="no event"):
        transfer.reduce_at(runs[:1], SKEWS, 0.2, PERIOD, reference, VDD)
    with pytest.raises(TransferError, match="twice"):
        transfer.reduce_at(runs + runs[1:], SKEWS, 0.2, PERIOD, reference, VDD)
    with pytest.raises(TransferError):
        transfer.reduce_at([], SKEWS, 0.2, PERIOD, reference, VDD)


@pytest.mark.parametrize("arrival", [1.0, -0.1, float("nan"), None])
def test_one_phase_garbled_arrival_fails(arrival):
    runs, reference = synthetic_at()
    with pytest.raises(TransferError):
        transfer.reduce_at(runs, SKEWS, arrival, PERIOD, reference, VDD)


# ---------------------------------------------------------------- buffer delay
def probed(ref_delay=BUFFER, fb_delay=BUFFER, ref_pulses=1):
    stop = 1e-9
    pins = [transfer.PROBE_AT + ref_delay + PERIOD * index for index in range(ref_pulses)]
    pieces = {"v(ref)": square(pins, 100e-12, stop), "v(fb)": square([transfer.PROBE_AT + fb_delay], 100e-12, stop)}
    time = np.linspace(0, stop, 20001)
    return time, {name: resample(time, piece) for name, piece in pieces.items()}


def test_buffer_delay_is_read_from_the_probe():
    time, wave = probed()
    assert transfer.buffer_delay(time, wave, VDD, transfer.PROBE_AT) == pytest.approx(BUFFER, abs=1e-14)
    time, wave = probed(2 * BUFFER, 2 * BUFFER)
    assert transfer.buffer_delay(time, wave, VDD, transfer.PROBE_AT) == pytest.approx(2 * BUFFER, abs=1e-14)


@pytest.mark.parametrize("options", [{"fb_delay": 2 * BUFFER}, {"ref_delay": 2 * BUFFER}, {"ref_pulses": 0},
                                     {"ref_pulses": 2}, {"ref_delay": -10e-12, "fb_delay": -10e-12}])
def test_garbled_probe_fails(options):
    time, wave = probed(**options)
    with pytest.raises(TransferError):
        transfer.buffer_delay(time, wave, VDD, transfer.PROBE_AT)


def test_measure_at_fails_on_a_collapse_without_another_method(monkeypatch, tmp_path):
    tried = []

    def simulate_at(where, folder, band, code, skews, phase_of, load, method, max_step, options, drift_skew):
        tried.append((method, max_step, options))
        raise TransferError("transfer_pulsed0.sp: ngspice failed (doAnalyses: TRAN:  Timestep too small)")

    monkeypatch.setattr(transfer, "simulate_at", simulate_at)
    with pytest.raises(TransferError, match="no other method.*Timestep too small"):
        transfer.measure_at({"process": "tt", "vdd": VDD}, tmp_path, 0, 16, [-2e-12, 2e-12], lambda period: 0.2,
                            max_step=2e-12, options="rshunt=1e9 reltol=1e-3")
    assert tried == [("trap", 2e-12, "rshunt=1e9 reltol=1e-3")]


def test_measure_at_refuses_a_zero_skew(tmp_path):
    with pytest.raises(TransferError):
        transfer.measure_at({"process": "tt", "vdd": VDD}, tmp_path, 0, 16, [-2e-12, 0.0, 2e-12], lambda period: 0.2)


# ---------------------------------------------------------------- regulated supply
def fake_free_run(monkeypatch, vdco, decks):
    """ngspice.run that writes a pulse-free ring at PERIOD on vdco(time), with ref, fb, up and dn at rest."""
    def run(text, folder, name, end_time=None):
        decks.append(text)
        time = np.arange(0, end_time, 1e-12)
        ring = 0.285 + 0.285 * np.sin(2 * np.pi * (time - transfer.RUN_AT) / PERIOD)
        ring = np.where(time > transfer.RUN_AT, ring, 0.285)
        rest = np.zeros(time.size)
        columns = [time, ring, rest, rest, rest, rest, vdco(time)]
        folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / f"{name}.dat", np.column_stack(columns),
                   header="time v(ph0) v(ref) v(fb) v(up) v(dn) v(vdco)", comments="")
        return f"reached = {end_time}\n"

    monkeypatch.setattr(transfer.ngspice, "run", run)


SETTINGS = {"load": None, "method": "trap", "max_step": 2e-12, "options": "rshunt=1e9"}
WHERE = {"process": "tt", "vdd": VDD, "header": "h.sp", "netlist": "n.sp"}


def test_free_run_takes_the_period_once_vdco_has_settled(monkeypatch, tmp_path):
    decks = []
    fake_free_run(monkeypatch, lambda time: 0.5688 + 1e-3 * np.exp(-np.maximum(time - transfer.RUN_AT, 0) / 0.2e-9),
                  decks)
    period, reference, _ = transfer.free_run(WHERE, tmp_path, 3, 10, 40, SETTINGS)
    assert period == pytest.approx(PERIOD, rel=1e-4) and reference.size == 44
    assert "xreg xreg_vref vdco run vdd 0 regulator" in decks[0] and " v(vdco)\n" in decks[0]


def test_free_run_fails_while_vdco_still_moves_at_the_first_event(monkeypatch, tmp_path):
    late = transfer.RUN_AT + (transfer.LEAD_CYCLES + 1) * PERIOD
    fake_free_run(monkeypatch, lambda time: 0.5688 + np.where(time > late, 0.0, 0.5e-3), [])
    with pytest.raises(TransferError, match="vdco moves"):
        transfer.free_run(WHERE, tmp_path, 3, 10, 40, SETTINGS)


# ---------------------------------------------------------------- large skews, drift predicted
LARGE = np.array([-120e-12, -40e-12, -3e-12, 3e-12, 40e-12, 150e-12])


def saturating_dn(skew):
    """A DN side that weakens from 0.13 at 40 ps to 0.10 at 120 ps, and a steady UP side."""
    return 0.12 if skew > 0 else 0.13 - 0.03 * min(max((-skew - 40e-12) / 80e-12, 0.0), 1.0)


def synthetic_planned(gain=saturating_dn, arrival=0.2, high=transfer.LONG_HIGH_TIME * PERIOD, skews=LARGE,
                      kick=0.0, limit=None):
    """Planned runs on a ring that each event moves by -gain(skew) * skew + kick."""
    count = transfer.LEAD_CYCLES + (skews.size + 2) * transfer.SPACING
    reference = 1e-9 + PERIOD * np.arange(count)

    def fire(index, events, stop):
        shifted = reference.copy()
        ref_pins, fb_pins = [], []
        for _, column, start, _ in events:
            skew = skews[column]
            ref_at = start - min(skew, 0.0) + BUFFER
            shifted[shifted > min(ref_at, ref_at + skew) + transfer.EARLY_ARRIVAL * PERIOD] += -gain(skew) * skew + kick
            ref_pins.append(ref_at)
            fb_pins.append(ref_at + skew)
        run = pulsed_waves(shifted, ref_pins, fb_pins, reference[-1] + PERIOD, high=high)
        return run, transfer.read_events(events, PERIOD, reference, run, VDD)["shift"]

    return transfer.planned_runs(reference, PERIOD, skews, arrival * PERIOD - BUFFER, fire, limit), reference


def test_large_skews_share_a_run_once_the_first_has_measured_the_gains():
    assert transfer.run_groups(LARGE) == [[-3e-12, 3e-12, -40e-12], [40e-12, -120e-12, 150e-12]]
    assert transfer.run_groups(SKEWS) == [[-2e-12, 2e-12, -10e-12], [10e-12]]


def test_a_tighter_drift_limit_keeps_the_first_run_to_the_smallest_pair():
    skews = [-40e-12, -6e-12, -3e-12, 3e-12, 6e-12, 40e-12]
    assert transfer.run_groups(skews) == [[-3e-12, 3e-12, -6e-12], [6e-12, -40e-12, 40e-12]]
    assert transfer.run_groups(skews, 3e-12) == [[-3e-12, 3e-12], [-6e-12, 6e-12, -40e-12], [40e-12]]


def test_large_skews_planned_on_the_predicted_drift_land_on_the_arrival():
    runs, reference = synthetic_planned()
    found = transfer.reduce_at(runs, LARGE, 0.2, PERIOD, reference, VDD)
    expected = [-saturating_dn(skew) * skew for skew in LARGE]
    assert found.shift_s[0] == pytest.approx(expected, rel=1e-3)
    assert found.gain(-120e-12) == pytest.approx(0.10, rel=1e-3)
    assert found.gain(150e-12) == pytest.approx(0.12, rel=1e-3)
    landed = (found.arrival - 0.2 + 0.5) % 1.0 - 0.5
    assert np.all(np.abs(landed) < transfer.ARRIVAL_SPREAD)


def test_large_skews_on_short_inputs_are_cut_and_fail():
    # inputs high for 0.55 cycle end the +150 ps UP pulse 10 ps after ref falls
    runs, reference = synthetic_planned(high=transfer.HIGH_TIME * PERIOD)
    with pytest.raises(TransferError, match="150 ps, which cuts"):
        transfer.reduce_at(runs, LARGE, 0.2, PERIOD, reference, VDD)


def test_inputs_held_long_read_the_whole_pulse():
    runs, reference = synthetic_planned()
    found = transfer.reduce_at(runs, LARGE, 0.2, PERIOD, reference, VDD)
    assert found.up_width_s[0, -1] == pytest.approx(150e-12 + RESET, abs=0.2e-12)
    assert found.dn_width_s[0, 0] == pytest.approx(120e-12 + RESET, abs=0.2e-12)


def test_input_times_hold_each_input_high_for_the_given_cycles():
    events = [(0, 0, 10e-9, 20), (0, 1, 10e-9 + 3 * PERIOD, 23)]
    ref_times, fb_times = transfer.input_times(events, [150e-12, -150e-12], PERIOD, transfer.LONG_HIGH_TIME)
    high = transfer.LONG_HIGH_TIME * PERIOD
    assert ref_times[0] == pytest.approx((10e-9, 10e-9 + high), abs=1e-18)
    assert fb_times[0] == pytest.approx((10.15e-9, 10.15e-9 + high), abs=1e-18)
    assert fb_times[1][0] == pytest.approx(10e-9 + 3 * PERIOD, abs=1e-18)
    assert ref_times[1][0] == pytest.approx(10.15e-9 + 3 * PERIOD, abs=1e-18)
    assert transfer.input_times(events, [150e-12, -150e-12], PERIOD)[0][0][1] == pytest.approx(
        10e-9 + transfer.HIGH_TIME * PERIOD, abs=1e-18)


@pytest.mark.parametrize("high_time", [2.6, 0.0, -1.0, float("nan"), "1.5"])
def test_input_high_times_that_overlap_the_next_event_or_are_garbled_fail(high_time):
    events = [(0, 0, 10e-9, 20), (0, 1, 10e-9 + 3 * PERIOD, 23)]
    with pytest.raises(TransferError):
        transfer.input_times(events, [150e-12, -150e-12], PERIOD, high_time)


def test_large_skews_planned_without_their_drift_fail(monkeypatch):
    monkeypatch.setattr(transfer, "predicted_shift", lambda measured, skew: 0.0)
    runs, reference = synthetic_planned()
    with pytest.raises(TransferError, match="landed"):
        transfer.reduce_at(runs, LARGE, 0.2, PERIOD, reference, VDD)


def test_predicted_shift_follows_the_line_through_the_two_nearest_events():
    measured = {-40e-12: 5.0e-12, -3e-12: 0.4e-12, 3e-12: -0.35e-12, 40e-12: -4.8e-12}
    assert transfer.predicted_shift(measured, -120e-12) == pytest.approx(5.0e-12 + 4.6e-12 * 80 / 37, rel=1e-9)
    assert transfer.predicted_shift(measured, 150e-12) == pytest.approx(-4.8e-12 - 4.45e-12 * 110 / 37, rel=1e-9)
    assert transfer.predicted_shift(measured, 2e-12) == pytest.approx(0.025e-12 - 0.125e-12 * 2, rel=1e-9)


def test_predicted_shift_carries_the_kick_at_zero_skew_once():
    # every event moves the ring 1.2 ps on top of 0.13 of its skew
    measured = {skew: 1.2e-12 - 0.13 * skew for skew in (-6e-12, -3e-12, 3e-12)}
    assert transfer.predicted_shift(measured, -40e-12) == pytest.approx(1.2e-12 + 5.2e-12, rel=1e-9)
    assert transfer.predicted_shift(measured, 6e-12) == pytest.approx(1.2e-12 - 0.78e-12, rel=1e-9)


def test_predicted_shift_scales_a_lone_event_of_the_same_sign():
    assert transfer.predicted_shift({-3e-12: 0.4e-12}, -6e-12) == pytest.approx(0.8e-12, rel=1e-9)
    with pytest.raises(TransferError):
        transfer.predicted_shift({-3e-12: 0.4e-12}, 40e-12)


ARRIVAL_SKEWS = np.array([-40e-12, -6e-12, -3e-12, 3e-12, 6e-12, 40e-12])


def test_skews_of_3_and_6_ps_with_a_kick_land_on_the_arrival():
    runs, reference = synthetic_planned(skews=ARRIVAL_SKEWS, kick=1.2e-12)
    found = transfer.reduce_at(runs, ARRIVAL_SKEWS, 0.2, PERIOD, reference, VDD)
    landed = (found.arrival - 0.2 + 0.5) % 1.0 - 0.5
    assert np.max(np.abs(landed)) < transfer.ARRIVAL_SPREAD / 2
    expected = [1.2e-12 - saturating_dn(skew) * skew for skew in ARRIVAL_SKEWS]
    assert found.shift_s[0] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("limit", [None, 3e-12])
def test_a_large_kick_lands_only_with_the_smallest_pair_first(limit):
    # a doubled UP leg kicks the ring by about 3 ps at every event
    runs, reference = synthetic_planned(skews=ARRIVAL_SKEWS, kick=-3.4e-12, limit=limit)
    if limit is None:
        with pytest.raises(TransferError, match="landed"):
            transfer.reduce_at(runs, ARRIVAL_SKEWS, 0.2, PERIOD, reference, VDD)
        return
    found = transfer.reduce_at(runs, ARRIVAL_SKEWS, 0.2, PERIOD, reference, VDD)
    assert found.shift_s[0] == pytest.approx([-3.4e-12 - saturating_dn(skew) * skew for skew in ARRIVAL_SKEWS],
                                             rel=1e-3)


def test_the_kick_scaled_through_zero_puts_the_arrival_skews_off(monkeypatch):
    def scaled(measured, skew):
        nearest = min((known for known in measured if known * skew > 0), key=lambda known: abs(abs(known) - abs(skew)))
        return measured[nearest] / nearest * skew

    monkeypatch.setattr(transfer, "predicted_shift", scaled)
    runs, reference = synthetic_planned(skews=ARRIVAL_SKEWS, kick=1.2e-12)
    with pytest.raises(TransferError, match="landed"):
        transfer.reduce_at(runs, ARRIVAL_SKEWS, 0.2, PERIOD, reference, VDD)


@pytest.mark.parametrize("skew", [-170e-12, 170e-12])
def test_a_skew_past_the_largest_fails(skew):
    with pytest.raises(TransferError):
        transfer.checked_skews([skew, 3e-12] if skew < 0 else [-3e-12, skew])


def test_free_run_keeps_every_edge_when_the_run_holds_more_than_the_events_need(monkeypatch, tmp_path):
    fake_free_run(monkeypatch, lambda time: 0.5688 + 0.0 * time, [])
    period, reference, _ = transfer.free_run(WHERE, tmp_path, 3, 10, 8, SETTINGS)
    assert reference.size > 8 + 4
    assert np.allclose(np.diff(reference), period, rtol=1e-3)
