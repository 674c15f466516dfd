# Neetick

Neetick is a hybrid integer-N PLL for the clock and strobe timing of an LPDDR-class DRAM PHY. It multiplies a 400 MHz reference by 6, 7 or 8 to 2.4, 2.8 or 3.2 GHz on ASAP7 low-threshold FinFETs at 0.70 V ±5% from −40 to 125 °C. It is a pre-layout design on the kit's predictive models.

The oscillator is a constant-gain DCO: a ring of three NAND stages, each with 16 tri-state legs whose NMOS and PMOS halves switch apart. The recurrence r_i = R_{i-1}²/ΔR − R_{i-1} with ΔR = R0/512 asks each leg to be a little stronger than the one before, so that every one of the 31 fine steps moves the period by the same amount, and the loop's bandwidth and damping hold over code, band and corner. Every device is 20 nm long, so each half-leg is a stack over a one-fin switch, whose upper level is two to four one-fin devices in parallel. Their count is trimmed from the period step each leg gives in the ring, and as separate devices they average their threshold mismatch. A five-bit bank of MOS capacitors behind transmission gates sets the band. A NAND-based PFD switches a pair of proportional legs in every stage for the width of its pulses, which sets the bandwidth. A StrongARM bang-bang flop feeds a digital accumulator clocked by the reference, whose fraction drives a first-order ΔΣ modulator on the fine code.

The ring, its banks and its legs run on vdco, about 0.57 V, from a low-dropout regulator on the 0.70 V supply (circuits/regulator.sp). It follows vref, a new pin held at 0.570 V by the PHY, through an on-chip low-pass, and its decoupling on vdco is the loop's dominant pole. The bare ring moved 0.10 to 0.15% a millivolt of vdd; on the regulator it moves at most 0.0082% a millivolt, and in the loop model 10 mV of supply ripple no longer sets lol at any of 14 frequencies from 0.1 to 100 MHz. Every gate in the ring is driven from vdco, so only the regulator's transfer carries vdd's ripple to the period.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, the registers, the operating conditions and every figure with the run that made it.

## 1. Block diagram

```
ref_in ─► ref_buffer ─ref─┬─────────────► pfd ──up, upb, dn, dnb──┐
                          ├──► bbpd ─early─► logic ─fine[31:0]────┤
                          │                  (clk = ref)  band[4:0], run
                          │                    ▲   │               ▼
                          │          fb ───────┘   └─pfd_en   dco (3 × dco_stage + cap_bank) ─ph0─► out_buffer ─► clk_out
                          └──── fb ◄── divider ÷6/7/8 ◄──────────────────────────────────────ph0

vref ─► regulator ─vdco─► dco (ring, banks and legs)
```

Every analog block is a hand-written SPICE subcircuit in circuits/, and the logic is SystemVerilog in rtl/. The logic's outputs reach the analog blocks through line_driver cells that stand for its output stage.

## 2. Results

The table below gives every row of the specification and of the project with its figure at each corner, its least margin in the row's unit and the corner where that margin falls. It is printed by tools/results_table.py from the bench logs of `.ci/run` on a clean clone at commit 68d98e8, on eight cores, with the ring on the regulated supply and the stacked fine legs (section 2.1). dco, dco_mismatch, dco_mismatch_slow, bank and loop figures are schematic simulation (ngspice 45, ASAP7 predictive models, pre-layout, estimated wire loads), and model and bandwidth figures come from the loop model fitted to schematic runs of the blocks at the same corner. The logic rows come from the logic in Icarus driving the model. The flow rows come from the logic placed and routed by the kit's OpenROAD flow, and sdc_unconstrained from its synthesised netlist. No analog block is laid out, so no analog figure comes from a layout.

