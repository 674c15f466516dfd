# Clock blocks: divider, reference buffer, output buffer and line driver

## 1. Divider

### 1.1 Design

The divider is a four-flop Johnson counter with one retiming flop on its output, all true single-phase clock (TSPC) flops on one clock. Two inverters buffer clk (ph0) into the flops, so the counter advances on the rising edges of clk. The first inverter is 3 + 3 fins, which is half of the 6 + 6 fins that the DCO allows on ph0.

The feedback gate sets the ratio. It computes d1 = not((q3 or s1) and (q4 or e)), where e is high only for s1 s0 = 00, so divide by 6 takes its feedback from q3, divide by 8 from q4 and divide by 7 from both. The output flop sets fb after state 0011, which the counter passes once every cycle at every ratio, and holds it while q2 stays low. Its input is dt = (not q2) and (q3 or fb), an AOI gate of q2, the inverse of q3 and the flop's own inverted output z5. q2 stays low for two states after 0011 at divide by 6 and 7 and for three at divide by 8, so fb is high for 3, 3 and 4 clk periods, which is half the divided period at divide by 6 and 8 and 3/7 of it at divide by 7. The flop's output has to be part of the gate, because state 0001 follows both reset and 0011. No decode of the counter state alone can keep fb low through the first divided period and also hold it high after 0011.

The width matters to the bang-bang flop, which reads early only while fb is still high at the rising ref edge. A one-period fb made it read a lead of more than one DCO period as late. With the wider fb an fb edge up to 3 or 4 DCO periods ahead of ref is read as early. The PFD is unaffected, because both of its flops are edge-triggered and the ref flop already sees a clock that is high for half a period. A transmission gate that is always on matches the extra inverter in the fbb path. fb rises through a 6-fin PMOS, and fbb falls through an NMOS of 4 fins, so the two edges are equally steep under the loads of the top level. The inverter ahead of fbb's driver has 3 fins, which takes back the delay that the slower fall adds, and fbb's fall stays within 2 ps of fb's rise at every corner and wire scale in the loop bench (failure note "fb and fbb drift apart as the wire load grows").

The select codes are listed below.

| s1 s0 | Ratio | fb at 3.2 GHz in | fb high (clk periods) |
|---|---|---|---|
| 00 | 6 | 533 MHz | 3 |
| 01 | 7 | 457 MHz | 3 |
| 10 | 8 | 400 MHz | 4 |
| 11 | 8 | 400 MHz | 4 |

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| clk | in | DCO output ph0 |
| s0, s1 | in | ratio select, static while the counter runs |
| rst_n | in | reset, active low |
| fb | out | divided clock, high for 3 clk periods at divide by 6 and 7 and 4 at divide by 8 |
| fbb | out | complement of fb |
| vdd, vss | supply | |

### 1.2 Reset and start

While rst_n is low the counter is held in state 0001 (q1 q2 q3 q4) and fb is held low. Each flop has its output node and one or two inner nodes forced, so no node is left to leakage when the clock stops. The reset devices do not contend with the flops while clk is high, which is the state of ph0 while run is low. With clk low they draw a small static current in the first and fourth flops but hold the same state.

The first rising edge of fb follows the N-th rising edge of clk after rst_n rises, where N is the selected ratio, and every later rising edge of fb follows every N-th clk edge. The delay from that clk edge to fb is given in section 1.3. State 0001 is the state that follows 0011 at every ratio, so the first divided period is a whole one. fb stays low through it, because the output gate holds fb only once it is high. When run and rst_n rise on the same reference edge, ph0 falls first, and its first rising edge comes about half a DCO period later. rst_n must be high before that rising edge. The margin is about 150 ps at 3.2 GHz, against a few picoseconds for the reset to release inside the divider.

The divider is not self-correcting from an arbitrary state in divide by 8, as is usual for a Johnson counter. The sequencer resets the divider on every change of div_sel, so the counter always starts from 0001.

### 1.3 Results

The figures below come from the schematic, in the divider testbench at each corner. The clock is a pulse with 40 ps ramps through 400 ohm, rst_n, s0 and s1 come through line drivers, and fb and fbb are loaded with inverters standing for the PFD and BBPD inputs. A ratio passes at a frequency when fb stays low in reset and its k-th rise comes between the kN-th and the next rising clk edge after release, for the first two divided periods.

Every select code divided correctly at 3.2 GHz at every corner, and codes 00, 01 and 10 also at 2.0 and 4.5 GHz. The first fb edge followed clk edge 6, 7 or 8 for ratios 6, 7 and 8. Power is taken from the divider supply at 3.2 GHz and divide by 8 over one whole divided period, and it includes the fb and fbb loads. The highest frequency is found in 1 GHz steps above 4.5 GHz with divide by 7, so it is a lower bound within 1 GHz. Skew is fb minus fbb at half supply, for the rising and the falling edge of fb. The remaining figures are listed below.

| Corner | Highest clk (GHz) | clk to fb (ps) | Skew rise, fall (ps) | fb high (ps) | Power (uW) |
|---|---|---|---|---|---|
| tt_0p70v_25c | 13.5 | 47 | -2.3, -0.5 | 1253 | 8.5 |
| ss_0p665v_125c | 9.5 | 62 | -3.5, -0.6 | 1258 | 8.4 |
| ff_0p735v_m40c | 19.5 | 37 | -1.6, -0.5 | 1249 | 9.5 |

