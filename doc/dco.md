# DCO design record

## 1. Design

The DCO is a ring of three dco_stage cells, each loaded by its own cap_bank. A stage is a NAND2 (A = in, B = run) in parallel with 16 pull-down and 16 pull-up fine half-legs and with the UP and DN proportional legs. Only stage 0 is gated by run. The B inputs of stages 1 and 2 are tied to vdd, so with run low the ring rests at ph0 high, ph1 low and ph2 high, and exactly one edge starts when run rises.

Fine code k (0 to 31) turns on k half-legs in the order N0, P0, N1, P1 and so on, so fine[2i] drives fn(i) and fine[2i+1] drives fpb(i) inverted. Each side is a ladder of 16 half-legs. For every step to take the same time off the period, each leg must be a little stronger than the one before, as the recurrence r_i = R_{i-1}²/ΔR − R_{i-1} gives for resistances, with ΔR = R0/512 and R0 the stage resistance (pull-down plus pull-up) at rest. The legs are two-device stacks whose switch fins are trimmed toward a common measured step (section 3). The band (b4 to b0) adds binary-weighted switched MOS capacitance to every ring node. Band 0 is the fastest band and band 31 the slowest.

All figures in this record come from schematic simulation (ngspice 45, ASAP7 BSIM-CMG models, pre-layout, estimated wire loads).

## 2. Ports

The dco_stage ports are listed below.

| Port | Direction | Function |
|---|---|---|
| in | in | ring input (A of the NAND and data input of every leg) |
| out | out | ring output |
| run | in | NAND input B, low holds out high |
| fn0 to fn15 | in | high turns on pull-down half-leg i |
| fpb0 to fpb15 | in | low turns on pull-up half-leg i |
| up, upb | in | UP leg on while up is high (upb low) |
| dn, dnb | in | DN leg off while dn is high (dnb low) |
| vdd, vss | supply | |

The cap_bank ports are listed below.

| Port | Direction | Function |
|---|---|---|
| node | inout | ring node that the bank loads |
| b0 to b4 | in | band bits, high adds the bit's capacitance |
| vdd, vss | supply | |

The dco (circuits/dco.sp) is not a cell. Benches include it after the dco_stage and cap_bank cells. Its ports are listed below.

| Port | Direction | Function |
|---|---|---|
| run | in | starts the ring when it rises |
| fn0 to fn15, fpb0 to fpb15 | in | fine code, to all three stages |
| up, upb, dn, dnb | in | proportional pulses, to all three stages |
| b0 to b4 | in | band, to all three banks |
| ph0 | out | output of stage 0, to the divider clock and the out_buffer |
| vdd, vss | supply | |

## 3. Fine legs

### 3.1 Stage and legs

The NAND has 2 × 128 fins in its series pull-down and 64 fins in each pull-up device. Every half-leg is two one-fin data devices in series (gates on in) at the output, over a switch at the rail, and every device is 20 nm long. The switch sits at the rail so that the inner nodes wait at their rail and the leg helps from the start of an edge (failure note "Fine steps too small with the switch at the output"). The switch fins trim the leg, because a wider switch takes less of the stack's voltage and makes the leg stronger. Stacks of three and four data devices lost the fine range at band 0, because their inner nodes do not settle within the edge of a fast band (failure note "Fine range lost at band 0 with long leg stacks").

### 3.2 Sizing

A stack does not act in the ring as its DC resistance says, so the legs are trimmed from the period steps that they make in the ring. One more switch fin moves a leg's step by 16 to 23% in the ring, and no leg can be made weaker than a one-fin switch allows, so no choice of whole fins puts every step on the mean. The switch fins were picked by a search over the staircases that the dco bench runs: band 0 at ss_0p665v_125c and ff_0p735v_m40c with doubled wires, band 16 at ss_0p665v_125c with normal wires and band 16 at ff_0p735v_m40c with doubled wires. Each half-leg's step was scaled by the measured effect of one more fin, and the pick has the least worst deviation over the four staircases with the mean step held within 3% (failure note "Pull-down trim from band 16 overshoots at band 0").

The switch fins of the taken ladders are listed below.

| Half-legs | Switch fins |
|---|---:|
| N0 to N5 | 1 |
| N6 to N11 | 2 |
| N12 to N15 | 3 |
| P0 to P13 | 1 |
| P14, P15 | 2 |

The pull-down switches grow along the ladder because a leg steps less the more legs are already on. The pull-up side has its own trim at P14, the step where its one-fin steps fall furthest. P15 is never turned on, because code 31 turns on 31 half-legs, and it is drawn like P14.

The two ladders cannot both be trimmed for every staircase, because the ratio of the pull-up to the pull-down step moves with band and wire load. At ss_0p665v_125c the pull-up steps are 11% smaller than the pull-down ones at band 0 with doubled wires, equal at band 0 with normal wires and 9% larger at band 16 with normal wires (section 3.3). A second fin on P12 and P13 was therefore not taken (failure note "Second pull-up fins at P12 and P13 overshoot band 16").

tools/size_dco_legs.py, which picks switch fins from one band-16 staircase at tt, is no longer used for the ladders. tools/leg_steps.py reads any staircase back from the waveforms of a dco bench run and names each step by its half-leg and switch fins.

### 3.3 Leg by leg

