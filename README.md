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

The table below gives every row of the specification and of the project with its figure at each corner, its least margin in the row's unit and the corner where that margin falls. It is printed by tools/results_table.py from the bench logs of the two-core `.ci/run` on a clean clone at commit ec25a0b (section 2.1). dco, dco_mismatch, dco_mismatch_slow, bank and loop figures are schematic simulation (ngspice 45, ASAP7 predictive models, pre-layout, estimated wire loads), and model figures come from the loop model fitted to schematic runs of the blocks at the same corner. The logic rows come from the logic in Icarus driving the model. Nothing here is from a layout.

| Row | Limit | Bench | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Least margin (corner) | Status |
|---|---|---|---:|---:|---:|---|---|
| range_low | at most 2.4 GHz | dco | 1.861 | 1.454 | 2.253 | 0.1465 (ff) | met |
| range_high | at least 3.2 GHz | dco | 4.814 | 3.729 | 5.894 | 0.5286 (ss) | met |
| band_overlap | at least 4 codes | dco | 11.29 | 10.56 | 11.81 | 6.56 (ss) | met |
| fine_step | at most 20 % | dco | 11.73 | 13.62 | 9.74 | 6.38 (ss) | met |
| fine_step_mismatch | at most 20 % | dco_mismatch | 16.26 |  |  | 3.74 (tt) | met |
| range_low_wire2 | at most 2.4 GHz | dco | 1.841 | 1.434 | 2.237 | 0.1626 (ff) | met |
| range_high_wire2 | at least 3.2 GHz | dco | 4.681 | 3.591 | 5.783 | 0.3913 (ss) | met |
| band_overlap_wire2 | at least 4 codes | dco | 8.37 | 6.22 | 9.98 | 2.22 (ss) | met |
| fine_step_wire2 | at most 20 % | dco | 11.8 | 12.59 | 12.6 | 7.4 (ff) | met |
| lock_typical | at most 15 ps | loop | 6.869 |  |  | 8.131 (tt) | met |
| lock_corners | at most 15 ps | loop | 6.869 | 5.745 | 8.095 | 6.905 (ff) | met |
| static_phase_error | at most 10 ps | loop | 1.217 | 2.898 | 2.511 | 7.102 (ss) | met |
| power | at most 13 mW | loop | 1.422 |  |  | 11.58 (tt) | met |
| model_agreement | at most 20 % | loop | 17.31 | 17.56 | 16.95 | 2.438 (ss) | met |
| bandwidth | 7.5 to 12.5 MHz | model | 10.15 | 9.34 | 10.87 | 1.626 (ff) | met |
| peaking | at most 2 dB | model | 0.1533 | 0.1564 | 0.1514 | 1.844 (ss) | met |
| lock_time | at most 3 us | model | 2.428 | 2.348 | 2.348 | 0.5725 (tt) | met |
| random_jitter | at most 5 ps | model |  | 1.788 |  | 3.212 (ss) | met |
| monitor_frequency | at most 0.05 % | model |  |  |  |  | no figure |
| monitor_gain | at most 10 % | model |  |  |  |  | no figure |
| reference_spur | at most -35 dBc | model |  |  |  |  | no figure, stretch |
| supply_jitter | none | model |  |  |  |  | no figure, stretch |
| logic_bench | at most 0 cases | logic | 0 |  |  | 0 (tt) | met |
| logic_cases | at least 8 cases | logic | 96 |  |  | 88 (tt) | met |
| logic_reset | at most 0 outputs | logic | 0 |  |  | 0 (tt) | met |
| setup_slack | at least 0 ns | flow |  |  |  |  | no figure |
| hold_slack | at least 0 ns | flow |  |  |  |  | no figure |
| route_violations | at most 0 violations | flow |  |  |  |  | no figure |
| unconstrained | at most 0 endpoints | flow |  |  |  |  | no figure |
| loop_code_settles | at most 50 % | loop | 3.521 | 8.059 | 10.85 | 39.15 (ff) | met |
| limit_cycle_agreement | at most 20 % | loop | 35.62 | 3.985 | 19.95 | -15.62 (tt) | missed |
| track_quiet | at most 1 % | model | 0 | 0 | 0 | 1 (ff) | met |
| logic_settled | at most 0 cases | logic | 0 |  |  | 0 (tt) | met |
| bank_weights | at most 3.3 % | bank | 1.581 | 2.16 | 1.056 | 1.14 (ss) | met |
| fine_step_mismatch_slow_wire2 | at most 20 % | dco_mismatch_slow |  | 18.23 |  | 1.77 (ss) | met |
| bbpd_dead_zone_crossing | at most 0.2 ps | bbpd_crossing | 0 |  |  | 0.2 (tt) | met |