These figures are for the output stage of section 1 and come from `signoff sim signoff/neetick.toml divider --corner C -j 1` at commit e95362b. fb is high for four clk periods at divide by 8. The first output stage had 2-fin inverters, which in the closed loop let fbb fall 19 ps before fb rose, because fb carries the PFD, the logic input and 40 µm of wire (doc/failures/loop-fb-fbb-skew.md). In the testbench the fb and fbb loads are equal inverters, so its skew does not show the loop's. In the loop bench's transistor run, under the loads of the top level, fbb's fall came 0.03 to 1.84 ps before fb's rise at every corner and wire scale (Closed loop, section 6).

The power is well inside the 0.6 mW budget of the architecture.

## 2. Line driver

The line driver is one inverter of 2 + 2 fins, which stands for the output stage of the logic on every code and control line into the analog blocks. It inverts, so the logic model supplies the complement of each line. One size serves every line, because it drives the heaviest line (run, about 128 NMOS and 64 PMOS fins of gate in DCO stage 0) well within a few hundred picoseconds.

The figures below come from the schematic, in the line_driver testbench. The input is a pulse with 30 ps edges through 500 ohm. The run load is an inverter of 128 + 64 fins with 2 fF of line, and the fine code load is an inverter of 3 + 3 fins with 3 fF of line.

The delays are from the input crossing half supply to the output crossing half supply, taking the slower edge, and the run edge is the slower 20 to 80% transition.

| Corner | Run delay (ps) | Run edge (ps) | Fine line delay (ps) |
|---|---|---|---|
| tt_0p70v_25c | 80 | 110 | 24 |
| ss_0p665v_125c | 110 | 157 | 36 |
| ff_0p735v_m40c | 61 | 84 | 17 |

## 3. Reference buffer

The reference buffer is two inverters of 2 + 2 and 6 + 6 fins, so ref has the polarity of ref_in. The small first stage keeps the crowbar current low on the 100 ps input edges, and the second stage drives 12 + 12 fins of clock inputs (BBPD 8 + 8, logic 2 + 2, PFD 2 + 2) and the ref net.

The figures below come from the schematic, in the ref_buffer testbench. The input is a 400 MHz pulse with 100 ps edges from 50 ohm. The loads are inverters of the fin counts above with 3 fF for the ref net. Rise and fall times are 20 to 80%.

| Corner | Delay (ps) | Rise (ps) | Fall (ps) | Duty cycle (%) | Power (uW) |
|---|---|---|---|---|---|
| tt_0p70v_25c | 29 | 13 | 12 | 50.1 | 1.2 |
| ss_0p665v_125c | 36 | 21 | 17 | 50.1 | 1.2 |
| ff_0p735v_m40c | 23 | 9 | 8 | 50.2 | 1.2 |

The power is well inside the 0.1 mW budget of the architecture.

## 4. Output buffer

The output buffer is three inverters of 2 + 2, 6 + 6 and 18 + 18 fins, a fanout of about 3 a stage. Its first stage is the 2 + 2 fins that the DCO is sized against on ph0. The chain has three stages, so the clock to the PHY is the inverse of ph0.

The figures below come from the schematic, in the out_buffer testbench. The input is a 3.2 GHz pulse with 40 ps ramps through 400 ohm, and the PHY clock input is taken as 20 fF. Power is taken from the buffer supply and includes the 20 fF load.

| Corner | Delay (ps) | Rise (ps) | Fall (ps) | Duty cycle (%) | Power (uW) |
|---|---|---|---|---|---|
| tt_0p70v_25c | 32 | 18 | 14 | 49.1 | 39 |
| ss_0p665v_125c | 46 | 32 | 24 | 48.4 | 40 |
| ff_0p735v_m40c | 24 | 10 | 9 | 49.3 | 37 |

The power is well inside the 0.6 mW budget of the architecture. Duty cycle is at the output for an input of exactly 50%.

## 5. Doubled wire load

Each block was run once at ss_0p665v_125c with doubled wire load (wire_scale = 2), the layout step for the analog blocks. The figures below come from the schematic with that load. The divider's rows were rerun with its present output stage at commit e95362b.

| Block | Figure | wire_scale = 1 | wire_scale = 2 |
|---|---|---|---|
| divider | highest clk (GHz) | 9.5 | 7.5 |
| divider | clk to fb (ps) | 62 | 77 |
| divider | skew rise, fall (ps) | -3.5, -0.6 | -4.2, -0.8 |
| divider | power (uW) | 8.4 | 12.0 |
| line_driver | run delay (ps) | 110 | 128 |
| ref_buffer | rise, fall (ps) | 21, 17 | 35, 27 |
| out_buffer | rise, fall (ps) | 32, 24 | 32, 24 |

Every divider ratio still divided at 2.0, 3.2 and 4.5 GHz, and the first fb edge still followed clk edge N. The ref rise time of 35 ps is the largest change. The output stage of the reference buffer can be raised from 6 to 8 fins if the BBPD needs a sharper clock.

## 6. Runs not done

Each block's bench was run once at the crossings of the specification's ranges (slow and cold at both supplies, fast and hot at low supply, passives against transistors), and the results are in the margins record, section 3. The loads on fb, fbb, ref and the code lines are the stated inverter equivalents, not the PFD, BBPD, DCO stage and logic cells. The highest divider frequency at ff_0p735v_m40c is at the top of the search, so it is a lower bound.

The divider bench sets the ngspice option rshunt to 1 Gohm, because its operating point does not converge at ff_0p735v_m40c without it. A deck that contains the divider at that corner will need the same option.
