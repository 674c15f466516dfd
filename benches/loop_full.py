#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_full.py  Whole transistor loop at one corner, a longer study
# ------------------------------------------------------------------------------
import math
import resource
import subprocess
import sys

import numpy as np

from neetick import bbpd, dco, lock, ngspice, supply, waves

# ---------------------------------------------------------------- run plan
REFERENCE_HZ   = 400e6
RATIO          = 8
TARGET_HZ      = REFERENCE_HZ * RATIO
DIVIDE_SELECT  = 2              # divide by 8
RESET_AT       = 4.2e-9         # rst_n release, just after a falling ref edge
RESET_CYCLES   = 16
JUDGED_CYCLES  = 64
RUN_CYCLES     = 150            # after run rises: capture, two windows, then 64 judged with lock high
TRACK_SHIFT    = 5              # Ki = 2^-5 in TRACK for this run
PRESET_OFFSET  = -0.5           # codes; the integral path must remove it
FRACTION_BITS  = 14
FLOP_SEEDS     = range(1, 31)
MAX_STEP       = 3e-12
WINDOW         = 150e-12        # a reference edge with no feedback edge this near is no lock

OUTPUT_LINES   = 42             # out_vec bits that drive line drivers
OBSERVED       = {"lock": 42, "lol": 43, "code0": 44, "code1": 45, "code2": 46, "code3": 47, "code4": 48, "track": 49}


# ---------------------------------------------------------------- preset
COARSE_BANDS = (0, 8, 16, 24, 31)

# ph0 as circuits/neetick.sp loads it. Its 25 um of wire alone moves the ring
# by about two fine codes, so the fit must see the loop's own load.
PH0_LOAD = ["xfit_divider ph0 0 vdd vdd fit_fb fit_fbb vdd 0 divider",
            "xfit_out ph0 fit_clk_out vdd 0 out_buffer",
            "cfit_phy fit_clk_out 0 {20f*cap_scale}",
            "cfit_wire ph0 0 {3.75f*wire_scale*cap_scale}",
            "cfit_fb fit_fb 0 {6f*wire_scale*cap_scale}",
            "cfit_fbb fit_fbb 0 {6f*wire_scale*cap_scale}"]


def preset(where, folder):
    """Band and fractional code that put the DCO at the target, from the transistor DCO at this corner.

    Code 16 is measured at a few bands, the band nearest the target in
    period is taken, and the code comes from a straight line through codes 8
    and 24 of that band. Returns (band, code, Hz per code).
    """
    coarse = dco.measure(where, [(band, 16) for band in COARSE_BANDS], folder / "dco_coarse", PH0_LOAD)
    band = int(round(np.interp(1 / TARGET_HZ, 1 / np.asarray(coarse), COARSE_BANDS)))
    for _ in range(3):
        low, high = dco.measure(where, [(band, 8), (band, 24)], folder / f"dco_band{band}", PH0_LOAD)
        code = 8 + 16 * (TARGET_HZ - low) / (high - low)
        if 4 <= code <= 27:
            return band, code, (high - low) / 16
        band = min(31, max(0, band + (1 if code < 4 else -1)))
    raise SystemExit(f"no band reaches {TARGET_HZ / 1e9:g} GHz between codes 4 and 27 (last: band {band}, code {code:.2f})")


def gain_register(last_shift):
    """GAIN with the default first gear and thresholds, and the given last gear."""
    first_shift, balanced, one_sided = 4, 8, 28
    return first_shift | last_shift << 4 | (balanced & 0xF) << 8 | ((one_sided - 16) & 0xF) << 12


