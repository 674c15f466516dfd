# DCO design record

## 1. Design

The DCO is a ring of three dco_stage cells, each loaded by its own cap_bank. A stage is a NAND2 (A = in, B = run) in parallel with 16 pull-down and 16 pull-up fine half-legs and with the UP and DN proportional legs. Only stage 0 is gated by run. The B inputs of stages 1 and 2 are tied to vdd, so with run low the ring rests at ph0 high, ph1 low and ph2 high, and exactly one edge starts when run rises.

Fine code k (0 to 31) turns on k half-legs in the order N0, P0, N1, P1 and so on, so fine[2i] drives fn(i) and fine[2i+1] drives fpb(i) inverted. Each side is a ladder of 16 half-legs sized by the recurrence r_i = R_{i-1}²/ΔR − R_{i-1}, with ΔR = R0/512 and R0 the stage resistance (pull-down plus pull-up) at rest. Every step then takes the same ΔR off the stage resistance and the same time off the period. The band (b4 to b0) adds binary-weighted switched MOS capacitance to every ring node. Band 0 is the fastest band and band 31 the slowest.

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

The NAND has 2 × 128 fins in its series pull-down and 64 fins in each pull-up device. Each half-leg is a one-fin data device (gate on in) at the output over a one-fin switch at the rail. The switch sits at the rail so that the inner node waits at its rail and the leg helps from the start of an edge (see doc/failures/dco-leg-order.md). The weak legs get their resistance from gate length, between 58 and 66 nm, which also keeps flicker noise down.

### 3.2 Sizing

The resistances are V/I at vdd/2 across each device stack with its gates fully on, from one DC run of the typical model at 25 °C and 0.70 V (tools/size_dco_legs.py). At rest, with the DN leg on and every fine leg off, the pull-down measures 106.26 Ω and the pull-up 158.24 Ω, so R0 = 264.50 Ω and ΔR = 0.5166 Ω.

The one-fin two-device stacks measure as below under the same conditions.

| Length (nm) | 20 | 40 | 60 | 80 |
|---|---:|---:|---:|---:|
| NMOS stack (Ω) | 15620 | 19690 | 24033 | 28499 |
| PMOS stack (Ω) | 21224 | 29117 | 37342 | 45670 |

A stack does not act in the ring as its DC resistance says, because the ring edges are fast and the devices are long. The recurrence targets are therefore divided by a scale and a tilt for each side, taken from the band-0 and band-31 staircases at the typical corner with earlier lengths. The pull-down target conductance is scaled by 0.86 with a tilt of −8% from leg 0 to leg 15, and the pull-up by 1.245 with a tilt of −7.5%. The script interpolates each length from a 2 nm grid of stacks from 20 to 120 nm.

### 3.3 Leg by leg

The recurrence gives every step T0/512, which is 0.725 ps at band 16 of the typical corner (T0 = 371.15 ps). The table below lists the numbers behind each half-leg and the period step it gave in the band-16 staircase of the dco bench at tt_0p70v_25c, wire_scale 1. The 31 steps took 5.72% off the period, and their mean was 0.685 ps, which is 0.58 ps at 3.2 GHz.