| Row | Limit | Bench | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Least margin (corner) | Status |
|---|---|---|---:|---:|---:|---|---|
| range_low | at most 2.4 GHz | dco | 1.829 | 1.521 | 2.154 | 0.2465 (ff) | met |
| range_high | at least 3.2 GHz | dco | 4.391 | 3.617 | 5.215 | 0.4171 (ss) | met |
| band_overlap | at least 4 codes | dco | 15.83 | 15.85 | 15.82 | 11.82 (ff) | met |
| fine_step | at most 20 % | dco | 6.59 | 9.91 | 7.08 | 10.09 (ss) | met |
| fine_step_mismatch | at most 20 % | dco_mismatch | 10.99 |  |  | 9.01 (tt) | met |
| range_low_wire2 | at most 2.4 GHz | dco | 1.801 | 1.491 | 2.129 | 0.271 (ff) | met |
| range_high_wire2 | at least 3.2 GHz | dco | 4.245 | 3.465 | 5.088 | 0.2653 (ss) | met |
| band_overlap_wire2 | at least 4 codes | dco | 14.54 | 13.74 | 15.07 | 9.74 (ss) | met |
| fine_step_wire2 | at most 20 % | dco | 8.8 | 8.95 | 9.17 | 10.83 (ff) | met |
| lock_typical | at most 15 ps | loop | 7.722 |  |  | 7.278 (tt) | met |
| lock_corners | at most 15 ps | loop | 7.722 | 9.406 | 10.08 | 4.92 (ff) | met |
| static_phase_error | at most 10 ps | loop | 2.123 | 2.555 | 2.754 | 7.246 (ff) | met |
| power | at most 13 mW | loop | 1.838 |  |  | 11.16 (tt) | met |
| model_agreement | at most 20 % | loop | 15.44 | 3.092 | 10.17 | 4.556 (tt) | met |
| bandwidth | 7.5 to 12.5 MHz | model | 8.641 | 8.874 | 7.686 | 0.1858 (ff) | met |
| peaking | at most 2 dB | model | 0.2267 | 0.1858 | 0.2928 | 1.707 (ff) | met |
| lock_time | at most 3 us | model | 2.587 | 2.348 | 2.268 | 0.4125 (tt) | met |
| random_jitter | at most 5 ps | model |  | 2.107 |  | 2.893 (ss) | met |
| monitor_frequency | at most 0.05 % | model | 0.02412 | 0.02425 | 0.02035 | 0.02575 (ss) | met |
| monitor_gain | at most 10 % | model | 1.134 | 1.336 | 0.6239 | 8.664 (ss) | met |
| reference_spur | at most -35 dBc | model | -53.84 | -56.6 | -58.36 | 18.84 (tt) | met, stretch |
| supply_jitter | none | model | 9.736 | 13.32 | 10.16 |  | printed only, stretch |
| logic_bench | at most 0 cases | logic | 0 |  |  | 0 (tt) | met |
| logic_cases | at least 8 cases | logic | 106 |  |  | 98 (tt) | met |
| logic_reset | at most 0 outputs | logic | 0 |  |  | 0 (tt) | met |
| setup_slack | at least 0 ns | flow | 0.335 |  |  | 0.335 (tt) | met |
| hold_slack | at least 0 ns | flow | 0.0192 |  |  | 0.0192 (tt) | met |
| route_violations | at most 0 violations | flow | 0 |  |  | 0 (tt) | met |
| unconstrained | at most 0 endpoints | flow | 0 |  |  | 0 (tt) | met |
| loop_code_settles | at most 50 % | loop | 7.766 | 7.6 | 2.525 | 42.23 (tt) | met |
| limit_cycle_agreement | at most 20 % | loop | 40.05 | 8.117 | 7.228 | -20.05 (tt) | missed |
| track_quiet | at most 1 % | model | 0 | 0 | 0 | 1 (ff) | met |
| ripple_lol | at most 0 events | model | 0 | 0 | 0 | 0 (ff) | met |
| logic_settled | at most 0 cases | logic | 0 |  |  | 0 (tt) | met |
| bank_weights | at most 3.3 % | bank | 2.159 | 2.9 | 1.522 | 0.4 (ss) | met |
| fine_step_mismatch_slow_wire2 | at most 20 % | dco_mismatch_slow |  | 14.5 |  | 5.5 (ss) | met |
| bbpd_dead_zone_crossing | at most 0.2 ps | bbpd_crossing | 0 |  |  | 0.2 (tt) | met |
| bandwidth_steepest_phase | at most 12.5 MHz | model | 9.874 | 8.676 | 10.13 | 2.368 (ff) | met |
| fitted_bandwidth | 7.5 to 12.5 MHz | bandwidth |  |  | 7.689 | 0.1885 (ff) | met |
| sdc_unconstrained | at most 0 endpoints | constraints | 0 |  |  | 0 (tt) | met |
| regulator_phase_margin | at least 45 deg | regulator_ac | 61.04 | 74.25 | 60.65 | 15.65 (ff) | met |
| regulator_settle | at most 0.2 mV | regulator | 0.0032 | 0.01386 | 0.00828 | 0.1861 (ss) | met |
| regulated_sensitivity | at most 0.015 %/mV | regulator | 0.00735 | 0.0085 | 0.00821 | 0.0065 (ss) | met |
| ripple_check | at most 3 dB | regulator |  | 0.017 |  | 2.983 (ss) | met |
| regulator_load_bound | at most 0 loads | regulator | 0 | 0 | 0 | 0 (ff) | met |

