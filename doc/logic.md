# Neetick loop logic

## 1. Design

The loop logic, neetick_ctrl, closes the integral path of the PLL and runs its start-up, calibration and self-test monitor. It is synthesisable SystemVerilog in rtl/, one module a file. Every flop is clocked by ref except the frequency counter, which counts fb in its own domain and passes its count to ref in Gray code. The BBPD decision early is sampled on the falling edge of ref and used on the next rising edge.

The modules are listed below.

| Module | File | Function |
|---|---|---|
| neetick_ctrl | rtl/neetick_ctrl.sv | top level, decision capture, band and line registers |
| reset_sync | rtl/reset_sync.sv | two-flop reset synchronizer |
| register_block | rtl/register_block.sv | host registers |
| sequencer | rtl/sequencer.sv | states, gears, lock, lol and band steps |
| fb_counter | rtl/fb_counter.sv | fb edge count and Gray crossing to ref |
| calibration | rtl/calibration.sv | band search, fine preset, band register and band step fit |
| lock_detector | rtl/lock_detector.sv | decision counts over 32-cycle windows |
| accumulator | rtl/accumulator.sv | integral accumulator with clamp |
| delta_sigma | rtl/delta_sigma.sv | first-order modulator and fine code register |
| thermometer | rtl/thermometer.sv | code to line decode |
| monitor | rtl/monitor.sv | open-loop frequency and gain counts |

## 2. Ports

The ports of neetick_ctrl are listed below. Because ref is a SystemVerilog keyword, the port is declared as the escaped identifier `\ref ` and connected by that name.

| Port | Width | Direction | Use |
|---|---|---|---|
| ref | 1 | in | reference clock, 400 MHz |
| fb | 1 | in | divided clock, clocks the frequency counter alone |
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

rst_n passes through two flops before it releases the rest of the logic. The sequencer then spends 16 cycles in RESET, so run and div_rst_n rise together on the 18th rising edge of ref after rst_n is released (with pfd_en when PRESET starts the loop closed). Writes are accepted from the third edge, and a PRESET written by the 17th edge sets the start of the loop.

The frequency counter is a 13-bit binary counter on the rising edge of fb with a Gray-coded copy, also clocked by fb. A monitor window of 4096 cycles holds about 4096 fb edges in lock and up to about 4400 at a gain code far from the lock code, which a 10-bit count would wrap four times. The band search and fine preset take the low 10 bits, so their counts are as before. Two flops on ref synchronize the Gray word, and it is decoded back to binary in the ref domain. One bit of the Gray word changes per fb edge, so a sample taken during a change reads the old or the new count. Windows are timed in the ref domain and the count of a window is the difference of two decoded samples, so the synchronizer's latency cancels and a count is good to one fb edge. The fb domain is reset by the same internal reset as the rest of the logic. It needs no synchronizer of its own because fb stands still while the divider is held reset.

## 4. Sequencer

The state encoding is shown below. An unused code returns to RESET.

| Code | State | run | pfd_en | div_rst_n | Leaves when |
|---|---|---|---|---|---|
| 0 | RESET | 0 | 0 | 0 | 16 cycles with CTRL enable set |
| 1 | BAND_SEARCH | 1 | 0 | 1 | the fifth search bit is decided |
| 2 | FINE_PRESET | 1 | 0 | 1 | a preset is accepted (ACQUIRE) or the target is out of range (CAL_FAIL) |
| 3 | ACQUIRE | 1 | 1 | 1 | a window that is not one-sided brings Ki to the last gear |
| 4 | TRACK | 1 | 1 | 1 | a repeated one-sided window at the first gear after one there, or a band step |
| 5 | MONITOR | 1 | 0 | 1 | the three counts of the monitor are done (ACQUIRE, section 8) |
| 6 | CAL_FAIL | 0 | 0 | 0 | a restart, a div_sel change, enable low or rst_n |

RESET holds band 16 and fine 16 and leaves for BAND_SEARCH. When the PRESET enable bit is set, RESET instead holds PRESET's band and fine integer, the accumulator holds the fine integer and PRESET_FRACTION, and the sequencer goes straight to the start state that PRESET names (ACQUIRE or TRACK), skipping the search. The preset codes are applied as soon as they are written, so the code lines have settled before the DCO starts.

ACQUIRE starts at the first gear. Each window that is not one-sided moves Ki down by one gear, a factor of 4 (two steps of the shift), and a one-sided window holds the gear. The window that brings Ki to the last gear also hands over to TRACK. With the reset value of GAIN the gears are 2^-4, 2^-6, 2^-8, 2^-10 and 2^-12, so four windows reach TRACK when none is one-sided. A balanced window is not required here. The proportional path decays only about 0.86 a cycle, so successive decisions are correlated, and even at lock only about half of the windows are balanced (56 % at 0.75 ps of DCO noise a cycle, 44 % at 1.5 ps). Waiting for one at every gear made ACQUIRE take up to 448 cycles at 0.75 ps a cycle (section 11.4). A start in TRACK from PRESET uses the last gear from the first cycle.

In TRACK the gear follows the error. A window that is one-sided with the same sign as the window before it raises Ki by one gear, toward GAIN's first gear and never past it. A single one-sided window, or two of opposite sign, hold the gear. Near lock the decisions are correlated by the proportional path's decay of about 0.87 a cycle, so a window holds about two independent samples and a quiet loop gives a one-sided window now and then, while a frequency error keeps its sign from window to window (doc/failures/logic-track-correlated-raise.md). A window that is not one-sided sets lock and clears lol, and a balanced window also lowers Ki by one gear, never below GAIN's last gear. lock therefore rises at the end of the first TRACK window that is not one-sided, so after two such windows in a row, counting the ACQUIRE window that handed over. It stays high while the gear is raised. lol is set only by a repeated one-sided window taken at the first gear when the window before it was also one-sided at the first gear, and the loop then returns to ACQUIRE at the first gear. From the last gear of the reset GAIN a steady frequency error therefore sets lol after seven one-sided windows (224 cycles): the first holds, four raise Ki to 2^-4, the sixth is decided there after a window at 2^-6, and the seventh sets lol. STATUS[15:12] shows the gear in use.

A CTRL write that changes div_sel, or that sets the restart bit, returns the loop to RESET from any other state, CAL_FAIL and MONITOR included, and a new band search follows. Clearing the CTRL enable bit does the same and holds RESET. The new div_sel reaches the divider only in RESET, while the divider is held reset. In RESET these writes do not restart the count, so the host can set div_sel during start-up.

## 5. Band search and fine preset

