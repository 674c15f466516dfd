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

The table below gives every row of the specification with its figure at each corner, its least margin and the corner where that margin falls. Unless a row says otherwise, the figures come from `.ci/run` on a clean clone at commit a97d5f9 (a whole `signoff run` on eight cores). dco, dco_mismatch and loop figures are schematic simulation (ngspice 45, ASAP7 predictive models, pre-layout, estimated wire loads), and model figures come from the loop model fitted to schematic runs of the blocks at the same corner. Nothing here is from a layout.

| Row | Limit | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Least margin (corner) | Bench, source | Status |
|---|---|---:|---:|---:|---|---|---|
| range_low | at most 2.4 GHz | 1.990 | 1.616 | 2.277 | 5.1% (ff) | dco, schematic | met |
| range_high | at least 3.2 GHz | 4.452 | 3.473 | 5.492 | 8.5% (ss) | dco, schematic | met |
| band_overlap | at least 4 codes | 11.40 | 10.57 | 11.48 | 6.57 codes (ss) | dco, schematic | met |
| fine_step | at most 20% | 8.36 | 5.78 | 6.71 | 11.6 points (tt) | dco, schematic | met |
| fine_step_mismatch | at most 20% | 9.21 | | | 10.8 points (tt, 8 seeds) | dco_mismatch, schematic | met |
| range_low_wire2 | at most 2.4 GHz | 1.967 | 1.590 | 2.260 | 5.8% (ff) | dco, wire_scale 2, schematic | met |
| range_high_wire2 | at least 3.2 GHz | 4.316 | 3.329 | 5.386 | 4.0% (ss) | dco, wire_scale 2, schematic | met |
| band_overlap_wire2 | at least 4 codes | 10.42 | 8.99 | 10.91 | 4.99 codes (ss) | dco, wire_scale 2, schematic | met |
| fine_step_wire2 | at most 20% | 11.08 | 8.23 | 8.27 | 8.9 points (tt) | dco, wire_scale 2, schematic | met |
| lock_typical | at most 15 ps | 8.94 | | | 6.06 ps (tt) | loop, settling run, schematic | met |
| lock_corners | at most 15 ps | 8.94 | 7.55 | 8.50 | 6.06 ps (tt) | loop, settling run, schematic | met |
| static_phase_error | at most 10 ps | 5.91 | 6.14 | 5.73 | 3.86 ps (ss) | loop, settling run and flop search, schematic | met |
| power | at most 13 mW | 1.383 | | | 11.6 mW (tt) | loop, transistor run, schematic | met |
| model_agreement | at most 20% | 5.77 | 5.51 | 6.13 | 13.9 points (ff) | loop, transistor run against the model | met |
| bandwidth | 7.5 to 12.5 MHz | 10.97 | 11.59 | 11.03 | 0.91 MHz (ss) | model | met |
| peaking | at most 2 dB | 0.56 | 0.47 | 0.60 | 1.40 dB (ff) | model | met |
| lock_time | at most 3 µs | 2.43 | 2.35 | 2.59 | 0.41 µs (ff) | model with the logic | met |
| random_jitter | at most 5 ps | | not built | | | model | pending |
| monitor_frequency, monitor_gain | 0.05%, 10% | not built | not built | not built | | model with the logic | pending |
| logic_bench | 0 failed cases | 3 | | | | logic, model with the logic | pending |
| logic_cases | at least 8 cases | 60 | | | 52 cases | logic | met |
| logic_reset | 0 unknown outputs | 0 | | | | logic | met |
| setup_slack, hold_slack, route_violations, unconstrained | see the limits | not built | | | | flow | pending |
| reference_spur, supply_jitter (stretch) | −35 dBc, none | not built | | | | model | printed only |

The logic rows come from `signoff sim` of the logic bench at commit a9e6ff7, after the model's typed-in parameters were brought to the fits of the run above. The bandwidth and peaking rows take the worst over σe from 0.5 to 3 ps, because the noise estimate that sets σe does not exist yet. The power row counts every analog block and line driver, and the logic's power is not included.

The project's own rows are listed below, from the same run.

| Row | Limit | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Bench, source | Status |
|---|---|---:|---:|---:|---|---|
| loop_code_settles | at most 50% | 8.56 | 2.28 | 19.89 | loop, settling run, schematic | met |
| logic_settled | at most 0 cases | 1 | | | logic, model with the logic | pending |

The ff_0p735v_m40c figures of the loop rows come from `signoff sim` of the loop bench at commit ce00efe, whose trap runs take a 2 ps step behind a tanh reference source and whose flop search runs with chgtol = 1e-16 C. At tt_0p70v_25c the same commit gave 10.52 ps of lock error, 6.40 ps of static error, 4.21% of model error, 9.36% of code residual and 1.382 mW, and at ss_0p665v_125c 8.24 ps, 6.04 ps, 6.14%, 0.03% and 0.932 mW (Closed loop, section 6). fault-up-leg-fins fails the bandwidth row: the model bench on a patched copy at commit 49af5b7 gave 18.48, 19.59 and 16.47 MHz at tt, ss and ff (model fitted to schematic runs). fault-dsm-carry is not caught yet, because its row logic_settled misses without it too. The whole run took 214 CPU minutes against the budget of 160, and a second whole run at commit 534c535 took 251 CPU minutes and 66 minutes of wall time on eight cores, with the verdict SIGNOFF OPEN. The run on two cores under taskset was not made, because it would take about two hours. Every open item and its reason is in signoff/pending. The block records are doc/dco.md, doc/blocks-clock.md, doc/blocks-detectors.md, doc/loop.md, doc/model.md, doc/logic.md and doc/behavioural.md, and doc/design_review.rst holds the review with the test that covers each finding.

The lock transient below is drawn by tools/plot_lock.py from the loop bench at tt_0p70v_25c in the same run at commit a97d5f9. The settling run (behavioural DCO and divider) holds lock from about 210 ns, with the code dithering between 13 and 14, and the transistor run corrects both reference phase steps with the right sign.

![Lock transient at the typical corner](doc/plots/lock_transient.png)

## 3. Use

Two commands do all the set-up on a fresh machine of this kind. Each installs the Python packages it needs first.

| Command | What it does |
|---|---|
| `make loop` | runs the loop bench at the typical corner (settling run, transistor run with two reference phase steps, and the model comparison), prints a progress line every 30 s, then lock, phase error, power and model agreement, and writes doc/plots/lock_transient.png; it takes about 21 CPU minutes |
| `make test` | builds the logic, runs the unit tests and the whole sign-off (`signoff run signoff/neetick.toml`); .ci/run calls it and then prints the CPU minutes of every bench run |

`make sim-BENCH CORNER=NAME` runs one bench at one corner (benches: dco, dco_mismatch, loop, model, logic, dco_stage, divider, pfd, bbpd, ref_buffer, out_buffer, line_driver; corners: tt_0p70v_25c, ss_0p665v_125c, ff_0p735v_m40c). Three longer studies sit outside CI, and their results are recorded in the block records: `make loop-full CORNER=NAME` (the whole loop on transistors, about 40 CPU minutes), `make transfer CORNER=NAME` (the PFD driving the DCO at eight skews and eight arrival phases, about 9 CPU minutes) and `make behavioural`.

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
