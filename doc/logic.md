# Neetick loop logic

## 1. Design

The loop logic, neetick_ctrl, closes the integral path of the PLL and runs its start-up. It is synthesisable SystemVerilog in rtl/, one module a file, and every flop is clocked by ref. The BBPD decision early is sampled on the falling edge of ref and used on the next rising edge. The frequency counter that fb will clock belongs to the band search, which is not built yet, so fb is unused for now.

The modules are listed below.

| Module | File | Function |
|---|---|---|
| neetick_ctrl | rtl/neetick_ctrl.sv | top level, decision capture, band and line registers |
| reset_sync | rtl/reset_sync.sv | two-flop reset synchronizer |
| register_block | rtl/register_block.sv | host registers |
| sequencer | rtl/sequencer.sv | states, gears, lock and lol |
| lock_detector | rtl/lock_detector.sv | decision counts over 32-cycle windows |
| accumulator | rtl/accumulator.sv | integral accumulator with clamp |
| delta_sigma | rtl/delta_sigma.sv | first-order modulator and fine code register |
| thermometer | rtl/thermometer.sv | code to line decode |

## 2. Ports

The ports of neetick_ctrl are listed below. Because ref is a SystemVerilog keyword, the port is declared as the escaped identifier `\ref ` and connected by that name.

| Port | Width | Direction | Use |
|---|---|---|---|
| ref | 1 | in | reference clock, 400 MHz |
| fb | 1 | in | divided clock, not used yet |
| rst_n | 1 | in | reset, asserted asynchronously and released on ref |
| early | 1 | in | BBPD decision, 1 when fb came first |
| addr, wdata, we | 4, 16, 1 | in | register write port, sampled on the rising edge of ref |
| rdata | 16 | out | register read data, combinational from addr |
| fine | 32 | out | thermometer lines, fine[2i] to fn(i), fine[2i+1] to fpb(i) through an inverter |
| band | 5 | out | cap_bank bits |
| run, pfd_en, div_rst_n | 1 each | out | DCO enable, proportional path enable, divider reset |
| div_sel | 2 | out | divider ratio, 2 for divide by 8 |
| lock, lol | 1 each | out | lock and loss of lock |

Every output except rdata comes straight from a flop, so the code lines and controls change once per cycle without glitches. All outputs are known from the moment rst_n is asserted.

## 3. Timing

A decision taken by the BBPD at rising edge n is sampled at the falling edge that follows. The accumulator takes it at edge n+1, and the fine code and lines that result change at edge n+2. The loop model must carry these two cycles of latency.

rst_n passes through two flops before it releases the rest of the logic. The sequencer then spends 16 cycles in RESET, so run, div_rst_n and pfd_en rise together on the 18th rising edge of ref after rst_n is released. Writes are accepted from the third edge, and a PRESET written by the 17th edge sets the start of the loop.

## 4. Sequencer

The state encoding is shown below. Codes are kept for the band search, the fine preset, the monitor and CAL_FAIL, which are not built yet. An unused code returns to RESET.

| Code | State | Built | run | pfd_en | div_rst_n | Leaves when |
|---|---|---|---|---|---|---|
| 0 | RESET | yes | 0 | 0 | 0 | 16 cycles with CTRL enable set |
| 1 | BAND_SEARCH | no | | | | |
| 2 | FINE_PRESET | no | | | | |
| 3 | ACQUIRE | yes | 1 | 1 | 1 | a balanced window brings Ki to the last gear |
| 4 | TRACK | yes | 1 | 1 | 1 | two one-sided windows in a row |
| 5 | MONITOR | no | | | | |
| 6 | CAL_FAIL | no | | | | |

RESET holds band 16 and fine 16. When the PRESET enable bit is set, RESET instead holds PRESET's band and fine integer, and the accumulator holds the fine integer and PRESET_FRACTION. The preset codes are applied as soon as they are written, so the code lines have settled before the DCO starts. At the end of RESET the sequencer goes to the start state that PRESET names. Without PRESET it goes to ACQUIRE at band 16 and fine 16, in place of the band search.

ACQUIRE starts at the first gear. Each balanced window moves Ki down by a factor of 4 (two steps of the shift), stopping at the last gear. The window that brings Ki to the last gear also hands over to TRACK. With the reset value of GAIN the gears are 2^-4, 2^-6, 2^-8, 2^-10 and 2^-12, so four balanced windows reach TRACK. A start in TRACK from PRESET uses the last gear from the first cycle.

In TRACK the accumulator keeps integrating at the last gear. lock rises at the end of the first balanced window. Two one-sided windows in a row set lol and return the loop to ACQUIRE at the first gear.