The search is a successive approximation on the five band bits, made with the DCO running, the divider released and the PFD off. The fine code stays at 16 throughout. Each bit is tried in turn from bit 4 down. After each band change the logic waits 4 cycles, then counts fb over a window of 32 cycles for bits 4 to 2, 64 cycles for bit 1 and 256 cycles for bit 0. A larger band is slower, so the trial bit is kept while the count is at least the target less half a band step, and cleared otherwise. The search then ends on the band whose fine 16 lies nearest the target. The whole search takes 436 cycles.

At lock fb runs at the reference frequency for every ratio, so the target count is the window length itself (32, 64 or 256), and div_sel enters through the divider. Half a band step is taken as 1/64 of the window's count (1.6 %). With a bank that adds the same capacitance for every band, the band step shrinks from about 5.6 % at band 0 to about 2 % at band 31, so this is half a step near the middle of the range. A count is good to one edge, which is 1.6 % of a 64-cycle window, so near band 31 the search can end one band off. FINE_PRESET then makes up the difference with the fine code.

FINE_PRESET sets the fine integer from the last 256-cycle count. Each fine code moves the period by 1/490 to 1/405 of itself over bands and corners (model bench fits of the 20 nm DCO at commit 7b1a674), so the 256-cycle count moves by 0.53 to 0.63 of a count per code and the preset is 16 + 7/4 × (256 − count), rounded to the nearest code. When the search kept bit 0, the last count was taken at the chosen band and the preset is set on the first cycle of FINE_PRESET. When the search cleared bit 0, the last count was taken at the band above, so FINE_PRESET counts 256 cycles again at the chosen band first (261 cycles in all). The fitted band step cannot replace that count. It is one straight line over the whole range, while the band step shrinks from band 0 to band 31, and a Python estimate of the search and fit on the typed-in period maps put it 4 to 71 % (0.6 to 5.8 codes) from the local step at the nine lock targets, against the one count (1.75 codes) of the preset itself. The rules for the preset are given below, in the order they are applied.

| Preset | Band | Action |
|---|---|---|
| 2 to 28 | any | accepted, ACQUIRE |
| above 28 | 0 | accepted if at most 30, otherwise CAL_FAIL |
| below 2 | 31 | accepted if at least 0, otherwise CAL_FAIL |
| outside 2 to 28 | other, after a recount | accepted, held to 0 to 30, ACQUIRE |
| above 28 | other, first count | band − 1, count again |
| below 2 | other, first count | band + 1, count again |

CAL_FAIL therefore means that the target lies beyond band 0 at fine 30 or beyond band 31 at fine 0. It stops the DCO, holds the divider reset and sets the cal_fail bit of STATUS.

The search also fits a straight line to its five counts against band, each count scaled to a 256-cycle window, by least squares. A serial divider, started on entry to FINE_PRESET, takes 40 cycles to turn the slope into the band step in fine codes (two codes per count of slope, up to 20 % more than the 20 nm DCO needs, which ACQUIRE takes up) with 14 fraction bits, held to at most 30 plus the largest fraction. The fit is used by the band steps of section 6 alone, so the preset does not wait for it, and the divider finishes in ACQUIRE when the preset is accepted at once. A band step needs two closed-loop windows, so the fitted step is always in place first. After a PRESET start no search counts exist, and the band step is 16 codes.

## 6. Integral path

The accumulator holds 5 integer and 14 fraction bits. An early decision means the DCO is fast, so Ki is subtracted, and a late decision adds Ki. A larger code gives a faster DCO. Ki is 2^-s codes, where s is the gear's shift (at most 14). The accumulator is held between 0 and 30 plus the largest fraction, so the integer part never leaves 0 to 30.

The modulator adds the 14-bit fraction to its own residue every cycle in ACQUIRE and TRACK, and the carry adds one to the integer part. The fine code in use is therefore 0 to 31, and over 2^14 cycles its sum equals the integer times 2^14 plus the fraction, within one count. Outside ACQUIRE and TRACK the residue is cleared and the code is the integer part. A fraction near a whole code leaves the code on one value for about the inverse of its distance from that code in cycles, 33 cycles at 0.03. The first order is kept because its phase error stays within one code for one cycle, the least that whole codes allow, and the windows of section 7 accept these rests. A second-order MASH 1-1 broke the rests up but raised the noiseless loop's error past the 2 ps that the logic bench allows a settled noiseless case (doc/failures/logic-modulator-rest-holds-lock.md).

Code k turns on lines fine[j] for every j below k, in the order N0, P0, N1, P1 and so on. fine[31] is never on.

The band steps when the integer part has rested at 30 or at 0 through two successive one-sided windows, in ACQUIRE or in TRACK. Resting means that the integer held that value on every cycle of the window. A clamp reached during phase capture leaves within a window, so it does not move the band. At 30 the band moves down by one (faster) and the band step is taken off the accumulator. At 0 the band moves up by one and the step is added. The loop then returns to ACQUIRE at the first gear, and from TRACK it also sets lol. The band stops at 0 and 31 and never wraps. When a step is called for there, the band stays, and the band_stuck bit of STATUS is set until a window ends with the integer no longer resting, or until RESET.

## 7. Lock detector

The detector counts early decisions over windows of 32 cycles in ACQUIRE and TRACK. A window is balanced when the counts of the two signs differ by at most the GAIN balanced threshold (8). It is one-sided when either sign has at least the GAIN one-sided threshold (28). The sequencer uses each window as section 4 describes. Every state change clears the window and the record of a one-sided window at the first gear.

A noiseless loop whose resting code falls within a few Ki of a whole code holds that code on every cycle, so the error rests just on one side of the flop until the accumulator has moved far enough for one other code to come out. At Ki = 2^-12 that takes up to sqrt(2/Ki), about 91 cycles, and a target a few hundredths of a code off a whole code leaves the modulator on one code for about 33 cycles at a time. Such rests give single one-sided windows and windows that are neither balanced nor one-sided. Under the TRACK rules of section 4 a single one-sided window moves nothing and a window that is not one-sided sets lock, so the rests neither raise the gear nor hold lock off (doc/failures/logic-gears-noiseless-idle.md, doc/failures/logic-modulator-rest-holds-lock.md). A steady frequency error keeps one sign for far longer, and is flagged 224 cycles (0.56 µs) after it starts. A divider that an upset leaves outside its Johnson sequence keeps the flop's decisions balanced, so lock stays high and lol is not set (Clock blocks, section 1). A restart or RESET recovers it.

lock is high only in TRACK. lol is a status flag. It is set on a steady frequency error, stays set through ACQUIRE, and is cleared when lock rises again or in RESET.

## 8. Monitor

