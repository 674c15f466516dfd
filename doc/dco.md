# DCO design record

## 1. Design

The DCO is a ring of three dco_stage cells, each loaded by its own cap_bank. The ring, its banks and its legs run on vdco, about 0.570 V, which the low-dropout regulator (circuits/regulator.sp, DCO supply regulator) sets from vref. The fine code, band, run and proportional lines come from line drivers on vdd and swing to vdd.

A stage is a NAND2 (A = in, B = run) in parallel with 16 pull-down and 16 pull-up fine half-legs and with the UP and DN proportional legs. Every NMOS leg returns to vss through a leg run device, so with run low no leg pulls against the device that holds the output high, and the stopped ring draws leakage alone. Only stage 0 is gated. run reaches it through two inverters on vdco, and the B inputs of stages 1 and 2 are tied to vdco. With run low the ring rests at ph0 high, ph1 low and ph2 high, and exactly one edge starts when run rises.

Fine code k (0 to 31) turns on k half-legs in the order N0, P0, N1, P1 and so on, so fine[2i] drives fn(i) and fine[2i+1] drives fpb(i) inverted. Each side is a ladder of 16 half-legs. For every step to take the same time off the period, each leg must be a little stronger than the one before, as the recurrence r_i = R_{i-1}²/ΔR − R_{i-1} gives for resistances, with ΔR = R0/512 and R0 the stage resistance (pull-down plus pull-up) at rest. The legs are two-level stacks of one-fin devices, trimmed by the count of devices in the top level toward a common measured step (section 3). The band (b4 to b0) adds binary-weighted switched MOS capacitance to every ring node. Band 0 is the fastest band and band 31 the slowest.

The ring's frequency moves by 0.22 to 0.24% for each millivolt on vdco, and the regulator holds what reaches it from vdd to 0.0074 to 0.0085% a millivolt at the worst vref (section 7.5). Every bank switch and every run device of the ring takes its gate from vdco or from an inverter on vdco, so that none of them follows vdd. The fine and proportional switches still take their gates from lines at vdd, and they make the direct path that remains.

All figures in this record come from schematic simulation (ngspice 45, ASAP7 BSIM-CMG models, pre-layout, estimated wire loads). No block is laid out.

### 1.1 Sizes for the regulated supply

The devices that were added or resized when the ring moved to vdco, and the fine legs redrawn for the slow mismatch row on it, are listed below. Every device is 20 nm long.

| Device | Cell | Size (fins) | Reason |
|---|---|---:|---|
| Nlrun | dco_stage | 512 | every NMOS leg returns through it, so the stopped ring draws leakage alone. At four times Nnb its drop stays near 2% of a pull-down step at every code. |
| Npa | dco_stage | 68 | pull-up of the NAND, up from 64, balances the pull-up steps against the pull-down ones on vdco |
| Top level of every fine half-leg | dco_stage | 2 to 4 × 1 | one-fin devices in parallel in place of one, so their threshold draws average (section 3) |
| Nfn0s to Nfn15s, Nfp0s to Nfp15s | dco_stage | 1 | every switch at one fin, since the top devices trim the ladder. N6 to N11 had 2 fins and N12 to N15 had 3. |
| Ncfn, Ncfp | cap_bank | 1395 | fixed load, down from 1650 to bring range_high back at ss on the lower supply, and from 1440 for the load of the wider fine legs |
| Ncn0 to Ncn4, Ncp0 to Ncp4 | cap_bank | 71 × 2^i | bank unit, down from 92, to hold the band step against the fine range |
| Nig0 to Nig4, each half | cap_bank | 1 | second local inverter of each bit, which drives the NMOS switch gate (bn0 to bn4) from the bank's supply |
| Nrv1n, Nrv1p | dco | 8 | first run inverter on vdco, fan-out near 6 |
| Nrv2n, Nrv2p | dco | 48 | second run inverter on vdco, fan-out near 7 into the 704 fins of stage 0's run gates |

The fixed load and the bank unit were sized together. A unit of 83 fins lost band_overlap_wire2 at ss (2.40 codes), and 71 fins restored it (failure note "Band overlap lost at ss with doubled wires on the lighter fixed load"). The second bank inverter and the run buffer replaced gates that followed vdd, whose direct path had put regulated_sensitivity over its limit (failure note "Regulated sensitivity over its limit from the ring's direct path").

## 2. Ports

The dco_stage ports are listed below. The cell's supply port is named vdd, and the DCO connects vdco to it.

| Port | Direction | Function |
|---|---|---|
| in | in | ring input (A of the NAND and data input of every leg) |
| out | out | ring output |
| run | in | NAND input B and gate of the leg run device, low holds out high and opens every NMOS leg |
| fn0 to fn15 | in | high turns on pull-down half-leg i |
| fpb0 to fpb15 | in | low turns on pull-up half-leg i |
| up, upb | in | UP leg on while up is high (upb low) |
| dn, dnb | in | DN leg off while dn is high (dnb low) |
| vdd, vss | supply | vdco and ground in the DCO |

The cap_bank ports are listed below. Its supply port is also named vdd and carries vdco in the DCO.

| Port | Direction | Function |
|---|---|---|
| node | inout | ring node that the bank loads |
| b0 to b4 | in | band bits at vdd levels, high adds the bit's capacitance |
| vdd, vss | supply | vdco and ground in the DCO |

The dco (circuits/dco.sp) is not a cell. Benches include it after the dco_stage and cap_bank cells, and the command benches that run the ring include the regulator as well. Its ports are listed below.

| Port | Direction | Function |
|---|---|---|
| run | in | at vdd levels, starts the ring when it rises, through the run buffer to stage 0 |
| fn0 to fn15, fpb0 to fpb15 | in | fine code at vdd levels, to all three stages |
| up, upb, dn, dnb | in | proportional pulses at vdd levels, to all three stages |
| b0 to b4 | in | band at vdd levels, to all three banks |
| ph0 | out | output of stage 0, swinging to vdco, to the divider clock and the out_buffer |
| vdco | supply | ring supply from the regulator's vdco output |
| vss | supply | ground |

The run buffer is two inverters on vdco (Nrv1 and Nrv2) that drive runv, the run input of stage 0. A vdd-level input turns the first PMOS fully off, because its gate then sits above its source. At the top level (circuits/neetick.sp) the regulator takes run as well and switches its bleeder on while run is low.

## 3. Fine legs

### 3.1 Stage and legs