The table below lists every half-leg in the order that the code turns them on, with its switch fins and its period step in two staircases at ss_0p665v_125c: band 0 with doubled wires, which the slow mismatch row steps, and band 16 with normal wires, the worst staircase of all six dco runs (13.62%). The steps were read back by `python3 tools/leg_steps.py RUN/spec/dco/CORNER BAND` from the waveforms of `signoff sim signoff/neetick.toml dco --corner ss_0p665v_125c -j 1 --out RUN` at commit f3e857b (schematic, both wire scales in one run). The identical-leg columns come from the same command on a copy of that commit with every switch at one fin. Every half-leg has two one-fin data devices.

| Step | Half-leg | Switch fins | Band 0, wire_scale 2 (ps) | From mean | Identical legs (ps) | Band 16, wire_scale 1 (ps) | From mean | Identical legs (ps) |
|---:|:---|---:|---:|---:|---:|---:|---:|---:|
| 1 | N0 | 1 | 0.4578 | −0.62% | 0.4582 | 1.0364 | −6.76% | 1.0374 |
| 2 | P0 | 1 | 0.4583 | −0.52% | 0.4583 | 1.2241 | +10.14% | 1.2231 |
| 3 | N1 | 1 | 0.4552 | −1.19% | 0.4560 | 1.0269 | −7.60% | 1.0272 |
| 4 | P1 | 1 | 0.4535 | −1.55% | 0.4531 | 1.2113 | +8.98% | 1.2114 |
| 5 | N2 | 1 | 0.4516 | −1.97% | 0.4517 | 1.0173 | −8.47% | 1.0178 |
| 6 | P2 | 1 | 0.4485 | −2.64% | 0.4488 | 1.2003 | +7.99% | 1.1999 |
| 7 | N3 | 1 | 0.4482 | −2.69% | 0.4484 | 1.0077 | −9.33% | 1.0082 |
| 8 | P3 | 1 | 0.4441 | −3.60% | 0.4442 | 1.1880 | +6.89% | 1.1890 |
| 9 | N4 | 1 | 0.4441 | −3.60% | 0.4445 | 0.9984 | −10.17% | 0.9983 |
| 10 | P4 | 1 | 0.4402 | −4.43% | 0.4397 | 1.1776 | +5.95% | 1.1773 |
| 11 | N5 | 1 | 0.4401 | −4.46% | 0.4410 | 0.9885 | −11.06% | 0.9888 |
| 12 | P5 | 1 | 0.4360 | −5.35% | 0.4358 | 1.1671 | +5.01% | 1.1666 |
| 13 | N6 | 2 | 0.5162 | +12.07% | 0.4368 | 1.1283 | +1.52% | 0.9801 |
| 14 | P6 | 1 | 0.4309 | −6.47% | 0.4303 | 1.1578 | +4.17% | 1.1554 |
| 15 | N7 | 2 | 0.5117 | +11.08% | 0.4344 | 1.1168 | +0.48% | 0.9712 |
| 16 | P7 | 1 | 0.4262 | −7.49% | 0.4266 | 1.1446 | +2.99% | 1.1448 |
| 17 | N8 | 2 | 0.5081 | +10.30% | 0.4308 | 1.1061 | −0.48% | 0.9616 |
| 18 | P8 | 1 | 0.4222 | −8.34% | 0.4226 | 1.1346 | +2.09% | 1.1345 |
| 19 | N9 | 2 | 0.5028 | +9.16% | 0.4271 | 1.0945 | −1.52% | 0.9531 |
| 20 | P9 | 1 | 0.4188 | −9.09% | 0.4189 | 1.1237 | +1.10% | 1.1238 |
| 21 | N10 | 2 | 0.4986 | +8.25% | 0.4232 | 1.0832 | −2.54% | 0.9440 |
| 22 | P10 | 1 | 0.4143 | −10.07% | 0.4147 | 1.1134 | +0.17% | 1.1146 |
| 23 | N11 | 2 | 0.4936 | +7.16% | 0.4201 | 1.0716 | −3.59% | 0.9347 |
| 24 | P11 | 1 | 0.4107 | −10.85% | 0.4109 | 1.1034 | −0.72% | 1.1036 |
| 25 | N12 | 3 | 0.5185 | +12.57% | 0.4171 | 1.1162 | +0.43% | 0.9272 |
| 26 | P12 | 1 | 0.4068 | −11.69% | 0.4066 | 1.0935 | −1.61% | 1.0935 |
| 27 | N13 | 3 | 0.5142 | +11.62% | 0.4133 | 1.1046 | −0.62% | 0.9180 |
| 28 | P13 | 1 | 0.4026 | −12.59% | 0.4031 | 1.0831 | −2.55% | 1.0844 |
| 29 | N14 | 3 | 0.5095 | +10.61% | 0.4103 | 1.0923 | −1.72% | 0.9104 |
| 30 | P14 | 2 | 0.4919 | +6.78% | 0.3991 | 1.2629 | +13.62% | 1.0740 |
| 31 | N15 | 3 | 0.5050 | +9.63% | 0.4070 | 1.0805 | −2.78% | 0.9016 |
| – | P15 | 2 | not reached | | | not reached | | |

The mean step is 0.4607 ps at band 0 with doubled wires (T0 = 292.73 ps) and 1.1114 ps at band 16 with normal wires (T0 = 479.04 ps). At band 0 the one-fin pull-down steps N0 to N5 fall from −0.6% to −4.5%, the two-fin ones N6 to N11 from +12.1% to +7.2%, and the three-fin ones N12 to N15 from +12.6% to +9.6%. The pull-up steps fall from −0.5% at P0 to −12.6% at P13, and P14 with its second fin steps +6.8%. At band 16 the pull-up steps are the larger, and P14 sets the staircase at +13.6%.

