# Neetick hybrid integer-N PLL

Neetick multiplies a 400 MHz reference by 6, 7 or 8 to 2.4, 2.8 or 3.2 GHz for the clock and strobe timing of an LPDDR-class DRAM PHY. It is built on ASAP7 low-threshold FinFETs at 0.70 V ±5% from −40 to 125 °C. The oscillator is a constant-gain DCO, a ring of three NAND stages whose 31 fine steps are sized to move the period by equal amounts, so the loop's bandwidth and damping hold over code, band and corner. The ring, its banks and its legs run on vdco, about 0.57 V from an on-chip low-dropout regulator, so that ripple on vdd reaches the ring attenuated. A NAND-based PFD drives proportional legs in every stage for the width of its pulses, and a bang-bang flop feeds a digital accumulator and a first-order ΔΣ modulator on the fine code. A logic block runs start-up, band search, lock detection, a self-test monitor and the register port.

The analog blocks are SPICE subcircuits in circuits/ and the logic is SystemVerilog in rtl/. Every figure in this datasheet comes from one of four sources, and each says which: schematic simulation (ngspice 45, the kit's predictive models, junction areas and estimated wire loads), the sampled loop model fitted at each corner to schematic runs of the blocks, the logic simulated in Icarus 13, or the logic placed and routed by the kit's OpenROAD flow and timed by OpenSTA. No analog block has been laid out, so no analog figure comes from an extracted layout.

Every table names the runs that made its figures. The rows of section 6 come from the whole sign-off in `.ci/run` on a clean clone at commit 9cc33fa (section 14.1). The regulated supply of section 8 and the figures on vdco in sections 10 and 11 come from the whole sign-off at commit c066662 and from reruns of the loop and model benches at commit 75c18ac, on the earlier fine legs. Where a table in sections 9, 12 and 13 names no other run, its figures come from `signoff run --release` on a clean clone at commit abc4d20, with the ring on vdd (section 14.1). Sections 9 and 12 describe the ring as it ran on vdd, and their tables have not been drawn again from the runs on vdco.

## 1. Features

- Output of 2.4, 2.8 or 3.2 GHz from a 400 MHz reference, with the ratio set by register.
- Constant-gain DCO with 32 fine codes from two ladders of stacked one-fin legs, trimmed by their count of top devices toward equal period steps, and a 5-bit switched MOS capacitor bank of 32 bands.
- Low-dropout regulator for the ring's supply, vdco, whose reference comes from the pin vref through an on-chip filter.
- Linear proportional path from the PFD and digital integral path from a StrongARM bang-bang flop.
- First-order ΔΣ modulator on the fine code, with 5 integer and 14 fraction bits in the accumulator.
- Start-up sequencer with band search, fine preset, gear-shifted acquisition and lock and loss-of-lock detection.
- Self-test monitor that counts the divided clock with the loop open and estimates the DCO gain in situ.
- 16-bit register port of 11 registers on the reference clock.
- Every device is 20 nm long with a whole number of fins.

## 2. Block diagram

The signal flow is shown below.

```
ref_in ─► ref_buffer ─ref─┬─────────────► pfd ──up, upb, dn, dnb──┐
                          ├──► bbpd ─early─► logic ─fine[31:0]────┤
                          │                  (clk = ref)  band[4:0], run
                          │                    ▲   │               ▼
                          │          fb ───────┘   └─pfd_en   dco (3 × dco_stage + cap_bank) ─ph0─► out_buffer ─► clk_out
                          └──── fb ◄── divider ÷6/7/8 ◄──────────────────────────────────────ph0
```

The PFD compares ref with the divided clock fb, and its UP and DN pulses switch a pair of proportional legs in every DCO stage. The bang-bang flop decides at each ref edge whether fb came first, and the logic adds or subtracts Ki on its accumulator. The modulator dithers the fine code with the accumulator's fraction. The band is set by the band search at start-up and stepped by the logic when the fine code rests at an end of its range. The output buffer is a chain of three inverters, so clk_out is the inverse of ph0.

## 3. Pins

The pins of the IP are listed below. ref_in, clk_out, vref, vdd and vss belong to the analog top level (circuits/neetick.sp), and the others to the logic (rtl/neetick_ctrl.sv).

| Pin | Width | Direction | Function |
|---|---:|---|---|
| ref_in | 1 | in | 400 MHz reference |
| clk_out | 1 | out | output clock, the inverse of ph0, to the PHY's clock input |
| rst_n | 1 | in | reset, asserted asynchronously and released on ref through two flops |
| addr | 4 | in | register address |
| wdata | 16 | in | register write data |
| we | 1 | in | register write enable |
| rdata | 16 | out | register read data |
| lock | 1 | out | lock, high only in TRACK |
| lol | 1 | out | loss of lock from a steady frequency error (section 9.2) |
| vref | 1 | in | 0.570 V reference of the DCO supply regulator (section 5) |
| vdd, vss | 1 each | supply | 0.70 V supply of every analog block, the regulator and every line driver |

The logic and the analog top level are joined by the nets below. In the benches a line_driver cell (one inverter of 2 + 2 fins) stands for the logic's output stage on each line into the analog blocks.

| Net | Width | From | To | Function |
|---|---:|---|---|---|
| ref | 1 | ref_buffer | pfd, bbpd, logic | reference clock |
| fb | 1 | divider | pfd, bbpd, logic | divided clock, which alone clocks the logic's frequency counter |
| fbb | 1 | divider | bbpd | complement of fb |
| early | 1 | bbpd | logic | 1 when fb rose first, sampled on the falling edge of ref |
| fine | 32 | logic | dco | thermometer code, fine[2i] to fn(i) and fine[2i+1] to fpb(i) inverted |
| band | 5 | logic | dco | cap_bank bits b0 to b4 |
| run | 1 | logic | dco, regulator | ring enable, gates stage 0 alone and turns the regulator's bleeder off |
| pfd_en | 1 | logic | pfd | proportional path enable |
| div_rst_n | 1 | logic | divider | divider reset |
| div_sel | 2 | logic | divider | ratio select s0 and s1 |
| up, upb, dn, dnb | 1 each | pfd | dco | proportional pulses |
| ph0 | 1 | dco | divider, out_buffer | ring output |
| vdco | 1 | regulator | dco | regulated supply of the ring, its banks and its legs, about 0.57 V (section 8) |

Every logic input and output is synchronous to ref, except fb and early. The register port is sampled on the rising edge of ref, and rdata follows addr without a clock. Writes are accepted from the third rising edge of ref after rst_n is released. run and div_rst_n rise together on the 18th rising edge, so a PRESET written by the 17th edge sets the start of the loop. Every output except rdata comes straight from a flop, and every output is known from the moment rst_n is asserted.

## 4. Registers

The register map is given below. Every register is 16 bits wide, and addresses 11 to 15 read 0 and ignore writes.

| Address | Name | Access | Reset | Contents |
|---:|---|---|---|---|
| 0 | CTRL | read and write | 0x0005 | enable, div_sel, monitor request, restart |
| 1 | STATUS | read | | lock, flags, state and gear |
| 2 | CODES | read | | codes in use |
| 3 | PRESET | read and write | 0x1010 | start band, fine integer and state |
| 4 | PRESET_FRACTION | read and write | 0x0000 | start fine fraction |
| 5 | GAIN | read and write | 0xC8C4 | gears and window thresholds |
| 6 | MON_TARGET | read and write | 0x1000 | expected monitor count |
| 7 | MON_TOL | read and write | 0x0002 | allowed monitor difference |
| 8 | MON_COUNT | read | 0x0000 | last frequency count |
| 9 | MON_GAIN | read | 0x0000 | last gain count |
| 10 | MON_CODE | read and write | 0x0008 | lower fine code of the gain count |

CTRL holds the run controls. The monitor and restart bits clear themselves and read 0.

| Bits | Field | Reset | Meaning |
|---|---|---:|---|
| 0 | enable | 1 | 0 holds RESET |
| 2:1 | div_sel | 2 | ratio, 0 divides by 6, 1 by 7, 2 and 3 by 8 |
| 3 | monitor | 0 | 1 requests the monitor (section 12) |
| 4 | restart | 0 | 1 returns to RESET |

A write that changes div_sel, sets restart or clears enable returns the loop to RESET from any state, and a new band search follows. In RESET these writes do not restart the count, so the host can set div_sel during start-up. The new ratio reaches the divider only in RESET, while the divider is held reset.

STATUS shows the state of the loop. Bit 11 reads 0.

| Bits | Field | Meaning |
|---|---|---|
| 0 | lock | lock output |
| 1 | lol | lol output |
| 2 | cal_fail | the sequencer is in CAL_FAIL |
| 3 | band_limit | band is 0 or 31 |
| 4 | monitor_done | the counts of the last monitor request are done |
| 5 | band_stuck | a band step was called for at band 0 or 31 |
| 6 | monitor_pass | MON_COUNT lay within MON_TOL of MON_TARGET |
| 7 | request_dropped | a monitor request was dropped since the last one taken |
| 10:8 | state | 0 RESET, 1 BAND_SEARCH, 2 FINE_PRESET, 3 ACQUIRE, 4 TRACK, 5 MONITOR, 6 CAL_FAIL |
| 15:12 | shift | Ki shift in use (Ki = 2^-shift code a cycle) |

CODES shows the codes in use. During the monitor's gain counts it keeps the modulator's code, not the code on the lines.

| Bits | Field | Meaning |
|---|---|---|
| 4:0 | code | fine code driving the lines |
| 9:5 | integer | accumulator integer part |
| 14:10 | band | band driving the bank |

PRESET and PRESET_FRACTION set the start of the loop. With the enable bit set, RESET holds these codes and the sequencer goes straight to ACQUIRE or TRACK with no band search. The codes are applied as soon as they are written.

| Register | Bits | Field | Reset | Meaning |
|---|---|---|---:|---|
| PRESET | 4:0 | band | 16 | start band |
| PRESET | 12:8 | integer | 16 | start fine integer, 31 is taken as 30 |
| PRESET | 14 | track | 0 | 1 starts in TRACK, 0 in ACQUIRE |
| PRESET | 15 | enable | 0 | 1 applies the preset |
| PRESET_FRACTION | 13:0 | fraction | 0 | start fine fraction in units of 2^-14 code |

GAIN sets the integral gears and the lock windows. The reset value gives gears of 2^-4 to 2^-12, and a window of 32 decisions is balanced when the two signs differ by 8 or less and one-sided when one sign has 28 or more.

| Bits | Field | Reset | Meaning |
|---|---|---:|---|
| 3:0 | first | 4 | Ki shift of the first gear |
| 7:4 | last | 12 | Ki shift of the last gear |
| 11:8 | balanced | 8 | largest difference between the signs in a balanced window |
| 15:12 | one_sided | 12 | decisions of one sign that make a window one-sided, less 16 |

The monitor registers are listed below.

| Register | Bits | Reset | Meaning |
|---|---|---:|---|
| MON_TARGET | 15:0 | 4096 | expected frequency count |
| MON_TOL | 15:0 | 2 | largest difference from MON_TARGET that passes |
| MON_COUNT | 12:0 | 0 | fb edges in the frequency count |
| MON_GAIN | 15:0 | 0 | high count less low count, two's complement |
| MON_CODE | 3:0 | 8 | fine code of the low count, the high count is taken at MON_CODE + 16 |

## 5. Operating conditions

The sign-off corners are listed below. Resistors and capacitors are ideal with a spread of 20% over corners (res_scale and cap_scale), and wire_scale multiplies every estimated wire load.

| Corner | Process | Supply (V) | Temperature (°C) | res_scale, cap_scale | wire_scale |
|---|---|---:|---:|---:|---:|
| tt_0p70v_25c | tt | 0.700 | 25 | 1.0 | 1 |
| ss_0p665v_125c | ss | 0.665 | 125 | 1.2 | 1 |
| ff_0p735v_m40c | ff | 0.735 | −40 | 0.8 | 1 |

The output frequencies are listed below for the 400 MHz reference.

| div_sel | Ratio | clk_out (GHz) | fb high (DCO periods) |
|---:|---:|---:|---:|
| 0 | 6 | 2.4 | 3 |
| 1 | 7 | 2.8 | 3 |
| 2 (reset), 3 | 8 | 3.2 | 4 |

The loop bench drives ref_in through 50 Ω with edges whose 10 to 90% time is 40 ps, with 40 fF on ref_in, and loads clk_out with 20 fF for the PHY's clock input. Every net carries a wire load estimated from its length, and every local net inside a cell carries 0.15 fF. Doubled wire loads (wire_scale 2) stand in for the layout, and their figures are in sections 6.1 and 6.3.

The PHY drives vref under the conditions below, and every bench drives it with 0.570 V through 10 kΩ. The regulator filters vref on chip through 2 MΩ and 18 pF (section 8.1), and that filter, not the source, sets the time vref takes to settle. vref must have settled before rst_n is released, because the band search starts 18 reference cycles later and counts the ring on the vdco that vref sets.

| Parameter | Value |
|---|---|
| level | 0.570 V |
| tolerance | ±1% (±5.7 mV) |
| source resistance | 10 kΩ, whose noise is in the jitter estimate (section 10) |
| time constant of the on-chip filter | 36 µs with typical passives, 52 µs with the slow corner's (1.2 of each) |
| settling before rst_n is released, to within 0.2 mV of a 0.570 V step | 288 µs with typical passives, 415 µs with the slow corner's (eight time constants) |

The closed loop is run on transistors at 3.2 GHz alone. Ratios 6 and 7 are covered by the loop model and the logic. The crossings that the ranges allow outside the three corners (slow and cold at both supplies, fast and hot at low supply, passives against transistors) were run once on every block's shortest bench outside the sign-off (`make crossings` at commit 3709a44, schematic), with the ring still on vdd. Every bench passed its own checks there and every dco row and its wire2 twin was met (Margins, section 3). On the regulator, the targets cross_ss_vdco_low and cross_ff_vdco_high of `make crossings` run the dco bench at both wire scales with vref moved by 12.1 mV, the largest 3σ offset of the regulator over the corners, so that vdco sits 3σ low at ss, where range_high is tightest, and 3σ high at ff, where range_low is. Their figures are in Margins, section 3.

## 6. Electrical characteristics

### 6.1 Specification rows

The table below gives every row of the specification with its figure at each corner where it is judged, its limit and its least margin in the row's unit. A blank cell is a corner where the row is not judged, and a negative margin is a miss. The wire2 rows are the same dco figures with every wire load doubled. Every figure comes from the whole sign-off in `.ci/run` on a clean clone at commit 68d98e8, on the stacked fine legs of commit 7b27ccf (section 14.1). Every loop and model figure is taken with the registers at their reset values, except those of the settling run (lock_typical, lock_corners, static_phase_error, loop_code_settles and limit_cycle_agreement), which take GAIN gears of 2^-4 and 2^-5 (section 9.3).

| Row | Limit | Bench | Source | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Least margin (corner) | Status |
|---|---|---|---|---:|---:|---:|---|---|
| range_low (GHz) | at most 2.4 | dco | schematic | 1.829 | 1.521 | 2.154 | 0.2465 (ff) | met |
| range_high (GHz) | at least 3.2 | dco | schematic | 4.391 | 3.617 | 5.215 | 0.4171 (ss) | met |
| band_overlap (codes) | at least 4 | dco | schematic | 15.83 | 15.85 | 15.82 | 11.82 (ff) | met |
| fine_step (%) | at most 20 | dco | schematic | 6.59 | 9.91 | 7.08 | 10.09 (ss) | met |
| fine_step_mismatch (%) | at most 20 | dco_mismatch | schematic, 8 seeds | 10.99 |  |  | 9.01 (tt) | met |
| range_low_wire2 (GHz) | at most 2.4 | dco | schematic | 1.801 | 1.491 | 2.129 | 0.271 (ff) | met |
| range_high_wire2 (GHz) | at least 3.2 | dco | schematic | 4.245 | 3.465 | 5.088 | 0.2653 (ss) | met |
| band_overlap_wire2 (codes) | at least 4 | dco | schematic | 14.54 | 13.74 | 15.07 | 9.74 (ss) | met |
| fine_step_wire2 (%) | at most 20 | dco | schematic | 8.8 | 8.95 | 9.17 | 10.83 (ff) | met |
| lock_typical (ps) | at most 15 | loop, settling run | schematic | 7.722 |  |  | 7.278 (tt) | met |
| lock_corners (ps) | at most 15 | loop, settling run | schematic | 7.722 | 9.406 | 10.08 | 4.92 (ff) | met |
| static_phase_error (ps) | at most 10 | loop, settling run and flop search | schematic | 2.123 | 2.555 | 2.754 | 7.246 (ff) | met |
| power (mW) | at most 13 | loop, transistor run | schematic | 1.838 |  |  | 11.16 (tt) | met |
| model_agreement (%) | at most 20 | loop, transistor run | schematic against the model | 15.44 | 3.092 | 10.17 | 4.556 (tt) | met |
| bandwidth (MHz) | 7.5 to 12.5 | model | model | 8.641 | 8.874 | 7.686 | 0.1858 (ff) | met |
| peaking (dB) | at most 2 | model | model | 0.2267 | 0.1858 | 0.2928 | 1.707 (ff) | met |
| lock_time (µs) | at most 3 | model | model with the logic in Icarus | 2.587 | 2.348 | 2.268 | 0.4125 (tt) | met |
| random_jitter (ps rms) | at most 5 | model | estimate, .noise and ISF with the model |  | 2.107 |  | 2.893 (ss) | met |
| monitor_frequency (%) | at most 0.05 | model | model with the logic in Icarus | 0.02412 | 0.02425 | 0.02035 | 0.02575 (ss) | met |
| monitor_gain (%) | at most 10 | model | model with the logic, against the ring on the schematic | 1.134 | 1.336 | 0.6239 | 8.664 (ss) | met |
| reference_spur (dBc) | at most −35 | model | model, kick from the schematic transfer | -53.84 | -56.6 | -58.36 | 18.84 (tt) | met, stretch |
| supply_jitter (ps rms) | none | model | estimate from the model | 9.736 | 13.32 | 10.16 |  | printed, stretch |
| logic_bench (cases) | at most 0 | logic | logic in Icarus with the typed-in model | 0 |  |  | 0 (tt) | met |
| logic_cases (cases) | at least 8 | logic | logic in Icarus | 106 |  |  | 98 (tt) | met |
| logic_reset (outputs) | at most 0 | logic | logic in Icarus | 0 |  |  | 0 (tt) | met |
| setup_slack (ns) | at least 0 | flow | routed logic, slow corner | 0.335 |  |  | 0.335 (tt) | met |
| hold_slack (ns) | at least 0 | flow | routed logic, fast corner | 0.0192 |  |  | 0.0192 (tt) | met |
| route_violations | at most 0 | flow | routed logic | 0 |  |  | 0 (tt) | met |
| unconstrained (endpoints) | at most 0 | flow | routed logic | 0 |  |  | 0 (tt) | met |

The rows are defined as follows, where the name alone does not say it.

- band_overlap is the least overlap of two neighbouring bands, in fine steps of the faster band. fine_step is the largest deviation of one period step from the mean step of its band, over bands 0, 16 and 31 and the band that locks at 3.2 GHz.
- fine_step_mismatch is the worst fine_step at band 16 over seeds 1 to 8 of 10 mV σ threshold mismatch on every device.
- lock_typical and lock_corners are the largest phase error at the flop's inputs over the 64 judged cycles of the settling run, with lock high at every one. The settling run takes GAIN gears of 2^-4 and 2^-5, not the reset value (section 9.3).
- static_phase_error is the mean phase error over the same cycles plus the flop's |mean| + 3σ decision offset over 30 mismatch samples (0.75 and 1.03 ps at tt and ff). The 3σ term is the flop's own mismatch with 15 ps input ramps. The edges of the reference buffer and divider, and mismatch in the divider's fb and fbb drivers, make the offset larger.
- power is the supply power from vdd of every analog block, the regulator and every line driver in lock at 3.2 GHz. The logic's power is not included. The loop bench printed 2.440 mW at ff.
- bandwidth and peaking come from the loop model's jitter transfer at GAIN's reset last gear and the corner's σe, with D(e) measured at the phase at which the running loop's pulses meet the ring, the divider delay over the period (section 9.1).
- model_agreement is the larger of the trajectory difference and the loop-gain difference between the transistor run and the model after reference phase steps of +150 and −150 ps, as a share of the step.
- random_jitter is integrated from 1 to 200 MHz and includes the modulator's quantization and the regulator's noise (section 10).
- monitor_frequency and monitor_gain are the worst of 105 runs a corner, nine noiseless and 96 with noise (section 12).
- The flow rows are judged once, on the routed logic, and signoff files them under tt_0p70v_25c. Setup slack is taken at the slow corner and hold slack at the fast corner, both with a 5% derate (section 13).
- supply_jitter is the worst rms phase error under 10 mV of vdd ripple at 14 frequencies from 0.1 to 100 MHz, at nominal vref and with vref 3σ high and vdd at 0.655 V (section 11).

### 6.2 Project rows

The project holds the further rows below, each aimed at a fault or a weakness that the specification's rows would not show. The runs are those of section 6.1.

| Row | Measures | Limit | Bench | Source | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Least margin (corner) | Status |
|---|---|---|---|---|---:|---:|---:|---|---|
| loop_code_settles (%) | distance of the settled mean fine code from the fitted code for 3.2 GHz, as a share of the half-code preset offset | at most 50 | loop, settling run | schematic | 7.766 | 7.6 | 2.525 | 42.23 (tt) | met |
| limit_cycle_agreement (%) | difference of the model's rms phase error from the settling run's over the last 64 cycles, at the same gears, band and preset | at most 20 | loop, settling run | schematic against the model | 40.05 | 8.117 | 7.228 | -20.05 (tt) | missed at tt, out of reach (section 14.3) |
| track_quiet (%) | share of 1024 TRACK cycles above GAIN's reset last gear, worst of 16 seeds, with the ring's walk and the edge noise at zero | at most 1 | model | model with the logic in Icarus | 0 | 0 | 0 | 1 (ff) | met |
| ripple_lol (events) | largest lol count under 10 mV of vdd ripple at 14 frequencies from 0.1 to 100 MHz, 17 runs each, at nominal vref and with vref 3σ high and vdd at 0.655 V | at most 0 | model | estimate from the model, with the regulator's transfer from the schematic | 0 | 0 | 0 | 0 (ff) | met |
| logic_settled (cases) | lock, gear and capture cases whose rms error over the last 128 cycles exceeds σe + 2 ps | at most 0 | logic | logic in Icarus | 0 |  |  | 0 (tt) | met |
| bank_weights (%) | largest deviation of a bank bit's switched capacitance from 2^i times the LSB's, at five bias levels | at most 3.3 | bank | schematic | 2.159 | 2.9 | 1.522 | 0.4 (ss) | met |
| fine_step_mismatch_slow_wire2 (%) | worst fine-step deviation over seeds 1 to 8 at band 0 and the lock band, with doubled wires | at most 20 | dco_mismatch_slow | schematic |  | 14.5 |  | 5.5 (ss) | met |
| bbpd_dead_zone_crossing (ps) | width of the skews at which the flop's outputs are not split within 1 ns, at ss devices, −40 °C and 0.735 V | at most 0.2 | bbpd_crossing | schematic | 0 |  |  | 0.2 (tt) | met |
| bandwidth_steepest_phase (MHz) | bandwidth with D(e) of the eight-phase transfer's phase steepest about zero skew, where the proportional path is fastest near lock | at most 12.5 | model | model | 9.874 | 8.676 | 10.13 | 2.368 (ff) | met |
| fitted_bandwidth (MHz) | bandwidth from the DCO, divider and arrival-phase transfer fits alone | 7.5 to 12.5 | bandwidth | model |  |  | 7.689 | 0.1885 (ff) | met |
| sdc_unconstrained (endpoints) | timing endpoints that no constraint reaches, in one OpenSTA session on the synthesised netlist and the SDC | at most 0 | constraints | synthesised logic | 0 |  |  | 0 (tt) | met |
| regulator_phase_margin (deg) | least phase margin of the regulator loop broken at the pass gate, over the stopped ring at two points and a grid of running loads | at least 45 | regulator_ac | schematic | 61.04 | 74.25 | 60.65 | 15.65 (ff) | met |
| regulator_settle (mV) | largest deviation of vdco's ring-cycle mean from its loaded value, from 20 ns after run rises, at band 31, code 31 | at most 0.2 | regulator | schematic | 0.0032 | 0.01386 | 0.00828 | 0.1861 (ss) | met |
| regulated_sensitivity (%/mV) | worst \|H(f)\| × the ring's gain against vdco + \|direct path\|, static and from 0.1 to 100 MHz, at nominal vref and with vref 3σ high and vdd at 0.655 V | at most 0.015 | regulator | schematic | 0.00735 | 0.0085 | 0.00821 | 0.0065 (ss) | met |
| ripple_check (dB) | difference between the ring's frequency modulation under 10 mV at 10 MHz on vdd and the .ac prediction, with its phase | at most 3 | regulator | schematic |  | 0.017 |  | 2.983 (ss) | met |
| regulator_load_bound (loads) | ring loads of the regulator bench that lie outside the load grid of regulator_ac | at most 0 | regulator | schematic | 0 | 0 | 0 | 0 (ff) | met |

The bank_weights limit of 1/30 keeps every band step between 0 and 2 LSB, because an error e on every bit in the worst signs moves the step at the carry into the MSB by 30e. The bbpd_crossing bench runs at its crossing whatever corner starts it, and signoff files its figure under tt_0p70v_25c. The regulator rows and their benches are described in section 8.

fine_step_mismatch_slow_wire2 read 24.12% on the ring as first re-centred for vdco (whole sign-off at c066662), with one-fin data devices in every half-leg. With two to four one-fin top devices a half-leg (section 7.2) it reads 14.50%, where it read 18.23% on the ring as it ran on vdd (commit f3e857b).

### 6.3 Doubled wire load

The dco rows have their wire2 twins in section 6.1, and fine_step_mismatch_slow_wire2 is judged with doubled wires (section 6.2). The loop bench, the model bench and fine_step_mismatch have not been run with doubled wires since the ring moved to vdco. Their figures with doubled wires on the ring as it ran on vdd, from the `make wire2` targets at commit 7cb322c and the model bench at commit 5bf1e96, are in Margins, section 2, where every row but limit_cycle_agreement was met.

The bank, logic, bandwidth, bbpd_crossing, regulator and regulator_ac benches are not run with doubled wires. The bank bench was run so once, on the bank before it was re-centred (`signoff sim signoff/neetick.toml bank --corner C --at wire_scale=2 -j 1` at commit bf7bb5b, schematic), and read a weight error of 3.104, 4.235 and 2.081% at tt, ss and ff, over the bank_weights limit at ss. The band step DNL stayed at 0.164 LSB there, because the extra wire on every plate is common to every bit.

## 7. Constant-gain DCO

The DCO is a ring of three dco_stage cells, each loaded by its own cap_bank, and the ring, its banks and its legs run on vdco (section 8). This section describes the DCO as built since commit 7b27ccf, whose fine legs and fixed load differ from those of the whole sign-off at commit c066662 that gave the dco rows of section 6. Every figure in it comes from schematic simulation, and each table names its run. The loop and model benches, which fit the DCO from its own runs, and the crossings of the supply, temperature and passive ranges have not been run on the legs of 7b27ccf, so no loop, model or crossing figure in this datasheet comes from them.

### 7.1 Stage

Each dco_stage is a NAND2 (input A on the ring, input B on run) with 16 pull-down and 16 pull-up fine half-legs and the UP and DN proportional legs in parallel. Every NMOS leg returns to vss through a leg run device, so with run low no leg pulls against the NAND's run pull-up and the stopped ring draws leakage alone. Only stage 0 is gated. run reaches it through two inverters on vdco of 8 and 48 fins a device, and the B inputs of stages 1 and 2 are tied to vdco. With run low the ring rests at ph0 high, ph1 low and ph2 high, and exactly one edge starts when run rises.

Fine code k (0 to 31) turns on k half-legs in the order N0, P0, N1, P1 and so on, so fine[2i] drives fn(i) and fine[2i+1] drives fpb(i) inverted. Code 31 turns on 31 half-legs, so P15 is never on.

The devices of the stage are listed below. Every device is 20 nm long, so a weak device is built as a stack of one-fin devices.

| Devices | NMOS fins | PMOS fins | Arrangement |
|---|---:|---:|---|
| NAND pull-down | 128 and 128 in series | | data device over the run device |
| NAND pull-up | | 68 and 64 in parallel | data device and run device |
| leg run device | 512 | | gate on run, between the source of every NMOS leg and vss |
| UP leg | 19 and 19 | 17 and 17 | data device over a switch on up (upb), on while up is high |
| DN leg | 16 and 16 | 14 and 14 | data device over a switch on dnb (dn), off while dn is high |
| fine half-leg | 2 to 4 × 1, 1 and 1 | 2 to 4 × 1, 1 and 1 | one-fin data devices in parallel over one one-fin data device and a one-fin switch at the rail (section 7.2) |

### 7.2 Fine legs

For every step to take the same time off the period, each half-leg must be a little stronger than the one before. The recurrence r_i = R_{i-1}²/ΔR − R_{i-1} gives this for resistances, with ΔR = R0/512, where R0 is the stage resistance (pull-down plus pull-up) at rest and R_{i-1} the resistance of that side before the step.

Every half-leg is a two-level stack of data devices, with their gates on the ring input, over a one-fin switch at the rail. The top level, at the output, holds two to four one-fin devices in parallel, and the bottom level holds one. The project draws the same 10 mV threshold offset on every instance whatever its fins, and the top device's draw sets most of a half-leg's spread, so the top level is built from separate one-fin devices whose draws average. The switch sits at the rail so that the inner nodes wait at their rail and the leg acts from the start of an edge. Stacks of three and four data levels were tried for the slow mismatch row and not taken, because their decks found no operating point on vdco (failure note "Slow-corner mismatch staircase over its limit on vdco").

A stack does not act in the ring as its DC current says, so the ladders are judged by the period steps that they make in the ring. They are trimmed by the count of top devices, which moves a step in smaller parts than a switch fin. At band 0 with doubled wires a third top device lifts a step by 8 to 14% in the ring and a fourth by 2 to 7%, between neighbouring half-legs of the leg table below. The counts were picked from the DC current of each stack, with the fall of the step along the ladder and the ratio of the pull-up to the pull-down step taken from the six dco runs at commit c066662. Both ladders take the counts below.

| Half-legs | Top devices | Bottom devices | Switch fins |
|---|---:|---:|---:|
| N0 to N5, P0 to P5 | 2 | 1 | 1 |
| N6 to N10, P6 to P10 | 3 | 1 | 1 |
| N11 to N15, P11 to P15 | 4 | 1 | 1 |

The table below gives the period step of every half-leg, in the order that the code turns them on, at band 0 with doubled wires at ss_0p665v_125c, which the slow mismatch row steps, and at ff_0p735v_m40c, the worst band-0 staircase of the six dco runs. The steps were read back by tools/leg_steps.py from the waveforms of `signoff sim signoff/neetick.toml dco --corner ss_0p665v_125c,ff_0p735v_m40c --at wire_scale=2 -j 2` at commit 7b27ccf (schematic), and they give the deviations that the bench printed.

| Step | Half-leg | Top devices | ss, band 0, wire_scale 2 (ps) | From the mean | ff, band 0, wire_scale 2 (ps) | From the mean |
|---:|---|---:|---:|---:|---:|---:|
| 1 | N0 | 2 | 0.6290 | +0.83% | 0.5165 | +7.92% |
| 2 | P0 | 2 | 0.6053 | −2.97% | 0.4555 | −4.84% |
| 3 | N1 | 2 | 0.6187 | −0.82% | 0.5101 | +6.58% |
| 4 | P1 | 2 | 0.5981 | −4.12% | 0.4421 | −7.64% |
| 5 | N2 | 2 | 0.6115 | −1.97% | 0.5096 | +6.46% |
| 6 | P2 | 2 | 0.5908 | −5.29% | 0.4444 | −7.16% |
| 7 | N3 | 2 | 0.6041 | −3.16% | 0.4962 | +3.67% |
| 8 | P3 | 2 | 0.5833 | −6.49% | 0.4400 | −8.08% |
| 9 | N4 | 2 | 0.5978 | −4.16% | 0.4898 | +2.33% |
| 10 | P4 | 2 | 0.5774 | −7.44% | 0.4373 | −8.64% |
| 11 | N5 | 2 | 0.5908 | −5.29% | 0.4804 | +0.37% |
| 12 | P5 | 2 | 0.5714 | −8.40% | 0.4348 | −9.17% |
| 13 | N6 | 3 | 0.6545 | +4.92% | 0.5203 | +8.71% |
| 14 | P6 | 3 | 0.6526 | +4.61% | 0.4714 | −1.52% |
| 15 | N7 | 3 | 0.6458 | +3.53% | 0.5201 | +8.67% |
| 16 | P7 | 3 | 0.6449 | +3.38% | 0.4589 | −4.13% |
| 17 | N8 | 3 | 0.6376 | +2.21% | 0.5137 | +7.33% |
| 18 | P8 | 3 | 0.6374 | +2.18% | 0.4594 | −4.02% |
| 19 | N9 | 3 | 0.6296 | +0.93% | 0.4983 | +4.10% |
| 20 | P9 | 3 | 0.6300 | +0.99% | 0.4569 | −4.55% |
| 21 | N10 | 3 | 0.6218 | −0.32% | 0.4979 | +4.03% |
| 22 | P10 | 3 | 0.6228 | −0.16% | 0.4497 | −6.04% |
| 23 | N11 | 4 | 0.6511 | +4.38% | 0.5064 | +5.81% |
| 24 | P11 | 4 | 0.6638 | +6.41% | 0.4693 | −1.95% |
| 25 | N12 | 4 | 0.6431 | +3.08% | 0.5108 | +6.72% |
| 26 | P12 | 4 | 0.6562 | +5.19% | 0.4561 | −4.72% |
| 27 | N13 | 4 | 0.6336 | +1.58% | 0.5008 | +4.62% |
| 28 | P13 | 4 | 0.6493 | +4.09% | 0.4661 | −2.61% |
| 29 | N14 | 4 | 0.6258 | +0.32% | 0.4916 | +2.71% |
| 30 | P14 | 4 | 0.6420 | +2.92% | 0.4485 | −6.31% |
| 31 | N15 | 4 | 0.6178 | −0.96% | 0.4850 | +1.34% |

The mean step is 0.6238 ps at ss (T0 = 307.92 ps) and 0.4786 ps at ff (T0 = 211.39 ps), 44% and 27% above that of the ladders at commit c066662 (0.4327 and 0.3755 ps), because the legs are stronger in the ring than their DC current says. At ss the two ladders step alike, and the worst steps are P5 at −8.40% and P11 at +6.41%, where the count of top devices changes. At ff the pull-up steps run at 0.90 of the pull-down ones, and N6 at +8.71% and P5 at −9.17% set the figure. Over the 18 staircases of the six dco runs the mean pull-up step lies between 0.90 (ff, band 0, doubled wires) and 1.13 (ss, band 16) times the mean pull-down step (tools/leg_steps.py on the runs at 7b27ccf), against 0.79 to 1.04 for the ladders at c066662. One set of counts therefore cannot suit every staircase.

The deviation of every staircase that the dco bench steps is listed below, from `signoff sim signoff/neetick.toml dco --corner tt_0p70v_25c,ss_0p665v_125c,ff_0p735v_m40c -j 2` at commit 7b27ccf (schematic), which runs both wire scales. The largest figure of each run is its step_dev_pct, held to at most 20% by fine_step and fine_step_wire2.

| Run | Band 0 (%) | Band 16 (%) | Band 31 (%) | Lock band (%) |
|---|---:|---:|---:|---:|
| tt_0p70v_25c | 5.01 | 6.57 | 6.59 | 5.56 |
| tt_0p70v_25c, wire_scale 2 | 8.80 | 4.79 | 5.41 | 5.55 |
| ss_0p665v_125c | 8.32 | 9.91 | 9.68 | 8.56 |
| ss_0p665v_125c, wire_scale 2 | 8.40 | 8.48 | 8.95 | 7.69 |
| ff_0p735v_m40c | 7.08 | 5.37 | 4.99 | 5.71 |
| ff_0p735v_m40c, wire_scale 2 | 9.17 | 6.83 | 5.76 | 7.63 |

With 10 mV σ of threshold mismatch on every device of the stages and banks, over seeds 1 to 8, the legs meet both mismatch rows at commit 7b27ccf (schematic). `signoff sim signoff/neetick.toml dco_mismatch --corner tt_0p70v_25c -j 1` read 10.99% at band 16 for fine_step_mismatch. `signoff sim signoff/neetick.toml dco_mismatch_slow --corner ss_0p665v_125c --at wire_scale=2 -j 1` found the lock band at band 1, code 10.68, and read 14.50% for fine_step_mismatch_slow_wire2 (seed 5 at band 0), where the ladders at c066662 read 24.12% (section 6.2). Both limits are 20%. The mismatch study over seeds 1 to 32 has not been run on these legs.

### 7.3 Coarse bank

Every bit of the bank is an NMOS and a PMOS capacitor of equal fins with their gates joined on a plate, which a transmission gate joins to the ring node while the bit is high. While the bit is low a keeper holds the plate at vss, and the node sees only the overlap of the switch. The band bits swing to vdd, and two local inverters of one fin a device on vdco drive the switch gates, so that no switch gate follows vdd. Band 0 is the fastest band and band 31 the slowest.

The devices of each bit are listed below in fins, with the capacitance each bit switches, mean over five bias levels. The capacitances come from the bank bench in `signoff run signoff/neetick.toml -j 8` at commit c066662 (schematic), and `signoff sim signoff/neetick.toml bank --corner tt_0p70v_25c,ss_0p665v_125c,ff_0p735v_m40c -j 1` at commit 7b27ccf gave the same figures, since the bench subtracts the fixed load.

| Bit | Weight | Capacitor, NMOS and PMOS | Switch, each half | Keeper | tt_0p70v_25c (fF) | ss_0p665v_125c (fF) | ff_0p735v_m40c (fF) |
|---|---:|---:|---:|---:|---:|---:|---:|
| b0 | 1 | 71 | 10 | 1 | 6.822 | 6.302 | 7.765 |
| b1 | 2 | 142 | 20 | 2 | 13.493 | 12.424 | 15.409 |
| b2 | 4 | 284 | 40 | 4 | 26.836 | 24.666 | 30.698 |
| b3 | 8 | 568 | 80 | 8 | 53.519 | 49.143 | 61.274 |
| b4 | 16 | 1136 | 160 | 16 | 106.872 | 98.063 | 122.415 |

A fixed load of an NMOS and a PMOS capacitor of 1395 fins each, with their gates on the node, sits on every ring node and sets band 0 together with the stage and the wire load. It was lightened from 1440 fins at commit 7b27ccf for the added load of the wider fine legs.

The ends and middle of the tuning range and the band that locks at 3.2 GHz are listed below, from the dco bench runs at commit 7b27ccf that give the staircases of section 7.2. overlap_codes is the figure of band_overlap (section 6.1).

| Run | Band 0, code 31 (GHz) | Band 31, code 0 (GHz) | Band 16, code 16 (GHz) | overlap_codes | Lock band, code |
|---|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 4.3910 | 1.8288 | 2.6631 | 15.83 | 9, 20.51 |
| tt_0p70v_25c, wire_scale 2 | 4.2448 | 1.8006 | 2.6063 | 14.54 | 8, 18.51 |
| ss_0p665v_125c | 3.6171 | 1.5207 | 2.2145 | 15.85 | 2, 10.24 |
| ss_0p665v_125c, wire_scale 2 | 3.4653 | 1.4909 | 2.1542 | 13.74 | 1, 10.72 |
| ff_0p735v_m40c | 5.2155 | 2.1535 | 3.1395 | 15.82 | 15, 20.77 |
| ff_0p735v_m40c, wire_scale 2 | 5.0877 | 2.1290 | 3.0906 | 15.07 | 14, 16.99 |

Every dco row and its wire2 twin was met in these runs. The fine range at band 0, the period change from code 0 to code 31 over the code-0 period, is 7.34% at tt, 7.22% at ss and 7.42% at ff (tools/leg_steps.py on the same runs), and the wider range moved the lock band one band slower than on the ladders at c066662 at tt at both wire scales and at ff. At tt 3.2 GHz locks at band 9, or band 8 with doubled wires, below the bands 12 to 20 that were aimed for.

The tuning curves below were drawn by tools/plot_tuning.py from `make tuning` at commit 75c18ac (schematic, wire_scale 1), whose circuits are those of c066662. They have not been drawn again on the legs of 7b27ccf. In those runs the band step at code 16 was about 3.8% from band 0 to band 1 and 2.0% from band 30 to band 31, but only 0.52% at tt, 0.22% at ss and 0.66% at ff from band 15 to band 16, against about 2.7% for the steps either side. That step is the carry into the bank's MSB, and the carries into b3 are short as well. The bank bench at c066662 reads a band step DNL of at most 0.123 LSB, so the short steps do not come from the bits' small-signal weights, and their cause has not been traced. No row moves with them, but the band search and the logic's straight-line band fit see uneven bands there.

![DCO tuning curves at the three corners](plots/tuning_curves.png)

## 8. Regulated DCO supply

### 8.1 Design

The ring, its banks and its legs run on vdco, the output of a low-dropout regulator on vdd (circuits/regulator.sp). A five-transistor error amplifier compares vdco with vref and drives the gate of a PMOS pass device of 6000 fins from vdd to vdco. The amplifier's input devices and loads are each 32 unit instances a side, so that their threshold offsets average. 3.7 million fins of NMOS capacitance on vdco set the loop's dominant pole and decouple the ring, and the amplifier's own pole at the pass gate lies above the unity-gain frequency. A bleeder holds the loop in regulation while run is low and the stopped ring draws only leakage.

vref reaches the amplifier through an on-chip low-pass of 2 MΩ and 18 pF, which keeps the noise of vref's source resistance off vdco. Its R·C² is 6.5·10⁻¹⁶ Ω·F² with typical passives and 3.3·10⁻¹⁶ Ω·F² with the fast corner's, above the 2.5·10⁻¹⁶ Ω·F² that the random-jitter budget needs. The same filter sets the time vref needs to settle before rst_n is released (section 5).

vdco is set at 0.570 V by the headroom of the pass device at the lowest supply. The loaded vdco, 3σ of the amplifier's offset, vref's tolerance of 5.7 mV and 10 mV of ripple must together stay at or below 0.600 V, which is 0.665 V less 65 mV of dropout. The rejection and lol rows are therefore judged at nominal vref and again with vref 3σ high and vdd at 0.655 V.

The DCO was re-centred for vdco. Every NMOS leg now returns to vss through a leg run device of 512 fins, so the stopped ring draws leakage alone. The fixed load and the bank unit are 1395 and 71 fins a device, the NAND's pull-up data device is 68 fins, and every fine half-leg switch is one fin (section 7.2). The bank's switch gates and stage 0's run devices are driven by local inverters on vdco, so they do not follow vdd. The fine and proportional lines still swing to vdd, and through their switch gates the ring keeps a small direct path from vdd (section 8.2). Every transistor bench of the DCO and loop holds the regulator and waits for vdco to come within 0.2 mV of its loaded value before its first hold or phase step. Each bench checks this on its own waveform and fails where vdco has not settled.

### 8.2 Regulator figures

The regulator's figures at each corner are listed below, from the regulator and regulator_ac benches in the whole sign-off at commit c066662 (schematic, section 14.1). The ring's load is taken at band 0, code 0 and at band 31, code 31, which draw the least and the most current, and a single figure is the worse of the two points.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| loaded vdco at band 31, code 31 (V) | 0.5698 | 0.5700 | 0.5697 |
| ring current at band 31, code 31 (mA) | 1.181 | 0.929 | 1.559 |
| regulator's own current from vdd (mA) | 1.379 | 1.197 | 1.708 |
| output capacitance (pF) | 237.0 | 196.8 | 297.8 |
| σ of vdco over 32 mismatch seeds (mV) | 3.838 | 4.011 | 3.909 |
| 3σ offset (mV) | 11.51 | 12.03 | 11.73 |
| dropout at vdd 0.655 V with vref 3σ high (mV) | 74.29 | 73.50 | 74.42 |
| headroom left under 0.600 V (mV) | 3.00 | 2.28 | 2.89 |
| phase margin with the ring running (deg) | 65.14 | 78.55 | 65.06 |
| unity-gain frequency with the ring running (MHz) | 324.5 | 168.6 | 431.3 |
| phase margin with the ring stopped (deg) | 80.57 | 89.98 | 79.75 |
| regulator_phase_margin, least over the stopped ring and the load grid (deg) | 61.04 | 74.25 | 60.65 |
| unity-gain frequency of that load (MHz) | 379.9 | 209.4 | 506.2 |
| ring's gain against vdco (%/mV) | 0.2409 to 0.2414 | 0.2180 to 0.2184 | 0.2384 to 0.2404 |
| direct path from vdd, nominal (%/mV) | +0.00115 to +0.00167 | +0.00127 to +0.00215 | +0.00084 to +0.00086 |
| direct path from vdd, vref 3σ high, vdd 0.655 V (%/mV) | +0.00138 to +0.00218 | +0.00128 to +0.00229 | +0.00126 to +0.00194 |
| static rejection from vdd to vdco, nominal (dB) | 46.04 | 36.64 | 47.94 |
| static rejection, vref 3σ high, vdd 0.655 V (dB) | 33.77 | 30.87 | 32.06 |
| least rejection from 0.1 to 100 MHz, both settings (dB) | 33.57 | 30.78 | 31.84 |
| regulated sensitivity, nominal (%/mV) | 0.00310 | 0.00521 | 0.00208 |
| regulated sensitivity, vref 3σ high, vdd 0.655 V (%/mV) | 0.00658 | 0.00815 | 0.00736 |
| settle from 20 ns after run rises (mV) | 0.00366 | 0.01241 | 0.00856 |
| vdco noise at 1 MHz (nV/√Hz) | 1.806 | 2.359 | 1.557 |
| vdco noise at 10 MHz (nV/√Hz) | 1.568 | 2.174 | 1.175 |
| ring loads outside the regulator_ac grid | 0 | 0 | 0 |
| CPU minutes, regulator and regulator_ac | 2.20, 0.19 | 2.85, 0.24 | 2.21, 0.17 |

The offset is the spread of vdco over 32 seeds with every regulator device given its own threshold draw of 10 mV σ, and the dropout and headroom are taken with vref raised by that 3σ. The phase margin falls as the ring's current grows, because the pass device's gm rises with it. The regulator_ac bench, which runs only .op and .ac, judges the row over the stopped ring at both points and a grid of three currents and three slopes for each process, and every ring load that the regulator bench measured lay inside that grid.

The regulated sensitivity is |H(f)| times the ring's gain against vdco plus the magnitude of the direct path, the worst over the static point and 61 frequencies from 0.1 to 100 MHz, where H is the regulator's transfer from vdd to vdco with the ring's measured load. The worst case lies at vref 3σ high and vdd 0.655 V at every corner, where the pass device has the least headroom. There the regulator's share alone is 0.0044, 0.0059 and 0.0061 %/mV at tt, ss and ff, and the direct path adds the rest.

The settle is the largest deviation of vdco's mean over each ring cycle from its loaded value (the .op with the ring's load), over the cycles from 20 ns after run rises, with the ring and regulator on transistors at band 31, code 31. The noise is the regulator's .noise run at its bias with the ring's load, with vref driven through its 10 kΩ source, and it enters the jitter estimate (section 10).