The NAND has 2 × 128 fins in its series pull-down, 68 fins in its data pull-up (Npa) and 64 in its run pull-up (Npb). Every half-leg is a two-level stack of one-fin data devices (gates on in) at the output, over a one-fin switch at the rail. The top level, at the output, holds two to four one-fin devices in parallel, and the bottom level holds one. The pull-down switches and the NMOS switches of the proportional legs return to vss through the leg run device Nlrun (512 fins). Nlrun carries the legs' current only, because the NAND's own pull-down returns to vss directly.

The top level is built from separate one-fin devices because the project draws the same 10 mV threshold offset on every instance whatever its fins. The top device's draw sets most of a half-leg's spread, and separate devices average their draws, while one wider device would not. The switch sits at the rail so that the inner nodes wait at their rail and the leg helps from the start of an edge (failure note "Fine steps too small with the switch at the output"). Stacks of three and four data levels lost the fine range at band 0, because their inner nodes do not settle within the edge of a fast band (failure note "Fine range lost at band 0 with long leg stacks"), and on vdco their decks found no operating point (failure note "Slow-corner mismatch staircase over its limit on vdco").

### 3.2 Sizing

A stack does not act in the ring as its DC current says, so the ladders are judged by the period steps that they make in the ring. For every step to take the same time off the period, each half-leg must be a little stronger than the one before, and at band 0 the step falls by about 1% a half-leg along a ladder of equal legs. The ladders are trimmed by the count of top devices, which moves a step in smaller parts than a switch fin (16 to 23%). The counts were picked from the DC current of each stack, with the step's fall along the ladder and the ratio of the pull-up to the pull-down step taken from the six dco runs at c066662, for the least worst deviation that this estimate gave over their 18 staircases. Both ladders take the same counts.

The top devices of the ladders as built are listed below. Every bottom level is one device and every switch one fin.

| Half-legs | Top devices |
|---|---:|
| N0 to N5, P0 to P5 | 2 |
| N6 to N10, P6 to P10 | 3 |
| N11 to N15, P11 to P15 | 4 |

P15 is never turned on, because code 31 turns on 31 half-legs. A third top device lifts a step by 8 to 14% in the ring and a fourth by 2 to 7%, against about 7% and 3% in DC current, both read at band 0 with doubled wires. The legs are stronger in the ring than in DC current altogether, so the mean step at band 0 with doubled wires is 0.6238 ps at ss and 0.4786 ps at ff, 44% and 27% above that of the ladders at c066662 (0.4327 and 0.3755 ps), and the fine range grew with it.

The two ladders cannot both be trimmed for every staircase, because the ratio of the pull-up to the pull-down step moves with band, wire load and corner. The table below gives the mean pull-up step over the mean pull-down step of each staircase, printed by `python3 tools/leg_steps.py RUN/spec/dco/CORNER BAND` from the waveforms of the dco runs of section 7.1 at commit 7b27ccf (schematic, the earlier run with doubled wires at ss and ff).

| Run | Band 0 | Band 16 | Band 31 |
|---|---:|---:|---:|
| tt_0p70v_25c | 1.011 | 1.056 | 1.055 |
| tt_0p70v_25c, wire_scale 2 | 0.952 | 1.021 | 1.034 |
| ss_0p665v_125c | 1.083 | 1.128 | 1.127 |
| ss_0p665v_125c, wire_scale 2 | 0.993 | 1.083 | 1.103 |
| ff_0p735v_m40c | 0.944 | 0.974 | 0.975 |
| ff_0p735v_m40c, wire_scale 2 | 0.900 | 0.953 | 0.960 |

The ratio spans 0.90 to 1.13, against 0.79 to 1.04 for the ladders at c066662, so the pull-up ladder now sits at the middle of the spread rather than under it. The pull-up steps run largest at ss with normal wires, where the staircase at band 16 is the worst of every run (section 7.1).

tools/size_dco_legs.py, which picks switch fins for series stacks from one band-16 staircase at tt, is no longer used for the ladders and refuses the stage as built. tools/leg_steps.py reads any staircase back from the waveforms of a dco bench run and names each step by its half-leg and switch fins, which are now one fin throughout.

### 3.3 Leg by leg

The table below lists every half-leg in the order that the code turns them on, with its top devices and its period step in band 0 with doubled wires at ss_0p665v_125c, which the slow mismatch row steps, and at ff_0p735v_m40c, the worst staircase of the six dco runs. The steps were read back by tools/leg_steps.py from the waveforms of the earlier dco run with doubled wires of section 7.1 (commit 7b27ccf, schematic), and they give the deviations that the bench printed.

| Step | Half-leg | Top devices | ss, band 0, wire_scale 2 (ps) | From mean | ff, band 0, wire_scale 2 (ps) | From mean |
|---:|:---|---:|---:|---:|---:|---:|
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
| – | P15 | 4 | not reached | | not reached | |

The mean step is 0.6238 ps at ss (T0 = 307.92 ps) and 0.4786 ps at ff (T0 = 211.39 ps). At ss the two ladders step alike (pull-up over pull-down 0.993), and the worst steps are P5 at −8.40% and P11 at +6.41%, at the two points where the top count changes. At ff the pull-up steps run at 0.90 of the pull-down ones, N6 sets the figure at +8.71% and P5 lies at −9.17%.

## 4. Proportional legs

Each half of the UP and DN legs is a data device over a switch, both 20 nm, and the NMOS switches return through the leg run device. The UP leg raises the frequency while up is high, and the DN leg, which conducts at rest and turns off while dn is high, lowers it. The legs are sized from the phase transfer of the PFD driving the ring, not from their static shift (Phase detectors record, section 2.2). The UP leg has 19 NMOS and 17 PMOS fins and the DN leg 16 and 14.

In the sign-off run at commit c066662 the loop bench's fits of the ring on vdco read kup 0.1277 and kdn 0.1070 at tt_0p70v_25c and 0.1274 and 0.1067 at ff_0p735v_m40c (schematic). The fits at ss_0p665v_125c stopped on their vdco check (section 9). The dco_stage bench, which holds each leg on for 7 ns at band 16 and code 16, still ties the DCO's supply port to vdd. It read kp_up 0.140 to 0.142 and kp_dn 0.113 to 0.115 at the crossings (`make crossings` at 3709a44, schematic), on the ring before its regulated supply, and it has not been run since.

The loop sees these legs only for the width of a PFD pulse, and the shift then depends on the ring phase at which the pulse arrives. That dependence is measured by the model bench, not here.

## 5. Coarse bank and range

### 5.1 Corner spread

The fixed load and the bank are MOS capacitance and follow the corner, so the range closes without a starving header. vdco sits at 0.5688 to 0.5690 V in every deck of the dco bench in the runs of section 7.1, at every corner, so the ring no longer sees the corners' own supplies. In the dco bench runs of section 7.1 the ratio of ff_0p735v_m40c to ss_0p665v_125c is 1.44 at band 0, code 31 and 1.42 at band 31, code 0.

