# Neetick

Neetick is a hybrid integer-N PLL for the clock and strobe timing of an LPDDR-class DRAM PHY. It multiplies a 400 MHz reference by 6, 7 or 8 to 2.4, 2.8 or 3.2 GHz on ASAP7 low-threshold FinFETs at 0.70 V ±5% from −40 to 125 °C. It is a pre-layout design on the kit's predictive models.

The oscillator is a constant-gain DCO: a ring of three NAND stages, each with 16 tri-state legs whose NMOS and PMOS halves switch apart. The legs are sized by the recurrence r_i = R_{i-1}²/ΔR − R_{i-1} with ΔR = R0/512, so every one of the 31 fine steps moves the period by the same amount, and the loop's bandwidth and damping hold over code, band and corner. A five-bit bank of switched MOS capacitors sets the band. A NAND-based PFD switches a pair of proportional legs in every stage for the width of its pulses, which sets the bandwidth. A StrongARM bang-bang flop feeds a digital accumulator clocked by the reference, whose fraction drives a first-order ΔΣ modulator on the fine code.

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

The table below gives every row of the specification with its figure. All figures come from `signoff run` on a clean clone at commit ea46bc0, from schematic simulation (ngspice 45, ASAP7 predictive models, pre-layout, estimated wire loads). Nothing here is from a layout, and the loop model does not exist yet.

| Row | Limit | Figure | Run (bench, corner) | Status |
|---|---|---|---|---|
| range_low | at most 2.4 GHz | 2.326 GHz | dco, ff_0p735v_m40c (worst of three) | met |
| range_high | at least 3.2 GHz | 3.549 GHz | dco, ss_0p665v_125c (worst of three) | met |
| band_overlap | at least 4 codes | 10.04 codes | dco, ss_0p665v_125c (worst of three) | met |
| fine_step | at most 20% | 7.62% | dco, ss_0p665v_125c (worst of three) | met |
| fine_step_mismatch | at most 20% | 9.07% | dco_mismatch, tt_0p70v_25c, 8 seeds | met |
| range_low_wire2 | at most 2.4 GHz | 2.308 GHz | dco, ff_0p735v_m40c, wire_scale 2 | met |
| range_high_wire2 | at least 3.2 GHz | 3.401 GHz | dco, ss_0p665v_125c, wire_scale 2 | met |
| band_overlap_wire2 | at least 4 codes | 8.29 codes | dco, ss_0p665v_125c, wire_scale 2 | met |
| fine_step_wire2 | at most 20% | 13.58% | dco, tt_0p70v_25c, wire_scale 2 | met |
| lock_typical | at most 15 ps | 7.02 ps | loop, tt_0p70v_25c | met |
| lock_corners | at most 15 ps | 7.02 ps at tt, 7.65 ps at ss, no run at ff | loop, every corner | pending |
| static_phase_error | at most 10 ps | 6.38 ps at tt, 7.26 ps at ss, no run at ff | loop, every corner | pending |
| power | at most 13 mW | 1.415 mW | loop, tt_0p70v_25c | met |
| model_agreement, bandwidth, peaking, lock_time, random_jitter, monitor_frequency, monitor_gain | see the limits | none | model bench not built | pending |
| logic_bench, logic_cases, logic_reset | see the limits | none | logic bench not built | pending |
| setup_slack, hold_slack, route_violations, unconstrained | see the limits | none | flow not run | pending |
| reference_spur, supply_jitter (stretch) | -35 dBc, none | none | model bench not built | printed only |

The project's own row loop_code_settles holds the loop's settled code within 50% of the half-code preset offset. It read 17.5% at tt_0p70v_25c and 7.2% at ss_0p665v_125c (bench loop). At ff_0p735v_m40c the loop bench's DCO fit stops on a collapsed time step, so the loop rows have no figure there yet. At the typical corner the loop settled with a mean phase error of −4.26 ps at the flop's inputs, and the flop's 30-sample offset (|mean| + 3σ) was 2.13 ps. The transistor loop bench took 38.4 CPU minutes at tt_0p70v_25c and 35.5 at ss_0p665v_125c, and the whole CI run about 46 minutes of wall time on eight cores. Every open item and its reason is in signoff/pending, and doc/loop.md, doc/dco.md, doc/blocks-clock.md, doc/blocks-detectors.md, doc/logic.md and doc/behavioural.md hold the block records.

The lock transient of that run is below (tools/plot_lock.py). Lock rises at the end of the second 32-cycle window, and the last 64 cycles are judged.

![Lock transient at the typical corner](doc/plots/lock_transient.png)

## 3. Use

Two commands do all the set-up on a fresh machine of this kind. Each installs the Python packages it needs first.

| Command | What it does |
|---|---|
| `make loop` | runs the loop bench at the typical corner (settling run, transistor run with two reference phase steps, and the model comparison), prints a progress line every 30 s, then lock, phase error, power and model agreement, and writes doc/plots/lock_transient.png; it takes about 38 CPU minutes |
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
