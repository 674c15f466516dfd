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

The table below gives every row of the specification and of the project with its figure at each corner, its least margin in the row's unit and the corner where that margin falls. It is printed by tools/results_table.py from the bench logs of the two-core `.ci/run` on a clean clone at commit 1b5f5f0 (section 2.1). dco, dco_mismatch, dco_mismatch_slow, bank and loop figures are schematic simulation (ngspice 45, ASAP7 predictive models, pre-layout, estimated wire loads), and model figures come from the loop model fitted to schematic runs of the blocks at the same corner. The logic rows come from the logic in Icarus driving the model. Nothing here is from a layout.

| Row | Limit | Bench | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Least margin (corner) | Status |
|---|---|---|---:|---:|---:|---|---|
| range_low | at most 2.4 GHz | dco | 1.861 | 1.454 | 2.253 | 0.1465 (ff) | met |
| range_high | at least 3.2 GHz | dco | 4.814 | 3.728 | 5.894 | 0.5283 (ss) | met |
| band_overlap | at least 4 codes | dco | 11.28 | 10.55 | 11.82 | 6.55 (ss) | met |
| fine_step | at most 20 % | dco | 9.09 | 10.15 | 11.26 | 8.74 (ff) | met |
| fine_step_mismatch | at most 20 % | dco_mismatch | 11.17 |  |  | 8.83 (tt) | met |
| range_low_wire2 | at most 2.4 GHz | dco | 1.841 | 1.434 | 2.237 | 0.1626 (ff) | met |
| range_high_wire2 | at least 3.2 GHz | dco | 4.681 | 3.591 | 5.783 | 0.3912 (ss) | met |
| band_overlap_wire2 | at least 4 codes | dco | 8.37 | 6.22 | 9.98 | 2.22 (ss) | met |
| fine_step_wire2 | at most 20 % | dco | 13.82 | 13.92 | 14.27 | 5.73 (ff) | met |
| lock_typical | at most 15 ps | loop | 10.16 |  |  | 4.841 (tt) | met |
| lock_corners | at most 15 ps | loop | 10.16 | 6.415 | 9.535 | 4.841 (tt) | met |
| static_phase_error | at most 10 ps | loop | 6.024 | 5.206 | 5.963 | 3.976 (tt) | met |
| power | at most 13 mW | loop | 1.422 |  |  | 11.58 (tt) | met |
| model_agreement | at most 20 % | loop | 5.102 | 15.14 | 14.02 | 4.856 (ss) | met |
| bandwidth | 7.5 to 12.5 MHz | model | 10.16 | 9.319 | 10.9 | 1.6 (ff) | met |
| peaking | at most 2 dB | model | 0.1558 | 0.1552 | 0.1479 | 1.844 (tt) | met |
| lock_time | at most 3 us | model | 2.428 | 2.587 | 2.507 | 0.4125 (ss) | met |
| random_jitter | at most 5 ps | model |  | 1.756 |  | 3.244 (ss) | met |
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
| loop_code_settles | at most 50 % | loop | 17.78 | 13.17 | 15.17 | 32.22 (tt) | met |
| limit_cycle_agreement | at most 20 % | loop | 20.5 | 27.76 | 14.88 | -7.758 (ss) | missed |
| track_quiet | at most 1 % | model | 0 | 0 | 0 | 1 (ff) | met |
| logic_settled | at most 0 cases | logic | 0 |  |  | 0 (tt) | met |
| bank_weights | at most 3.3 % | bank | 1.581 | 2.16 | 1.056 | 1.14 (ss) | met |
| fine_step_mismatch_slow_wire2 | at most 20 % | dco_mismatch_slow |  | 19.15 |  | 0.85 (ss) | met |

A blank cell is a corner where the row is not judged. The rows without a figure are the monitor, the flow and the two stretch rows, which are not built yet and stand on signoff/pending. limit_cycle_agreement is missed at tt_0p70v_25c and ss_0p665v_125c after three recorded attempts (failure note "Limit-cycle comparison misses at ss and ff").

The loop, lock-time and jitter rows moved in this run for three reasons. In TRACK the logic now raises its gear only on two one-sided windows of one sign and sets lock on any window that is not one-sided (Loop logic, section 4), so a quiet loop stays at the last gear and the modulator's rests beside a whole code no longer hold lock off. The model bench's lock time is the worse of two sets of 16 seeds a ratio, with the edge blocks' noise at its bound and at zero, and the project row track_quiet holds the share of quiet TRACK cycles above the last gear. The settling run now stops after 128 edges of lock, which moved the code it settles at and with it model_agreement (failure note "Model agreement moved with the settled code when lock came sooner"). The jitter estimate takes the ring's flicker device by device, which raised the ring's flicker after the loop at ss from 0.077 to 0.190 ps (Random jitter estimate, section 2).