### 5.2 Bank

Every bit is an NMOS and a PMOS capacitor of equal fins with their gates joined on a plate. A transmission gate joins the plate to the ring node while the bit is high. The band bit swings to vdd, and two local inverters on the bank's supply drive the switch gates. The first drives the PMOS half and the keeper, and the second, driven by the first, drives the NMOS half. While the bit is low, the keeper NMOS holds the plate at vss so that it never floats, and the node sees only the overlap of the switch. A 20 nm capacitor with its gate on the node would leave about half of its on-state capacitance there when off, and the bank could not reach the period ratio of the range (failure note "Range lost when the bank went to 20 nm"). The NMOS half loads the upper part of the swing and the PMOS half the lower part, so the rising and falling edges see the same added load (failure note "Fine steps unbalanced with an NMOS-only bank").

The devices of each bit are listed below in fins. Every device is 20 nm long.

| Bit | Weight | NMOS and PMOS capacitor | Switch, each half | Keeper | Each inverter, each half |
|---|---:|---:|---:|---:|---:|
| b0 | 1 | 71 | 10 | 1 | 1 |
| b1 | 2 | 142 | 20 | 2 | 1 |
| b2 | 4 | 284 | 40 | 4 | 1 |
| b3 | 8 | 568 | 80 | 8 | 1 |
| b4 | 16 | 1136 | 160 | 16 | 1 |

The switch and keeper scale with the capacitor, so every bit is sized for the same plate time constant, near 3 ps. The fixed load is an NMOS and a PMOS capacitor of 1395 fins each with their gates on the node. It sets band 0 together with the stage and the wire load.

### 5.2.1 Bank bench

The bank bench (benches/bank.py, a command bench) measures the capacitance that each bit switches onto a ring node. One deck holds six copies of cap_bank on a vdco source of 0.570 V with their bits driven to vdd, one with every bit low and five with a single bit high. Each bank node hangs on its own zero-volt source from one bias source, and an .ac analysis at 100 MHz is run with the bias at 0.1, 0.3, 0.5, 0.7 and 0.9 times vdco. A node's capacitance is the imaginary part of its source's current divided by 2πf, and a bit's switched capacitance is its bank's node capacitance less that of the bank with every bit low. The conductance of the keepers and switches falls in the real part and does not enter the figure. The levels are the middles of five equal parts of the ring's swing, so the mean over them is a bit's charge over the swing divided by vdco.

The bench prints the figures below. The measurement is in neetick/bank.py. The band step DNL and the error of every bit at every level go to stderr, where the DNL is the largest departure of any of the 31 band steps from the LSB, in LSB, taken from the mean capacitances.

| Figure | Definition |
|---|---|
| weight_error_pct | largest deviation, over the bits and the five levels, of a bit's switched capacitance from 2^i times the LSB's, in percent |
| cap_b0_ff to cap_b4_ff | switched capacitance of each bit, mean over the five levels, in fF |
| cpu_minutes | CPU time of the bench and its ngspice run |

The project row bank_weights holds weight_error_pct to at most 3.3%. At the carry from band 15 to band 16 the band step is 1 + 16e(4) − 8e(3) − 4e(2) − 2e(1) LSB, where e(i) is the relative error of bit i against 2^i times the LSB, so errors of e on every bit in the worst signs move that step by 30e. A limit of 1/30 keeps every band step between 0 and 2 LSB, and the bands stay monotonic with none missed.

The figures below come from the sign-off run `signoff run signoff/neetick.toml -j 8` at commit c066662 (schematic). The row was met at every corner, with 0.40 points to spare at ss. `signoff sim signoff/neetick.toml bank --corner tt_0p70v_25c,ss_0p665v_125c,ff_0p735v_m40c -j 1` gave the same figures at commit 7b27ccf, whose bank cells are unchanged but for the fixed load, which the bench subtracts.

| Run | b0 (fF) | b1 (fF) | b2 (fF) | b3 (fF) | b4 (fF) | weight_error_pct | Worst bit | Band step DNL (LSB) | cpu_minutes |
|---|---:|---:|---:|---:|---:|---:|---|---:|---:|
| tt_0p70v_25c | 6.822 | 13.493 | 26.836 | 53.519 | 106.872 | 2.159 | b4 at 0.3 vdco | 0.091 | 0.050 |
| ss_0p665v_125c | 6.302 | 12.424 | 24.666 | 49.143 | 98.063 | 2.900 | b4 at 0.1 vdco | 0.123 | 0.016 |
| ff_0p735v_m40c | 7.765 | 15.409 | 30.698 | 61.274 | 122.415 | 1.522 | b4 at 0.3 vdco | 0.064 | 0.019 |

Every higher bit reads light against the LSB by nearly the same share at every level. Each plate carries the same wire estimate (Cpl0 to Cpl4, 0.15 fF times wire_scale and cap_scale), which is not binary weighted. On the 71-fin unit it is 2.2% of the LSB at tt and 2.9% at ss, and it accounts for most of the figure. The bank bench has not been run with wire_scale 2 on the 71-fin unit, and no row is run at doubled wire load for the bank (section 9).

The planted fault fault-bank-msb joins both halves of the MSB's transmission gate to the plate of b3, the 8× capacitor, in place of the MSB's own. The sign-off run applied it and ran the bench at each corner, and every run missed the row, as listed below.

| Run | b4 (fF) | weight_error_pct | Worst bit |
|---|---:|---:|---|
| tt_0p70v_25c | 67.756 | 47.282 | b4 at 0.1 vdco |
| ss_0p665v_125c | 62.736 | 47.459 | b4 at 0.1 vdco |
| ff_0p735v_m40c | 75.911 | 47.297 | b4 at 0.1 vdco |

With the fault, b3 also reads 6.3 to 6.7% heavy, because the MSB switch's own junctions then sit on its plate.

### 5.3 Band placement

The band step was set by the overlap at the slow corner and by the lowest frequency at the fast corner. In the dco bench runs of section 7.1, 3.2 GHz locks at band 9 at tt, band 2 at ss and band 15 at ff with normal wires, and at bands 8, 1 and 14 with doubled wires, below the 12 to 20 that was aimed for. The table below gives, for the ladders before commit 7b27ccf at each corner at wire_scale 1, the period step from band 0 to band 1 at code 0, which sets the least overlap, the fine range at band 0 (the period change from code 0 to code 31 over the code-0 period) and the bands whose range holds 3.2 GHz. The figures are taken from the tuning.csv files of the runs of section 7.6, which have not been repeated on the legs as built. With those legs the fine range at band 0 is 7.34% at tt, 7.22% at ss and 7.42% at ff (T0 and the mean step read back by tools/leg_steps.py from the runs of section 7.1), and the band step is left nearly as it was by the 45 fins taken off the fixed load.