With every switch at one fin the same staircases read 7.20% at band 0 with doubled wires and 16.04% at band 16 with normal wires (12.59% and 13.62% trimmed). At band 0 the identical pull-down steps fall by 11% along the ladder, from 0.458 to 0.407 ps, and the pull-up ones by 13%, from 0.458 to 0.399 ps, and at band 16 the pull-up steps average 18% above the pull-down ones. The trim lowers the worst staircase of the corner from 16.04% to 13.62%, and it costs band 0 with doubled wires, where the extra fins step 7 to 13% above the mean.

## 4. Proportional legs

Each half of the UP and DN legs is a data device over a switch, both 20 nm. The UP leg raises the frequency while up is high, and the DN leg, which conducts at rest and turns off while dn is high, lowers it. The legs are sized from the phase transfer of the PFD driving the ring, not from their static shift (Phase detectors record, section 2.2): the UP leg has 19 NMOS and 17 PMOS fins and the DN leg 16 and 14. The dco_stage bench, which holds each leg on for 7 ns at band 16 and code 16, has been run on the 20 nm stage only at the crossings of the margins record, where it read kp_up 0.140 to 0.142 and kp_dn 0.113 to 0.115 (`make crossings` at 3709a44, schematic).

The loop sees these legs only for the width of a PFD pulse, and the shift then depends on the ring phase at which the pulse arrives. That dependence is measured by the model bench, not here.

## 5. Coarse bank and range

### 5.1 Corner spread

The fixed load and the bank are MOS capacitance and follow the corner, so the range closes without a starving header. In the dco bench runs of section 7.1 the ratio of ff_0p735v_m40c to ss_0p665v_125c is 1.58 at band 0, code 31 and 1.55 at band 31, code 0.

### 5.2 Bank

Every bit is an NMOS and a PMOS capacitor of equal fins with their gates joined on a plate. A transmission gate joins the plate to the ring node while the bit is high, and a local inverter of the band bit drives its PMOS half. While the bit is low, a keeper NMOS holds the plate at vss so that it never floats, and the node sees only the overlap of the switch. A 20 nm capacitor with its gate on the node would leave about half of its on-state capacitance there when off, and the bank could not reach the period ratio of the range (failure note "Range lost when the bank went to 20 nm"). The NMOS half loads the upper part of the swing and the PMOS half the lower part, so the rising and falling edges see the same added load (failure note "Fine steps unbalanced with an NMOS-only bank").

The devices of each bit are listed below in fins. Every device is 20 nm long.

| Bit | Weight | NMOS and PMOS capacitor | Switch, each half | Keeper | Inverter, each half |
|---|---:|---:|---:|---:|---:|
| b0 | 1 | 92 | 10 | 1 | 1 |
| b1 | 2 | 184 | 20 | 2 | 1 |
| b2 | 4 | 368 | 40 | 4 | 1 |
| b3 | 8 | 736 | 80 | 8 | 1 |
| b4 | 16 | 1472 | 160 | 16 | 1 |

The switch and keeper scale with the capacitor, so every bit is sized for the same plate time constant, near 3 ps. The fixed load is an NMOS and a PMOS capacitor of 1650 fins each with their gates on the node. It sets band 0 together with the stage and the wire load.

### 5.2.1 Bank bench

The bank bench (benches/bank.py, a command bench) measures the capacitance that each bit switches onto a ring node. One deck holds six copies of cap_bank, one with every bit low and five with a single bit high. Each bank node hangs on its own zero-volt source from one bias source, and an .ac analysis at 100 MHz is run with the bias at 0.1, 0.3, 0.5, 0.7 and 0.9 times vdd. A node's capacitance is the imaginary part of its source's current divided by 2πf, and a bit's switched capacitance is its bank's node capacitance less that of the bank with every bit low. The conductance of the keepers and switches falls in the real part and does not enter the figure. The levels are the middles of five equal parts of the swing, so the mean over them is a bit's charge over the swing divided by vdd.

The bench prints the figures below. The measurement is in neetick/bank.py. The band step DNL and the error of every bit at every level go to stderr, where the DNL is the largest departure of any of the 31 band steps from the LSB, in LSB, taken from the mean capacitances.

| Figure | Definition |
|---|---|
| weight_error_pct | largest deviation, over the bits and the five levels, of a bit's switched capacitance from 2^i times the LSB's, in percent |
| cap_b0_ff to cap_b4_ff | switched capacitance of each bit, mean over the five levels, in fF |
| cpu_minutes | CPU time of the bench and its ngspice run |

The project row bank_weights holds weight_error_pct to at most 3.3%. At the carry from band 15 to band 16 the band step is 1 + 16e(4) − 8e(3) − 4e(2) − 2e(1) LSB, where e(i) is the relative error of bit i against 2^i times the LSB, so errors of e on every bit in the worst signs move that step by 30e. A limit of 1/30 keeps every band step between 0 and 2 LSB, and the bands stay monotonic with none missed.