The monitor checks the DCO with the loop held open. It counts fb over windows of 4096 reference cycles, once at the code the loop held and twice at fixed fine codes 16 apart, and reports the first count and the difference of the other two. One count is 0.024 % of the frequency. In lock fb runs at the reference rate at every ratio, so a locked loop counts 4096.

The host requests the monitor by writing CTRL with the monitor bit set, and the bit clears itself as restart does. The sequencer takes the request only in TRACK with lock high. A request in any other state, or in TRACK before lock, is dropped and sets STATUS bit 7 (request_dropped), which stays set until a request is taken or rst_n is asserted. A dropped request changes nothing else, so a band search in progress goes on as before.

When the request is taken, the sequencer enters MONITOR, the done and pass bits clear and MON_COUNT and MON_GAIN read 0. pfd_en falls and the accumulator is frozen. The three counts are listed below in the order they are made. Each starts after 8 cycles of settling, which cover the code register and the two-flop synchronizer, so MONITOR lasts 12,312 cycles (30.8 µs).

| Count | Fine code | Window | Result |
|---|---|---|---|
| frequency | the held code, with the modulator dithering the frozen fraction | 4096 cycles | MON_COUNT |
| low | MON_CODE, modulator stopped | 4096 cycles | held inside the monitor |
| high | MON_CODE + 16, modulator stopped | 4096 cycles | MON_GAIN, the high count less the low count |

The two gain codes drive the thermometer decoder directly and never pass through the accumulator, whose integer clamps at 30. CODES keeps showing the modulator's code during the gain counts, not the code on the lines. MON_CODE is 4 bits wide, so both codes lie within 0 to 31. When the last count ends, STATUS bit 4 (monitor_done) is set, and STATUS bit 6 (monitor_pass) is set if MON_COUNT lies within MON_TOL of MON_TARGET. The sequencer then returns to ACQUIRE at the first gear, starting from the frozen accumulator, and the loop locks again. MON_COUNT and MON_GAIN are held until the next request.

A change of div_sel, a restart, enable low or rst_n during a count returns the loop to RESET. RESET clears the done and pass bits, so a count that was cut short leaves no pass bit, neither its own nor an earlier one.

## 9. Registers

The registers are 16 bits wide and share one write port on ref. rdata is combinational from addr. Addresses 11 to 15 read 0 and ignore writes. Addresses 0 to 5 keep the layout that benches/cosim/loop_logic.sv uses. With the band search, STATUS bit 2 (cal_fail) shows CAL_FAIL, where it read 0 before, and bit 5 (band_stuck) takes a bit that was reserved.

| Address | Name | Access | Reset |
|---|---|---|---|
| 0 | CTRL | read and write | 0x0005 |
| 1 | STATUS | read | |
| 2 | CODES | read | |
| 3 | PRESET | read and write | 0x1010 |
| 4 | PRESET_FRACTION | read and write | 0x0000 |
| 5 | GAIN | read and write | 0xC8C4 |
| 6 | MON_TARGET | read and write | 0x1000 |
| 7 | MON_TOL | read and write | 0x0002 |
| 8 | MON_COUNT | read | 0x0000 |
| 9 | MON_GAIN | read | 0x0000 |
| 10 | MON_CODE | read and write | 0x0008 |

CTRL holds the run controls.

| Bits | Field | Reset | Meaning |
|---|---|---|---|
| 0 | enable | 1 | 0 holds RESET |
| 2:1 | div_sel | 2 | divider ratio, 2 divides by 8 |
| 3 | monitor | 0 | writing 1 requests the monitor (section 8), reads 0 |
| 4 | restart | 0 | writing 1 returns to RESET, reads 0 |

STATUS shows the loop's condition.

| Bits | Field | Meaning |
|---|---|---|
| 0 | lock | lock output |
| 1 | lol | lol output |
| 2 | cal_fail | the sequencer is in CAL_FAIL |
| 3 | band_limit | band is 0 or 31 |
| 4 | monitor_done | the counts of the last monitor request are done |
| 5 | band_stuck | a band step was called for at band 0 or 31 (section 6) |
| 6 | monitor_pass | MON_COUNT lay within MON_TOL of MON_TARGET when the counts were done |
| 7 | request_dropped | a monitor request was dropped since the last one taken |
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
| 15 | enable | 0 | 1 applies the preset and skips the band search |

PRESET_FRACTION bits 13:0 hold the fine fraction in units of 2^-14 code.

GAIN sets the gears and the window thresholds.

| Bits | Field | Reset | Meaning |
|---|---|---|---|
| 3:0 | first | 4 | Ki shift of the first gear |
| 7:4 | last | 12 | Ki shift of the last gear |
| 11:8 | balanced | 8 | largest difference between the signs in a balanced window |
| 15:12 | one_sided | 12 | decisions of one sign that make a window one-sided, less 16 |

The monitor registers hold the fields below.

| Register | Bits | Reset | Meaning |
|---|---|---|---|
| MON_TARGET | 15:0 | 4096 | expected frequency count |
| MON_TOL | 15:0 | 2 | largest difference between MON_COUNT and MON_TARGET that passes |
| MON_COUNT | 12:0 | 0 | fb edges in the frequency count |
| MON_GAIN | 15:0 | 0 | high count less low count, two's complement |
| MON_CODE | 3:0 | 8 | fine code of the low count |

## 10. d_cosim wrapper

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

## 11. Verification

### 11.1 Unit testbenches

tests/test_rtl.py compiles each testbench in tests/logic/ with iverilog -g2012 -Wall and runs it with vvp. Every bench ends with the line `PASS cases=N failures=0` or `FAIL cases=N failures=M`, and a bench that does not compile, does not finish or prints no verdict fails. The top-level benches also count, at every falling edge of ref after reset, any unknown output and any fine word that is not the thermometer of the code in use.

The benches are listed below with their results from the RTL in Icarus 13. tb_calibration runs its own oscillator on fb. The others that include tests/logic/host.svh drive fb as a copy of ref, and those that close the loop start it from PRESET.