The ripple check continues the settle run at ss_0p665v_125c with one period of 10 mV at 10 MHz on vdd and demodulates the ring's frequency from its cycle-by-cycle periods. It measured 0.00454 %/mV at −0.3°, against the .ac prediction, gain × H(10 MHz) + direct path taken with its phase, of 0.00454 %/mV at −0.7°, so ripple_check read 0.015 dB. The same check at 1 and 3.2 MHz, two ripple periods each, is `make ripple-points`, outside CI. At commit b6e7c15, whose circuits and benches are those of c066662, it measured 0.00455 %/mV against 0.00454 at both frequencies, 0.030 and 0.029 dB apart, in 23.53 and 8.14 CPU minutes (schematic, ss_0p665v_125c).

With the planted compensation fault, which leaves a tenth of the capacitance on vdco, regulator_ac read 22.89, 33.10 and 22.50° at tt, ss and ff, with the unity-gain frequency at 1.64, 1.13 and 2.18 GHz (section 14.4).

## 9. Loop dynamics

### 9.1 Proportional and integral paths

A phase error e at the PFD turns the proportional legs on for the width of its pulses and moves the next fb edge by D(e), the measured transfer of the PFD driving the DCO. In the running loop every pulse meets the ring one divider delay after the ph0 edge that made fb, so the loop model takes D(e) at that arrival phase, the divider delay over the period, measured with skews of ±3, ±6 and ±40 ps. The slope of D(e) near lock moves about threefold over the ring's period, so the loop's own phase, not the steepest, sets the loop's gain. The integral path adds ±Ki a cycle, and a decision reaches the fine code two reference cycles after the edge that made it. The bandwidth and peaking rows are taken from the jitter transfer of the loop model at GAIN's reset last gear (2^-12), with the flop linearised at the σe of the jitter estimate. The same transfer with D(e) of the phase of the eight-phase transfer steepest about zero skew gives the project row bandwidth_steepest_phase, where the proportional path is fastest near lock. The plant of the lock-time, tracking, monitor and ripple runs, the jitter estimate and the reference spur still take D(e) of that steepest phase (section 14.2).