The figures below come from the schematic (ngspice 45, ASAP7 BSIM-CMG models, estimated wire loads) in `signoff sim signoff/neetick.toml bank --corner CORNER -j 1` at commit bf7bb5b. The row was met at every corner, and the two-core `.ci/run` at 7cb322c gave the same weight_error_pct at every corner. The bench reported 0.013, 0.018 and 0.011 CPU minutes at tt, ss and ff, and each `signoff sim` took under 2 s of wall time.

| Run | b0 (fF) | b1 (fF) | b2 (fF) | b3 (fF) | b4 (fF) | weight_error_pct | Worst bit | Band step DNL (LSB) |
|---|---:|---:|---:|---:|---:|---:|---|---:|
| tt_0p70v_25c | 9.470 | 18.789 | 37.429 | 74.707 | 149.260 | 1.581 | b4 at 0.9 vdd | 0.064 |
| ss_0p665v_125c | 8.396 | 16.613 | 33.048 | 65.922 | 131.686 | 2.160 | b4 at 0.1 vdd | 0.082 |
| ff_0p735v_m40c | 11.262 | 22.405 | 44.689 | 89.258 | 178.390 | 1.056 | b4 at 0.7 vdd | 0.043 |

Every higher bit reads light against the LSB by nearly the same share at every level. Each plate carries the same wire estimate (Cpl0 to Cpl4, 0.15 fF times wire_scale and cap_scale), which is not binary weighted, and it accounts for the figure at each corner within 0.03 points (0.15 fF is 1.58% of the LSB at tt). With wire_scale 2 (`--at wire_scale=2`, same commit) weight_error_pct reads 3.104% at tt, 4.235% at ss and 2.081% at ff, so it would miss the limit at ss, while the band step DNL stays at 0.164 LSB there because the error is common to every bit. No row is run at doubled wire load for the bank.

The planted fault fault-bank-msb joins both halves of the MSB's transmission gate to the plate of b3, the 8× capacitor, in place of the MSB's own. The patch was applied to a clone of commit bf7bb5b and the bench was run at each corner as above. Every run missed the row, as listed below.

| Run | b4 (fF) | weight_error_pct | Worst bit |
|---|---:|---:|---|
| tt_0p70v_25c | 85.446 | 49.538 | b4 at 0.1 vdd |
| ss_0p665v_125c | 76.834 | 49.516 | b4 at 0.1 vdd |
| ff_0p735v_m40c | 100.029 | 49.512 | b4 at 0.1 vdd |

With the fault, b3 also reads about 3.5% heavy, because the MSB switch's own junctions then sit on its plate. In the two-core `.ci/run` at 7cb322c signoff ran the fault at every corner and caught it.

### 5.3 Band placement

The band step was set by the overlap at the slow corner and by the lowest frequency at the fast corner. Band 31 at code 0 reaches 2.254 GHz at ff_0p735v_m40c, and the period ratio from band 0 to band 31 at code 0 is 2.42 at tt_0p70v_25c. This places 3.2 GHz in bands 10 and 11 at the typical corner, below the 12 to 20 that was aimed for. The table below gives, for each run at wire_scale 1, the period step from band 0 to band 1, which sets the least overlap, the fine range at band 0 and the bands whose range holds 3.2 GHz. The figures were read back from the waveforms of the dco bench runs of commit b9a54c7 (schematic) with the bench's own hold schedule, which reproduces every figure that the bench printed.

| Run | Band 0 to 1 step | Fine range at band 0 | 3.2 GHz in |
|---|---:|---:|---|
| tt_0p70v_25c | 4.26% | 6.27% | bands 10 and 11 |
| ss_0p665v_125c | 4.23% | 5.97% | bands 3 and 4 |
| ff_0p735v_m40c | 4.29% | 6.50% | bands 17 to 19 |

With doubled wire load the band step stays the same within 0.05 points, and the fine range at band 0 shrinks to 5.42% at tt and 4.87% at ss. The band step shrinks toward band 31 (2.1% from band 30 to band 31), so bands 0 and 1 set the least overlap.

## 6. Loads and wire estimates

ph0 drives the divider clock input (6 NMOS and 6 PMOS fins of gate) and the out_buffer input (2 and 2 fins). The benches load ph0 with one inverter of 8 + 8 fins, and dco.sp loads ph1 and ph2 with the same inverter as a dummy, so the three ring nodes carry equal loads and the three phases stay evenly spaced.

Wire capacitance is estimated at 0.2 fF/µm and scaled by wire_scale and cap_scale. Each ring net runs about 30 µm through a stage, its bank and the next stage's input (6 fF). Each code, band and proportional line runs about 20 µm past the three stages or banks (4 fF). Every local net inside the cells carries 0.15 fF.

## 7. Results

### 7.1 dco bench

The dco bench (benches/dco.py) gave the figures below on the taken ladders, from the schematic, in the two-core `.ci/run` on a clean clone at commit 7cb322c. They repeat every figure of one `signoff sim signoff/neetick.toml dco --corner CORNER -j 1 --out DIR` of each corner, which runs both wire scales, at commit 8797f12 for tt and f3e857b for ss and ff, whose circuits and dco bench are those of 7cb322c. Every row was met.