| Bench | Covers | Cases |
|---|---|---|
| tb_integral | sign of the accumulator, step size at each gear, clamp at 0 and 30 at the end bands, no band wrap | 48 |
| tb_delta_sigma | sum over 2^14 cycles for ten fractions, within one count | 40 |
| tb_thermometer | decode of all 32 codes and the half-leg order | 67 |
| tb_gears | gear steps in ACQUIRE and TRACK, raises on repeated windows of one sign only, first and last gear stops, thresholds and gears from GAIN, adjacent gears | 100 |
| tb_lock | lock on a window that is not one-sided, lol only on a repeated window at the first gear after one there, seven windows from the last gear, alternating signs, clearing on state change, a single gear | 62 |
| tb_preset | RESET outputs, PRESET to TRACK and ACQUIRE, search without PRESET, start timing, registers and their reset values, div_sel, enable, restart | 54 |
| tb_calibration | Gray crossing, search bits and windows, fit, FINE_PRESET rules, CAL_FAIL, restart, div_sel, band steps | 91 |
| tb_reset_x | no unknown output under random decisions, writes and resets (seed 1) | 762 |
| tb_monitor | requests dropped in RESET and before lock, counts of 4096 with fb tied to ref, MON_CODE 8, 0 and 15 on the lines, accumulator frozen and pfd_en low through MONITOR, pass bit at MON_TARGET 4096, 4098, 4094 and 4099 with MON_TOL 2, results held after the loop locks again, restart during a count | 50 |
| tb_loop_logic | wrapper bit map and polarity, parameters, X on the inputs | 2717 |
| tb_closed_loop | acquisition and lock against a sampled loop with Kp = 0.13 and 1.5 ps of noise (seed 7), the last gear held for 4096 cycles, small and large frequency steps | 18 |

tb_calibration runs its own oscillator, whose period is T0 (1 + 0.056 band) (1 − code/512), with T0 set to put the target at a chosen band and real code. It checks that the decoded count trails the true fb edge count by at most one edge on every cycle, that the Gray word changes one bit at a time, and that the search takes 436 cycles. Targets at fine 16 of bands 3, 11, 16, 24 and 29 must end within one band of the target with the preset period within 0.8 % of it. Targets at band 31 code 1 and at band 0 code 29.5 must be accepted at the end band without a band step, a target at band 20 code 30.5 may take one step and must then recount, and targets 3 % beyond either end must end in CAL_FAIL. The fitted band step at band 16 must lie within 35 % of the local step. The band step is checked in TRACK from integer 30 and in ACQUIRE from integer 0 up to band 31, where the band must stop and STATUS must flag it.

In tb_closed_loop the loop locked 224 cycles after entering ACQUIRE at fine 16 with the target at 20.3, and held lock and the last gear for 4096 cycles with no lol. A step of the target to 21.0 (0.7 code, about 0.15 %) raised the gear and kept lock, and the gear was back at 2^-12 after 736 cycles (288 with the rule of commit 5173e55, which lowered it on a balanced window as well but raised it on any one-sided window). A further step to 25.7 (4.7 codes) kept lock for six windows and set lol in the seventh, and lock returned after 192 cycles. These figures come from the RTL of commit 335e208.

benches/cosim_smoke.sp runs the wrapper under d_cosim in ngspice with pulse sources and no devices (`ngspice -b benches/cosim_smoke.sp` from the repository root), and test_rtl.py runs it as well. It is not a signoff bench. With band 9 and fine integer 21 preset, run and div_rst_n rose 17.16 reference cycles after rst_n, lock rose after 49.16 cycles, and the observed code was 21 in TRACK at the end of the run.

### 11.2 Closed-loop harness

neetick/logic_loop.py runs neetick_ctrl in Icarus under cocotb and closes the loop around the loop model's Plant (neetick/model.py). It drives ref at 400 MHz. One picosecond after each rising edge it reads the outputs, decodes band and the thermometer code, and calls the plant's step with band, code, run, pfd_en and div_rst_n. It drives fb high at every returned edge time and low half a reference period later, and drives the plant's decision on early one picosecond after the next rising edge, so the falling-edge capture sees it. While the divider is held reset, a change of div_sel gives the plant the new ratio. The plant carries two kinds of noise. jitter_s is white timing noise on every fb edge, and period_jitter_s is the DCO's own noise, which walks the ring's phase by a fresh draw each reference cycle until the loop takes it out. A case can shift the plant's period map by a constant factor (period_scale), change that factor at a given cycle to make a supply step, write PRESET or any other register during RESET, change div_sel or set the restart bit. It can request the monitor at a given cycle or once lock has held a given number of cycles, change div_sel, restart or pulse rst_n a given number of cycles after that request, and read MON_COUNT and MON_GAIN once STATUS shows the counts done. All cases of a run share one Icarus session, each starting with four cycles of rst_n low, and every run is bounded by a count of reference cycles. Any unknown output or any fine word that is not a thermometer code ends a case as failed.

lock_time_us(parameters, ratio, folder, seed) gives the time from the release of rst_n to the rise of the lock that holds, band search included. A lock holds when lock stays high from its rise to the end of the run and for at least 256 cycles. The run is limited to 4000 cycles, and LogicLoopError is raised if no lock holds by then. tests/test_logic_loop.py checks the harness against a small stand-in plant of its own.

### 11.3 Logic bench

benches/logic.py is the command bench logic. It runs once, with the typed-in model parameters of every corner (model.parameters_for), and prints failures, cases, unknown_outputs and cpu_minutes, with false_lol_events (lol rises over the gear sweep) and capture_band_changes (band changes over the capture cases) for the design review's counts, and settled_misses (cases whose settled error alone is over its limit). Every case and its detail are printed on stderr, each marked pass or MISS. Fixed seeds are used throughout. The cases carry the typical corner's recorded noise from the random jitter estimate (Random jitter estimate, section 3): the DCO's accumulating walk of 0.225 ps rms a cycle (period_jitter_s) and 1.735 ps rms of white noise on every fb edge (jitter_s), for a sigma_e of 2.58 ps at the flop. The cases before commit 032596b carried 0.75 ps a cycle of walk alone and took sigma_e as 1.5 ps. The gear sweep alone keeps white flop noise (jitter_s), because it sets sigma_e directly, down to a noiseless rest. A target that the typed-in DCO does not place where a case needs it is made by scaling the plant's period map, and the case states where the target lies.

The cases and their pass rules are listed below.