A blank cell is a corner where the row is not judged. limit_cycle_agreement is missed at tt_0p70v_25c, and after three recorded attempts it is marked out of reach (failure note "Limit-cycle comparison misses at ss and ff", and one note for each attempt). It is still run and printed. The two stretch rows are printed and gate nothing. The bandwidth and peaking rows take D(e), the transfer of the PFD driving the DCO, at the phase at which the running loop's pulses meet the ring, the divider delay over the period. The project row bandwidth_steepest_phase gives the same bandwidth with D(e) of the eight-phase transfer's steepest phase, where the proportional path is fastest near lock, and holds it under the upper limit (Loop model, section 3). The paragraphs below give the figures of the ring as it ran on vdd, at commit abc4d20, where they name no other run.

The self-test monitor is in the logic. A self-clearing request in CTRL, taken in TRACK with lock high, opens the loop, counts fb over 4096 reference cycles with the modulator running on the frozen fraction, then counts at MON_CODE and MON_CODE + 16 with the codes driven straight to the thermometer decoder, and returns to ACQUIRE (Loop logic, section 8). The fb counter and its Gray copy are 13 bits wide. Both monitor rows are the worst of 105 runs a corner: nine noiseless runs at ratios 6, 7 and 8 and fractions 0.03, 0.5 and 0.97, and 16 seeds a ratio with the ring's walk, once with the fb-edge noise at its bound and once at zero. MON_COUNT is judged against the mean fb frequency over its own counting window and lay within one count (0.024%) of it in every run. MON_GAIN is judged against transistor runs of the ring at codes 8 and 24 of the band each run locked at, while the plant takes its staircase at those bands from other ring points (codes 0 and 31 of every band within one of each ratio's lock band), and it read within 2.3 counts of the ring everywhere (Loop model, sections 5.3 and 7.2).

The divider's output stage now matches fbb's fall to fb's rise (fbb pull-down 4 fins after a 3-fin inverter), so the flop's crossing no longer moves with the wire load, and with doubled wires the static error at ss is 4.62 ps where it was 9.23 (Margins, section 2.3). The loop model's step map carries the pulse that moves its own fb edge. An UP pulse that outlasts the divider delay speeds the ring up before the ph0 edge that makes fb, so the error decays as 1/(1 + k) rather than 1 − k (Loop model, section 1.1). With it, model_agreement reads 15.68, 8.93 and 10.31% at tt, ss and ff. The settling run stops once lock has held 64 edges and takes 4.2 to 4.3 CPU minutes a corner.