The figures of the proportional path are listed below. kp_up and kp_down are the large-signal gains at +40 and −40 ps, and every figure of the table comes from the model bench in the `.ci/run` of section 14.1 at commit 68d98e8 (model fitted to schematic runs).

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| divider delay after the ring's ph0 edge (ps) | 67.87 | 95.35 | 49.95 |
| arrival phase of the pulses (periods) | 0.217 | 0.305 | 0.160 |
| kp_up, kp_down at the arrival phase | 0.120, 0.126 | 0.122, 0.103 | 0.126, 0.094 |
| kp_up / kp_down at the arrival phase | 0.956 | 1.178 | 1.331 |
| kp_up, kp_down, largest of eight phases | 0.133, 0.126 | 0.130, 0.119 | 0.137, 0.126 |
| kp_up / kp_down, largest of eight phases | 1.054 | 1.097 | 1.087 |
| slope of D(e) near lock (de_slope), arrival phase and steepest | 0.126, 0.147 | 0.128, 0.130 | 0.108, 0.149 |
| bandwidth (MHz), arrival phase and steepest | 8.641, 9.874 | 8.874, 8.676 | 7.686, 10.13 |
| peaking (dB), arrival phase and steepest | 0.227, 0.179 | 0.186, 0.193 | 0.293, 0.179 |
| σe at the flop (ps) | 2.58 | 2.90 | 2.52 |
| track_rms_ps, rms error in TRACK at the reset GAIN, worst of 16 seeds | 2.76 | 3.00 | 2.68 |
| quantization_ps, noiseless loop at the reset GAIN, worst fine fraction | 1.96 | 1.87 | 2.03 |