| Case | Runs | Setting | Pass rule |
|---|---|---|---|
| reset_known | 1 | fb and early at X while rst_n is low | no output sample holds X or Z |
| lock | 9 | every corner, 2.4, 2.8 and 3.2 GHz, from reset with the band search | lock holds within 1200 cycles (3 µs), settled error within sigma_e + 2 ps rms |
| idle | 18 | every corner and ratio, no noise, target at 0.03 and 0.97 of a code above the whole code below the lock point, from reset | lock holds within 1200 cycles, settled error within 2 ps rms |
| band_boundary | 1 | target half-way between fine 16 of bands 15 and 16 | lock holds within 1200 cycles |
| band_0, band_31 | 2 | target at code 16 of the end band | lock holds within 1200 cycles at that band |
| band_31_code_1_2.4ghz | 1 | 2.4 GHz at band 31, code 1 | lock holds within 1200 cycles at band 31 |
| beyond_band_0, beyond_band_31 | 2 | target 3 % beyond band 0 at fine 30 or band 31 at fine 0 | CAL_FAIL with cal_fail set |
| gears | 33 | PRESET into ACQUIRE at fine 16, target at 16 plus a fraction of 0 to 0.9 in steps of 0.1 and 0.95, sigma_e of 0, 1.5 and 3 ps | lock holds with no lol, settled error within sigma_e + 2 ps rms |
| capture | 4 | PRESET into ACQUIRE at code 2 for a target at 2.5 and at code 29 for a target at 28.5, first fb edge 1.2 ns late or early | no band change, lock holds, settled error within 3.5 ps rms |
| step | 18 | every corner, PRESET into TRACK at reset GAIN at the band and real code of 3.2 GHz, then the DCO period stepped by ±0.015, ±0.15 or ±1.5 % at cycle 300 | locked in TRACK before the step, a band step only after the code has reached 0 or 31, the error settles, and for ±0.015 and ±0.15 % no lol and no band step, for ±1.5 % a lock that holds at the end |
| supply_step | 1 | target at band 16, code 20, then the DCO 3 % slower at cycle 1100 | exactly one band step, to band 15, then lock holds again |
| rest_band_0 | 1 | PRESET TRACK at band 0, code 28, then the DCO 3 % slower | band stays 0, band_stuck set |
| rest_band_31 | 3 | PRESET TRACK at band 31, code 3, then the DCO 3, 2 or 1 % faster | band stays 31, band_stuck set |
| div_sel_change | 1 | lock at divide by 8, then div_sel for divide by 6 at cycle 1100 | RESET and a new search, then lock holds again |
| restart | 1 | lock at divide by 7, then the restart bit at cycle 1100 | RESET and a new search, then lock holds again |
| monitor_pass, monitor_fail | 6 | from reset at 2.4, 2.8 and 3.2 GHz with MON_CODE 0, 15 and 8, the monitor requested after 256 cycles of lock, MON_TARGET 4096 or 4104 with MON_TOL 2 | MON_COUNT within 2 of 4096, pass bit set for 4096 and clear for 4104, MON_GAIN above 0, both gain codes seen on the lines, lock holds again within 1200 cycles of the counts' end |
| monitor_in_search | 1 | lock at divide by 8, the monitor requested at cycle 200 during the band search | request_dropped set, MONITOR never entered, bands and codes up to ACQUIRE as in lock_tt_0p70v_25c_3.2ghz, lock holds |
| monitor_ratio_in_count, monitor_restart_in_count, monitor_reset_in_count | 3 | a first monitor count that passes, then a second request cut by div_sel for divide by 6 in its frequency count, by the restart bit in its low-code count, or by 3 cycles of rst_n in its high-code count | RESET follows, neither done nor pass is left set, lock holds again, no unknown output |

The harness makes an entry error by running the plant's DCO slow for the first reference cycle only. The first fb edge can't come before a whole divided period, so an early entry of 1.2 ns is made as fb 1.3 ns late at the first edge, which is 1.2 ns early against the second. The model's PFD acts on the first edge, so both capture cases start from the late side and pull the code up. The integer rests at 30 for a few cycles in the cases at 28.5, but the early side of the clamp at code 2.5 is not reached by this plant.

The settled error is the rms phase error at the flop over the last 128 cycles of the run. It catches a modulator that has lost its fraction, which lock and lol alone do not (doc/failures/logic-carry-fault-unseen.md).

Each step case prints its lol events, its peak |error| from the step on and its settling time. The error has settled at the first cycle from which every later 32-cycle window, counted from the step, has an rms distance from the resting error within sigma_e + 2 ps (3.5 ps). The resting error is the mean over the last 128 cycles, so the flop offset does not count as an error. The period steps of ±0.015, ±0.15 and ±1.5 % are those of 0.1, 1 and 10 mV of supply at the slow corner. The integer rests at its clamp as code 31 or 0, so a band step is allowed only after one of those codes has been seen.

The results below come from `signoff sim signoff/neetick.toml logic --corner tt_0p70v_25c` at commit 073b48c, on the RTL in Icarus 13 driving the typed-in model parameters of the 20 nm DCO, not the schematic, with the typical corner's noise (walk 0.230 ps a cycle, sigma_e 2.58 ps). The bench printed failures = 0, cases = 106, false_lol_events = 0 (gear sweep), capture_band_changes = 0, settled_misses = 0, unknown_outputs = 0 and cpu_minutes = 0.55. The 96 cases that came before the monitor gave the same figures as at commit 43ccaea. Cycles are counted from the release of rst_n.

| Case | Result |
|---|---|
| reset_known | pass, no unknown sample |
| lock, tt_0p70v_25c | pass, lock held from 1.54, 2.43 and 1.70 µs at 2.4, 2.8 and 3.2 GHz (bands 21, 16, 11), 2.50 to 2.80 ps rms |
| lock, ss_0p665v_125c | pass, 2.27, 1.70 and 1.70 µs (bands 12, 7, 3), 2.08 to 2.33 ps rms |
| lock, ff_0p735v_m40c | pass, 2.43, 1.62 and 2.35 µs (bands 30, 23, 18), 2.37 to 2.86 ps rms |
| idle, 18 runs | pass, no noise, lock held from 1.54 to 2.59 µs (the latest ff_0p735v_m40c, 2.4 GHz, fraction 0.03), 1.12 to 1.86 ps rms |
| band_boundary | pass, lock from 1.78 µs at band 17 |
| band_0, band_31 | pass, lock from 2.43 and 1.70 µs at the end band |
| band_31_code_1_2.4ghz | pass, lock from 1.54 µs at band 31 |
| beyond_band_0, beyond_band_31 | pass, CAL_FAIL with cal_fail set |
| gears | pass in all 33 runs, no lol, lock from cycle 178 to 242, 1.41 to 3.65 ps rms |
| capture | pass in all 4 runs, no band change, lock from cycle 242, 2.55 to 2.65 ps rms |
| supply_step | pass, band 16 to 15 in one step, lock again from cycle 1739 |
| rest_band_0 | pass, band stayed 0, band_stuck set |
| rest_band_31, 3, 2 and 1 % | pass, band stayed 31, band_stuck set |
| div_sel_change | pass, lock again from cycle 1715 at band 21 |
| restart | pass, lock again from cycle 2071 at band 16 |
| monitor_pass, monitor_fail, 2.4 GHz, MON_CODE 0 | pass, MON_COUNT 4096, MON_GAIN 151, pass bit 1 and 0, lock again 224 cycles after the counts |
| monitor_pass, monitor_fail, 2.8 GHz, MON_CODE 15 | pass, MON_COUNT 4096, MON_GAIN 154, pass bit 1 and 0, lock again after 160 cycles |
| monitor_pass, monitor_fail, 3.2 GHz, MON_CODE 8 | pass, MON_COUNT 4096, MON_GAIN 152, pass bit 1 and 0, lock again after 192 cycles |
| monitor_in_search | pass, request dropped and flagged, search unchanged, lock from cycle 679 as without the request |
| monitor_ratio_in_count | pass, RESET, no done or pass bit left, lock again from cycle 16312 at divide by 6 |
| monitor_restart_in_count | pass, RESET, no done or pass bit left, lock again from cycle 21376 |
| monitor_reset_in_count | pass, RESET, no done or pass bit left and no unknown output, lock again from cycle 25377 |

