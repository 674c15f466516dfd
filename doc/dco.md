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

A stack does not act in the ring as its DC resistance says, so the legs are trimmed from the period steps that they make in the ring. tools/size_dco_legs.py runs the band-16 staircase at tt_0p70v_25c (the deck of the dco_mismatch bench without the draws) and aims every step at 1.12 × T0/512, where T0 is the period at code 0. For each half-leg it picks the switch whose DC conductance comes nearest to the leg's own conductance times the target over the measured step. The conductances are those of the two data devices over a switch of 1 to 16 fins, with the gates fully on and vdd/2 across, from one DC run of the typical model at 25 °C and 0.70 V.

The target sits above T0/512 because a two-device leg with a one-fin switch steps close to T0/512 at band 0 (hand runs, failure note "Fine range lost at band 0 with long leg stacks") but 1.0 to 1.3 times it at band 16, and no leg can be made weaker than a one-fin switch allows. Every pull-up leg is at that minimum, so the pull-up side is not trimmed and its steps fall from 0.95 to 0.84 ps along the ladder. The pull-down legs get 1 to 3 switch fins.

The script makes one pass from one staircase, and its picks are not confirmed by a second run. From the present legs the pass would move seven pull-down legs (N4 to N8 back to one fin, N14 and N15 to two), because those steps measure above the target. These picks were neither written nor run on the dco bench.

### 3.3 Leg by leg

The table below lists every half-leg in the order that the code turns them on, with its stack, its period step in the band-16 staircase and the step that the same position gives when every switch is one fin. The figures come from `python3 tools/size_dco_legs.py` and `python3 tools/size_dco_legs.py --identical` at commit 582b3fa on the circuits of commit b9a54c7 (schematic, tt_0p70v_25c, wire_scale 1, one ngspice run of about 1 CPU minute each). T0 was 373.33 ps, so the target is 0.817 ps for every step. P15 is never turned on, because code 31 turns on 31 half-legs.

| Step | Half-leg | Data devices | Switch fins | Target (ps) | Measured (ps) | From mean | Identical legs (ps) |
|---:|:---|:---|---:|---:|---:|---:|---:|
| 1 | N0 | 2 × 1 fin | 1 | 0.817 | 0.842 | −4.9% | 0.841 |
| 2 | P0 | 2 × 1 fin | 1 | 0.817 | 0.949 | +7.2% | 0.954 |
| 3 | N1 | 2 × 1 fin | 1 | 0.817 | 0.838 | −5.3% | 0.836 |
| 4 | P1 | 2 × 1 fin | 1 | 0.817 | 0.943 | +6.6% | 0.945 |
| 5 | N2 | 2 × 1 fin | 1 | 0.817 | 0.819 | −7.5% | 0.820 |
| 6 | P2 | 2 × 1 fin | 1 | 0.817 | 0.941 | +6.3% | 0.936 |
| 7 | N3 | 2 × 1 fin | 1 | 0.817 | 0.821 | −7.2% | 0.815 |
| 8 | P3 | 2 × 1 fin | 1 | 0.817 | 0.925 | +4.5% | 0.923 |
| 9 | N4 | 2 × 1 fin | 2 | 0.817 | 0.936 | +5.8% | 0.809 |
| 10 | P4 | 2 × 1 fin | 1 | 0.817 | 0.918 | +3.7% | 0.915 |
| 11 | N5 | 2 × 1 fin | 2 | 0.817 | 0.919 | +3.8% | 0.807 |
| 12 | P5 | 2 × 1 fin | 1 | 0.817 | 0.910 | +2.8% | 0.918 |
| 13 | N6 | 2 × 1 fin | 2 | 0.817 | 0.925 | +4.5% | 0.784 |
| 14 | P6 | 2 × 1 fin | 1 | 0.817 | 0.898 | +1.5% | 0.895 |
| 15 | N7 | 2 × 1 fin | 2 | 0.817 | 0.905 | +2.3% | 0.792 |
| 16 | P7 | 2 × 1 fin | 1 | 0.817 | 0.896 | +1.3% | 0.891 |
| 17 | N8 | 2 × 1 fin | 2 | 0.817 | 0.896 | +1.3% | 0.781 |
| 18 | P8 | 2 × 1 fin | 1 | 0.817 | 0.894 | +1.0% | 0.883 |
| 19 | N9 | 2 × 1 fin | 2 | 0.817 | 0.876 | −1.0% | 0.770 |
| 20 | P9 | 2 × 1 fin | 1 | 0.817 | 0.889 | +0.5% | 0.884 |
| 21 | N10 | 2 × 1 fin | 2 | 0.817 | 0.879 | −0.7% | 0.750 |
| 22 | P10 | 2 × 1 fin | 1 | 0.817 | 0.860 | −2.8% | 0.882 |
| 23 | N11 | 2 × 1 fin | 2 | 0.817 | 0.863 | −2.5% | 0.761 |
| 24 | P11 | 2 × 1 fin | 1 | 0.817 | 0.875 | −1.1% | 0.864 |
| 25 | N12 | 2 × 1 fin | 2 | 0.817 | 0.857 | −3.2% | 0.756 |
| 26 | P12 | 2 × 1 fin | 1 | 0.817 | 0.851 | −3.8% | 0.845 |
| 27 | N13 | 2 × 1 fin | 2 | 0.817 | 0.861 | −2.7% | 0.747 |
| 28 | P13 | 2 × 1 fin | 1 | 0.817 | 0.837 | −5.4% | 0.842 |
| 29 | N14 | 2 × 1 fin | 3 | 0.817 | 0.890 | +0.6% | 0.751 |
| 30 | P14 | 2 × 1 fin | 1 | 0.817 | 0.840 | −5.1% | 0.829 |
| 31 | N15 | 2 × 1 fin | 3 | 0.817 | 0.880 | −0.6% | 0.735 |
| – | P15 | 2 × 1 fin | 1 | – | not reached | | not reached |