A blank cell is a corner where the row is not judged. The rows without a figure are the monitor, the flow and the two stretch rows, which are not built yet and stand on signoff/pending. limit_cycle_agreement is missed at tt_0p70v_25c after three recorded attempts (failure note "Limit-cycle comparison misses at ss and ff").

The loop and dco rows moved in this run for two reasons. The bang-bang flop has an always-on device between its input pair's drains, so it regenerates whatever the data does after the decision, and a data delay whose device capacitance outweighs its wire (Phase detectors, section 3). Its offset lies within 0.6 ps of zero, which took static_phase_error from 5.2 to 6.0 ps down to 1.2 to 2.9 ps, and the project row bbpd_dead_zone_crossing holds the flop at the crossing where the earlier one rested half split. The fine ladders carry the third trim of their switch fins on both sides (DCO design record, section 3), which moved fine_step and fine_step_mismatch_slow_wire2 and, with the flop, model_agreement. The jitter estimate samples the ISF at 16 phases and the device noise at 12 instants a cycle (Random jitter estimate, section 1.2).

The random-jitter figure is an estimate, not a simulation of noise. ngspice has no periodic noise analysis, so the ring's phase noise comes from .noise at the cycle's bias points and the impulse sensitivity function from charge kicks, shaped by the loop model, with the edge noise of the reference buffer, PFD, divider and flop taken as kT/C bounds (Random jitter estimate, sections 1 and 2). The bandwidth and peaking rows are taken at the σe that the estimate gives at each corner (2.58, 2.69 and 2.52 ps at tt, ss and ff), and the lock-time runs take its ring walk and edge noise. The power row counts every analog block and line driver, and the logic's power is not included. At ss and ff the loop bench printed 0.915 and 2.188 mW.

The rows lock_typical, lock_corners and static_phase_error come from the settling run at a last gear of 2^-5, a legal GAIN setting and the worst for the limit cycle (Closed loop, section 3). The product resets GAIN to gears of 2^-4 and 2^-12, and the model bench's track_rms_ps gives the error there, from the same run.

| Figure | GAIN gears | Bench, source | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---:|---:|---:|
| loop.lock_error_ps | 2^-4 and 2^-5 | loop, settling run, schematic | 6.87 | 5.74 | 8.10 |
| model.track_rms_ps | 2^-4 and 2^-12, the reset value, with the TRACK gear rule | model with the logic, worst of 16 seeds, estimated noise | 2.55 | 2.74 | 2.58 |
| model.track_above_last_gear_pct | reset value | model with the logic, worst of 16 seeds, estimated walk, edge noise at zero, 0.5 ps and its bound | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| model.quantization_ps | reset value, noiseless, worst fine fraction | model | 1.76 | 1.60 | 2.17 |

### 2.1 Sign-off run

The whole `.ci/run` was run on a clean clone at commit ec25a0b under `taskset -c 0,1` with an empty HOME and the specification's folder beside the clone. It exited 0 in 105 minutes of wall time, 764 unit tests passed, and the run ended with SIGNOFF OPEN: 27 of 34 specification and project items met, the other seven standing on signoff/pending, the lock comparison passed, and all three planted faults were caught. Its bench figures are those of the table above. That commit runs the loop bench's flop offset search on trap at a 5 ps step, which took it from 3.97 to 4.46 CPU minutes a corner in the two-core run at c248b4c to 1.95 to 2.19 here; every other figure of the table repeats that run's but static_phase_error at ss and ff, which moved by 0.04 and 0.05 ps with the search. The command benches took 175.22 CPU minutes with the fault reruns, 15.22 over the budget of 160, as listed below. The machine ran slower again: the transistor run of the loop bench, whose circuits and time points did not change, took 10.75, 10.79 and 8.95 CPU minutes at tt, ss and ff against 8.36 at tt at 834ffa0, and the dco_mismatch_slow bench 10.56 against 8.90. Other simulations of this project shared the machine through the last 60 minutes of the run, from the loop bench's settling runs on, with up to 18 other processes from its model bench on. The overrun stands on signoff/pending (ci-cpu-budget).