The random-jitter figure is an estimate, not a simulation of noise. ngspice has no periodic noise analysis, so the ring's phase noise comes from .noise at the cycle's bias points and the impulse sensitivity function from charge kicks, shaped by the loop model, with the edge noise of the reference buffer, PFD, divider and flop taken as kT/C bounds (Random jitter estimate, sections 1 and 2). The bandwidth and peaking rows are taken at the σe that the estimate gives at each corner (2.58, 2.67 and 2.52 ps at tt, ss and ff), and the lock-time runs take its ring walk and edge noise. The power row counts every analog block and line driver, and the logic's power is not included. At ss and ff the loop bench printed 0.915 and 2.188 mW.

The rows lock_typical, lock_corners and static_phase_error come from the settling run at a last gear of 2^-5, a legal GAIN setting and the worst for the limit cycle (Closed loop, section 3). The product resets GAIN to gears of 2^-4 and 2^-12, and the model bench's track_rms_ps gives the error there, from the same run.

| Figure | GAIN gears | Bench, source | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---:|---:|---:|
| loop.lock_error_ps | 2^-4 and 2^-5 | loop, settling run, schematic | 10.16 | 6.42 | 9.53 |
| model.track_rms_ps | 2^-4 and 2^-12, the reset value, with the TRACK gear rule | model with the logic, worst of 16 seeds, estimated noise | 2.70 | 2.78 | 2.54 |
| model.track_above_last_gear_pct | reset value | model with the logic, worst of 16 seeds, estimated walk, edge noise at zero, 0.5 ps and its bound | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| model.quantization_ps | reset value, noiseless, worst fine fraction | model | 1.79 | 1.56 | 1.92 |

### 2.1 Sign-off run

The whole `.ci/run` was run on a clean clone at commit 1b5f5f0 under `taskset -c 0,1` with an empty HOME and nothing beside the clone. It exited 0 in 97 minutes of wall time, 711 unit tests passed, and the run ended with SIGNOFF OPEN: 26 of 33 specification and project items met, the other seven standing on signoff/pending, and all three planted faults caught. Its bench figures are those of the table above. fault-bank-msb fails bank_weights (49.51 to 49.54%), fault-up-leg-fins fails the bandwidth row (15.26 to 17.36 MHz) and fault-dsm-carry fails logic_settled (59 cases). The command benches took 161.29 CPU minutes with the fault reruns, 1.29 over the budget of 160, as listed below. The dco and mismatch benches, whose code did not change, took 20 to 48% more CPU than in the run at 74f0074, and the loop and model benches grew with the longer settling run and the added logic runs. The overrun stands on signoff/pending (ci-cpu-budget).

| Bench | Runs | CPU minutes |
|---|---|---:|
| loop | three corners | 70.14 |
| model | three corners and the bandwidth fault at three corners, the jitter estimate at ss in both | 45.46 |
| dco | three corners at wire_scale 1 and 2 | 30.45 |
| dco_mismatch_slow | ss_0p665v_125c, wire_scale 2 | 9.72 |
| dco_mismatch | tt_0p70v_25c | 4.65 |
| logic | one run and the modulator fault | 0.76 |
| bank | three corners and the bank fault at three corners | 0.11 |
| total | | 161.29 |

The two-core run at 74f0074 took 70 minutes of wall time and 117.48 CPU minutes. Every open item and its reason is in signoff/pending.

The block records are doc/dco.md, doc/blocks-clock.md, doc/blocks-detectors.md, doc/loop.md, doc/model.md, doc/logic.md, doc/behavioural.md and doc/jitter.md. doc/margins.md holds every margin at both wire scales and the crossings, and doc/design_review.rst holds the review with the test that covers each finding. The DCO's tuning curves, drawn by tools/plot_tuning.py from `make tuning` (DCO design record, section 7.6), are below.

![DCO tuning curves at the three corners](doc/plots/tuning_curves.png)

The lock transient below is drawn by tools/plot_lock.py from the loop bench at tt_0p70v_25c in the two-core `.ci/run` at commit 1b5f5f0. The settling run (behavioural DCO and divider) sets lock at about 130 ns, after its first TRACK window that is not one-sided, and holds it with the code dithering between 22 and 23, and the transistor run corrects both reference phase steps with the right sign.

![Lock transient at the typical corner](doc/plots/lock_transient.png)

## 3. Use

Two commands do all the set-up on a fresh machine of this kind. Each installs the Python packages it needs first.

| Command | What it does |
|---|---|
| `make loop` | runs the loop bench at the typical corner (settling run, transistor run with two reference phase steps, and the model comparison), prints a progress line every 30 s, then lock, phase error, power and model agreement, and writes doc/plots/lock_transient.png; the loop bench took 23.11 CPU minutes at tt in the two-core run of section 2.1, over the 15 that the main job is held to (signoff/pending, main-job-time) |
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