The 31 trimmed steps have a mean of 0.885 ps and take 7.35% off the period, and the step deviation of the staircase is 7.47%. With identical legs the deviation is 13.85%, because the pull-down steps fall from 0.841 to 0.735 ps along the ladder. With the extra switch fins of N4 to N15 every pull-down step lies between 0.82 and 0.94 ps. The largest deviations left are N2 and N3 at −7.5% and −7.2%, and P0 at +7.2%. The band-16 staircase of the dco bench at the same corner (commit b9a54c7) read 9.85%. Its deck reaches band 16 through other bands, and the difference from the 7.47% here has not been traced.

## 4. Proportional legs

Each half of the UP and DN legs is a data device over a switch, both 20 nm. The UP leg raises the frequency while up is high, and the DN leg, which conducts at rest and turns off while dn is high, lowers it. The legs are sized from the phase transfer of the PFD driving the ring, not from their static shift (Phase detectors record, section 2.2): the UP leg has 19 NMOS and 17 PMOS fins and the DN leg 16 and 14. With these legs the dco_stage bench read kp_up 0.132 and kp_dn 0.109 at 2.722 GHz at tt_0p70v_25c (signoff sim, schematic, commit a97d5f9). That stage still had the first-cut fine legs and bank, and the dco_stage bench has not been run on the 20 nm stage of commit b9a54c7.

The first cut had 19 and 17 fins in both legs, which made each half 0.149 of its side of the NAND and one leg 13% of the rest conductance. Its static shifts below come from the dco_stage bench run by signoff sim (band 16, fine code 16, each leg held on for 7 ns).

| Run | Frequency (GHz) | Kp up | Kp down |
|---|---:|---:|---:|
| tt_0p70v_25c | 2.778 | 0.129 | 0.128 |
| ss_0p665v_125c | 2.221 | 0.131 | 0.130 |
| ff_0p735v_m40c | 3.265 | 0.128 | 0.127 |
| tt_0p70v_25c, wire_scale 2 | 2.732 | 0.129 | 0.128 |

The loop sees these legs only for the width of a PFD pulse, and the shift then depends on the ring phase at which the pulse arrives. That dependence is measured by the model bench, not here.

## 5. Coarse bank and range

### 5.1 Corner spread