| Step | Half-leg | R before (Ω) | r target (Ω) | Length (nm) | Measured step (ps) | From band mean |
|---:|:---|---:|---:|---:|---:|---:|
| 1 | N0 | 106.26 | 25292 | 65.7 | 0.712 | +4.0% |
| 2 | P0 | 158.24 | 38804 | 63.5 | 0.697 | +1.7% |
| 3 | N1 | 105.75 | 25181 | 65.2 | 0.711 | +3.8% |
| 4 | P1 | 157.72 | 38744 | 63.4 | 0.701 | +2.4% |
| 5 | N2 | 105.23 | 25069 | 64.7 | 0.690 | +0.8% |
| 6 | P2 | 157.20 | 38685 | 63.2 | 0.719 | +5.0% |
| 7 | N3 | 104.71 | 24958 | 64.2 | 0.692 | +1.0% |
| 8 | P3 | 156.69 | 38626 | 63.1 | 0.697 | +1.9% |
| 9 | N4 | 104.20 | 24846 | 63.7 | 0.684 | −0.1% |
| 10 | P4 | 156.17 | 38567 | 63.0 | 0.710 | +3.7% |
| 11 | N5 | 103.68 | 24734 | 63.2 | 0.672 | −1.9% |
| 12 | P5 | 155.66 | 38508 | 62.8 | 0.707 | +3.2% |
| 13 | N6 | 103.16 | 24623 | 62.7 | 0.679 | −0.8% |
| 14 | P6 | 155.14 | 38450 | 62.7 | 0.696 | +1.7% |
| 15 | N7 | 102.65 | 24511 | 62.2 | 0.676 | −1.2% |
| 16 | P7 | 154.62 | 38391 | 62.5 | 0.687 | +0.3% |
| 17 | N8 | 102.13 | 24400 | 61.7 | 0.677 | −1.1% |
| 18 | P8 | 154.11 | 38334 | 62.4 | 0.692 | +1.0% |
| 19 | N9 | 101.61 | 24288 | 61.2 | 0.661 | −3.5% |
| 20 | P9 | 153.59 | 38276 | 62.3 | 0.693 | +1.3% |
| 21 | N10 | 101.10 | 24177 | 60.6 | 0.678 | −0.9% |
| 22 | P10 | 153.07 | 38219 | 62.1 | 0.676 | −1.3% |
| 23 | N11 | 100.58 | 24065 | 60.1 | 0.665 | −2.8% |
| 24 | P11 | 152.56 | 38161 | 62.0 | 0.679 | −0.9% |
| 25 | N12 | 100.06 | 23954 | 59.6 | 0.675 | −1.4% |
| 26 | P12 | 152.04 | 38105 | 61.8 | 0.667 | −2.6% |
| 27 | N13 | 99.55 | 23842 | 59.1 | 0.672 | −1.8% |
| 28 | P13 | 151.52 | 38048 | 61.7 | 0.662 | −3.3% |
| 29 | N14 | 99.03 | 23731 | 58.6 | 0.669 | −2.3% |
| 30 | P14 | 151.01 | 37992 | 61.6 | 0.672 | −1.8% |
| 31 | N15 | 98.51 | 23619 | 58.1 | 0.657 | −4.0% |

The steps fall by about 6% along the ladder, so the tilts overcorrect a little. A smaller tilt would flatten them, but the deviation is well inside the specification's ±20%.

## 4. Proportional legs

Each half of the UP and DN legs is a data device over a switch, both 20 nm. The UP leg raises the frequency while up is high, and the DN leg, which conducts at rest and turns off while dn is high, lowers it. The legs are sized from the phase transfer of the PFD driving the ring, not from their static shift (Phase detectors record, section 2.2): the UP leg has 19 NMOS and 17 PMOS fins and the DN leg 16 and 14. With these legs the dco_stage bench read kp_up 0.132 and kp_dn 0.109 at 2.722 GHz at tt_0p70v_25c (signoff sim, schematic, commit a97d5f9).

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

Before the bank was sized, the ring was run with the fixed load alone (hand runs of neetick.dco.simulate with the final stage and a cap_bank holding only its fixed load, wire_scale 1). The results are below.

| Corner | Code 0 (GHz) | Code 31 (GHz) |
|---|---:|---:|
| tt_0p70v_25c | 6.894 | 7.244 |
| ss_0p665v_125c | 5.508 | 5.748 |
| ff_0p735v_m40c | 8.028 | 8.506 |

The spread from ss to ff is 1.46, well below the 1.8 that the liberty suggested, because the fixed load and the device capacitance are MOS capacitance and follow the corner. With the whole bank the spread is 1.56 at band 0 and 1.41 at band 31. The range closes with MOS capacitance, so no starving header is needed.

### 5.2 Bank

Every bit has an NMOS capacitor whose plate is switched to vss and a PMOS capacitor whose plate is switched to vdd, both 40 nm long with 70 fins a unit. A local inverter drives the PMOS switch. When a bit is off, a weak device pulls the NMOS plate to vdd and the PMOS plate to vss, so neither plate can swing past a rail and turn its own switch on. The complementary pair loads the rising and falling edges alike, which keeps the pull-up and pull-down steps equal at every band (see doc/failures/dco-nmos-only-bank.md). The switches have 16 fins a unit, so every bit has the same switch time constant of about 3 ps. The fixed load is 700 fins of NMOS and 700 fins of PMOS capacitor, 40 nm long.

The bank's off-state capacitance is large. With every bit off the ring runs at 4.28 GHz at tt, against 6.89 GHz with the fixed load alone, and that limits the period ratio that the bank can reach.

### 5.3 Band placement