| Run | Band 0 to 1 step | Fine range at band 0 | 3.2 GHz in |
|---|---:|---:|---|
| tt_0p70v_25c | 3.84% | 5.79% | bands 8 and 9 |
| ss_0p665v_125c | 3.83% | 5.46% | bands 2 and 3 |
| ff_0p735v_m40c | 3.86% | 6.05% | bands 14 to 16 |

The band step shrinks toward band 31 (2.0% from band 30 to band 31 at code 16) while the fine range grows (6.7 to 6.8% at band 31), so bands 0 and 1 set the least overlap at every corner.

## 6. Loads and wire estimates

ph0 drives the divider clock input (6 NMOS and 6 PMOS fins of gate) and the out_buffer input (2 and 2 fins), both on vdd. The benches load ph0 with one inverter of 8 + 8 fins on vdd, and dco.sp loads ph1 and ph2 with the same inverter on vdco as a dummy, so the three ring nodes carry equal loads and the three phases stay evenly spaced.

Wire capacitance is estimated at 0.2 fF/µm and scaled by wire_scale and cap_scale. Each ring net runs about 30 µm through a stage, its bank and the next stage's input (6 fF). Each code, band and proportional line runs about 20 µm past the three stages or banks (4 fF). runv runs about 10 µm from the run buffer to stage 0 (2 fF). At the top level vdco runs about 30 µm from the regulator to the three stages (4.5 fF). Every local net inside the cells carries 0.15 fF.

## 7. Results

### 7.1 dco bench

The dco bench (benches/dco.py) gave the figures below at commit 7b27ccf, from the schematic, in `signoff sim signoff/neetick.toml dco --corner tt_0p70v_25c,ss_0p665v_125c,ff_0p735v_m40c -j 2`, which runs both wire scales. An earlier `signoff sim signoff/neetick.toml dco --corner ss_0p665v_125c,ff_0p735v_m40c --at wire_scale=2 -j 2` at the same commit gave the same figures with doubled wires, and the leg tables of section 3 are read from its waveforms. Every dco row and its wire2 twin was met.

| Run | f_min_ghz | f_max_ghz | overlap_codes | step_dev_pct | vdco_settle_mv | cpu_minutes |
|---|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 1.8288 | 4.3910 | 15.83 | 6.59 | 0.055 | 11.25 |
| tt_0p70v_25c, wire_scale 2 | 1.8006 | 4.2448 | 14.54 | 8.80 | 0.056 | 10.62 |
| ss_0p665v_125c | 1.5207 | 3.6171 | 15.85 | 9.91 | 0.037 | 12.09 |
| ss_0p665v_125c, wire_scale 2 | 1.4909 | 3.4653 | 13.74 | 8.95 | 0.048 | 10.35 |
| ff_0p735v_m40c | 2.1535 | 5.2155 | 15.82 | 7.08 | 0.017 | 10.74 |
| ff_0p735v_m40c, wire_scale 2 | 2.1290 | 5.0877 | 15.07 | 9.17 | 0.016 | 9.13 |

The specification asks for f_min_ghz at most 2.4, f_max_ghz at least 3.2, overlap_codes at least 4 and step_dev_pct at most 20. The least margins are 0.2465 GHz on range_low at ff, 0.4171 GHz on range_high at ss, 11.82 codes on band_overlap at ff and 10.09 points on fine_step at ss, and with doubled wires 0.271 GHz at ff, 0.2653 GHz at ss, 9.74 codes at ss and 10.83 points at ff. vdco_settle_mv is the largest deviation of vdco over the check window of any deck, against 0.2 mV that the deck itself enforces.

step_dev_pct is the worst of four staircases, at bands 0, 16 and 31 and at the band that locks at 3.2 GHz, whose deviations the bench prints on stderr. They are listed below from the same runs.

| Run | Band 0 (%) | Band 16 (%) | Band 31 (%) | Lock band, code | Lock band (%) |
|---|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 5.01 | 6.57 | 6.59 | 9, 20.51 | 5.56 |
| tt_0p70v_25c, wire_scale 2 | 8.80 | 4.79 | 5.41 | 8, 18.51 | 5.55 |
| ss_0p665v_125c | 8.32 | 9.91 | 9.68 | 2, 10.24 | 8.56 |
| ss_0p665v_125c, wire_scale 2 | 8.40 | 8.48 | 8.95 | 1, 10.72 | 7.69 |
| ff_0p735v_m40c | 7.08 | 5.37 | 4.99 | 15, 20.77 | 5.71 |
| ff_0p735v_m40c, wire_scale 2 | 9.17 | 6.83 | 5.76 | 14, 16.99 | 7.63 |

With doubled wires band 0 is no longer the worst staircase, because the pull-up and pull-down steps there now lie near each other (section 3.2). At ss with normal wires the pull-up steps run 8 to 13% larger than the pull-down ones, and band 16 sets the figure. The staircases of the ladders at c066662, of the first ladders and of the earlier edge measurement are in failure notes "Slow-corner mismatch staircase over its limit on vdco", "Pull-down trim from band 16 overshoots at band 0" and "Fine-step figure inflated by the edge measurement".

The lock band moved by one band at tt (8 to 9), at tt with doubled wires (7 to 8) and at ff (14 to 15), because the wider fine range puts 3.2 GHz within the slower band's codes. It stayed at band 2 at ss, at band 1 at ss with doubled wires and at band 14 at ff with doubled wires.

The ends of the band range and the middle point are listed below from the same runs.

| Run | Band 0, code 31 (GHz) | Band 31, code 0 (GHz) | Band 16, code 16 (GHz) |
|---|---:|---:|---:|
| tt_0p70v_25c | 4.3910 | 1.8288 | 2.6631 |
| tt_0p70v_25c, wire_scale 2 | 4.2448 | 1.8006 | 2.6063 |
| ss_0p665v_125c | 3.6171 | 1.5207 | 2.2145 |
| ss_0p665v_125c, wire_scale 2 | 3.4653 | 1.4909 | 2.1542 |
| ff_0p735v_m40c | 5.2155 | 2.1535 | 3.1395 |
| ff_0p735v_m40c, wire_scale 2 | 5.0877 | 2.1290 | 3.0906 |