| Run | f_min_ghz | f_max_ghz | overlap_codes | step_dev_pct | cpu_minutes |
|---|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 1.8611 | 4.8144 | 11.29 | 11.73 | 4.32 |
| tt_0p70v_25c, wire_scale 2 | 1.8414 | 4.6813 | 8.37 | 11.80 | 4.10 |
| ss_0p665v_125c | 1.4545 | 3.7286 | 10.56 | 13.62 | 4.67 |
| ss_0p665v_125c, wire_scale 2 | 1.4340 | 3.5913 | 6.22 | 12.59 | 4.38 |
| ff_0p735v_m40c | 2.2535 | 5.8942 | 11.81 | 9.74 | 4.51 |
| ff_0p735v_m40c, wire_scale 2 | 2.2374 | 5.7828 | 9.98 | 12.60 | 4.28 |

The specification asks for f_min_ghz at most 2.4, f_max_ghz at least 3.2, overlap_codes at least 4 and step_dev_pct at most 20. step_dev_pct is the worst of four staircases, at bands 0, 16 and 31 and at the band that locks at 3.2 GHz, whose deviations the bench prints on stderr. They are listed below from the signoff sim runs at 8797f12 and f3e857b.

| Run | Band 0 (%) | Band 16 (%) | Band 31 (%) | Lock band | Lock band (%) |
|---|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 9.40 | 11.73 | 11.35 | 11 | 10.31 |
| tt_0p70v_25c, wire_scale 2 | 11.80 | 10.81 | 10.65 | 10 | 9.05 |
| ss_0p665v_125c | 10.39 | 13.62 | 13.18 | 3 | 10.71 |
| ss_0p665v_125c, wire_scale 2 | 12.59 | 12.15 | 12.09 | 2 | 11.30 |
| ff_0p735v_m40c | 9.74 | 8.62 | 8.08 | 18 | 7.79 |
| ff_0p735v_m40c, wire_scale 2 | 12.60 | 8.49 | 8.29 | 18 | 8.32 |

With doubled wires band 0 is the worst staircase at every corner, and with normal wires band 16 is at tt and ss. The staircases of the first ladders and of the earlier edge measurement are in failure notes "Pull-down trim from band 16 overshoots at band 0" and "Fine-step figure inflated by the edge measurement".

The ends of the band range and the middle point are listed below (wire_scale 1, taken ladders, the runs of the first table of this section).

| Run | Band 0, code 31 (GHz) | Band 31, code 0 (GHz) | Band 16, code 16 (GHz) |
|---|---:|---:|---:|
| tt_0p70v_25c | 4.8144 | 1.8611 | 2.7843 |
| ss_0p665v_125c | 3.7286 | 1.4545 | 2.1680 |
| ff_0p735v_m40c | 5.8942 | 2.2535 | 3.3833 |

### 7.2 Mismatch

benches/dco_mismatch.py draws every device's delvtrand from a normal distribution of 10 mV σ, with the fixed seeds 1 to 8 (others with `--seeds`), and gives each stage and bank its own copy of its subcircuit (neetick.dco.with_mismatch). A check at tt showed that delvtrand exists as an instance parameter of the BSIM-CMG model and acts (30 mV on a one-fin NMOS moved its current by 5.5%). Two command benches run the script, as listed below.

| Bench | Row | Corner | Staircases |
|---|---|---|---|
| dco_mismatch | fine_step_mismatch (specification, at most 20%) | tt_0p70v_25c | band 16 |
| dco_mismatch_slow (`--lock-band`) | fine_step_mismatch_slow_wire2 (project, at most 20%) | ss_0p665v_125c, wire_scale 2 | band 0 and the band that locks at 3.2 GHz |

Before the seeds, each bench runs the DCO without mismatch. dco_mismatch measures the ends (codes 0 and 31) of band 16. dco_mismatch_slow bisects on band at code 16 for the last band that still runs at 3.2 GHz or above, which took five one-point decks at ss, and then measures the ends of that band, the next band and band 0 in one deck. The code for a fixed frequency rises with band, so only those two bands can hold 3.2 GHz at the code nearest 16, and neetick.dco.lock_code then picks the band as the dco bench does. Every seed then runs one deck that holds all of its staircases, and the figure is the worst step deviation over seeds and bands.

#### 7.2.1 Staircase timing

Each point settles for half a cycle (three cycles after a band change), is measured over 1.25 cycles and ends 0.25 cycles before the next code. A cycle here is the period from the measured band ends, linear in code, times 1.03. The seeds moved the period by −2.1% to +1.5% from that line at ss_0p665v_125c with doubled wires. The period of a point is the mean of every whole period between like crossings (rise to rise, fall to fall) of ph0, ph1 and ph2 in the measuring part, and each crossing is found on the cubic through the four time points around it. The six crossings of a period lie at most 0.21 cycles apart at tt and at ss with doubled wires, so 1.25 cycles hold a whole period of one of them while a seed runs less than 6% slower than the line. The bench fails when a point has none. The guard before the next code and the cubic crossings are explained in failure note "Mismatch staircase read off by a point with short holds".

#### 7.2.2 Results

On the taken ladders the dco_mismatch bench read a worst step deviation of 16.26% against the limit of 20%, and the dco_mismatch_slow bench found the lock band at band 2, code 8.86, and read 18.23%, in the two-core `.ci/run` at 7cb322c (schematic) and in `signoff sim signoff/neetick.toml dco_mismatch --corner tt_0p70v_25c -j 1` and `signoff sim signoff/neetick.toml dco_mismatch_slow --corner ss_0p665v_125c --at wire_scale=2 -j 1` at commit f3e857b. The deviation of each seed is listed below from the f3e857b runs.

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c, band 16 (%) | 9.21 | 15.60 | 12.20 | 12.24 | 10.68 | 16.26 | 11.88 | 9.85 |
| ss_0p665v_125c, wire_scale 2, band 0 (%) | 18.23 | 15.04 | 13.89 | 16.53 | 17.59 | 14.51 | 14.68 | 17.82 |
| ss_0p665v_125c, wire_scale 2, band 2 (%) | 16.41 | 13.25 | 12.57 | 14.77 | 16.38 | 12.91 | 13.05 | 16.11 |