The step cases are listed below. Each started in TRACK at reset GAIN from PRESET at the band and code of 3.2 GHz (band 10, code 10.72 at tt, band 3, code 17.59 at ss and band 18, code 18.03 at ff), and every one passed with no band step.

| Corner | Step | lol events | Peak error, ps | Settled after, cycles |
|---|---|---|---|---|
| tt_0p70v_25c | +0.015 % | 0 | 8.2 | 0 |
| tt_0p70v_25c | −0.015 % | 0 | 10.4 | 0 |
| tt_0p70v_25c | +0.15 % | 0 | 31.9 | 192 |
| tt_0p70v_25c | −0.15 % | 0 | 39.3 | 224 |
| tt_0p70v_25c | +1.5 % | 1 | 272.8 | 320 |
| tt_0p70v_25c | −1.5 % | 1 | 344.4 | 320 |
| ss_0p665v_125c | +0.015 % | 0 | 8.8 | 0 |
| ss_0p665v_125c | −0.015 % | 0 | 9.2 | 0 |
| ss_0p665v_125c | +0.15 % | 0 | 31.7 | 192 |
| ss_0p665v_125c | −0.15 % | 0 | 42.6 | 224 |
| ss_0p665v_125c | +1.5 % | 1 | 267.6 | 320 |
| ss_0p665v_125c | −1.5 % | 1 | 369.7 | 320 |
| ff_0p735v_m40c | +0.015 % | 0 | 9.1 | 0 |
| ff_0p735v_m40c | −0.015 % | 0 | 10.0 | 0 |
| ff_0p735v_m40c | +0.15 % | 0 | 29.0 | 224 |
| ff_0p735v_m40c | −0.15 % | 0 | 36.4 | 192 |
| ff_0p735v_m40c | +1.5 % | 1 | 265.6 | 288 |
| ff_0p735v_m40c | −1.5 % | 1 | 300.5 | 320 |

A step of 0.015 % (0.07 code) moves the error by about 3 ps, so its peak of 8 to 10 ps comes from the DCO's noise over the run. The 0.15 % steps raise the gear after two one-sided windows of one sign and are followed with lock held. The 1.5 % steps (about 7 codes) set lol after seven one-sided windows, and lock held again from cycle 722 to 754, 422 to 454 cycles after the step.

Earlier misses were made to pass by three changes. The divider holds fb high for half the divided period, so the flop reads a lead of up to 3 or 4 DCO periods as early and the band-31 cases rest at band 31 (doc/failures/logic-model-flop-window.md). lol needs more than the two or three one-sided windows that a noiseless rest can fill (section 7), so gears_0.95_0.0ps sets no false lol (doc/failures/logic-gears-noiseless-idle.md). The fine preset takes 7/4 of a code per count, so 2.4 GHz at band 31 code 1 is preset inside the range with the 20 nm DCO, where 2 codes a count gave −2 and CAL_FAIL.

The planted fault tests/faults/fault-dsm-carry.patch drops the modulator's carry. Applied to a copy of commit 073b48c and run there as `SIGNOFF_DIR=build/logic PYTHONPATH=. python3 benches/logic.py`, it made the bench print failures = 80 of 106 cases and settled_misses = 59, so both the logic_bench and logic_settled rows miss with it. The modulator itself is unchanged, so the patch applies as before.

### 11.4 Lock time over noise

The lock time depends on the DCO's noise, so it is taken as the worst over 16 fixed seeds (1 to 16) at each ratio and corner, band search included, with every run limited to 4000 cycles. studies/logic_lock_time.py runs all 288 cases of both noise levels in one Icarus session and prints the phases of the worst seed of each ratio. A run stops once lock has held 256 cycles, unless `--run-out` is given, which runs every case the whole 4000 cycles so that a later loss of lock shows. The figures below come from `PYTHONPATH=. python3 studies/logic_lock_time.py` at commit 11a761f, on the RTL in Icarus 13 driving the typed-in model of each corner. The run took 78 s of CPU.

`--edge-ps` adds white noise on every fb edge, and `--fractions` places the target at each given fraction of a code above the whole code below the model's lock point.

With the TRACK rules of section 4, `PYTHONPATH=. python3 studies/logic_lock_time.py --noise-ps 0 --seeds 1 --fractions 0 0.01 0.02 0.03 0.05 0.1 0.3 0.5 0.7 0.9 0.95 0.97 0.98 0.99` at commit 84e6f62 held lock within 1035 cycles (2.59 µs) in all 126 noiseless runs, the worst at ff_0p735v_m40c, divide by 6, fraction 0.03. The same study with `--noise-ps 0.25` (walk alone, no edge noise, 144 runs) gave a worst of 1035 cycles as well, at ff_0p735v_m40c, divide by 8, seed 8, with no lol. The phases of the worst run of each ratio are given below, in cycles.

| Corner | Ratio | Noiseless worst fraction | Lock | FINE_PRESET | ACQUIRE | TRACK | Walk 0.25 ps, worst seed | Lock | FINE_PRESET | ACQUIRE | TRACK |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 6 | 0.5 | 711 | 1 | 224 | 32 | 1 | 615 | 1 | 128 | 32 |
| tt_0p70v_25c | 7 | 0.1 | 1003 | 261 | 192 | 96 | 1 | 971 | 261 | 224 | 32 |
| tt_0p70v_25c | 8 | 0.5 | 1003 | 261 | 256 | 32 | 1 | 679 | 1 | 192 | 32 |
| ss_0p665v_125c | 6 | 0.99 | 1003 | 261 | 256 | 32 | 1 | 907 | 261 | 160 | 32 |
| ss_0p665v_125c | 7 | 0.97 | 839 | 1 | 288 | 96 | 15 | 711 | 1 | 224 | 32 |
| ss_0p665v_125c | 8 | 0.97 | 743 | 1 | 256 | 32 | 1 | 679 | 1 | 192 | 32 |
| ff_0p735v_m40c | 6 | 0.03 | 1035 | 261 | 288 | 32 | 2 | 1003 | 261 | 256 | 32 |
| ff_0p735v_m40c | 7 | 0.03 | 775 | 1 | 224 | 96 | 1 | 647 | 1 | 160 | 32 |
| ff_0p735v_m40c | 8 | 0.0 | 971 | 261 | 224 | 32 | 8 | 1035 | 261 | 288 | 32 |