The bandwidth is least at ff, 0.19 MHz inside the limit, where the slope of D(e) at the loop's phase falls furthest below the steepest phase's (0.108 against 0.149). At ss the loop's phase lies near the steepest, and the steepest phase reads the lower bandwidth, because the eight-phase transfer has no 6 ps points and misses the bend of D(e) beyond 3 ps. At the loop's own phase the UP leg is 4% weaker than the DN leg at tt and 18 and 33% stronger at ss and ff, where the largest gains over the eight phases differ by 5 to 10%. The split stands on the pending list (section 14.2). σe at tt and ff is the recorded estimate of the jitter study at commit b38ebe0, and at ss the model bench estimates it in each run.

### 9.2 Start-up and gears

The sequencer runs the states below. Every state change clears the lock detector. The cycle counts are reference cycles of 2.5 ns.

| Code | State | Loop | run, pfd_en, div_rst_n | Action | Leaves when |
|---:|---|---|---|---|---|
| 0 | RESET | open | 0, 0, 0 | band 16, fine 16, or the PRESET codes | after 16 cycles with enable set, to BAND_SEARCH or to the PRESET state |
| 1 | BAND_SEARCH | open | 1, 0, 1 | successive approximation on the five band bits at fine 16, 32-cycle counts for bits 4 to 2, 64 for bit 1 and 256 for bit 0 | the fifth bit is decided, after 436 cycles |
| 2 | FINE_PRESET | open | 1, 0, 1 | fine integer 16 + 7/4 × (256 − count), with one recount of 261 cycles when bit 0 was cleared | a preset is accepted (ACQUIRE) or the target lies beyond the range (CAL_FAIL) |
| 3 | ACQUIRE | closed | 1, 1, 1 | Ki from the first gear down one gear (a factor of 4) on each window that is not one-sided | the window that brings Ki to the last gear |
| 4 | TRACK | closed | 1, 1, 1 | gear follows the error, lock set on each window that is not one-sided | lol or a band step (ACQUIRE), a monitor request (MONITOR) |
| 5 | MONITOR | open | 1, 0, 1 | the three counts of section 12 | the counts are done (ACQUIRE) |
| 6 | CAL_FAIL | open | 0, 0, 0 | cal_fail set | restart, div_sel change, enable low or rst_n |