The ring's supply in the same runs at wire_scale 1 is listed below. The loaded vdco is the range over the bench's four decks, each from its own check window. The stopped ring is the .op with run low at band 0, code 31 on a vdco held at 0.570 V, and the other figures come from the two held-vdco decks at the lock point (section 8).

| Run | Loaded vdco (V) | stopped_ring_ua | vdco_pct_per_mv | ring_current_ma | ring_slope_ms |
|---|---|---:|---:|---:|---:|
| tt_0p70v_25c | 0.56878 to 0.56880 | 0.758 | 0.2433 | 1.1520 | 5.801 |
| ss_0p665v_125c | 0.56893 to 0.56900 | 8.291 | 0.2189 | 0.8742 | 3.981 |
| ff_0p735v_m40c | 0.56887 to 0.56889 | 0.452 | 0.2394 | 1.5262 | 7.930 |

The loaded vdco lies 1.0 to 1.2 mV under vref, most of it the drop that the decks' 1 GΩ shunt makes at the vref filter (DCO supply regulator, section 6.1). The stopped ring draws 8.3 µA at ss, at 125 °C, and under 0.8 µA at tt and ff.

### 7.2 Mismatch

benches/dco_mismatch.py draws every device's delvtrand in the stages and banks from a normal distribution of 10 mV σ, with the fixed seeds 1 to 8 (others with `--seeds`), and gives each stage and bank its own copy of its subcircuit (neetick.dco.with_mismatch). The regulator, the run buffer and the dummy loads carry no mismatch. A check at tt showed that delvtrand exists as an instance parameter of the BSIM-CMG model and acts (30 mV on a one-fin NMOS moved its current by 5.5%). Two command benches run the script, as listed below.

| Bench | Row | Corner | Staircases |
|---|---|---|---|
| dco_mismatch | fine_step_mismatch (specification, at most 20%) | tt_0p70v_25c | band 16 |
| dco_mismatch_slow (`--lock-band`) | fine_step_mismatch_slow_wire2 (project, at most 20%) | ss_0p665v_125c, wire_scale 2 | band 0 and the band that locks at 3.2 GHz |

Before the seeds, each bench runs the DCO without mismatch. dco_mismatch measures the ends (codes 0 and 31) of band 16. dco_mismatch_slow measures code 16 at every fourth band and at band 31, with the ends of band 0, in one deck. The last probed band still at or above 3.2 GHz and the next probed band bound the band that holds 3.2 GHz at the code nearest 16, and a second deck measures the ends of the bands between them. neetick.dco.lock_code then picks the band as the dco bench does. Every seed then runs one deck that holds all of its staircases, and the figure is the worst step deviation over seeds and bands. Every deck runs the ring on the regulator and waits settle_lead before its first hold, as the dco bench does (section 8).

#### 7.2.1 Staircase timing

Each point settles for half a cycle (three cycles after a band change), is measured over 1.25 cycles and ends 0.25 cycles before the next code. A cycle here is the period from the measured band ends, linear in code, times 1.03. The period of a point is the mean of every whole period between like crossings (rise to rise, fall to fall) of ph0, ph1 and ph2 in the measuring part, at half of vref, and each crossing is found on the cubic through the four time points around it. The bench fails when a point holds no whole period. The guard before the next code and the cubic crossings are explained in failure note "Mismatch staircase read off by a point with short holds".

#### 7.2.2 Results

At commit 7b27ccf (schematic) `signoff sim signoff/neetick.toml dco_mismatch --corner tt_0p70v_25c -j 1` read a worst step deviation of 10.99% and met fine_step_mismatch, and `signoff sim signoff/neetick.toml dco_mismatch_slow --corner ss_0p665v_125c --at wire_scale=2 -j 1` found the lock band at band 1, code 10.68, and read 14.50%, so fine_step_mismatch_slow_wire2 was met with 5.50 points to spare. Both limits are 20%. The deviation of each seed is listed below from the same runs.

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c, band 16 (%) | 6.53 | 7.73 | 9.73 | 10.99 | 8.71 | 10.59 | 9.85 | 5.55 |
| ss_0p665v_125c, wire_scale 2, band 0 (%) | 9.57 | 9.02 | 10.03 | 12.67 | 14.50 | 9.30 | 12.16 | 10.17 |
| ss_0p665v_125c, wire_scale 2, band 1 (%) | 9.05 | 9.07 | 9.79 | 12.61 | 13.98 | 8.48 | 11.69 | 9.41 |

Band 0 is the worse staircase at ss for every seed, as it is without mismatch, where the dco bench reads 8.40% (section 7.1). The seeds add 0.6 to 6.1 points to that staircase, against 2.1 to 9.3 points with the ladders at c066662, where the row read 24.12% (failure note "Slow-corner mismatch staircase over its limit on vdco"). The two benches took 10.16 and 17.67 CPU minutes, of which the nominal decks of dco_mismatch_slow took 1.85. vdco stayed within 0.067 mV over the check window in every deck.

#### 7.2.3 Swing of ph0

ph0 swings to vdco, not to vdd. In the waveforms of the lock-band decks of the dco bench runs of section 7.1 (wire_scale 1), from their first hold on, it peaks at 0.548 V at tt, 0.542 V at ss and 0.550 V at ff, 19 to 27 mV under the loaded vdco, and falls to within 6 mV of ground. Over the bench's band decks the peak runs from 0.533 V (ss, bands 22 to 31) to 0.558 V (ff, bands 0 to 10). The edges are taken at half of vref, so the figures do not depend on it. The divider and out_buffer run on vdd, so their inputs now see a high level 0.12 to 0.19 V under their own supply. The divider bench drives its clock to vdd. The loop bench's transistor run, which has the divider on the ring's ph0, ran at tt and ff in the sign-off run, but the bench stopped afterwards and printed no figure (section 9).

#### 7.2.4 Mismatch study

The slow row judges the worst of eight seeds, which says little about the tail. `make mismatch-study` runs the dco_mismatch_slow staircases (band 0 and the lock band at ss_0p665v_125c with doubled wires, 10 mV σ) over the fixed seeds 1 to 32, outside CI. studies/mismatch.toml holds four benches of eight seeds each (`benches/dco_mismatch.py --lock-band --seeds 1-8` and so on), which make runs four at a time, each with `-j 1` in its own run folder under MISMATCH_OUT. Each run writes the deviation of every seed and band to step_deviations.csv, and tools/mismatch_study.py then prints the count, mean, sample σ, mean + 3σ and worst over the seeds, for each band and for the worse band of each seed. It fails when a run folder has no deviation file, when a file is garbled, when a seed lies in two runs or when fewer than 32 seeds are read.

