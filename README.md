# Neetick

Neetick is a hybrid integer-N PLL for the clock and strobe timing of an LPDDR-class DRAM PHY. It multiplies a 400 MHz reference by 6, 7 or 8 to 2.4, 2.8 or 3.2 GHz on ASAP7 low-threshold FinFETs at 0.70 V ±5% from −40 to 125 °C. It is a pre-layout design on the kit's predictive models.

The oscillator is a constant-gain DCO: a ring of three NAND stages, each with 16 tri-state legs whose NMOS and PMOS halves switch apart. The recurrence r_i = R_{i-1}²/ΔR − R_{i-1} with ΔR = R0/512 asks each leg to be a little stronger than the one before, so that every one of the 31 fine steps moves the period by the same amount, and the loop's bandwidth and damping hold over code, band and corner. Every device is 20 nm long, so each half-leg is a stack of two one-fin devices over a switch whose fins are trimmed from the period step it gives in the ring. A five-bit bank of MOS capacitors behind transmission gates sets the band. A NAND-based PFD switches a pair of proportional legs in every stage for the width of its pulses, which sets the bandwidth. A StrongARM bang-bang flop feeds a digital accumulator clocked by the reference, whose fraction drives a first-order ΔΣ modulator on the fine code.

## 1. Block diagram

```
ref_in ─► ref_buffer ─ref─┬─────────────► pfd ──up, upb, dn, dnb──┐
                          ├──► bbpd ─early─► logic ─fine[31:0]────┤
                          │                  (clk = ref)  band[4:0], run
                          │                    ▲   │               ▼
                          │          fb ───────┘   └─pfd_en   dco (3 × dco_stage + cap_bank) ─ph0─► out_buffer ─► clk_out
                          └──── fb ◄── divider ÷6/7/8 ◄──────────────────────────────────────ph0
```

Every analog block is a hand-written SPICE subcircuit in circuits/, and the logic is SystemVerilog in rtl/. The logic's outputs reach the analog blocks through line_driver cells that stand for its output stage.

## 2. Results

The table below gives every row of the specification with its figure at each corner, its least margin and the corner where that margin falls. The figures come from `.ci/run` on a clean clone at commit 4d4debf, run under `taskset -c 0,1` (a whole `signoff run` on two cores). dco, dco_mismatch and loop figures are schematic simulation (ngspice 45, ASAP7 predictive models, pre-layout, estimated wire loads), and model figures come from the loop model fitted to schematic runs of the blocks at the same corner. Nothing here is from a layout.