The fixed load and the bank are MOS capacitance and follow the corner, so the range closes without a starving header. In the dco bench runs of commit b9a54c7 (section 7.1) the ratio of ff_0p735v_m40c to ss_0p665v_125c is 1.58 at band 0, code 31 and 1.55 at band 31, code 0.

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

The figures below come from the schematic (ngspice 45, ASAP7 BSIM-CMG models, estimated wire loads) in `signoff sim signoff/neetick.toml bank --corner CORNER -j 1` at commit bf7bb5b. The row was met at every corner. The bench reported 0.013, 0.018 and 0.011 CPU minutes at tt, ss and ff, and each `signoff sim` took under 2 s of wall time.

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

With the fault, b3 also reads about 3.5% heavy, because the MSB switch's own junctions then sit on its plate. The fault has not been run by `signoff run` yet. A fault run there starts with a clean run of the whole specification, so it is left to the next whole sign-off run.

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

The dco bench (benches/dco.py) gave the figures below, from the schematic, in one `signoff sim` of each corner at commit b9a54c7. Every row was met.

| Run | f_min_ghz | f_max_ghz | overlap_codes | step_dev_pct | cpu_minutes |
|---|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 1.8611 | 4.8112 | 11.32 | 10.56 | 5.62 |
| tt_0p70v_25c, wire_scale 2 | 1.8414 | 4.6782 | 8.41 | 18.10 | 5.34 |
| ss_0p665v_125c | 1.4545 | 3.7263 | 10.59 | 11.45 | 6.21 |
| ss_0p665v_125c, wire_scale 2 | 1.4340 | 3.5895 | 6.23 | 18.89 | 6.03 |
| ff_0p735v_m40c | 2.2536 | 5.8920 | 11.83 | 11.67 | 6.86 |
| ff_0p735v_m40c, wire_scale 2 | 2.2374 | 5.7805 | 10.03 | 13.77 | 5.69 |

The specification asks for f_min_ghz at most 2.4, f_max_ghz at least 3.2, overlap_codes at least 4 and step_dev_pct at most 20. The worst staircase is band 0 in every run. With doubled wire load its pull-up steps fall well below its pull-down steps (0.368 against 0.421 ps on average at tt and 0.426 against 0.492 ps at ss), where wire_scale 1 gives 0.441 against 0.455 ps at tt. These averages were read back from the run's waveforms as in section 5.3. The cause of the shift has not been traced, and it leaves 1.1 points of margin at ss. The ends of the band range and the middle point are listed below (wire_scale 1).

| Run | Band 0, code 31 (GHz) | Band 31, code 0 (GHz) | Band 16, code 16 (GHz) |
|---|---:|---:|---:|
| tt_0p70v_25c | 4.811 | 1.861 | 2.786 |
| ss_0p665v_125c | 3.726 | 1.455 | 2.169 |
| ff_0p735v_m40c | 5.892 | 2.254 | 3.380 |

### 7.2 Mismatch

The mismatch mode of the dco bench draws every device's delvtrand from a normal distribution of 10 mV σ, with eight fixed seeds, and runs the band-16 staircase for each. A check at tt showed that delvtrand exists as an instance parameter of the BSIM-CMG model and acts (30 mV on a one-fin NMOS moved its current by 5.5%). The dco_mismatch bench (`signoff sim`, tt_0p70v_25c, schematic, commit b9a54c7) read a worst step deviation of 11.35% against the limit of 20%, and took 7.92 CPU minutes. The same staircase without mismatch reads 7.47% (section 3.3). The deviation of each seed is listed below.

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| Step deviation (%) | 9.68 | 11.35 | 10.37 | 8.29 | 10.17 | 9.59 | 10.52 | 8.91 |

### 7.2.1 Swing at 3.2 GHz

In the loop bench's transistor run at tt_0p70v_25c (two-core `.ci/run` at commit d2632b0, band 11, schematic) ph0 swings from 0.009 to 0.660 V at 3.2 GHz, so the ring node stops 40 mV short of the 0.70 V supply. The divider bench meets its count checks at 2.0, 3.2 and 4.5 GHz with its own ph0 drive, and in that run fb rose once a reference cycle, with every per-cycle phase error of the run within 160 ps. A corner with a smaller swing has not been looked for.