The UP proportional legs stay 21 to 31% stronger than the DN legs (kp_up 0.142, 0.144 and 0.156 against kp_down 0.118, 0.112 and 0.119). The extra UP fins cancel the offset that the PFD's reset pulse pair leaves at zero skew, and a smaller UP leg lowers the ratio faster at ss than at ff, so no single size matches the two sides within 5% at every corner (Closed loop, section 10). The cost is the kick that the pulses leave at lock, 0.47 to 0.56 ps, which puts the reference spur at −56.4 to −54.9 dBc. The split stands on signoff/pending (leg-gain-split).

supply_jitter is the worst rms phase error of the closed loop model under 10 mV of supply ripple at 14 frequencies from 0.1 to 100 MHz, with the ring's df/dVdd measured by the model bench at its lock band. It is an estimate from the model. The ring moves 0.10 to 0.15% a millivolt, so 10 mV near the loop bandwidth sets lol at every corner (Loop model, section 8). A supply-regulated or supply-compensated ring is the first design step after the specification.

The random-jitter figure is an estimate, not a simulation of noise. ngspice has no periodic noise analysis, so the ring's phase noise comes from .noise at the cycle's bias points and the impulse sensitivity function from charge kicks, shaped by the loop model, with the edge noise of the reference buffer, PFD, divider and flop taken as kT/C bounds (Random jitter estimate, sections 1 and 2). The bandwidth and peaking rows are taken at the σe that the estimate gives at each corner (2.58, 2.90 and 2.52 ps at tt, ss and ff, the model bench in the `.ci/run` of section 2.1, with tt and ff recorded), and the lock-time runs take its ring walk and edge noise. The power row counts every analog block and line driver, and the logic's power is not included. At ss and ff the loop bench printed 0.915 and 2.189 mW.

The project row fitted_bandwidth comes from the bandwidth bench, which runs only the DCO fit, the ring driving the divider for its delay, the transfer at the loop's own arrival phase and the jitter transfer at the recorded σe. It is held at ff_0p735v_m40c, where the bandwidth at the loop's own phase is lowest, and the planted fault that doubles the UP leg's fins is aimed at it (13.66 MHz under the fault against 7.689, in the `.ci/run` of section 2.1). At the crossings of supply and temperature the bench read 9.10, 8.91 and 8.55 MHz (Margins, section 3.4).

The logic is placed and routed by the kit's stock OpenROAD flow on asap7 (flow/neetick_ctrl/), synthesised at the slow Liberty with read_slang and timed at the slow and fast corners with a 5% derate. The SDC clocks ref at 2.5 ns and fb at 1017 ps, the DCO's fastest frequency over corners divided by 6, captures early on the falling edge of ref (DR7), gives every port toward the analog blocks a delay and a load, and bounds the fb-to-ref Gray crossing by one fb period. The routed block has 6205 cells (527 flops) in 711.8 µm² of cell area on a die of 2018 µm², and its power at the default switching activity is 1.04 mW at the slow corner and 1.54 mW at the fast one, apart from the power row. The flow bench takes 12.53 CPU minutes, above its share of 10, because the detailed router's first iterations take about 7 whatever the floorplan (failure note "Logic flow over its CPU share in the detailed router", signoff/pending flow-cpu-share). The constraints bench synthesises the logic and reads it with the SDC in one OpenSTA session in 0.08 CPU minutes, and the planted fault that drops the fb clock is aimed at it (38 unconstrained endpoints under the fault). The routed block is drawn below (Loop logic, section 12).

![Routed logic, metal layers M1 to M6](doc/plots/routed_logic.png)

The rows lock_typical, lock_corners and static_phase_error come from the settling run at a last gear of 2^-5, a legal GAIN setting and the worst for the limit cycle (Closed loop, section 3). The product resets GAIN to gears of 2^-4 and 2^-12, and the model bench's track_rms_ps gives the error there. Both come from the `.ci/run` of section 2.1.