With the reset GAIN the gears of ACQUIRE are 2^-4, 2^-6, 2^-8, 2^-10 and 2^-12 code a cycle, so four windows that are not one-sided reach TRACK. In TRACK a one-sided window with the same sign as the window before it raises Ki by one gear, never past the first. A single one-sided window, or two of opposite sign, hold the gear, because near lock the proportional path's decay of about 0.87 a cycle leaves only about two independent decisions in a window. A balanced window lowers Ki by one gear, never below the last. lock rises at the end of the first TRACK window that is not one-sided and stays high while the gear is raised. lol is set only by a one-sided window at the first gear that follows another one there, and the loop then returns to ACQUIRE. From the last gear a steady frequency error therefore sets lol after seven one-sided windows (224 cycles, 0.56 µs). lol flags such a frequency error alone. A divider that an upset leaves outside its Johnson sequence keeps the flop's decisions balanced, so lock stays high and lol is not set. A restart or RESET recovers it.

When the accumulator's integer part rests at 30 or at 0 through two successive one-sided windows, the band steps by one, the accumulator moves by the band step that the search fitted, and the loop returns to ACQUIRE. The band stops at 0 and 31 and never wraps, and band_stuck flags a step that was called for there. CAL_FAIL means the target lies beyond band 0 at fine 30 or beyond band 31 at fine 0.