### 7.3 Power

The dco_stage bench reads the supply power at band 16, code 16, with the ph0 load. With the first-cut stage (58 to 66 nm fine legs, 40 nm capacitors) it read 1.342 mW at 2.778 GHz at tt_0p70v_25c, 0.865 mW at ss_0p665v_125c and 2.122 mW at ff_0p735v_m40c. The budget is 2.5 mW. The dco_stage bench has not been run on the 20 nm stage.

### 7.4 Crossings

The dco_stage bench was run once, outside CI, at the crossings that the specification's ranges allow, with the first-cut stage (58 to 66 nm fine legs, 40 nm capacitors). The ring started and both proportional legs held their gain at each of them, as listed below (signoff sim, band 16, code 16).

| Run | Frequency (GHz) | Kp up | Kp down | Power (mW) |
|---|---:|---:|---:|---:|
| ss_0p665v_125c at −40 °C | 2.616 | 0.129 | 0.128 | 0.937 |
| ff_0p735v_m40c at 125 °C and 0.665 V | 2.596 | 0.129 | 0.128 | 1.407 |
| ss_0p665v_125c with cap_scale 0.8 | 2.238 | 0.131 | 0.130 | 0.864 |
| ff_0p735v_m40c with cap_scale 1.2 | 3.248 | 0.128 | 0.127 | 2.123 |

The dco bench and the dco_stage bench on the 20 nm stage were later run at the same crossings by `make crossings` at commit 1814fc6, and the results are in the margins record, section 3.

### 7.5 Supply sensitivity

The ring has no supply rejection, so its frequency follows vdd through the drive of every stage. The dco bench measures this at the point where the loop will lock at 3.2 GHz, and prints it as supply_pct_per_mv. A millivolt at the slow corner moves the ring by about 0.15%, which is the input that the gear rule in TRACK is sized for (Design review, finding DR16). No row gates the figure. The supply_jitter row of the model uses it.

The figures below come from the schematic on transistors (ngspice 45, ASAP7 BSIM-CMG models, estimated wire loads) in `signoff sim signoff/neetick.toml dco --corner CORNER` at commit c8078ed, which runs both wire scales of each corner. The lock code is the real code for 3.2 GHz from the band ends of the same run, and the supply runs use it rounded to the nearest code.

| Run | Band | Lock code | Code run | At vdd − 10 mV (GHz) | At vdd + 10 mV (GHz) | supply_pct_per_mv |
|---|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 11 | 21.62 | 22 | 3.1611 | 3.2472 | 0.1345 |
| tt_0p70v_25c, wire_scale 2 | 10 | 15.58 | 16 | 3.1598 | 3.2470 | 0.1361 |
| ss_0p665v_125c | 3 | 14.39 | 14 | 3.1494 | 3.2472 | 0.1530 |
| ss_0p665v_125c, wire_scale 2 | 2 | 8.89 | 9 | 3.1503 | 3.2500 | 0.1558 |
| ff_0p735v_m40c | 18 | 17.59 | 18 | 3.1759 | 3.2422 | 0.1033 |
| ff_0p735v_m40c, wire_scale 2 | 18 | 21.49 | 21 | 3.1641 | 3.2310 | 0.1046 |

The figure is positive because the frequency rises with the supply. At ss it lies close to the 0.147% a millivolt that the design review's run from 0.655 to 0.665 V gave at band 3, code 17. The two supply decks add 0.16 to 0.25 CPU minutes to each run of the bench, as the bench reports on stderr.

## 8. Benches

The dco_stage bench is a deck. It sets band 16 and fine code 16 from DC sources through 1 kΩ, starts the ring with run, and then holds UP and DN high in turn. It prints freq_ghz, power_mw, kp_up and kp_dn, and its last measure lies near the end of the run.