The study was last run at commit 9e5eb96, on the ring before its regulated supply, with a 92-fin bank unit, a 1650-fin fixed load and P14 on two fins. It has not been run on the ring on vdco. On that ring it gave a mean of 16.00%, a σ of 1.76% and a mean + 3σ of 21.27% at band 0 over 32 seeds, with seed 22 at 20.29%, while its CI row read 18.23% on seeds 1 to 8 (failure note "Mismatch tail at band 0 over the limit with doubled wires"). The DCO as built reads 14.50% on seeds 1 to 8 (section 7.2.2), and its tail over more seeds has not been measured.

### 7.3 Power

The ring draws its current from vdco, and the regulator passes it from vdd. The table below gives the ring's current at the lock point from the dco bench (ring_current_ma, mean of the two held-vdco decks, runs of section 7.1 at commit 7b27ccf) and the regulator's own current from the regulator bench (regulator_current_ma, sign-off run at commit c066662, not run since), with each times the corner's vdd.

| Run | Ring (mA) | Ring from vdd (mW) | Regulator's own (mA) | Regulator from vdd (mW) | Together (mW) |
|---|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 1.1520 | 0.806 | 1.3789 | 0.965 | 1.772 |
| ss_0p665v_125c | 0.8742 | 0.581 | 1.1967 | 0.796 | 1.377 |
| ff_0p735v_m40c | 1.5262 | 1.122 | 1.7080 | 1.255 | 2.377 |

The DCO's budget is 2.5 mW. The ring alone takes at most 1.12 mW of it, and with the regulator the two reach 2.38 mW at ff. The dco_stage bench, which reads the supply power at band 16, code 16, still runs the ring on vdd and has not been run on vdco (section 4). The loop bench's power row holds the whole loop with the regulator, and it gave no figure in the sign-off run (section 9).

### 7.4 Crossings

The regulator's offset moves vdco with vref. Its 3σ over 32 seeded operating points is 12.03, 11.51 and 11.73 mV at ss, tt and ff (regulator bench, sign-off run at commit c066662). `make cross_ss_vdco_low cross_ff_vdco_high` runs the dco bench at both wire scales with vref 12.1 mV low at ss_0p665v_125c, where range_high is tightest, and 12.1 mV high at ff_0p735v_m40c, where range_low is. The two targets are `signoff sim signoff/neetick.toml dco -j 1 --corner ss_0p665v_125c --at vref=0.5579` and the same at ff_0p735v_m40c with `--at vref=0.5821`. They were run at commit 75c18ac, whose circuits and dco bench are those of c066662, two at a time, and gave the figures below (schematic). Every dco row and its wire2 twin was met.

| Run | Loaded vdco (V) | f_min_ghz | f_max_ghz | overlap_codes | step_dev_pct | Lock band, code | cpu_minutes |
|---|---|---:|---:|---:|---:|---:|---:|
| ss_0p665v_125c, vref 0.5579 V | 0.55707 to 0.55714 | 1.4862 | 3.4809 | 10.80 | 8.87 | 2, 23.96 | 9.60 |
| ss_0p665v_125c, vref 0.5579 V, wire_scale 2 | 0.55706 to 0.55711 | 1.4585 | 3.3279 | 6.23 | 14.41 | 0, 4.08 | 8.01 |
| ff_0p735v_m40c, vref 0.5821 V | 0.58088 to 0.58090 | 2.2160 | 5.2966 | 12.25 | 14.52 | 16, 14.74 | 8.68 |
| ff_0p735v_m40c, vref 0.5821 V, wire_scale 2 | 0.58088 to 0.58090 | 2.1919 | 5.1647 | 10.56 | 17.75 | 15, 19.68 | 8.61 |

With vdco low at ss, f_max_ghz falls by 2.6 and 2.7% from the nominal runs of section 7.1 and keeps 0.281 and 0.128 GHz of margin. With doubled wires 3.2 GHz then lies at code 4.08 of band 0, the fastest band. With vdco high at ff, f_min_ghz rises by 2.8% at both wire scales and keeps 0.184 and 0.208 GHz of margin. The fine step reads 17.75% at ff with doubled wires, against 17.85% at nominal vdco.

The dco bench and the dco_stage bench were run at the crossings of the specification's supply, temperature and passive ranges by `make crossings` at commit 3709a44, on the ring before its regulated supply, and the results are in the margins record, section 3. Those crossings have not been run on the DCO as built, and neither crossing above has been run on the legs of commit 7b27ccf.

### 7.5 Supply sensitivity

The ring follows vdco through the drive of every stage. The dco bench measures this at the point where the loop will lock at 3.2 GHz, with two decks that hold vdco 10 mV either side of the loaded level, and prints it as vdco_pct_per_mv (0.2433, 0.2189 and 0.2394 %/mV at tt, ss and ff, section 7.1). The figure is positive because the frequency rises with vdco. The regulator bench measures the same gain at band 0, code 0 and band 31, code 31, and the direct path from vdd with vdco held. Its figures from the sign-off run at commit c066662 (`signoff run`, schematic), on the ladders before commit 7b27ccf, are listed below. With the legs of commit 7b27ccf, `signoff sim signoff/neetick.toml regulator --corner tt_0p70v_25c,ss_0p665v_125c,ff_0p735v_m40c -j 3` (schematic) read a regulated sensitivity of 0.00735, 0.00850 and 0.00821 %/mV at tt, ss and ff at + 3σ (0.00331, 0.00534 and 0.00250 %/mV nominal), supply_rejection_db of 33.34, 30.65 and 31.62, and no ring load outside the grid of regulator_ac, so regulated_sensitivity and regulator_load_bound were met at every corner. The runs took 2.58, 2.95 and 2.54 CPU minutes.

| Run | Gain, band 0 and 31 (%/mV) | Direct path, nominal (%/mV) | Direct path, + 3σ and 0.655 V (%/mV) | supply_rejection_db | Regulated sensitivity, nominal and + 3σ (%/mV) |
|---|---|---|---|---:|---|
| tt_0p70v_25c | 0.2414, 0.2409 | +0.00167, +0.00115 | +0.00218, +0.00138 | 33.57 | 0.00310, 0.00658 |
| ss_0p665v_125c | 0.2180, 0.2184 | +0.00215, +0.00127 | +0.00229, +0.00128 | 30.78 | 0.00521, 0.00815 |
| ff_0p735v_m40c | 0.2404, 0.2384 | +0.00084, +0.00086 | +0.00194, +0.00126 | 31.84 | 0.00208, 0.00736 |