The fixed part of start-up is 18 cycles to run and 436 cycles of search. FINE_PRESET takes 1 cycle, or 261 with the recount, and ACQUIRE and TRACK take at least 160 cycles together. The lock_time row of section 6.1 is the worst of 16 seeds at each of ratios 6, 7 and 8, band search included, with the edge noise both at its bound and at zero.

### 9.3 Lock error at the fastest tracking gear

The lock rows lock_typical, lock_corners and static_phase_error come from the loop bench's settling run, which closes the loop around the real logic with the transistor reference buffer, PFD, flop and line drivers and a behavioural DCO and divider fitted at the corner. The run writes PRESET half a code below the fitted code for 3.2 GHz, starts in TRACK with GAIN gears of 2^-4 and 2^-5, and stops once lock has held for 64 reference edges. 2^-5 is a legal GAIN setting and the worst for the bang-bang limit cycle, so these rows describe a faster tracking gear than the product's reset value (Design review, DR20). The error at the reset GAIN comes from the model bench, as listed below.

| Figure | GAIN gears | Bench and source | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---:|---:|---:|
| lock error, largest over 64 cycles (ps) | 2^-4 and 2^-5 | loop, settling run, schematic | 9.17 | 5.80 | 8.95 |
| track_rms_ps, rms about the mean (ps) | 2^-4 and 2^-12 (reset) | model with the logic, worst of 16 seeds | 2.69 | 2.77 | 2.62 |
| track_above_last_gear_pct (%), edge noise at zero, 0.5 ps and its bound | 2^-4 and 2^-12 (reset) | model with the logic, worst of 16 seeds | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |

The lock transient below was drawn by tools/plot_lock.py from the loop bench at tt_0p70v_25c in the two-core run at 7cb322c. The settling run sets lock at about 130 ns and holds it for 64 edges, with the fine code dithering between 22 and 24 about its settled 22.91. The transistor run, with every block on transistors and started in lock, corrects both reference phase steps of +150 and −150 ps with the right sign.

![Lock transient at the typical corner](plots/lock_transient.png)

### 9.4 Frequency steps

The logic bench steps the DCO period in TRACK at the reset GAIN, from PRESET at the 3.2 GHz lock point of each corner (`signoff sim signoff/neetick.toml logic --corner tt_0p70v_25c` at commit 073b48c, logic in Icarus driving the typed-in model of each corner with the typical corner's noise, one fixed seed a case). Steps of 0.015, 0.15 and 1.5% are those of 0.1, 1 and 10 mV of supply at the slow corner. The outcome of each case is listed below.

| Step | lol events | Outcome |
|---|---:|---|
| ±0.015% | 0 | lock held, no band step |
| ±0.15% | 0 | gear raised after two one-sided windows of one sign, lock held, no band step |
| ±1.5% | 1 | lol after seven one-sided windows, lock held again 422 to 454 cycles after the step |

## 10. Random jitter

The random jitter is an estimate, not a simulation of noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. The ring's phase noise is built from its impulse sensitivity function, taken from charge kicks in a noiseless transient, and from .noise of every device of the ring at 12 operating points across one cycle, each device's flicker taken through its own effective ISF. The loop model's jitter transfer shapes it. The reference buffer, PFD, divider and flop enter as kT/C bounds on every fb edge (0.5 fF a node, an excess factor of 2 and the slow corner's edge rates), not as .noise runs, and the modulator's quantization comes from the loop model run without noise at the worst fine fraction. The regulator and vref enter through the regulator's .noise run, with vref driven through its 10 kΩ source, as a change of vdco times the ring's gain against vdco. The figure is integrated from 1 to 200 MHz.

The estimate by source is listed below against the budget of the design. The ss column comes from the model bench with the ring on vdco (`signoff sim signoff/neetick.toml loop model --corner ss_0p665v_125c -j 2` at commit 75c18ac). The model bench estimates at ss alone, and the tt and ff columns are the estimate on the typed-in fits with the ring on vdd (`signoff sim studies/jitter.toml jitter --corner C -j 1` at commit b38ebe0), whose noise the model bench still takes as recorded at those corners (section 14.2). All are estimates on the schematic with the loop model fitted to schematic runs. The random_jitter row is judged at ss alone.

| Source, 1 to 200 MHz (ps rms) | Budget, ss | tt_0p70v_25c, on vdd | ss_0p665v_125c, on vdco | ff_0p735v_m40c, on vdd |
|---|---:|---:|---:|---:|
| DCO thermal and flicker after the loop | 2.5 | 0.449 | 0.740 | 0.335 |
| ΔΣ quantization, noiseless loop, worst fraction | 1.4 | 1.794 | 1.408 | 1.916 |
| reference buffer, PFD, divider and flop bounds | 1.1 | 0.474 | 0.519 | 0.434 |
| regulator and vref | | | 0.322 | |
| total, root sum of squares | 3.1 | 1.909 | 1.703 | 1.993 |

The budget's lines for the reference buffer, PFD and legs (1.0 ps) and for the divider and flop (0.5 ps) are summed in power in the third line, and the legs' noise is part of the DCO line. Quantization is the largest part at every corner and exceeds its line of the budget, by 0.008 ps at ss, while the total stays within its own. At ss the DCO line is 0.716 ps of thermal and 0.188 ps of flicker noise.

The regulator and vref add 0.322 ps at ss (model.regulator_jitter_ps) through the ring's gain of 0.2175 %/mV against vdco, from a vdco density of 2.358 nV/√Hz at 1 MHz, 2.173 at 10 MHz and 1.981 at 100 MHz. In power it raises the total by 0.031 ps. It is left out of σe, and it is not estimated at tt and ff.

The ring's own figures from the same runs are listed below. The ideal ring's bound is 7.33·kT/P·(f0/Δf)² (Abidi, "Phase noise and jitter in CMOS ring oscillators", IEEE Journal of Solid-State Circuits, 2006).

| Figure | tt_0p70v_25c, on vdd | ss_0p665v_125c, on vdco | ff_0p735v_m40c, on vdd |
|---|---:|---:|---:|
| band, whole code | 10, 11 | 2, 14 | 18, 18 |
| L(1 MHz), free ring (dBc/Hz) | −93.73 | −91.04 | −95.34 |
| ring walk a reference cycle (ps) | 0.230 | 0.375 | 0.174 |
| ring power (µW) | 1319 | 503 | 2129 |
| figure of merit at 1 MHz (dB) | 162.68 | 164.15 | 162.21 |
| below the ideal ring's bound (dB) | 2.52 | −0.20 | 4.06 |
| flicker corner of the free ring (MHz) | 1.07 | not printed | 1.58 |

At ss the ring on vdco draws 503 µW from vdco, against 846 µW on vdd at commit b38ebe0, while L(1 MHz) rose by only 1.1 dB. Its figure of merit therefore lies 0.20 dB above the ideal ring's bound, which a ring should not pass, so the ring's noise or its power on vdco may be misread in the estimate. The cause has not been traced.

The phase noise by source at the slow corner is drawn below by tools/plot_phase_noise.py from the model bench's run at ss_0p665v_125c in the two-core `.ci/run` at commit 7cb322c, with the ring on vdd, so it holds no regulator line. The output lines are timing densities after the loop, shown as L(f) at 3.2 GHz. The PFD and divider lines coincide because their bounds are the same, and the total line starts at 65 kHz, the lowest offset of the quantization line.

![Phase noise by source at the slow corner](plots/phase_noise.png)

The estimate leaves out the noise of the reference input and of vdd itself. vdco's noise enters through the ring's static gain against vdco at every frequency. The estimate takes the ISF and device noise at one whole code, while the locked loop dithers between two codes, and it gives ph1 and ph2 the ISF measured on ph0. The edge bounds are the largest part of σe, so .noise runs of those blocks would give a smaller σe where the bounds are conservative.

## 11. Supply sensitivity

Ripple on vdd reaches the ring's frequency through the regulator, as the ring's gain against vdco times the regulator's transfer from vdd to vdco, and through the switch gates of the fine and proportional lines, which stay on vdd, as the direct path (section 8). The divider and the reference buffer stay on vdd as well, so ripple also moves the fb and ref edges at the flop. The sensitivity at the band and code that lock at 3.2 GHz is listed below against that of the bare ring on vdd.

The bare ring's figures come from dco bench runs of the ring on vdd before it was re-centred (schematic, ring and lines moved together by ±10 mV) and from the release run at commit abc4d20. The regulated figures come from the dco bench in the whole sign-off at commit c066662, from the regulator bench in the same run and from the model bench reruns at commit 75c18ac (section 14.1). The model bench takes the ring's gains and the direct path from schematic ring runs at its own lock band and H(f) from the regulator's .ac run, at the 14 ripple frequencies.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| bare ring on vdd, dco bench, supply_pct_per_mv (%/mV) | 0.1346 | 0.1530 | 0.1033 |
| ring's gain against vdco at the lock band, dco bench (%/mV) | 0.2435 | 0.2183 | 0.2393 |
| model bench, lock band and code | 8, 11.96 | 2, 14.27 | 14, 13.67 |
| regulated sensitivity at the lock band, nominal, model bench (%/mV) | 0.00291 | 0.00552 | 0.00223 |
| the same with vref 3σ high and vdd 0.655 V (%/mV) | 0.00628 | 0.00828 | 0.00702 |
| regulated_sensitivity, both points and settings, regulator bench (%/mV) | 0.00658 | 0.00815 | 0.00736 |
| divider, reference buffer and output buffer delay (ps/mV) | −0.028, +0.032, −0.076 | −0.051, +0.028, −0.094 | −0.007, +0.037, −0.064 |
| supply_jitter, bare ring, release run at abc4d20 (ps rms) | 226.8 | 356.5 | 174.3 |
| supply_jitter, regulated (ps rms) | 9.28 | 12.16 | 9.84 |
| supply_output_jitter, regulated (ps rms) | 9.38 | 12.25 | 9.96 |
| ripple_lol, regulated (events) | 0 | 0 | 0 |

On vdco the ring moves 0.22 to 0.24% a millivolt of vdco, more than the bare ring moved a millivolt of vdd. Through the regulator a millivolt of vdd moves it 28 to 46 times less than it moved the bare ring at nominal vref, and 15 to 21 times less with vref 3σ high and vdd at 0.655 V. supply_output_jitter is the same error taken at the output edge, with the output buffer's delay change in it.

