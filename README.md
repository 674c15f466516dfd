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

RESULTS_TABLE

## 3. Use

Two commands do all the set-up on a fresh machine of this kind. Each installs the Python packages it needs first.

| Command | What it does |
|---|---|
| `make loop` | closes the loop on transistors at the typical corner, prints lock, phase error and power, and writes doc/plots/lock_transient.png |
| `make test` | builds the logic, runs the unit tests and the whole sign-off (`signoff run signoff/neetick.toml`); .ci/run calls it |

`make sim-BENCH CORNER=NAME` runs one bench at one corner (benches: dco, dco_mismatch, loop, dco_stage, divider, pfd, bbpd, ref_buffer, out_buffer, line_driver; corners: tt_0p70v_25c, ss_0p665v_125c, ff_0p735v_m40c).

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