Band 0 is the worse staircase for every seed at ss, as it is without mismatch in the dco bench (section 7.1). The two benches took 4.17 and 6.79 CPU minutes in the two-core run.

#### 7.2.3 Swing at 3.2 GHz

In the loop bench's transistor run at tt_0p70v_25c (two-core `.ci/run` at commit d2632b0, band 11, schematic) ph0 swings from 0.009 to 0.660 V at 3.2 GHz, so the ring node stops 40 mV short of the 0.70 V supply. The divider bench meets its count checks at 2.0, 3.2 and 4.5 GHz with its own ph0 drive, and in that run fb rose once a reference cycle, with every per-cycle phase error of the run within 160 ps. A corner with a smaller swing has not been looked for.

#### 7.2.4 Mismatch study

The slow row judges the worst of eight seeds, which says little about the tail. `make mismatch-study` runs the dco_mismatch_slow staircases (band 0 and the lock band at ss_0p665v_125c with doubled wires, 10 mV σ) over the fixed seeds 1 to 32, outside CI. studies/mismatch.toml holds four benches of eight seeds each (`benches/dco_mismatch.py --lock-band --seeds 1-8` and so on), which make runs four at a time, each with `-j 1` in its own run folder under MISMATCH_OUT. Each run writes the deviation of every seed and band to step_deviations.csv, and tools/mismatch_study.py then prints the count, mean, sample σ, mean + 3σ and worst over the seeds, for each band and for the worse band of each seed. It fails when a run folder has no deviation file, when a file is garbled, when a seed lies in two runs or when fewer than 32 seeds are read.

The study on the taken ladders gave the figures below (`make mismatch-study` with MISMATCH_OUT set to a folder of its own, commit 9e5eb96, whose devices are those of 8797f12, schematic). Its four runs took 7.72, 7.91, 7.94 and 7.93 CPU minutes and about 9 minutes of wall time together. The four seed groups made once before at commit f3e857b, each by its own make target beside other runs, gave the same figures to the last digit in 8.49, 9.51, 9.10 and 8.20 CPU minutes.

| Staircase | Seeds | Mean (%) | σ (%) | Mean + 3σ (%) | Worst (%) | CI row, worst of seeds 1 to 8 (%) |
|---|---:|---:|---:|---:|---:|---:|
| band 0 | 32 | 16.00 | 1.76 | 21.27 | 20.29 (seed 22) | 18.23 |
| band 2 (lock band) | 32 | 14.43 | 1.68 | 19.47 | 18.52 (seed 22) | 16.41 |
| worse band of each seed | 32 | 16.00 | 1.76 | 21.27 | 20.29 (seed 22) | 18.23 |

Band 0 is the worse band for every seed but seed 13, where band 2 reads 0.01 points higher. Band 0's mean + 3σ of 21.27% lies 1.27 points over the limit of 20%, and seed 22 steps 20.29%, so about 1% of parts would exceed the limit if the deviation is normal. The group of seeds 1 to 8 repeated the CI row's 18.23% exactly. Switch fins move the staircase without mismatch, which is 12.59% at band 0 here, but not the spread that the one-fin leg devices add, and a smaller spread would need wider leg devices, as in the two wider stages that were not taken (section 9).

Copies with every switch at one fin and at two fins met the tail (15.31% and 18.29% over the worse band of each seed) but stepped 16.04% and 18.17% at band 16 at ss without mismatch, and neither was taken (failure note "Mismatch tail at band 0 over the limit with doubled wires"). A trim that meets the tail as well needs a finer quantum than one switch fin on a one-fin base.

### 7.3 Power

The dco_stage bench reads the supply power at band 16, code 16, with the ph0 load, against a budget of 2.5 mW. It has been run on the 20 nm stage only at the crossings, where it read 0.863 to 2.122 mW (margins record, section 3.2). The loop bench's power row holds the whole DCO in the loop (Closed loop, section 6).

### 7.4 Crossings

The dco bench and the dco_stage bench were run at the crossings of the specification's ranges by `make crossings` at commit 3709a44, on the taken ladders, and the results are in the margins record, section 3. At ff_0p735v_m40c with 125 °C and 0.665 V the hold estimate follows supply and temperature, because a hold sized for the corner itself could not measure there (failure note "DCO bench hold too short at fast and hot with low supply").

### 7.5 Supply sensitivity

The ring has no supply rejection, so its frequency follows vdd through the drive of every stage. The dco bench measures this at the point where the loop will lock at 3.2 GHz, and prints it as supply_pct_per_mv. A millivolt at the slow corner moves the ring by about 0.15%, which is the input that the gear rule in TRACK is sized for (Design review, finding DR16). No row gates the figure. The supply_jitter row of the model uses it.