regulated_sensitivity holds |H(f)| times the ring's gain plus the magnitude of the direct path to at most 0.015 %/mV, and it was met at every corner, at worst with 0.00815 %/mV at ss at c066662 and 0.00850 %/mV at 7b27ccf. The direct path is positive at both points, because the fine and proportional switches that take their gates from vdd gain drive with it. Before the bank switches and run devices moved to vdco it was negative at band 31 and put the row over its limit (failure note "Regulated sensitivity over its limit from the ring's direct path"). No row gates vdco_pct_per_mv. The model bench takes the ring's gain against vdco for its supply rows (Loop model).

### 7.6 Tuning curves

`make tuning` runs the dco bench with `--tuning` at the three corners, outside CI, through studies/tuning.toml, two corners at a time. It adds code 16 to every band, leaves out the stopped-ring and held-vdco decks, and writes every point to tuning.csv in its run folder. tools/plot_tuning.py then draws doc/plots/tuning_curves.png from the three files. The plot below was drawn by `make tuning` at commit 75c18ac (schematic, wire_scale 1), whose circuits and dco bench are those of c066662. Its three runs took 9.47, 9.79 and 7.08 CPU minutes at tt, ss and ff. The plot and the band steps below have not been redrawn on the legs of commit 7b27ccf. The plot shows the frequency against fine code at bands 0, 16 and 31 and at the lock band, and the frequency against band at code 16.

![DCO tuning curves at the three corners](plots/tuning_curves.png)

The tuning runs repeat f_min_ghz, f_max_ghz and step_dev_pct of section 7.1 at every corner. overlap_codes reads 11.63, 10.73 and 12.26 against 11.67, 10.77 and 12.27, and the band-16 staircase 7.45, 8.37 and 11.04% against 7.50, 8.24 and 11.44%, because the added points move the holds of the band decks.

Every curve falls monotonically with band at code 16 at every corner. The band step at code 16 is about 3.8% from band 0 to band 1 and 2.0% from band 30 to band 31, but only 0.52% at tt, 0.22% at ss and 0.66% at ff from band 15 to band 16, against about 2.7% for the steps either side. That step is the carry into the bank's MSB. The carries into b3 are short as well, 2.12 to 2.44% from band 7 to band 8 against 3.1 to 3.3% either side, and 1.69 to 1.85% from band 23 to band 24 against about 2.3%. The bank bench reads a band step DNL of at most 0.12 LSB (section 5.2.1), so the short steps in the ring do not come from the bits' small-signal weights, and their cause has not been traced. The overlap of bands 15 and 16 is larger for it, so no row moves, but the band search and the straight-line band fit of the logic see uneven bands there.

### 7.7 CPU time

A dco deck takes its time points at the maximum step almost everywhere, so its cost follows the simulated time divided by that step. The dco bench took 9.37 to 10.39 CPU minutes a run at wire_scale 1 and 8.83 to 9.60 with doubled wires in the sign-off run at c066662, 57.28 CPU minutes for the six runs. With the legs of commit 7b27ccf, whose stage holds 62 more devices, it took 10.74 to 12.09 and 9.13 to 10.62, 64.18 CPU minutes for the six runs of section 7.1. The same bench took 4.10 to 4.67 CPU minutes a run on the ring before its regulated supply (two-core `.ci/run` at 7cb322c). The cost of the typical run at wire_scale 1 is split below by deck, from the ngspice logs of the sign-off run at c066662.

| Deck | Simulated (ns) | Time points |
|---|---:|---:|
| bands 0 to 10 | 47.9 | 11304 |
| bands 11 to 21 | 73.1 | 14945 |
| bands 22 to 31 | 92.5 | 18807 |
| lock band 8 | 31.9 | 6568 |
| vdco, two decks | 8.5 | 1746 |
| total | 253.9 | 53370 |

The run costs 2.1 to 2.3 times what it did on vdd, for three reasons. Every deck waits settle_lead after run rises (3 ns at 25 °C and below and 6 ns at 125 °C, against 0.3 ns before), and the ring on vdco is slower, so the holds sized from its period are longer. Every deck holds the regulator, whose amplifier units are merged by their count, and a time point costs about 14% more than with vdco on an ideal source (failure note "Regulator's unit devices in every ring deck"). The maximum step is 5 ps in place of 6 ps, to avoid the collapse on the regulator (failure note "Time step collapse with the ring on the regulator"). The sign-off run kept eight jobs on eight cores, and the CPU time of one run varies by several percent with the load of the machine.

## 8. Benches

The dco_stage bench is a deck. It sets band 16 and fine code 16 from DC sources through 1 kΩ, starts the ring with run, and then holds UP and DN high in turn. It prints freq_ghz, power_mw, kp_up and kp_dn, and its last measure lies near the end of the run. It ties the DCO's vdco port to vdd.

The dco bench is a command bench, `python3 benches/dco.py`. It reads the corner through neetick.ngspice.corner() and fails when signoff has not set it. vref is 0.570 V, or the value of signoff's vref setting (`--at vref=`) where one is given. Three decks, one for bands 0 to 10, one for 11 to 21 and one for 22 to 31, step the band and fine code with PWL sources through 1 kΩ. The staircase bands (0, 16 and 31) run every code and the other bands run codes 0 and 31. A fourth deck then runs every code of the band that locks at 3.2 GHz (neetick.dco.lock_code on the band ends of the first three), unless that band is already a staircase band. The decks run one at a time, because signoff already runs the corners side by side.

Every deck runs the ring on the regulator, with vref through 10 kΩ and the regulator's units merged by their count (neetick.supply.unit_netlist). run rises at 0.7 ns, and the first hold begins neetick.dco.settle_lead(temp) later, 3 ns at 25 °C and below and 6 ns at 125 °C, linear in between. With run low the ring draws leakage alone, so vdco starts above its loaded value and settles after run rises. The deck then checks vdco over the first hold and a window that begins on the ring cycle holding the instant 1.25 ns before it. It fails when vdco moves more than 0.2 mV from its loaded value there, or when the loaded value lies more than 10 mV from vref (failure note "Ring started from a regulator stuck at 0.38 V").

A hold that changes only the code settles for half a cycle and a hold that changes the band for three, and each hold is then measured over 1.85 cycles of a period estimated from the band and the corner. Every edge of ph0 is taken at half of vref by a cubic through the four samples around it, and the hold's frequency is the mean over its whole cycles from rising edge to rising edge and from falling edge to falling edge. No edge in the last 20 ps of a hold is counted, because the next point's code lines move from then on. With ph0 high for 44 to 50% of a cycle, the window holds at least one whole cycle while the ring runs up to 10% slower than its estimate. The estimate on vdco is 262, 318 and 222 ps at band 0 for the tt, ss and ff models at their own corners, grows by 4.8% a band, and grows by 0.2% a millivolt below that corner's supply and by 0.15% a kelvin above its temperature. It never shrinks, because FinFETs at low supply can run slower cold than hot (failure notes "DCO bench hold too short at the fast corner with doubled wires" and "DCO bench hold too short at fast and hot with low supply").