| Row | Limit | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Least margin (corner) | Bench, source | Status |
|---|---|---:|---:|---:|---|---|---|
| range_low | at most 2.4 GHz | 1.861 | 1.455 | 2.254 | 6.1% (ff) | dco, schematic | met |
| range_high | at least 3.2 GHz | 4.811 | 3.726 | 5.892 | 16.4% (ss) | dco, schematic | met |
| band_overlap | at least 4 codes | 11.32 | 10.59 | 11.83 | 6.59 codes (ss) | dco, schematic | met |
| fine_step | at most 20% | 10.56 | 11.45 | 11.67 | 8.3 points (ff) | dco, schematic | met |
| fine_step_mismatch | at most 20% | 11.35 | | | 8.7 points (tt, 8 seeds) | dco_mismatch, schematic | met |
| range_low_wire2 | at most 2.4 GHz | 1.841 | 1.434 | 2.237 | 6.8% (ff) | dco, wire_scale 2, schematic | met |
| range_high_wire2 | at least 3.2 GHz | 4.678 | 3.590 | 5.781 | 12.2% (ss) | dco, wire_scale 2, schematic | met |
| band_overlap_wire2 | at least 4 codes | 8.41 | 6.23 | 10.03 | 2.23 codes (ss) | dco, wire_scale 2, schematic | met |
| fine_step_wire2 | at most 20% | 18.10 | 18.89 | 13.77 | 1.1 points (ss) | dco, wire_scale 2, schematic | met |
| lock_typical | at most 15 ps | 10.16 | | | 4.84 ps (tt) | loop, settling run, schematic | met |
| lock_corners | at most 15 ps | 10.16 | 7.34 | 9.53 | 4.84 ps (tt) | loop, settling run, schematic | met |
| static_phase_error | at most 10 ps | 5.81 | 5.41 | 6.15 | 3.85 ps (ff) | loop, settling run and flop search, schematic | met |
| power | at most 13 mW | 1.422 | | | 11.6 mW (tt) | loop, transistor run, schematic | met |
| model_agreement | at most 20% | 13.61 | 10.90 | 14.05 | 5.95 points (ff) | loop, transistor run against the model | met |
| bandwidth | 7.5 to 12.5 MHz | 11.27 | 9.27 | 11.91 | 0.59 MHz (ff) | model | met |
| peaking | at most 2 dB | 0.64 | 0.67 | 0.61 | 1.33 dB (ss) | model | met |
| lock_time | at most 3 µs | 2.67 | 2.59 | 2.75 | 0.25 µs (ff) | model with the logic, worst of 16 seeds a ratio, 0.75 ps a cycle of DCO jitter | met |
| random_jitter | at most 5 ps | | 1.746 | | 3.25 ps (ss) | model, estimate from .noise and the impulse sensitivity function, `signoff sim` at 737ce86 | met |
| monitor_frequency, monitor_gain | 0.05%, 10% | not built | not built | not built | | model with the logic | pending |
| logic_bench | 0 failed cases | 0 | | | | logic, model with the logic | met |
| logic_cases | at least 8 cases | 78 | | | 70 cases | logic | met |
| logic_reset | 0 unknown outputs | 0 | | | | logic | met |
| setup_slack, hold_slack, route_violations, unconstrained | see the limits | not built | | | | flow | pending |
| reference_spur, supply_jitter (stretch) | −35 dBc, none | not built | | | | model | printed only |

The rows lock_typical, lock_corners and static_phase_error come from the settling run at a last gear of 2^-5, a legal GAIN setting and the worst for the limit cycle (Closed loop, section 3). The product resets GAIN to gears of 2^-4 and 2^-12, and the model bench's model.track_rms_ps gives the error there. Both are listed below.

| Figure | GAIN gears | Bench, source | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---:|---:|---:|
| lock_error_ps | 2^-4 and 2^-5 | loop, settling run, schematic | 10.16 | 7.34 | 9.53 |
| model.track_rms_ps | 2^-4 and 2^-12, the reset value, with the TRACK gear rule | model with the logic, worst of 16 seeds, 0.75 ps a cycle of DCO jitter | 2.41 | 2.24 | 2.07 |

The random-jitter figure is an estimate, not a simulation of noise: ngspice has no periodic noise analysis, so the ring's phase noise comes from .noise at the cycle's bias points and the impulse sensitivity function from charge kicks, shaped by the loop model, with the edge noise of the reference buffer, PFD, divider and flop taken as kT/C bounds (Random jitter estimate, sections 1 and 2). From that commit on, the bandwidth and peaking rows take the σe that the estimate gives at each corner, and the lock-time runs take its ring walk and edge noise; in `signoff sim` at 737ce86 the model bench read bandwidth 10.17, 9.35 and 10.87 MHz, peaking 0.155, 0.155 and 0.149 dB and lock_time 2.43, 2.43 and 2.51 µs at tt, ss and ff. The table above keeps the figures of 4d4debf until the next whole run. The power row counts every analog block and line driver, and the logic's power is not included. model_agreement is the larger of the trajectory difference and the difference of the fitted loop gain 1 − a (Closed loop, section 5). The model takes the PFD transfer at the loop's own arrival phase, one divider delay after the ph0 edge, and its loop gain came within 1.7% of the transistor run's at every corner; the trajectory sets the figure at ff.

The project's own rows are listed below, from the same run.