On the taken ladders the dco bench read supply_pct_per_mv of 0.1346, 0.1530 and 0.1033 at tt, ss and ff, in the signoff sim runs of section 7.1. The lock code is the real code for 3.2 GHz from the band ends of the same run, and the supply runs use it rounded to the nearest code. The figure is positive because the frequency rises with the supply. At ss it lies close to the 0.147% a millivolt that the design review's run from 0.655 to 0.665 V gave at band 3, code 17. The two supply decks add 0.13 to 0.25 CPU minutes to each run of the bench, and they run at wire_scale 1 only.

### 7.6 Tuning curves

`make tuning` runs the dco bench with `--tuning` at the three corners, outside CI, through studies/tuning.toml, two corners at a time. It adds code 16 to every band and writes every point to tuning.csv in its run folder, and tools/plot_tuning.py draws doc/plots/tuning_curves.png from the three files. The plot below was drawn by tools/plot_tuning.py from the runs of the three targets of `make tuning` at commit 28a486d (schematic, wire_scale 1), which took 4.89, 5.58 and 4.93 CPU minutes at tt, ss and ff. It shows the frequency against fine code at bands 0, 16 and 31 and at the lock band, and the frequency against band at code 16.

![DCO tuning curves at the three corners](plots/tuning_curves.png)

Every curve falls monotonically with band at code 16 at every corner. The band step at code 16 is about 4.2% from band 0 to band 1 and 2.1% from band 30 to band 31, but only 0.61% at tt, 0.71% at ss and 0.67% at ff from band 15 to band 16, against about 3.0% for the steps either side. That step is the carry into the bank's MSB. The bank bench reads a band step DNL of at most 0.08 LSB at that carry (section 5.2.1), so the small step in the ring does not come from the bits' small-signal weights, and its cause has not been traced. The overlap of bands 15 and 16 is larger for it, so no row moves, but the band search and the straight-line band fit of the logic see uneven bands there.

### 7.7 CPU time

A dco deck takes its time points at the maximum step almost everywhere, so its cost follows the simulated time divided by that step. The fixed cost of a deck (parsing and the operating point) is about 3 s, which is why each supply deck of 4 ns costs about 0.07 CPU minutes. The PWL code edges and the output write cost little. The cost of the typical run at wire_scale 1 is split below by deck, from the ngspice log of the run at commit 28a486d, whose decks and time points are those of the taken ladders within 0.1%.

| Deck | Simulated (ns) | Time points |
|---|---:|---:|
| bands 0 to 10 | 40.1 | 10554 |
| bands 11 to 21 | 59.8 | 10894 |
| bands 22 to 31 | 74.9 | 12830 |
| lock band 11 | 27.7 | 5094 |
| supply, two decks | 8.2 | 1410 |
| total | 210.7 | 40782 |

Each hold is measured over 1.85 cycles, and the supply decks are left out with doubled wires. The six runs that CI makes took 26.26 CPU minutes in the two-core `.ci/run` at 7cb322c. The CPU time of one run varies by several percent with the load of the machine.

## 8. Benches

The dco_stage bench is a deck. It sets band 16 and fine code 16 from DC sources through 1 kΩ, starts the ring with run, and then holds UP and DN high in turn. It prints freq_ghz, power_mw, kp_up and kp_dn, and its last measure lies near the end of the run.

The dco bench is a command bench, `python3 benches/dco.py`. It reads the corner through neetick.ngspice.corner() and fails when signoff has not set it. Three decks, one for bands 0 to 10, one for 11 to 21 and one for 22 to 31, step the band and fine code with PWL sources through 1 kΩ. The staircase bands (0, 16 and 31) run every code and the other bands run codes 0 and 31. A fourth deck then runs every code of the band that locks at 3.2 GHz (neetick.dco.lock_code on the band ends of the first three), unless that band is already a staircase band. The decks run one at a time, because signoff already runs the corners side by side.

A hold that changes only the code settles for half a cycle and a hold that changes the band for three, and each hold is then measured over 1.85 cycles of a period estimated from the band and the corner. Every edge of ph0 is taken at half supply by a cubic through the four samples around it, and the hold's frequency is the mean over its whole cycles from rising edge to rising edge and from falling edge to falling edge. No edge in the last 20 ps of a hold is counted, because the next point's code lines move from then on. With ph0 high for 44 to 50% of a cycle, the window holds at least one whole cycle while the ring runs up to 10% slower than its estimate. The estimate is 235, 300 and 190 ps at band 0 for the tt, ss and ff models at their own corners, grows by 4.2% a band, and grows by 0.2% a millivolt below that corner's supply and by 0.15% a kelvin above its temperature. It never shrinks, because FinFETs at low supply can run slower cold than hot. The 4.2% a band covers ff_0p735v_m40c with doubled wires (failure note "DCO bench hold too short at the fast corner with doubled wires"), and the supply and temperature terms cover ff at 125 °C and 0.665 V (failure note "DCO bench hold too short at fast and hot with low supply").

At wire_scale 1, two short decks then hold the lock point (section 7.5) at the corner supply less and plus 10 mV. Each of them includes a copy of the corner header with only the vdd parameter changed, so the ring, the code and band lines and run all move together, as they will when the line drivers share the ring's supply. A hold settles for three cycles and is measured over six by linear edges, because the ring is settled a cycle after run rises and the runs are noiseless. The bench fails when no band holds 3.2 GHz or when the header does not set vdd exactly once to the corner supply. No row reads supply_pct_per_mv, and the supply_jitter stretch row of the model, which is to take it, has no doubled-wire twin. With doubled wires the bench therefore leaves these decks out and prints no figure.