RESET and BAND_SEARCH take 18 and 436 cycles in every run. TRACK now takes 32 cycles up to the lock in most worst runs, where the balanced window that the earlier rule waited for took up to 288. The remaining spread is the recount of FINE_PRESET and the windows of ACQUIRE.

The model bench runs the same logic on each corner's own fitted model with the corner's estimated walk, at 16 seeds a ratio, once with the edge noise at its bound and once at zero (Loop model, section 6). At commit 43ccaea (`signoff sim signoff/neetick.toml model --corner C -j 1`, model fitted to schematic runs) no seed of either set passed 3 µs. The cycles that the worst seed of each ratio spent in each state are listed below. RESET took 18 cycles and BAND_SEARCH 436 in every run.

| Corner | Ratio | Bound: seed, lock (µs) | FINE_PRESET, ACQUIRE, TRACK | Zero: seed, lock (µs) | FINE_PRESET, ACQUIRE, TRACK |
|---|---|---|---|---|---|
| tt_0p70v_25c | 6 | 1, 2.268 | 261, 160, 32 | 1, 2.268 | 261, 160, 32 |
| tt_0p70v_25c | 7 | 6, 2.427 | 261, 224, 32 | 1, 2.347 | 261, 192, 32 |
| tt_0p70v_25c | 8 | 1, 1.617 | 1, 160, 32 | 1, 1.537 | 1, 128, 32 |
| ss_0p665v_125c | 6 | 1, 2.507 | 261, 256, 32 | 5, 2.587 | 261, 288, 32 |
| ss_0p665v_125c | 7 | 7, 1.777 | 1, 224, 32 | 1, 1.777 | 1, 224, 32 |
| ss_0p665v_125c | 8 | 8, 1.617 | 1, 160, 32 | 3, 1.698 | 1, 192, 32 |
| ff_0p735v_m40c | 6 | 1, 2.427 | 261, 224, 32 | 2, 2.507 | 261, 256, 32 |
| ff_0p735v_m40c | 7 | 1, 1.698 | 1, 192, 32 | 1, 1.698 | 1, 192, 32 |
| ff_0p735v_m40c | 8 | 1, 2.347 | 261, 192, 32 | 1, 2.347 | 261, 192, 32 |

The paragraphs below record the study on earlier logic. With 0.75 ps rms of DCO noise a cycle every one of the 144 runs held lock within 1200 cycles (3 µs). The worst was 1099 cycles (2.75 µs) at ff_0p735v_m40c, divide by 8, seed 5, and the mean was 822 cycles. The phases of the worst seed of each ratio are given below, in cycles. TRACK counts the cycles until the lock that holds rises.

| Corner | Ratio | Seed | Lock | RESET | BAND_SEARCH | FINE_PRESET | ACQUIRE | TRACK |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 6 | 1 | 743 | 18 | 436 | 1 | 160 | 128 |
| tt_0p70v_25c | 7 | 1 | 1067 | 18 | 436 | 261 | 224 | 128 |
| tt_0p70v_25c | 8 | 8 | 775 | 18 | 436 | 1 | 192 | 128 |
| ss_0p665v_125c | 6 | 6 | 1067 | 18 | 436 | 261 | 128 | 224 |
| ss_0p665v_125c | 7 | 16 | 839 | 18 | 436 | 1 | 256 | 128 |
| ss_0p665v_125c | 8 | 8 | 775 | 18 | 436 | 1 | 192 | 128 |
| ff_0p735v_m40c | 6 | 4 | 1035 | 18 | 436 | 261 | 224 | 96 |
| ff_0p735v_m40c | 7 | 3 | 711 | 18 | 436 | 1 | 160 | 96 |
| ff_0p735v_m40c | 8 | 5 | 1099 | 18 | 436 | 261 | 256 | 128 |

With 1.5 ps rms a cycle, which gates nothing, every run held lock within 1200 cycles as well. The worst was 1131 cycles (2.83 µs) at ss_0p665v_125c, divide by 6, seed 15. The same study with `--run-out` (commit 0779f47) gave the same lock cycles at every seed of both levels and no lol in any of the 288 runs, so each lock held to cycle 4000.

Less noise is not slower until the noise is gone. With `--noise-ps 0.25 0.4` (commit 11a761f) the worst was 1131 cycles at both levels. With `--noise-ps 0 --seeds 1 --run-out` (commit 0779f47) every ratio locked within 971 cycles except ff_0p735v_m40c, divide by 8, which took 1323 cycles (3.31 µs). There the loop rests at code 18 for a target at 18.03, the modulator puts out 18 in long runs, and the windows stay unbalanced at every gear until one happens to balance. The same command run on the logic of commit 473218b gave 3531 cycles there, with two lol after a lock had held 256 cycles. The model bench's lock_time_us runs one noiseless seed at present, so it reads this case.

The worst cases are set by the recount and by the closed-loop windows. RESET and BAND_SEARCH take a fixed 454 cycles. FINE_PRESET takes 1 cycle where the search kept bit 0 and 261 where it cleared it. The recount is made at every seed for tt divide by 7, ss divide by 6 and ff divide by 6 and 8, and at some seeds for tt divide by 6, and every worst seed above 1000 cycles has it. ACQUIRE and TRACK together took 160 to 384 cycles, where 160 is the least they can take. The budget of 936 cycles in the architecture therefore holds in the recount cases only when ACQUIRE and TRACK take their least, and the worst seed exceeds it by 163 cycles.

The same study on the logic of commit 473218b gave a worst of 1195 cycles (2.99 µs, tt_0p70v_25c, divide by 7, seed 15) at 0.75 ps and 1387 cycles (3.47 µs, ss_0p665v_125c, divide by 6, seed 13) at 1.5 ps, where 12 of 144 runs missed 1200 cycles. That logic waited for a balanced window at every gear of ACQUIRE, which alone took up to 448 cycles at 0.75 ps and 544 at 1.5 ps. The change is described in doc/failures/logic-acquire-correlated-windows.md.