A CTRL write that changes div_sel, or that sets the restart bit, returns the loop to RESET from any other state. Clearing the CTRL enable bit does the same and holds RESET. The new div_sel reaches the divider only in RESET, while the divider is held reset. In RESET these writes do not restart the count, so the host can set div_sel during start-up.

## 5. Integral path

The accumulator holds 5 integer and 14 fraction bits. An early decision means the DCO is fast, so Ki is subtracted, and a late decision adds Ki. A larger code gives a faster DCO. Ki is 2^-s codes, where s is the gear's shift (at most 14). The accumulator is held between 0 and 30 plus the largest fraction, so the integer part never leaves 0 to 30.

The modulator adds the 14-bit fraction to its own residue every cycle in ACQUIRE and TRACK, and the carry adds one to the integer part. The fine code in use is therefore 0 to 31, and over 2^14 cycles its sum equals the integer times 2^14 plus the fraction, within one count. In RESET the residue is cleared and the code is the integer part.

Code k turns on lines fine[j] for every j below k, in the order N0, P0, N1, P1 and so on. fine[31] is never on.

## 6. Lock detector

The detector counts early decisions over windows of 32 cycles in ACQUIRE and TRACK. A window is balanced when the counts of the two signs differ by at most the GAIN balanced threshold (8). It is one-sided when either sign has at least the GAIN one-sided threshold (28). Every state change clears the window and the record of the last one-sided window.

lock is high only in TRACK. lol is a status flag. It is set on a loss of lock, stays set through ACQUIRE, and is cleared when lock rises again or in RESET.

## 7. Registers

The registers are 16 bits wide and share one write port on ref. rdata is combinational from addr. Unlisted addresses, including the monitor registers 6 to 10, read 0 and ignore writes.

| Address | Name | Access | Reset |
|---|---|---|---|
| 0 | CTRL | read and write | 0x0005 |
| 1 | STATUS | read | |
| 2 | CODES | read | |
| 3 | PRESET | read and write | 0x1010 |
| 4 | PRESET_FRACTION | read and write | 0x0000 |
| 5 | GAIN | read and write | 0xC8C4 |

CTRL holds the run controls.

| Bits | Field | Reset | Meaning |
|---|---|---|---|
| 0 | enable | 1 | 0 holds RESET |
| 2:1 | div_sel | 2 | divider ratio, 2 divides by 8 |
| 3 | mode | 0 | 1 selects the monitor, which is not built yet |
| 4 | restart | 0 | writing 1 returns to RESET, reads 0 |

STATUS shows the loop's condition.

| Bits | Field | Meaning |
|---|---|---|
| 0 | lock | lock output |
| 1 | lol | lol output |
| 2 | cal_fail | 0, the band search is not built yet |
| 3 | band_limit | band is 0 or 31 |
| 4 | monitor_pass | 0, the monitor is not built yet |
| 10:8 | state | state code from section 4 |
| 15:12 | shift | Ki shift in use |

CODES shows the codes in use.

| Bits | Field | Meaning |
|---|---|---|
| 4:0 | code | fine code driving the lines |
| 9:5 | integer | accumulator integer part |
| 14:10 | band | band driving cap_bank |

PRESET sets the start of the loop.

| Bits | Field | Reset | Meaning |
|---|---|---|---|
| 4:0 | band | 16 | band |
| 12:8 | integer | 16 | fine integer, 31 is taken as 30 |
| 14 | track | 0 | 1 starts in TRACK, 0 in ACQUIRE |
| 15 | enable | 0 | 1 applies the preset |

PRESET_FRACTION bits 13:0 hold the fine fraction in units of 2^-14 code.

GAIN sets the gears and the window thresholds.

| Bits | Field | Reset | Meaning |
|---|---|---|---|
| 3:0 | first | 4 | Ki shift of the first gear |
| 7:4 | last | 12 | Ki shift of the last gear |
| 11:8 | balanced | 8 | largest difference between the signs in a balanced window |
| 15:12 | one_sided | 12 | decisions of one sign that make a window one-sided, less 16 |

## 8. d_cosim wrapper

benches/cosim/loop_logic.sv wraps neetick_ctrl for ngspice 45's d_cosim on Icarus (simulation "ivlng"). It is compiled with its parameters at the top level, for example `iverilog -g2012 -s loop_logic -Ploop_logic.PRESET_BAND=9 -o loop_logic.vvp benches/cosim/loop_logic.sv rtl/*.sv`. The parameters are listed below.