# ---------------------------------------------------------------- logic
def compile_logic(folder, band, code):
    counts = int(round(code * (1 << FRACTION_BITS)))
    integer, fraction = counts >> FRACTION_BITS, counts & ((1 << FRACTION_BITS) - 1)
    sources = sorted(str(path) for path in (ngspice.ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-o", str(folder / "loop_logic.vvp"), "-s", "loop_logic",
               f"-Ploop_logic.PRESET_BAND={band}", f"-Ploop_logic.PRESET_INTEGER={integer}",
               f"-Ploop_logic.PRESET_FRACTION={fraction}", "-Ploop_logic.START_TRACK=1",
               f"-Ploop_logic.GAIN={gain_register(TRACK_SHIFT)}", f"-Ploop_logic.DIV_SEL={DIVIDE_SELECT}",
               str(ngspice.ROOT / "benches/cosim/loop_logic.sv"), *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"iverilog failed: {done.stderr.strip()[:400]}")
    return integer + fraction / (1 << FRACTION_BITS)


# ---------------------------------------------------------------- deck
def deck(where, stop):
    vdd = where["vdd"]
    lines = ["* Neetick closed loop", *ngspice.preamble(where),
             f'.include "{ngspice.ROOT / "circuits/dco.sp"}"',
             f'.include "{ngspice.ROOT / "circuits/neetick.sp"}"', ""]

    # supply and reference
    lines += ["vdd vdd 0 {vdd}",
              "vref ref_source 0 pulse(0 {vdd} 1.2n 50p 50p 1.2n 2.5n)",
              "rref ref_source ref_in {50*res_scale}",
              f"vrst rst_n 0 pwl(0 0 {RESET_AT:.4g} 0 {RESET_AT + 50e-12:.4g} {{vdd}})", ""]

    # logic
    outputs = [f"o{bit}" for bit in range(56)]
    lines += [f".model adc_in adc_bridge(in_low={0.5 * vdd:.4f} in_high={0.5 * vdd:.4f} rise_delay=1e-12 fall_delay=1e-12)",
              ".model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)",
              '.model logic d_cosim(simulation="ivlng" delay=1p sim_args=["loop_logic.vvp"])',
              "aadc [ref fb early rst_n] [ref_d fb_d early_d rst_d] adc_in",
              "alogic [ref_d fb_d early_d rst_d] [" + " ".join(outputs) + "] logic",
              "adac [" + " ".join(outputs[:OUTPUT_LINES]) + "] [" + " ".join(f"l{bit}" for bit in range(OUTPUT_LINES)) + "] dac_out",
              "aobserve [" + " ".join(f"o{bit}" for bit in OBSERVED.values()) + "] [" + " ".join(f"obs_{name}" for name in OBSERVED) + "] dac_out", ""]
    lines += [f"cobs_{name} obs_{name} 0 1f" for name in OBSERVED]

    # the PLL and its output load
    lines += ["", *supply.vref_lines(),
              "xtop ref_in clk_out ref fb early " + " ".join(f"l{bit}" for bit in range(OUTPUT_LINES)) + " vref vdd 0 neetick",
              "cphy clk_out 0 {20f*cap_scale}", "",
              # With run low the ring rests at high, low, high on vdco. The cap bank's
              # off plates float at DC, which rshunt ties down. The loop runs
              # at ngspice's default reltol, which saves a fifth of its Newton
              # iterations; the DCO bench keeps 1e-4 for its 0.2% steps.
              f".nodeset v(xtop.vdco)={supply.VREF_V} v(xtop.ph0)={supply.VREF_V} v(xtop.xdco.ph1)=0 "
              f"v(xtop.xdco.ph2)={supply.VREF_V}",
              ".options method=trap rshunt=1e9 reltol=1e-3", ""]

    probes = ["v(ref)", "v(fb)", *(f"v(obs_{name})" for name in OBSERVED), "i(vdd)"]
    lines += [".control", "set num_threads=1",
              "save ref fb " + " ".join(f"obs_{name}" for name in OBSERVED) + " vdd#branch",
              f"tran {MAX_STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "wrdata loop.txt " + " ".join(probes),
              "let reached = time[length(time)-1]", "print reached", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- measurement
def judge(folder, vdd, target_code, preset_code, flop_offset):
    names = ["v(ref)", "v(fb)", *(f"v(obs_{name})" for name in OBSERVED), "i(vdd)"]
    time, signal = waves.read_wrdata(folder / "loop.txt", names)
    half = vdd / 2
    reference = waves.crossings(time, signal["v(ref)"], half, "rise")
    reference = reference[reference > RESET_AT + (RESET_CYCLES + 2) / REFERENCE_HZ]
    feedback = waves.crossings(time, signal["v(fb)"], half, "rise")
    at_edges = {name: np.interp(reference, time, signal[f"v(obs_{name})"]) > half for name in OBSERVED}
    errors, held = lock.last_window(reference, feedback, at_edges["lock"], JUDGED_CYCLES, WINDOW)
    codes = sum(at_edges[f"code{bit}"][-JUDGED_CYCLES:].astype(int) << bit for bit in range(5))

    start, stop = reference[-JUDGED_CYCLES], reference[-1]
    inside = (time >= start) & (time <= stop)
    power = -vdd * np.trapezoid(signal["i(vdd)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])

    figures = {
        "lock_error_ps": lock.lock_error(errors) * 1e12 if held else math.nan,
        "static_error_ps": lock.static_error(errors, flop_offset) * 1e12 if held else math.nan,
        "mean_error_ps": float(np.mean(errors)) * 1e12,
        "flop_offset_ps": flop_offset * 1e12,
        "lock_held": float(held),
        "code_residual_pct": lock.code_residual(codes, target_code, preset_code),
        "mean_code": float(np.mean(codes)),
        "power_mw": power * 1e3,
    }
    return figures


def main():
    where = ngspice.corner()
    folder = where["folder"]

    band, target_code, step = preset(where, folder)
    preset_code = compile_logic(folder, band, target_code + PRESET_OFFSET)
    offsets = bbpd.offset_samples(where, folder / "bbpd", list(FLOP_SEEDS))
    flop_offset = bbpd.three_sigma(offsets)

    stop = RESET_AT + (RESET_CYCLES + 1 + RUN_CYCLES) / REFERENCE_HZ + 0.5 / REFERENCE_HZ
    ngspice.run(deck(where, stop), folder, "loop", end_time=stop, minutes=60)
    figures = judge(folder, where["vdd"], target_code, preset_code, flop_offset)
    figures |= {"band": band, "target_code": target_code, "preset_code": preset_code, "step_mhz": step / 1e6}

    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    figures["cpu_minutes"] = used / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if math.isfinite(value) else f"{name} = nan")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waves.WaveError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