The band step was set by the overlap at the slow corner and by the lowest frequency at the fast corner. The fine range is smallest at ss (5.3 to 5.4% of the period), so the step from band 0 to band 1 must stay below about 4.7% there for 4 codes of overlap. With the step chosen, band 31 at code 0 reaches 2.33 GHz at ff, and the bank's period ratio from band 0 to band 31 is 2.1 at tt. Together these place 3.2 GHz near band 10 at the typical corner, below the 12 to 20 that was aimed for. The period step from band 0 to band 1, which sets the least overlap, is listed below with the band that holds 3.2 GHz at code 16.

| Run | Band 0 to 1 step | Fine range at band 0 | 3.2 GHz at |
|---|---:|---:|---|
| tt_0p70v_25c | 3.95% | 5.93% | band 10 |
| ss_0p665v_125c | 3.78% | 5.43% | band 2 |
| ff_0p735v_m40c | 4.39% | 6.57% | band 16 to 17 |

At every corner the band step stays below the 5.6% bound for ΔC and below what that corner's fine range allows for 4 codes of overlap. It shrinks toward band 31, so bands 0 and 1 set the least overlap.

## 6. Loads and wire estimates

ph0 drives the divider clock input (6 NMOS and 6 PMOS fins of gate) and the out_buffer input (2 and 2 fins). The benches load ph0 with one inverter of 8 + 8 fins, and dco.sp loads ph1 and ph2 with the same inverter as a dummy, so the three ring nodes carry equal loads and the three phases stay evenly spaced.

Wire capacitance is estimated at 0.2 fF/µm and scaled by wire_scale and cap_scale. Each ring net runs about 30 µm through a stage, its bank and the next stage's input (6 fF). Each code, band and proportional line runs about 20 µm past the three stages or banks (4 fF). Every local net inside the cells carries 0.15 fF.

## 7. Results

### 7.1 dco bench

The dco bench (benches/dco.py) gave the figures below, from the schematic, in a whole `signoff run` of a clean clone at commit d8a695a, with every corner running side by side on eight cores.

| Run | f_min_ghz | f_max_ghz | overlap_codes | step_dev_pct | cpu_minutes |
|---|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 2.032 | 4.548 | 10.88 | 7.50 | 6.98 |
| ss_0p665v_125c | 1.650 | 3.549 | 10.04 | 7.62 | 8.34 |
| ff_0p735v_m40c | 2.326 | 5.607 | 11.02 | 7.17 | 9.80 |
| tt_0p70v_25c, wire_scale 2 | 2.009 | 4.407 | 9.86 | 13.58 | 6.84 |
| ss_0p665v_125c, wire_scale 2 | 1.624 | 3.401 | 8.29 | 6.92 | 8.25 |
| ff_0p735v_m40c, wire_scale 2 | 2.308 | 5.497 | 10.45 | 8.37 | 6.87 |

The specification asks for f_min_ghz at most 2.4, f_max_ghz at least 3.2, overlap_codes at least 4 and step_dev_pct at most 20. With doubled wire load the worst staircase is band 0, where the pull-up steps (0.399 ps on average) fall 10% below the pull-down steps (0.435 ps), against 0.445 and 0.449 ps with wire_scale 1. The cause of that shift has not been traced. The ends of the band range are below.

| Run | Band 0, code 31 (GHz) | Band 31, code 0 (GHz) | Band 16, code 16 (GHz) |
|---|---:|---:|---:|
| tt_0p70v_25c | 4.548 | 2.032 | 2.778 |
| ss_0p665v_125c | 3.549 | 1.650 | 2.220 |
| ff_0p735v_m40c | 5.607 | 2.326 | 3.262 |

### 7.2 Mismatch

The mismatch mode of the dco bench draws every device's delvtrand from a normal distribution of 10 mV σ, with eight fixed seeds, and runs the band-16 staircase for each. A check at tt showed that delvtrand exists as an instance parameter of the BSIM-CMG model and acts (30 mV on a one-fin NMOS moved its current by 5.5%). The worst step deviation over the eight seeds was 9.07% (seed 5) at tt_0p70v_25c, against 5.03% for the same staircase without mismatch, and the run took 7.1 CPU minutes. The same 9.07% came out of the dco_mismatch bench in the signoff run at commit d8a695a (7.86 CPU minutes). The eight seeds gave between 6.06% and 9.07%.

### 7.3 Power