| Figure | GAIN gears | Bench, source | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---:|---:|---:|
| loop.lock_error_ps | 2^-4 and 2^-5 | loop, settling run, schematic | 7.72 | 9.41 | 10.08 |
| model.track_rms_ps | 2^-4 and 2^-12, the reset value, with the TRACK gear rule | model with the logic, worst of 16 seeds, estimated noise | 2.76 | 3.00 | 2.68 |
| model.track_above_last_gear_pct | reset value | model with the logic, worst of 16 seeds, estimated walk, edge noise at zero, 0.5 ps and its bound | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| model.quantization_ps | reset value, noiseless, worst fine fraction | model | 1.96 | 1.87 | 2.03 |

### 2.1 Release run

`.ci/run` was run on a clean clone at commit 68d98e8, with an empty HOME and the specification's folder beside the clone, on all eight cores of the machine. It exited 0 in 56 minutes of wall time with SIGNOFF OPEN, 1189 unit tests passed and all five planted faults were caught. Its sign-off judged 42 of the 43 specification and project rows met, with limit_cycle_agreement (40.05% at tt) the one unmet row, out of reach after its three attempts, and the lock comparison passed. The table of section 2 comes from this run. The benches took 329.62 CPU minutes with the fault reruns, about twice the 160 that the sign-off is held to (model 28.0 to 33.9 a corner, loop 26.2 to 28.4, dco 12.7 to 14.7 a run, dco_mismatch_slow 19.3, flow 15.6, bandwidth 8.6 and its fault rerun 8.0), so a two-core machine would need about 165 minutes, over the 120 that CI allows there (signoff/pending regulated-supply-cpu-budget). The commits after 68d98e8 touch only the documents, signoff/pending, a docstring of the model bench and the description of a row in signoff/neetick.toml. The paragraphs of section 2 after its table, and the runs and CPU table below, give the figures of the ring as it ran on vdd at commits abc4d20 and fd0dc3f where they name no other run, and the datasheet gives the figures on vdco with their runs (Verification status, section 14).

`signoff run signoff/neetick.toml --release` was run once on a clean clone at commit abc4d20, with an empty HOME and the specification's folder beside the clone, on six cores (`taskset -c 2-7`). It took 31 minutes of wall time and ended with SIGNOFF OPEN. The lock comparison passed, all four planted faults were caught, and 35 of the 36 specification and project rows were met. The one item that keeps the release back is limit_cycle_agreement (36.26% at tt against 20), which the run reports as unmet and recorded as out of reach with its three attempts. Every other check was not applicable to a PLL judged by its rows (no Liberty, no rebuilt view, no goal). The table of section 2 comes from this run.

The command benches took 136.13 CPU minutes with the fault reruns, within the budget of 160, and no bench took more than 14.66 a corner.

The whole `.ci/run` was then run on a clean clone at commit fd0dc3f under `taskset -c 0,1`, with an empty HOME and the specification's folder beside the clone. It exited 0 in 68 minutes of wall time, within the 120 allowed on two cores. 917 unit tests passed, and the sign-off gave the verdict, items and figures of the release run, with every row's figure the same. The benches took 131.30 CPU minutes there, the flow bench 12.70. The commits after fd0dc3f move the flow and constraints benches onto the project's CPU-minute reader, with the same figures in their own runs, and record this run.

| Bench | Runs | CPU minutes |
|---|---|---:|
| loop | three corners | 43.86 |
| model | three corners, the jitter estimate at ss, 105 monitor runs a corner | 33.52 |
| dco | three corners at wire_scale 1 and 2 | 27.99 |
| flow | one run | 12.53 |
| dco_mismatch_slow | ss_0p665v_125c, wire_scale 2 | 6.27 |
| bandwidth | ff_0p735v_m40c and the UP-leg fault there | 5.58 |
| dco_mismatch | tt_0p70v_25c | 4.25 |
| logic | one run and the modulator fault | 1.15 |
| bbpd_crossing | one run | 0.72 |
| constraints | one run and the fb-clock fault | 0.17 |
| bank | three corners and the bank fault at three corners | 0.09 |
| total | | 136.13 |

Every open item and its reason is in signoff/pending.