| Row | Limit | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Bench, source | Status |
|---|---|---:|---:|---:|---|---|
| loop_code_settles | at most 50% | 5.28 | 6.92 | 15.17 | loop, settling run, schematic | met |
| logic_settled | at most 0 cases | 0 | | | logic, model with the logic | met |
| limit_cycle_agreement | at most 20% | 0.66 | 59.8 | 24.8 | loop, settling run against the model | missed at ss and ff, pending with three attempts |

Both planted faults were caught in the same run. fault-up-leg-fins fails the bandwidth row (16.57, 16.62 and 18.44 MHz at tt, ss and ff, model fitted to schematic runs), and fault-dsm-carry fails logic_settled (41 settled misses and 59 failed cases of 78). The run ended with SIGNOFF OPEN, 22 of 30 specification items met, the other eight standing on signoff/pending, and both faults caught. It took 78 minutes of wall time on two cores (4691 s), and the command benches took 138.55 CPU minutes against the budget of 160 (loop 66.09, dco 38.69, model 24.82 with the fault runs, dco_mismatch 8.35, logic 0.60); 513 unit tests passed. Every open item and its reason is in signoff/pending. The block records are doc/dco.md, doc/blocks-clock.md, doc/blocks-detectors.md, doc/loop.md, doc/model.md, doc/logic.md, doc/behavioural.md and doc/jitter.md, doc/margins.md holds every margin at both wire scales and the crossings, and doc/design_review.rst holds the review with the test that covers each finding.

The lock transient below is drawn by tools/plot_lock.py from the loop bench at tt_0p70v_25c in the run at commit d2632b0. The run at abfdd44 repeated its settling and transistor runs point for point, and the plot drawn from it is the same file. The settling run (behavioural DCO and divider) holds lock from about 210 ns, with the code dithering between 22 and 23, and the transistor run corrects both reference phase steps with the right sign.

![Lock transient at the typical corner](doc/plots/lock_transient.png)

## 3. Use

Two commands do all the set-up on a fresh machine of this kind. Each installs the Python packages it needs first.

| Command | What it does |
|---|---|
| `make loop` | runs the loop bench at the typical corner (settling run, transistor run with two reference phase steps, and the model comparison), prints a progress line every 30 s, then lock, phase error, power and model agreement, and writes doc/plots/lock_transient.png; it took 22.6 CPU minutes in the two-core run above, over the 15 that the main job is held to (signoff/pending, main-job-time) |
| `make test` | builds the logic, runs the unit tests and the whole sign-off (`signoff run signoff/neetick.toml`); .ci/run calls it and then prints the CPU minutes of every bench run |

`make sim-BENCH CORNER=NAME` runs one bench at one corner (benches: dco, dco_mismatch, bank, loop, model, logic, dco_stage, divider, pfd, bbpd, ref_buffer, out_buffer, line_driver; corners: tt_0p70v_25c, ss_0p665v_125c, ff_0p735v_m40c). Four longer studies sit outside CI, and their results are recorded in the block records: `make loop-full CORNER=NAME` (the whole loop on transistors, about 40 CPU minutes), `make transfer CORNER=NAME` (the PFD driving the DCO at eight skews and eight arrival phases, about 9 CPU minutes), `make tuning` (the DCO's tuning curves at the three corners, drawn to doc/plots/tuning_curves.png) and `make behavioural`.

The project needs these tools, which the machine image carries: ngspice 45 with its XSPICE code models and the Icarus d_cosim bridge, Icarus Verilog 13, the ASAP7 kit under $PDK_ROOT, Python 3 with the packages in requirements.txt, and `signoff`, the project's sign-off command. The last line that `signoff run` prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending.

## 4. Layout

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, the dco and neetick levels, and behavioural models in circuits/behavioural/ |
| benches/ | ngspice decks and command benches, and the d_cosim wrapper in benches/cosim/ |
| rtl/ | the logic, one module a file |
| neetick/ | measurement code used by the benches |
| tests/ | unit tests, logic testbenches, test cases in tests/cases/ and files from elsewhere in tests/fixtures/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | block records, the design review, failure notes and plots |
| tools/ | scripts that size devices and draw plots |