The dco_stage bench reads the supply power at band 16, code 16, with the ph0 load. It was 1.342 mW at 2.778 GHz at tt_0p70v_25c, 0.865 mW at ss_0p665v_125c and 2.122 mW at ff_0p735v_m40c. At 3.2 GHz (3.208 GHz at band 10, code 16) a hand run of neetick.dco.simulate at tt_0p70v_25c read 1.353 mW with the same load. The budget is 2.5 mW.

### 7.4 Crossings

The dco_stage bench was run once, outside CI, at the crossings that the specification's ranges allow. The ring started and both proportional legs held their gain at each of them, as listed below (signoff sim, band 16, code 16).

| Run | Frequency (GHz) | Kp up | Kp down | Power (mW) |
|---|---:|---:|---:|---:|
| ss_0p665v_125c at −40 °C | 2.616 | 0.129 | 0.128 | 0.937 |
| ff_0p735v_m40c at 125 °C and 0.665 V | 2.596 | 0.129 | 0.128 | 1.407 |
| ss_0p665v_125c with cap_scale 0.8 | 2.238 | 0.131 | 0.130 | 0.864 |
| ff_0p735v_m40c with cap_scale 1.2 | 3.248 | 0.128 | 0.127 | 2.123 |

The dco bench was not run at the crossings. Each crossing is slower than ff_0p735v_m40c and faster than ss_0p665v_125c, and cap_scale reaches only the wire and local-net estimates, so f_min_ghz and f_max_ghz are bounded by the two corners.

## 8. Benches

The dco_stage bench is a deck. It sets band 16 and fine code 16 from DC sources through 1 kΩ, starts the ring with run, and then holds UP and DN high in turn. It prints freq_ghz, power_mw, kp_up and kp_dn, and its last measure lies near the end of the run.

The dco bench is a command bench, `python3 benches/dco.py`. It reads the corner through neetick.ngspice.corner() and fails when signoff has not set it. Three decks, one for bands 0 to 10, one for 11 to 21 and one for 22 to 31, step the band and fine code with PWL sources through 1 kΩ. The staircase bands (0, 16 and 31) run every code and the other bands run codes 0 and 31. A hold that changes only the code settles for half a cycle and a hold that changes the band for three, and each hold is then measured over about three cycles of a period estimated from the band. The estimate grows by 4.2% a band, so that it covers the slowest case, ff_0p735v_m40c with doubled wires, where 3.6% a band left a hold at band 13 with two rising edges (doc/failures/dco-bench-window-ff.md). The decks run one at a time, because signoff already runs the corners side by side. `--mismatch` runs the band-16 staircase for seeds 1 to 8 instead. Other benches can call neetick.dco.measure(where, points, folder), which returns the frequency in Hz of each (band, code) point from one transient at the current corner.

The figures are defined in neetick/dco.py as follows:

- f_min_ghz is band 31 at code 0, and f_max_ghz is band 0 at code 31.
- overlap_codes is the least, over every pair of bands k and k+1, of (f(k+1, 31) − f(k, 0)) divided by the mean step (f(k, 31) − f(k, 0))/31 of band k. A value of 4 means that the slower band's code-31 frequency lies 4 of the faster band's mean steps above the faster band's code-0 frequency.
- step_dev_pct is the largest deviation of one period step T(k) − T(k+1) from the mean step of its band, over the staircases, in percent.

The DCO decks need two simulator settings beyond the usual ones. Every deck sets `.options rshunt=1e9`, because the inner nodes of legs that are fully off have no DC path (doc/failures/dco-floating-leg-nodes.md). The dco bench decks run trap with a maximum step of a fortieth of the fastest band's period and at most 6 ps, and a deck whose time step collapses is run again with gear and named on stderr (doc/failures/dco-timestep-collapse.md). At ff_0p735v_m40c two of the three decks needed gear, which reads the frequency about 0.15% lower than trap and leaves the fine steps and the overlap as they were.

## 9. Open items

- 3.2 GHz sits near band 10 at the typical corner, not 12 to 20 (section 5.3).
- The dco bench (range, overlap and steps) has not been run at the crossings, only the dco_stage bench (section 7.4).
- At ff_0p735v_m40c the dco bench takes 8.5 CPU minutes, close to the 10 of the CPU budget, because two of its decks fall back to gear.
- The dco_stage bench holds UP and DN statically. Kp against the arrival phase of a pulse is left to the model bench.