| Parameter | Default | Use |
|---|---|---|
| PRESET_BAND | 16 | PRESET band |
| PRESET_INTEGER | 16 | PRESET fine integer |
| PRESET_FRACTION | 0 | PRESET_FRACTION, in units of 2^-14 |
| START_TRACK | 1 | 1 starts in TRACK, 0 in ACQUIRE |
| GAIN | 0xC8C4 | whole GAIN register |
| DIV_SEL | 2 | CTRL div_sel |

The wrapper writes PRESET (with its enable set), PRESET_FRACTION, GAIN and CTRL on the 5th to 8th rising edges of ref after rst_n is released, through the register port as a host would. Each input line keeps its last known level, because adc_bridge passes X while an edge crosses its threshold and X on ref would count as an edge.

The Icarus shim connects the leftmost bit of each port first and carries at most 32 bits a port. The wrapper therefore declares in_vec[0:3] and splits out_vec into out_vec_low[0:31] and out_vec_high[32:55], so an instance lists its nodes in bit order: `[ref fb early rst_n]` and `[o0 o1 ... o55]`. The bits are given below.

| Bits | Direction | Contents |
|---|---|---|
| in 0 | in | ref |
| in 1 | in | fb |
| in 2 | in | early |
| in 3 | in | rst_n |
| out 2i (i = 0 to 15) | out | ~fine[2i], so the line driver gives fn(i) |
| out 2i+1 | out | fine[2i+1], so the line driver gives fpb(i) |
| out 36:32 | out | ~band[4:0] |
| out 37 | out | ~run |
| out 38 | out | ~pfd_en |
| out 39 | out | ~div_rst_n |
| out 41:40 | out | ~div_sel[1:0] |
| out 42 | out | lock, observation only |
| out 43 | out | lol, observation only |
| out 48:44 | out | fine code in use, observation only |
| out 49 | out | 1 in TRACK, observation only |
| out 55:50 | out | 0 |

A deck that uses the wrapper must note three things. The d_cosim model needs `delay=1p`, because its default delays every output by 1 ns. sim_args must name the compiled file exactly (for example `loop_logic.vvp`), because a missing file is only a warning and the run goes on without logic. adc_bridge can move an edge by up to one time step.

## 9. Verification

tests/test_rtl.py compiles each testbench in tests/logic/ with iverilog -g2012 and runs it with vvp. Every bench ends with the line `PASS cases=N failures=0` or `FAIL cases=N failures=M`, and a bench that does not compile, does not finish or prints no verdict fails. The top-level benches also count, at every falling edge of ref after reset, any unknown output and any fine word that is not the thermometer of the code in use.

The benches are listed below with their results from the RTL in Icarus 13.

| Bench | Covers | Cases |
|---|---|---|
| tb_integral | sign of the accumulator, step size at each gear, clamp at 0 and 30 | 41 |
| tb_delta_sigma | sum over 2^14 cycles for ten fractions, within one count | 40 |
| tb_thermometer | decode of all 32 codes and the half-leg order | 67 |
| tb_gears | gear steps on balanced windows, thresholds and gears from GAIN | 30 |
| tb_lock | lock, lol only after two one-sided windows, clearing on state change | 34 |
| tb_preset | RESET outputs, PRESET to TRACK and ACQUIRE, start timing, registers, div_sel, enable, restart | 53 |
| tb_reset_x | no unknown output under random decisions, writes and resets (seed 1) | 762 |
| tb_loop_logic | wrapper bit map and polarity, parameters, X on the inputs | 2717 |
| tb_closed_loop | acquisition and lock against a sampled loop with Kp = 0.13 and 1.5 ps of noise (seed 7) | 11 |

In tb_closed_loop the loop locked 352 cycles after entering ACQUIRE at fine 16 with the target at 20.3, and held lock for 4096 cycles with no lol. A step of the target to 25.0 set lol once, and lock returned after 384 cycles.

benches/cosim_smoke.sp runs the wrapper under d_cosim in ngspice with pulse sources and no devices (`ngspice -b benches/cosim_smoke.sp` from the repository root), and test_rtl.py runs it as well. It is not a signoff bench. With band 9 and fine integer 21 preset, run and div_rst_n rose 17.16 reference cycles after rst_n, lock rose after 49.16 cycles, and the observed code was 21 in TRACK at the end of the run.

## 10. Not built yet

The band search, the fine preset, the frequency monitor, CAL_FAIL, the band hop at integer 0 or 30 and the monitor registers 6 to 10 are not built yet. Their state codes and register addresses are reserved as shown above.