`--tuning` adds code 16 to every band that is not a staircase band, leaves out the supply decks and writes every point's frequency to tuning.csv in the run folder (section 7.6). The band-16 staircase for seeds 1 to 8 is a bench of its own, benches/dco_mismatch.py (section 7.2). Other benches can call neetick.dco.measure(where, points, folder), which returns the frequency in Hz of each (band, code) point from one transient at the current corner. measure and tools/size_dco_legs.py still take linear edges over two whole rising-edge cycles a hold.

The dco_mismatch and dco_mismatch_slow benches are the command bench `python3 benches/dco_mismatch.py`, the second with `--lock-band` (section 7.2). They read the corner as the dco bench does and print step_dev_pct and cpu_minutes. They fail when a deck fails or stops early, when no band holds 3.2 GHz, when the frequency at code 16 does not fall with band, or when a point holds no whole period. signoff runs a bench only at the corners and wire scales of the rows that use it, so dco_mismatch runs at tt_0p70v_25c alone and dco_mismatch_slow at ss_0p665v_125c with wire_scale 2 alone. `--seeds` gives the script other fixed seeds as a range or list (for example 9-16), and every run writes the deviation of each seed and band to step_deviations.csv in its run folder, which the mismatch study reads (section 7.2.4).

The figures are defined in neetick/dco.py as follows:

- f_min_ghz is band 31 at code 0, and f_max_ghz is band 0 at code 31.
- overlap_codes is the least, over every pair of bands k and k+1, of (f(k+1, 31) − f(k, 0)) divided by the mean step (f(k, 31) − f(k, 0))/31 of band k. A value of 4 means that the slower band's code-31 frequency lies 4 of the faster band's mean steps above the faster band's code-0 frequency.
- step_dev_pct is the largest deviation of one period step T(k) − T(k+1) from the mean step of its band, over the staircases, in percent.
- supply_pct_per_mv is (f₊ − f₋) / ((f₊ + f₋)/2) / 20 mV, in percent a millivolt, where f₊ and f₋ are the frequencies at the corner supply plus and less 10 mV. It is taken at the band whose code for 3.2 GHz lies nearest 16, with the period linear in code between the band ends, and at that code rounded.

The DCO decks need two simulator settings beyond the usual ones. Every deck sets `.options rshunt=1e9`, because the inner nodes of legs that are fully off have no DC path (doc/failures/dco-floating-leg-nodes.md). The dco bench decks run trap with a maximum step of a sixtieth of the fastest band's period and at most 6 ps (a fortieth for measure and the mismatch mode), and a deck whose time step collapses fails the bench, with no rerun in another method (doc/failures/dco-timestep-collapse.md).

## 9. Open items

- 3.2 GHz sits in bands 10 and 11 at the typical corner, not 12 to 20 (section 5.3).
- The mismatch study at ss_0p665v_125c with doubled wires gives a mean + 3σ of 21.27% at band 0 over 32 seeds, and seed 22 steps 20.29%, over the limit of 20% that the CI row meets with 18.23% on seeds 1 to 8 (section 7.2.4). The tail follows the staircase without mismatch, and the one-fin trim quantum keeps band 0 with doubled wires near 12.6%. Copies with every switch at one and at two fins met the tail but stepped 16.04% and 18.17% at band 16 at ss, and neither ran on the loop (failure note "Mismatch tail at band 0 over the limit with doubled wires").
- With doubled wires band 0 is the worst staircase at every corner (11.80 to 12.60%, section 7.1), and with normal wires band 16 is at tt and ss (11.73 and 13.62%). Only band 0 of the first ladders was checked against a 1 ps reference run, at tt and ss with doubled wires.
- The ratio of the pull-up to the pull-down step moves with band and wire load, and one switch fin moves a step by 16 to 23%, so the trim cannot bring every staircase below about 12% (section 3.2).
- measure and tools/size_dco_legs.py still take linear edges. The leg table is read back from the dco bench's cubic edges (section 3.3), and the mismatch benches take cubic crossings of their own, over shorter holds than the dco bench (section 7.2).
- Two wider stages with both ladders trimmed were built and not taken: a four-times-wider stage and a twice-as-wide stage with 2-fin legs. Both met the dco rows where they were run, with the bench's earlier linear edges, and both moved model_agreement away from the model, past its limit at ff, and made the dco bench longer (failure notes "A four-times-wider stage moves the loop gain away from the model" and "A twice-as-wide stage with trimmed 2-fin legs").
- The dco_stage bench (Kp, power) has been run on the 20 nm stage only at the crossings, not at the corners (sections 4 and 7.3).
- The ring's band step from band 15 to band 16 is a fifth of its neighbours' at every corner (section 7.6), and the cause has not been traced.
- ph0 does not reach the supply rail. In the dco bench's waveforms of the two-core run at 74f0074 it peaks at 0.659 to 0.674 V at tt (0.70 V), 0.614 to 0.630 V at ss (0.665 V) and 0.696 to 0.711 V at ff (0.735 V), lowest in the bands with the most bank capacitance, and falls to within 12 mV of ground. The edges are taken at half supply, so the figures do not depend on it, but the divider and out_buffer see the shorter swing. It has not been traced.
- The dco_stage bench holds UP and DN statically. Kp against the arrival phase of a pulse is left to the model bench.
- The tuning curves (section 7.6) have not been run again on the taken ladders.