The stretch row supply_jitter (section 6.1) runs the closed loop model in TRACK at the reset GAIN with the ring's period modulated by the regulated sensitivity under 10 mV of ripple and the fb and ref edges moved by the delay changes, 17 runs at each of 14 frequencies (one noiseless and seeds 1 to 16 with the ring's walk and the edge bounds), at both settings. It takes the worst rms error at the flop of the last 4000 of 5000 cycles. It is an estimate from the loop model, not a transistor run, and it gates nothing. The ripple table below comes from the model bench reruns at commit 75c18ac and gives the worst rms error of the 17 runs in ps under 10 mV, at nominal vref ("nominal") and with vref 3σ high and vdd at 0.655 V ("+3σ").

| Ripple (MHz) | tt, nominal | tt, +3σ | ss, nominal | ss, +3σ | ff, nominal | ff, +3σ |
|---:|---:|---:|---:|---:|---:|---:|
| 0.1 | 2.83 | 3.17 | 3.41 | 3.53 | 2.68 | 3.04 |
| 0.2 | 2.94 | 3.49 | 3.69 | 3.99 | 2.85 | 3.36 |
| 0.5 | 3.68 | 5.46 | 5.59 | 6.88 | 3.32 | 5.71 |
| 0.8 | 4.27 | 7.14 | 7.03 | 8.55 | 3.65 | 7.15 |
| 1 | 4.46 | 7.14 | 7.41 | 9.08 | 3.71 | 7.92 |
| 1.6 | 4.80 | 8.02 | 7.85 | 10.89 | 3.89 | 9.07 |
| 2 | 4.57 | 8.31 | 8.18 | 10.47 | 3.72 | 8.22 |
| 3.2 | 4.21 | 9.28 | 8.53 | 12.16 | 3.49 | 9.84 |
| 5 | 4.01 | 7.84 | 7.36 | 10.72 | 3.38 | 8.47 |
| 8 | 3.64 | 6.84 | 6.35 | 9.09 | 3.15 | 7.38 |
| 10 | 3.47 | 6.24 | 5.79 | 8.18 | 3.05 | 6.69 |
| 20 | 2.93 | 4.33 | 4.14 | 5.36 | 2.67 | 4.58 |
| 50 | 2.61 | 2.89 | 3.06 | 3.37 | 2.45 | 2.94 |
| 100 | 2.54 | 2.57 | 2.84 | 2.89 | 2.43 | 2.51 |

No run set lol, under 10 mV or 1 mV, at any frequency, corner or setting, so ripple_lol reads 0 at every corner. The bare ring under 10 mV set lol at 0.5 to 2 MHz at every corner and at 0.2 to 3.2 MHz at ss, and its error reached 174 to 357 ps rms. On vdco the error peaks between 1.6 and 3.2 MHz. Its worst is 12.16 ps rms, with a largest single error of 41.8 ps, both at ss with vref 3σ high. Under 1 mV the worst rms error lies between 2.37 and 2.99 ps at every corner, frequency and setting, close to the loop's error without ripple (track_rms_ps 2.49, 2.69 and 2.40 ps at tt, ss and ff).

## 12. Self-test monitor

The monitor checks the DCO with the loop held open. The host sets the monitor bit of CTRL, and the sequencer takes the request only in TRACK with lock high. A request at any other time is dropped, sets request_dropped and changes nothing else. When the request is taken, monitor_done and monitor_pass clear, MON_COUNT and MON_GAIN read 0, pfd_en falls and the accumulator is frozen. The monitor then makes the three counts below, each of fb over 4096 reference cycles after 8 cycles of settling, so MONITOR lasts 12,312 cycles (30.8 µs).

| Count | Fine code | Result |
|---|---|---|
| frequency | the held code, with the modulator dithering the frozen fraction | MON_COUNT |
| low | MON_CODE, modulator stopped, driven straight to the thermometer decoder | held inside the monitor |
| high | MON_CODE + 16, the same way | MON_GAIN, the high count less the low count |

At the end monitor_done is set, and monitor_pass is set when MON_COUNT lies within MON_TOL of MON_TARGET. The loop then returns to ACQUIRE from the frozen accumulator and locks again, and the results are held until the next request. In lock fb runs at the reference rate at every ratio, so a locked loop counts 4096, and one count is 0.024% of the frequency. The fb counter and its Gray copy are 13 bits wide. A div_sel change, a restart, enable low or rst_n during a count returns to RESET, which clears monitor_done and monitor_pass.

The monitor rows of section 6.1 are the worst of 105 runs a corner, with the registers at reset values: nine noiseless runs (ratios 6, 7 and 8, target at fractions 0.03, 0.5 and 0.97 of a code) and, at each ratio, seeds 1 to 16 with the ring's walk, once with the fb-edge noise at its bound and once at zero. The frequency reading is judged against the mean fb frequency over its own counting window. The gain reading is judged against transistor runs of the ring at codes 8 and 24 of the band each run locked at, while the loop model takes its staircase at those bands from other ring points (codes 0 and 31 of every band within one of each ratio's lock band), so the row judges the monitor's counting and code drive against the ring. The worst runs of the release run are listed below (model bench, logic in Icarus driving the model fitted to schematic runs).

| Corner | Worst frequency run | Worst gain run |
|---|---|---|
| tt_0p70v_25c | 0.0243%, ratio 8, seed 2, edge noise at zero | 0.98%, ratio 6, seed 1, edge noise at its bound |
| ss_0p665v_125c | 0.0243%, ratio 6, noiseless, fraction 0.5 | 1.22%, ratio 6, noiseless, fraction 0.97 |
| ff_0p735v_m40c | 0.0215%, ratio 6, seed 1, edge noise at zero | 1.40%, ratio 8, noiseless, fraction 0.03 |

Every frequency reading lay within one count (0.024%) of the count over its window, with noise and without. MON_GAIN read within 2.3 counts of the ring's own difference at every ratio and corner, from 137 counts at ratio 8 at ss to 165 at ff. The loop returned to ACQUIRE after the counts and locked again in every run. With the loop open the frozen code runs without the proportional kick that it carries in lock, so the frequency before the request differs from that of the window by up to 0.89 counts at ff. Reading the monitor against a locked stretch would count that as the monitor's error.

The logic bench's monitor cases (the run of section 9.4) requested the monitor after 256 cycles of lock at 2.4, 2.8 and 3.2 GHz with MON_CODE 0, 15 and 8. MON_COUNT read 4096 in every case, MON_GAIN was above 0, the pass bit was set for MON_TARGET 4096 and clear for 4104 with MON_TOL 2, and lock held again 160 to 224 cycles after the counts. A request during the band search was dropped and flagged, and a count cut short by a ratio change, a restart or rst_n left neither done nor pass set.

## 13. Logic implementation

The logic is synthesised, placed and routed by the kit's stock OpenROAD flow on asap7 (flow/neetick_ctrl/), mapped to the kit's lvt cells, and timed at the slow and fast corners with a 5% derate in the SDC. The SDC clocks ref at 2.5 ns and fb at 1017 ps, the fastest frequency over corners of the ring on vdd (5.894 GHz at ff) divided by 6. The ring on vdco reaches 5.150 GHz at ff (section 6.1), so the SDC's fb clock stays the faster. early is captured on the falling edge of ref (Design review, DR7). Every port toward the analog blocks has an input or output delay and a load, and the fb-to-ref Gray crossing and the reset crossing back are each bounded by one fb period. A separate constraints bench synthesises the logic and reads the netlist and the SDC in one OpenSTA session, so that a clock left out of the constraints shows without a rerun of the flow. The figures of both benches in the release run are listed below. The whole sign-off at commit c066662 printed the same figures, where its benches print them. The power row of section 6.1 does not include the logic.

| Figure | Limit | Unit | Value |
|---|---|---|---:|
| setup slack at the slow corner | at least 0 | ns | 0.335 |
| hold slack at the fast corner | at least 0 | ns | 0.0192 |
| route violations | at most 0 | violations | 0 |
| unconstrained endpoints, flow | at most 0 | endpoints | 0 |
| unconstrained endpoints, constraints bench | at most 0 | endpoints | 0 |
| cells, with taps, ties and buffers, no fill | | cells | 6205 |
| flops | | cells | 527 |
| cell area | | µm² | 711.8 |
| die | | µm² | 2018 |
| power at the slow corner | | mW | 1.04 |
| power at the fast corner | | mW | 1.54 |

The worst setup path runs from the falling-edge flop of early into the accumulator, which has half a reference cycle. The power is OpenSTA's at its default switching activity, with ref at 400 MHz and fb at its SDC period of 1017 ps, which is faster than the 400 MHz at which fb runs in lock. The flop count, cell area and die come from the flow bench at commit 85cf6af, whose flow and RTL are those of the release run and whose other figures are the same (Loop logic, section 12). The routed block is shown below, metal layers M1 to M6 over every level of the hierarchy (tools/plot_routed.py, `make routed-plot`).

![Routed logic](plots/routed_logic.png)

## 14. Verification status

### 14.1 Runs

The rows of section 6 come from `.ci/run` on a clean clone at commit 68d98e8, with an empty HOME and the specification's folder beside the clone, on the machine's eight cores. It exited 0 in 56 minutes of wall time with SIGNOFF OPEN, and all five planted faults were caught. Its sign-off judged 42 of the 43 specification and project rows met, and limit_cycle_agreement was the one unmet row (40.05% at tt, out of reach, section 14.3). The lock comparison passed. The benches took these CPU minutes: model 28.03 to 33.92 a corner, loop 26.19 to 28.37 a corner, dco 12.65 to 14.72 a run, dco_mismatch_slow 19.26, flow 15.58, dco_mismatch 12.38 and bandwidth 8.55, with 7.97 more for its fault rerun, 329.62 in all with the fault reruns, so the whole sign-off is about twice its 160 CPU minutes (pending regulated-supply-cpu-budget). Eight benches shared the machine's eight cores through most of the run, and the dco bench, whose code this commit does not touch, took about a fifth more than in the seven-core run at commit 9cc33fa (10.72 to 12.25 a run, 273.29 CPU minutes in all). The model bench grew by its divider run and its arrival-phase transfer (Loop model, section 7.1).

The other figures of this datasheet for the ring on vdco, on the earlier fine legs, come from the runs below, all on the schematic, and the model rows from the loop model fitted to schematic runs.

| Run | Command | Commit | Figures |
|---|---|---|---|
| whole sign-off | `signoff run signoff/neetick.toml -j 8` | c066662 | dco, dco_mismatch, dco_mismatch_slow, bank, logic, flow, constraints, bbpd_crossing, bandwidth, regulator and regulator_ac at every corner they run, and the five planted faults |
| loop and model at ss | `signoff sim signoff/neetick.toml loop model --corner ss_0p665v_125c -j 2` | 75c18ac | model at ss_0p665v_125c, with the jitter estimate |
| loop and model at tt and ff | `signoff sim signoff/neetick.toml loop model --corner tt_0p70v_25c,ff_0p735v_m40c -j 4` | 75c18ac | loop and model at tt_0p70v_25c and ff_0p735v_m40c |
| ripple points | `make ripple-points` | b6e7c15 | ripple check at 1 and 3.2 MHz (section 8.2) |