The dco bench is a command bench, `python3 benches/dco.py`. It reads the corner through neetick.ngspice.corner() and fails when signoff has not set it. Three decks, one for bands 0 to 10, one for 11 to 21 and one for 22 to 31, step the band and fine code with PWL sources through 1 kΩ. The staircase bands (0, 16 and 31) run every code and the other bands run codes 0 and 31. A hold that changes only the code settles for half a cycle and a hold that changes the band for three, and each hold is then measured over about three cycles of a period estimated from the band. The estimate grows by 4.2% a band, so that it covers the slowest case, ff_0p735v_m40c with doubled wires, where 3.6% a band left a hold at band 13 with two rising edges (doc/failures/dco-bench-window-ff.md). The decks run one at a time, because signoff already runs the corners side by side. After the three decks, two short decks hold the lock point (section 7.5) at the corner supply less and plus 10 mV. Each of them includes a copy of the corner header with only the vdd parameter changed, so the ring, the code and band lines and run all move together, as they will when the line drivers share the ring's supply. A hold settles for three cycles and is measured over six, because the ring is settled a cycle after run rises and the runs are noiseless. The bench fails when no band holds 3.2 GHz or when the header does not set vdd exactly once to the corner supply. `--mismatch` runs the band-16 staircase for seeds 1 to 8 instead. Other benches can call neetick.dco.measure(where, points, folder), which returns the frequency in Hz of each (band, code) point from one transient at the current corner.

The figures are defined in neetick/dco.py as follows:

- f_min_ghz is band 31 at code 0, and f_max_ghz is band 0 at code 31.
- overlap_codes is the least, over every pair of bands k and k+1, of (f(k+1, 31) − f(k, 0)) divided by the mean step (f(k, 31) − f(k, 0))/31 of band k. A value of 4 means that the slower band's code-31 frequency lies 4 of the faster band's mean steps above the faster band's code-0 frequency.
- step_dev_pct is the largest deviation of one period step T(k) − T(k+1) from the mean step of its band, over the staircases, in percent.
- supply_pct_per_mv is (f₊ − f₋) / ((f₊ + f₋)/2) / 20 mV, in percent a millivolt, where f₊ and f₋ are the frequencies at the corner supply plus and less 10 mV. It is taken at the band whose code for 3.2 GHz lies nearest 16, with the period linear in code between the band ends, and at that code rounded.

The DCO decks need two simulator settings beyond the usual ones. Every deck sets `.options rshunt=1e9`, because the inner nodes of legs that are fully off have no DC path (doc/failures/dco-floating-leg-nodes.md). The dco bench decks run trap with a maximum step of a fortieth of the fastest band's period and at most 6 ps, and a deck whose time step collapses is run again with gear and named on stderr (doc/failures/dco-timestep-collapse.md). In the runs of commit b9a54c7 only the deck for bands 11 to 21 at ff_0p735v_m40c (wire_scale 1) needed gear. On the first-cut stage gear read the frequency about 0.15% lower than trap and left the fine steps and the overlap as they were.

## 9. Open items

- 3.2 GHz sits in bands 10 and 11 at the typical corner, not 12 to 20 (section 5.3).
- With doubled wire load the band-0 pull-up steps fall below the pull-down steps, and step_dev_pct reaches 18.89% at ss_0p665v_125c (section 7.1). The cause has not been traced. Two stages with both ladders trimmed were built and held back: a four-times-wider stage and a twice-as-wide stage with 2-fin legs. Both met the dco rows where they were run, and both moved model_agreement away from the model, past its limit at ff, and made the dco bench longer (failure notes "A four-times-wider stage moves the loop gain away from the model" and "A twice-as-wide stage with trimmed 2-fin legs").
- A second pass of tools/size_dco_legs.py would move seven pull-down legs, and it has not been tried (section 3.2).
- The dco_stage bench (Kp, power) and the crossings have not been run on the 20 nm stage (sections 4, 7.3 and 7.4).
- At the crossings the dco bench missed fine_step_wire2 at ff with passives at 1.2 (22.76%) and could not measure at ff, 125 °C, 0.665 V, where its hold is too short for the ring (margins record, section 3).
- The dco_stage bench holds UP and DN statically. Kp against the arrival phase of a pulse is left to the model bench.