The datasheet is doc/datasheet.md. The block records are doc/dco.md, doc/blocks-clock.md, doc/blocks-detectors.md, doc/loop.md, doc/model.md, doc/logic.md, doc/behavioural.md and doc/jitter.md. doc/margins.md holds every margin at both wire scales and the crossings, and doc/design_review.rst holds the review with the test that covers each finding. The DCO's tuning curves, drawn by tools/plot_tuning.py from `make tuning` (DCO design record, section 7.6), are below.

![DCO tuning curves at the three corners](doc/plots/tuning_curves.png)

The lock transient below is drawn by tools/plot_lock.py from the loop bench at tt_0p70v_25c in the two-core `.ci/run` at commit 7cb322c. The settling run (behavioural DCO and divider) sets lock at about 130 ns and holds it for 64 edges with the code dithering between 22 and 24 about its settled 22.91, and the transistor run corrects both reference phase steps with the right sign.

![Lock transient at the typical corner](doc/plots/lock_transient.png)

## 3. Use

Two commands do all the set-up on a fresh machine of this kind. Each installs the Python packages it needs first.

| Command | What it does |
|---|---|
| `make loop` | runs the loop bench at the typical corner (settling run, transistor run with two reference phase steps, and the model comparison), prints a progress line every 30 s, then lock, phase error, power and model agreement, and writes doc/plots/lock_transient.png; the loop bench took 14.50 CPU minutes at tt in the two-core run of section 2.1, within the 15 that the main job is held to |
| `make test` | builds the logic, runs the unit tests and the whole sign-off (`signoff run signoff/neetick.toml`); .ci/run calls it and then prints the CPU minutes of every bench run |

`make sim-BENCH CORNER=NAME` runs one bench at one corner (benches: dco, dco_mismatch, dco_mismatch_slow, bank, loop, model, bandwidth, logic, bbpd_crossing, flow, constraints, dco_stage, divider, pfd, bbpd, ref_buffer, out_buffer, line_driver; corners: tt_0p70v_25c, ss_0p665v_125c, ff_0p735v_m40c). Longer studies sit outside CI, and their results are recorded in the block records: `make loop-full CORNER=NAME` (the whole loop on transistors, about 40 CPU minutes), `make transfer CORNER=NAME` (the PFD driving the DCO at eight skews and eight arrival phases, about 9 CPU minutes), `make jitter CORNER=NAME` (the random-jitter estimate on the typed-in fits), `make wire2` and `make crossings` (every loop, model and mismatch row with doubled wire loads and every block, and the bandwidth bench, at the crossings of the ranges, doc/margins.md), `make mismatch-study` (the slow mismatch staircases over 32 seeds, DCO design record), `make tuning` (the DCO's tuning curves at the three corners, drawn to doc/plots/tuning_curves.png), `make routed-plot` (the flow bench, then doc/plots/routed_logic.png from its GDS) and `make behavioural`.

The project needs these tools, which the machine image carries: ngspice 45 with its XSPICE code models and the Icarus d_cosim bridge, Icarus Verilog 13, the ASAP7 kit under $PDK_ROOT, the OpenROAD flow scripts under $FLOW_HOME with Yosys (read_slang built in), OpenROAD and OpenSTA, Python 3 with the packages in requirements.txt, the klayout module of $PYTHON_EXE for the routed picture alone, and `signoff`, the project's sign-off command. The last line that `signoff run` prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending.

## 4. Layout

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, the dco and neetick levels, and behavioural models in circuits/behavioural/ |
| benches/ | ngspice decks and command benches, and the d_cosim wrapper in benches/cosim/ |
| rtl/ | the logic, one module a file |
| flow/ | the logic's OpenROAD configuration and constraints |
| neetick/ | measurement code used by the benches |
| tests/ | unit tests, logic testbenches, test cases in tests/cases/ and files from elsewhere in tests/fixtures/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | block records, the design review, failure notes and plots |
| tools/ | scripts that size devices and draw plots |