The whole sign-off ran eight jobs at once beside other runs on the same machine, took 52 minutes of wall time and ended with SIGNOFF FAIL. The lock comparison passed and all five planted faults were caught. fine_step_mismatch_slow_wire2 was missed (24.12%, section 6.2). Its loop and model benches then waited 1.5 ns for vdco before their first hold. At ss the model bench's first fit found vdco 0.203 mV from its loaded value and the loop bench's 0.272 mV, over the 0.2 mV check, and at tt and ff the loop bench stopped in the comparison's transfer run on an array of the wrong length. The model bench ended at tt and ff, and its figures there are taken from the rerun as well. Commit 75c18ac makes the loop and model fits wait for vdco as long as the dco bench does (neetick.dco.settle_lead, 3 ns at 25 °C and below and 6 ns at 125 °C) and starts the transfer runs' ring 20 cycles before their first event. It changes nothing else that these benches run, so the loop and model benches were run again there. Every loop and model bench then ended at tt and ff, and the model bench at ss. The loop bench at ss stopped again in its fits, where vdco moved 0.253 mV from its loaded 0.56896 V at 12.857 ns, so the loop rows have no figure at ss. limit_cycle_agreement was missed at tt and ff (section 14.3).

The benches took the CPU minutes below, fault reruns included. The loop and model figures are those of the reruns at 75c18ac, and the others those of the whole sign-off.

| Bench | Runs | CPU minutes |
|---|---|---:|
| dco | three corners at wire_scale 1 and 2 | 57.28 |
| model | three corners, the jitter estimate at ss, 105 monitor runs a corner | 56.00 |
| loop | tt_0p70v_25c and ff_0p735v_m40c, ss stopped | 43.30 |
| flow | one run | 16.97 |
| dco_mismatch_slow | ss_0p665v_125c, wire_scale 2 | 15.07 |
| bandwidth | ff_0p735v_m40c and the UP-leg fault there | 13.82 |
| dco_mismatch | tt_0p70v_25c | 8.89 |
| regulator | three corners | 7.26 |
| logic | one run and the modulator fault | 1.54 |
| regulator_ac | three corners and the compensation fault at three corners | 1.21 |
| bbpd_crossing | one run | 0.93 |
| constraints | one run and the fb-clock fault | 0.29 |
| bank | three corners and the bank fault at three corners | 0.17 |
| total | | 222.73 |

The whole sign-off is held to 160 CPU minutes with its fault reruns, and no bench on the critical path may take more than 20 a corner. Without the loop bench at ss these runs took 222.73 CPU minutes, over the 160. The loop bench took 21.51 and 21.80 CPU minutes at tt and ff and the model bench 21.44 at ss, each over 20, and the model bench took 16.67 and 17.89 at tt and ff. The dco bench took 8.83 to 10.39 a run, where it took about 4.4 before the ring ran on the regulator (failure note "Regulator's unit devices in every ring deck"), and the flow bench took 16.97 against its share of 10.

The figures of sections 7, 9, 12 and 13 that name the release run come from `signoff run signoff/neetick.toml --release` on a clean clone at commit abc4d20, with the ring on vdd, on six cores. That run ended with SIGNOFF OPEN in 31 minutes of wall time and 136.13 CPU minutes. Its lock comparison passed, its four planted faults were caught, and limit_cycle_agreement was its one unmet row.

### 14.2 Open items

The open items of the pending list are summarised below with the figures of the runs of section 14.1 where those runs give them. Each row item is still run and printed, and the list gives every figure with its run.

| Item | Status | Figure and reason |
|---|---|---|
| limit_cycle_agreement | missed, out of reach | 40.05, 8.12 and 7.23% at tt, ss and ff on the stacked legs (limit 20, `.ci/run` at 68d98e8). A noiseless bang-bang limit cycle is not periodic over the 64 judged cycles, so one window cannot show agreement within 20% (section 14.3). |
| wire2-limit-cycle | missed with doubled wires | 33.43, 7.22 and 10.41% at tt, ss and ff on the ring as it ran on vdd (`make wire2` at 7cb322c), for the same reason. It has not been run on vdco. |
| wire2-bank-weights | missed with doubled wires | bank_weights read 3.104, 4.235 and 2.081% at tt, ss and ff with doubled wires on the bank before it was re-centred (bank bench at bf7bb5b), over 3.3% at ss, because every plate carries the same wire estimate. The band step DNL stayed at 0.164 LSB, since the error is common to every bit. |
| leg-gain-split | missed | The largest gains over eight phases give kp_up / kp_down of 1.054, 1.097 and 1.087 at tt, ss and ff on the stacked legs, and the gains at the loop's own phase 0.956, 1.178 and 1.331 (`.ci/run` at 68d98e8), against a match within 5% at every corner. On vdd the first read 1.208, 1.278 and 1.309. On vdd 18 and 15 fins missed model_agreement at ff (41.56%, loop bench at 7cb94f7), and 18 and 16 fins met the loop rows but stopped the model bench's jitter estimate at ss, so neither was taken. |
| fine-step-trim | open | The half-legs are trimmed by their count of one-fin top devices (section 7.2). fine_step_mismatch_slow_wire2 reads 14.50% and fine_step_mismatch 10.99% (`.ci/run` at 9cc33fa, schematic). `make mismatch-study`, the crossings, the tuning curves and the dco_stage bench have not been run on these legs, and the finer dithered step is not built. |
| flow-cpu-share | over share | The flow bench took 16.97 CPU minutes in the whole sign-off against a share of 10. In the release run it took 12.53, about 7 of them in the detailed router's first two iterations at every floorplan tried. |
| typed-in-model-parameters | open | The logic bench and the recorded jitter corners use typed-in fits from before the 2 ps DCO runs and before the ring ran on vdco, and the ff entry comes from a gear rerun (code 18.03 where trap at 2 ps gives 17.33). |
| jitter-edge-bounds | open | The reference buffer, PFD, divider and flop enter the jitter estimate as kT/C bounds, not .noise runs. They give 0.519 of the 1.703 ps estimate at ss (model bench at 75c18ac). |
| jitter-recorded-corners | open | The ring noise of tt and ff is typed in from the jitter study at b38ebe0, with the ring on vdd, and is not recomputed in the sign-off, because the estimate costs 5.5 to 7.1 CPU minutes a corner. |
| transfer-bench-outside-ci | open | The eight-skew transfer of the PFD driving the DCO is a study of 7 to 8 CPU minutes a corner (`make transfer`). In the sign-off the model bench measures skews of 3 and 40 ps at 8 phases, and 3, 6 and 40 ps at the loop's own phase. |
| model-plant-arrival-phase | open | The bandwidth and peaking rows take D(e) at the loop's own phase, while the plant of the lock-time, tracking, monitor and ripple runs, the jitter estimate and the reference spur take the eight-phase transfer's steepest phase, whose slope near lock is 0.003 to 0.041 steeper. |
| bandwidth-steepest-phase-skews | open | The eight-phase transfer has no 6 ps points, so its steepest phase reads 8.676 MHz at ss against 8.874 at the loop's own phase, and bandwidth_steepest_phase holds the upper limit at the phase steepest near lock rather than a strict bound over every divider delay. |
| transfer-study-gear-fallback | open | The transfer study outside the sign-off can still fall back to gear after trap. The model and loop benches pass trap alone and fail on a collapsed step. |
| transistor-run-without-logic | open | The loop bench's transistor run replays the modulator's code sequence from sources instead of running the logic, which would need its 16-cycle reset first. |
| model-rows-source-label | signoff | signoff's table marks the rows of the model and bandwidth benches as met on the schematic, while they come from the loop model fitted to schematic runs. This datasheet names the source of every row. |

### 14.3 Row out of reach

limit_cycle_agreement compares the rms phase error about its mean over the settling run's 64 judged cycles with that of the loop model's closed loop started at the same band, preset code and gears (2^-4 and 2^-5), with no noise. Three versions of the model were compared with the settling runs of the loop bench at commit b0f324c, and each has its own failure note: "Limit-cycle model on the steepest phase's transfer", "Limit-cycle model on the loop's arrival phase" and "Limit-cycle model started at the settling run's entry error". signoff/neetick.toml names those three notes in the row's out_of_reach list. The analysis and every later run of the row are in the failure note "Limit-cycle comparison misses at ss and ff".

| Model | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| settling run (ps rms) | 3.147 | 1.736 | 3.012 |
| 1. D(e) of the steepest of eight arrival phases | 27.1% | 19.1% | 6.3% |
| 2. D(e) at the loop's arrival phase | 0.7% | 59.8% | 24.8% |
| 3. as 2, started at the settling run's first error | 29.1% | 59.8% | 32.9% |

In one 2048-cycle model run, successive 64-cycle windows read 2.05 to 3.13 ps at tt, 1.56 to 2.78 ps at ss and 2.00 to 3.08 ps at ff, and moving the flop offset by ±0.3 ps moved the judged window from 2.07 to 2.78 ps at ss. That spread is wider than the ±20% that the row allows, so no model can be shown to meet it from one window. Over the later designs the same corner read from 0.66 to 42.41% at tt, from 1.88 to 59.8% at ss and from 0.04 to 61.62% at ff, in no fixed direction. A judged stretch of about 512 cycles would take the settling run from about 4.3 to about 25 CPU minutes a corner, which the CPU budget does not hold. The row therefore stays printed as unmet. In the release run it read 36.26% at tt, and on vdco it reads 30.77 and 31.00% at tt and ff (loop bench at 75c18ac). The best worst-corner figure of the three attempts is 27.1% (attempt 1), and the best of every recorded run is 14.00% at commit 47ca948, a design with the earlier fine ladders.

### 14.4 Planted faults

Each planted fault is a patch under tests/faults/ that the sign-off applies to a copy, and whose first lines say that it is a deliberate test bug. The faults are listed below with the row each is aimed at and its figure under the fault in the `.ci/run` at commit 68d98e8 of section 14.1.

| Fault | Slip | Aimed at | Figure under the fault | Result |
|---|---|---|---|---|
| fault-up-leg-fins | UP proportional leg doubled in every DCO stage | fitted_bandwidth | 13.66 MHz at ff (limit 12.5) | caught |
| fault-dsm-carry | modulator drops its carry | logic_settled | 59 cases (limit 0) | caught |
| fault-bank-msb | MSB switch joined to the 8× plate of b3 | bank_weights | 47.282 to 47.459% at the three corners (limit 3.3) | caught |
| fault-flow-fb-clock | fb clock left out of the SDC | sdc_unconstrained | 38 endpoints, the fb domain's flops (limit 0) | caught |
| fault-regulator-compensation | a tenth of the MOS capacitance on vdco | regulator_phase_margin | 22.89, 33.10 and 22.50° at tt, ss and ff (limit 45) | caught |