At wire_scale 1 the bench then runs three short decks. The stopped ring's .op holds vdco at 0.570 V with run low at band 0, code 31 and prints the current into the ring. Two decks hold the lock point (section 7.5) on an ideal vdco at the mean loaded vdco of the bench's decks, less and plus 10 mV, with vdd and every line at the corner supply. A hold settles for three cycles and is measured over six. The bench fails when no band holds 3.2 GHz. No row reads the figures of these decks, and they do not move with the wire load, so the bench leaves them out with doubled wires.

`--tuning` adds code 16 to every band that is not a staircase band, leaves out the stopped-ring and held-vdco decks and writes every point's frequency to tuning.csv in the run folder (section 7.6). The band-16 staircase for seeds 1 to 8 is a bench of its own, benches/dco_mismatch.py (section 7.2). Other benches can call neetick.dco.measure(where, points, folder), which returns the frequency in Hz of each (band, code) point from one transient at the current corner. measure and tools/size_dco_legs.py still take linear edges over two whole rising-edge cycles a hold.

The dco_mismatch and dco_mismatch_slow benches are the command bench `python3 benches/dco_mismatch.py`, the second with `--lock-band` (section 7.2). They read the corner as the dco bench does and print step_dev_pct, vdco_settle_mv and cpu_minutes. They fail when a deck fails or stops early, when vdco has not settled, when no band holds 3.2 GHz, when the frequency at code 16 does not fall with band, or when a point holds no whole period. signoff runs a bench only at the corners and wire scales of the rows that use it, so dco_mismatch runs at tt_0p70v_25c alone and dco_mismatch_slow at ss_0p665v_125c with wire_scale 2 alone. `--seeds` gives the script other fixed seeds as a range or list (for example 9-16), and every run writes the deviation of each seed and band to step_deviations.csv in its run folder, which the mismatch study reads (section 7.2.4).

The figures are defined in neetick/dco.py and benches/dco.py as follows:

- f_min_ghz is band 31 at code 0, and f_max_ghz is band 0 at code 31.
- overlap_codes is the least, over every pair of bands k and k+1, of (f(k+1, 31) − f(k, 0)) divided by the mean step (f(k, 31) − f(k, 0))/31 of band k. A value of 4 means that the slower band's code-31 frequency lies 4 of the faster band's mean steps above the faster band's code-0 frequency.
- step_dev_pct is the largest deviation of one period step T(k) − T(k+1) from the mean step of its band, over the staircases, in percent.
- vdco_settle_mv is the largest deviation of vdco from its loaded value over the check window of any deck, in mV.
- stopped_ring_ua is the current into the ring with run low at band 0, code 31 on a vdco held at 0.570 V, in µA.
- vdco_pct_per_mv is (f₊ − f₋) / ((f₊ + f₋)/2) / 20 mV, in percent a millivolt, where f₊ and f₋ are the frequencies on vdco held 10 mV above and below the loaded level. It is taken at the band whose code for 3.2 GHz lies nearest 16, with the period linear in code between the band ends, and at that code rounded.
- ring_current_ma is the mean of the ring's current over the holds of the same two decks, in mA, and ring_slope_ms is its change between them over 20 mV, in mS.

The DCO decks need simulator settings beyond the usual ones. Every deck sets `.options rshunt=1e9`, because the inner nodes of legs that are fully off have no DC path (failure note "DCO operating point fails on floating leg nodes"). Every deck on the regulator sets starting values of vdco, the regulator's output and its vref pin besides the three ring nodes. The dco bench decks run trap with a maximum step of a sixtieth of the fastest band's estimated period and at most 5 ps (a fortieth for measure and the mismatch decks), and a deck whose time step collapses fails the bench, with no rerun in another method (failure notes "Time step collapse in the long DCO decks" and "Time step collapse with the ring on the regulator").

## 9. Open items

- The fine legs were redrawn at commit 7b27ccf (section 3), and the mean fine step at band 0 with doubled wires grew by 44% at ss and 27% at ff. The loop and model benches, which fit the DCO from its own runs, and the crossings of section 7.4 have not been run on these legs, so no loop, model or crossing figure in the project comes from them.
- 3.2 GHz sits in bands 8 and 9 at the typical corner, not 12 to 20 (section 5.3). On the ladders before commit 7b27ccf it lay at code 4.08 of band 0 at ss with doubled wires and vdco 3σ low (section 7.4).
- The mismatch study (section 7.2.4), the crossings of the supply, temperature and passive ranges (section 7.4) and the dco_stage bench (sections 4 and 7.3) were last run on the ring before its regulated supply and have not been run on the DCO as built. The dco_stage bench still ties the DCO's vdco port to vdd.
- The bank bench has not been run with wire_scale 2 on the 71-fin unit. On the 92-fin unit it read 4.235% at ss (commit bf7bb5b), over the limit of 3.3%, and the plate wire is now a larger share of the LSB (section 5.2.1).
- ph0 swings to 0.53 to 0.56 V, while the divider and out_buffer that it drives run on vdd (section 7.2.3). The divider bench drives its clock to vdd.
- In the sign-off run at commit c066662 the loop bench stopped at every corner (at tt and ff in the comparison's transfer, after its settling and transistor runs, and at ss in its fits on their vdco check, 0.272 mV against 0.2 mV), and the model bench stopped at ss in its DCO fit on the same check (0.203 mV). No loop figure of the DCO as built, the power row included, comes from that run.
- The ring's band step from band 15 to band 16 is 0.22 to 0.66% at code 16, against about 2.7% beside it, and the carries into b3 are short as well (section 7.6). The cause has not been traced.
- measure and tools/size_dco_legs.py still take linear edges. The leg table is read back from the dco bench's cubic edges (section 3.3), and the mismatch benches take cubic crossings of their own, over shorter holds than the dco bench (section 7.2).
- Two wider stages with both ladders trimmed were built on vdd and not taken: a four-times-wider stage and a twice-as-wide stage with 2-fin legs. Both moved model_agreement away from the model, past its limit at ff, and made the dco bench longer (failure notes "A four-times-wider stage moves the loop gain away from the model" and "A twice-as-wide stage with trimmed 2-fin legs").
- The dco_stage bench holds UP and DN statically. Kp against the arrival phase of a pulse is left to the model bench.