## 12. Implementation

The logic is placed and routed with the kit's stock OpenROAD flow (ORFS, platform asap7). The configuration and the constraints are kept in flow/neetick_ctrl/ (config.mk and constraint.sdc), and the flow itself is run unchanged from $FLOW_HOME with its work folders in the bench's run folder. The RTL is read with read_slang and mapped to the kit's lvt cells (_ASAP7_75t_L), the flavour of the analog blocks' devices.

### 12.1 Flow settings

The settings that differ from the platform's defaults are listed below.

| Setting | Value | Purpose |
|---|---|---|
| ASAP7_USE_VT | LVT | lvt cells |
| SYNTH_HDL_FRONTEND | slang | SystemVerilog front end |
| CORNER | WC | synthesis at the slow Liberty |
| CORNERS | slow fast | repair and timing at both corners |
| SLOW_LIB_FILES | $(WC_NLDM_LIB_FILES) | slow corner |
| FAST_LIB_FILES | $(BC_NLDM_LIB_FILES) | fast corner |
| HOLD_SLACK_MARGIN | 20 ps | hold repair margin |
| CORE_UTILIZATION | 35 % | core of 1829 µm² |
| PLACE_DENSITY | 0.35 | placement density |
| CORE_MARGIN | 1 µm | core to die |
| NUM_CORES | 1 | one thread in every step |

The stock final report gives the worst slack over both corners together. The flow therefore sources flow/neetick_ctrl/final_checks.tcl after its final report (POST_FINAL_REPORT_TCL), which writes 6_neetick_checks.rpt beside the stock reports. It holds the worst setup path of each path group at the slow corner, the worst hold path of each group at the fast corner, the endpoints that check_setup finds unconstrained, and the power of each corner.

### 12.2 Clocks and port budgets

The SDC is in ps and fF. Both clocks are defined at their ports, as listed below.

| Clock | Port | Period | Basis |
|---|---|---|---|
| ref | ref | 2500 ps | 400 MHz reference |
| fb | fb | 1017 ps | fastest DCO frequency over corners, 5.894 GHz at ff_0p735v_m40c (dco bench in the two-core run at 7cb322c), divided by the least ratio 6 |

The fb period of 1017.99 ps is rounded down so that the bound stays on the safe side of the measured frequency. A derate of 5 % is applied to every cell and net (set_timing_derate -early 0.95 and -late 1.05), so the flow's own slack carries it. Every input has a 30 ps transition and every output drives 3 fF, the code lines' wire estimate of the line_driver testbench.

Every port delay is given against the rising edge of ref at its port. The budgets are listed below.

| Ports | Direction | Max delay | Min delay | Exception |
|---|---|---|---|---|
| addr, wdata, we | in | 800 ps | 0 | none |
| rst_n | in | 800 ps | 0 | max delay of 2500 ps, no removal check |
| early | in | 800 ps | 20 ps | captured on the falling edge of ref |
| rdata | out | 800 ps | 0 | none |
| fine, band, run, pfd_en, div_rst_n, div_sel, lock, lol | out | 1000 ps | 0 | none |

early is launched by the BBPD at the rising edge of ref and is sampled on the falling edge (DR7), so the negedge flop has half a reference cycle less its input delay. The bbpd bench resolves 0.1 ps of skew within 122 ps at every corner, and the 800 ps budget leaves room for smaller errors. rdata is combinational from addr, so the host's 800 ps in and 800 ps out leave 900 ps for the decode (failure note "Register read path left 5 ps of setup slack"). rst_n is released through reset_sync, so the port is bounded to one reference period with set_max_delay -ignore_clock_latency and has no removal check.

The two clock domains meet at the frequency counter. The Gray count crosses from fb to ref and the internal reset crosses from ref to fb. Each direction is bounded by one fb period with set_max_delay -ignore_clock_latency, and its hold check is removed with set_false_path -hold. The Gray word changes one bit per fb edge, and the reset is released while the divider holds fb still.

### 12.3 Results

The flow bench (benches/flow.py, command bench flow) runs the whole flow, synthesis to the final GDS, and reads its figures from the flow's reports. A missing report, section or figure fails the bench. The figures of the routed layout below come from `signoff sim signoff/neetick.toml flow --corner tt_0p70v_25c -j 1` at commit 85cf6af, run with an empty HOME.

| Figure | Value | Limit | Source |
|---|---|---|---|
| flow.setup_slack_ns, slow corner | 0.3350 ns | at least 0 | 6_neetick_checks.rpt |
| flow.hold_slack_ns, fast corner | 0.0192 ns | at least 0 | 6_neetick_checks.rpt |
| flow.route_violations | 0 | 0 | last iteration in 5_2_route.log |
| flow.unconstrained_endpoints | 0 | 0 | check_setup in 6_neetick_checks.rpt |

The worst setup path runs from the falling-edge flop of early into the accumulator, which has half a reference cycle. The same run gives the size and power of the logic below. The cell count takes in tap, tie and buffer cells but no fill, and the area is the flow's standard-cell area.

| Quantity | Value |
|---|---|
| cells | 6205 (527 flops, 529 tie cells, 401 repair buffers, 396 tap cells) |
| cell area | 711.8 µm² |
| die | 2018 µm², 39 % of the core filled with cells |
| power, slow corner | 1.038 mW |
| power, fast corner | 1.535 mW |

The power is OpenSTA's report_power at each corner with its default switching activity, ref at 400 MHz and fb at its SDC period of 1017 ps, which is faster than the 400 MHz that fb runs at in lock. It is stated apart from the power row of the specification, which covers the transistors only. doc/plots/routed_logic.png shows the routed block, metal layers M1 to M6 over every level of the hierarchy, drawn by tools/plot_routed.py from the run's 6_final.gds (`make routed-plot`).

The run took 12.91 CPU minutes (the bench's own count), against a share of 10 in the CPU budget. The detailed router takes about 9 of them (failure note "Logic flow over its CPU share in the detailed router").

### 12.4 Constraints bench

The constraints bench (benches/constraints.py, command bench constraints) synthesises the RTL with Yosys (read_slang, the kit's lvt slow Liberty) and reads the netlist and constraint.sdc in one OpenSTA session. It prints constraints.unconstrained_endpoints from check_setup, and the project row sdc_unconstrained holds it at 0. It read 0 at commit 85cf6af in 0.08 CPU minutes. The planted fault tests/faults/fault-flow-fb-clock.patch removes the fb clock, and on a copy of that commit the bench then read 38 endpoints, the flops of the fb domain.