| Bench | Runs | CPU minutes |
|---|---|---:|
| loop | three corners | 77.83 |
| model | three corners and the bandwidth fault at three corners, the jitter estimate at ss in both | 42.62 |
| dco | three corners at wire_scale 1 and 2 | 36.08 |
| dco_mismatch_slow | ss_0p665v_125c, wire_scale 2 | 10.56 |
| dco_mismatch | tt_0p70v_25c | 6.32 |
| bbpd_crossing | one run | 1.04 |
| logic | one run and the modulator fault | 0.64 |
| bank | three corners and the bank fault at three corners | 0.13 |
| total | | 175.22 |

The two-core run at 834ffa0 took about 100 minutes of wall time and 172.36 CPU minutes, and the one at 74f0074 70 minutes and 117.48 CPU minutes. Every open item and its reason is in signoff/pending.

The block records are doc/dco.md, doc/blocks-clock.md, doc/blocks-detectors.md, doc/loop.md, doc/model.md, doc/logic.md, doc/behavioural.md and doc/jitter.md. doc/margins.md holds every margin at both wire scales and the crossings, and doc/design_review.rst holds the review with the test that covers each finding. The DCO's tuning curves, drawn by tools/plot_tuning.py from `make tuning` (DCO design record, section 7.6), are below.

![DCO tuning curves at the three corners](doc/plots/tuning_curves.png)

The lock transient below is drawn by tools/plot_lock.py from the loop bench at tt_0p70v_25c in the two-core `.ci/run` at commit 834ffa0. The settling run (behavioural DCO and divider) sets lock at about 130 ns, after its first TRACK window that is not one-sided, and holds it with the code dithering between 22 and 23, and the transistor run corrects both reference phase steps with the right sign.

![Lock transient at the typical corner](doc/plots/lock_transient.png)

## 3. Use

Two commands do all the set-up on a fresh machine of this kind. Each installs the Python packages it needs first.

| Command | What it does |
|---|---|
| `make loop` | runs the loop bench at the typical corner (settling run, transistor run with two reference phase steps, and the model comparison), prints a progress line every 30 s, then lock, phase error, power and model agreement, and writes doc/plots/lock_transient.png; the loop bench took 26.33 CPU minutes at tt in the two-core run of section 2.1, over the 15 that the main job is held to (signoff/pending, main-job-time) |
| `make test` | builds the logic, runs the unit tests and the whole sign-off (`signoff run signoff/neetick.toml`); .ci/run calls it and then prints the CPU minutes of every bench run |

`make sim-BENCH CORNER=NAME` runs one bench at one corner (benches: dco, dco_mismatch, dco_mismatch_slow, bank, loop, model, logic, bbpd_crossing, dco_stage, divider, pfd, bbpd, ref_buffer, out_buffer, line_driver; corners: tt_0p70v_25c, ss_0p665v_125c, ff_0p735v_m40c). Longer studies sit outside CI, and their results are recorded in the block records: `make loop-full CORNER=NAME` (the whole loop on transistors, about 40 CPU minutes), `make transfer CORNER=NAME` (the PFD driving the DCO at eight skews and eight arrival phases, about 9 CPU minutes), `make jitter CORNER=NAME` (the random-jitter estimate on the typed-in fits), `make wire2` and `make crossings` (every row with doubled wire loads and every block at the crossings of the ranges, doc/margins.md), `make mismatch-study` (the slow mismatch staircases over 32 seeds, DCO design record), `make tuning` (the DCO's tuning curves at the three corners, drawn to doc/plots/tuning_curves.png) and `make behavioural`.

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
