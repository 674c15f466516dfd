# Phase detectors: PFD and bang-bang flop

## 1. PFD

### 1.1 Design

The PFD (circuits/pfd.sp) is a three-state detector built from two edge-triggered NAND flops with D tied high. The UP flop is clocked by ref and the DN flop by fb. Each flop is the positive-edge NAND flop without its output latch. Its set node (u2 or d2) is low from the rising clock edge until the clear, and an inverter on it gives uq (or dq) for the output drivers. A second, smaller inverter on the same node gives ur (or dr) for the reset gate, so that the gate's switching does not load the output path. The set node is a NAND with its clock, so it also returns high when the clock falls, and a pulse ends early wherever its clock falls before the clear. In the loop ref and fb stay high for half a reference period, far longer than any pulse. A testbench must hold its inputs high until the clear as well (failure note "Model agreement missed at the slow corner on vdco").

One AOI21 gate closes the loop: clra = NOT(ur·dr + enb), where enb is the inverse of en. Its pull-down is two stacks in parallel with ur and dr in opposite order. clra reaches the flops as clrb after six inverters. Once both flops are set, clrb falls and clears both. While en is low, clrb is held low and neither output can rise.

The six inverters make the pulse-width difference follow the skew with a slope close to 1. Without them the clear reached the later flop while its output was still settling, and that flop cleared up to 11 ps before the earlier one, so near zero skew the difference moved 2 ps per ps of skew (doc/failures/pfd-clear-order.md). The cost is a longer common pulse (39 ps at tt_0p70v_25c), during which both proportional legs switch.

Each output is buffered by two inverters. Each complement (upb, dnb) goes through an always-on pass gate and one inverter, so it switches at the same time as its true output.

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| ref | in | reference clock, sets up on its rising edge |
| fb | in | divided clock, sets dn on its rising edge |
| en | in | pfd_en from the logic through a line_driver, high to enable |
| up, upb | out | UP pulse and its complement |
| dn, dnb | out | DN pulse and its complement |
| vdd, vss | supply | |

Each output drives the proportional-leg gates of the three DCO stages and 3 × 5 µm of wire taken at 0.15 fF/µm (2.25 fF). up and dnb drive NMOS leg gates, and upb and dn drive PMOS leg gates. The output inverters have 10 fins per device, and the up inverter has 13 NMOS fins because the NMOS gate load slows the falling edge of up.

### 1.2 Results

The pfd bench (benches/pfd.sp) drives ref, fb and en from pulse and PWL sources through line_driver cells and loads the outputs with the gates of the first-cut legs (3 × 24 fins) and the wire above. fb runs 5 ps per cycle slower than ref, so one transient steps the skew from −40 ps to +40 ps. Widths are taken at half supply. The figures below are from the schematic, bench pfd at each corner, with the circuits of commit 016c13f, which later commits leave unchanged.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Unit |
|---|---|---|---|---|
| min_pulse_ps, shorter of up and dn at zero skew | 39.98 | 57.05 | 29.17 | ps |
| shortest_ps, shortest pulse over the sweep | 39.02 | 55.55 | 28.53 | ps |
| asymmetry_ps, up minus dn width at zero skew | 1.35 | 0.71 | 1.94 | ps |
| diff_m40_ps, up minus dn at −40 ps | −39.10 | −39.85 | −38.53 | ps |
| diff_p40_ps, up minus dn at +40 ps | 41.87 | 41.34 | 42.49 | ps |
| power_uw, 400 MHz, sweep average | 8.6 | 8.1 | 10.0 | µW |
| held_mv, largest up or dn while en is low | 0.003 | 0.047 | 0.005 | mV |

The pulse-width transfer at tt_0p70v_25c (bench pfd, schematic, circuits of commit 016c13f) is given below. Skew is fb minus ref at the PFD pins.

| Skew (ps) | up (ps) | dn (ps) | up − dn (ps) |
|---|---|---|---|
| −40 | 41.0 | 80.0 | −39.09 |
| −30 | 40.9 | 70.0 | −29.10 |
| −20 | 40.8 | 59.9 | −19.10 |
| −10 | 40.5 | 49.5 | −9.00 |
| −5 | 40.4 | 44.2 | −3.87 |
| 0 | 41.3 | 40.0 | 1.35 |
| 5 | 45.6 | 39.0 | 6.60 |
| 10 | 50.9 | 39.2 | 11.75 |
| 20 | 61.3 | 39.4 | 21.86 |
| 30 | 71.4 | 39.6 | 31.86 |
| 40 | 81.5 | 39.6 | 41.87 |

There is no dead zone. From −40 to +40 ps of skew the difference moves 1.01 ps per ps at every corner (1.29 in the first cut), and at zero skew up is 0.7 to 1.9 ps wider than dn. Near zero the slope is about 1.1. Section 2.2 gives the small-signal slope at every corner (de_slope), measured with the DCO as the load.

## 2. PFD driving the DCO

### 2.1 Bench

The proportional path is measured as the loop uses it: the transistor PFD drives the proportional legs of the transistor DCO, and the result is the shift that each pulse leaves on the DCO's edges. The pfd_dco bench (benches/pfd_dco.py, measurement in neetick/transfer.py) runs at one corner. It first finds the band and whole fine code nearest 3.2 GHz with neetick.dco.measure, with ph0 loaded by the dco bench's inverter. ref and fb come from PWL sources with 20 ps edges through 100 Ω and a ref_buffer each, with the loop's 6 fF of wire on each net. The PFD is enabled through a line_driver and drives the DCO's three stages and the loop's 2.25 fF of wire on each of up, upb, dn and dnb.

A pulse-free run gives the DCO's period and edge times. A second run fires one event every three DCO cycles. Each event is a pair of ref and fb edges with the asked-for skew, and the earlier edge lands at one of 8 arrival phases after a ph0 rising edge. Skew is fb minus ref at the PFD pins (positive fires UP), and the run fails when a pin skew is more than 0.3 ps off the asked-for one. The shift that an event leaves is the change in the pulsed-minus-free time of the ph0 rising edges from the pulsed ring's last edge before the event to the second edge after that one, negative when fb comes earlier. An event up to a fifth of a period before a ring edge counts as after it, as planned for phase 0. The skews are fired smallest first, each −s before +s, with the 8 phases of one skew in a row.

The common part of the UP and DN pulses moves the ring at every event, by up to 1 ps with the design's legs and by about 3.4 ps with the UP leg doubled, so the events drift off their planned ring cycles, by more than a period in the second case. Each event is therefore read from the pulsed ring's own edges, and the run fails only when an event's pulse has not ended by the edge that reads it, or when the next event starts before that edge. The shift depends strongly on the arrival (it repeats every third of a period, once for each stage), so each skew's 8 shifts are put on the even grid by a least-squares Fourier fit through their measured arrivals, with the harmonics below the fourth. 

Skews of ±2, ±5, ±10 and ±40 ps at 8 phases make 64 events. The decks run with trap and a maximum step of 2 ps, and a deck that collapses its step is run once more with gear, which the bench prints as gear_rerun (doc/failures/pfd-dco-time-step.md). The figures are defined below.

| Figure | Definition |
|---|---|
| gain_small | worst phase of the least-squares slope of shift against skew over the skews within ±5 ps |
| up_gain_small, dn_gain_small | the same over −2, +2 and +5 ps, and over −5, −2 and +2 ps |
| gain_large | the larger of up_gain_large and dn_gain_large |
| up_gain_large, dn_gain_large | worst phase of −shift/skew at +40 ps, and at −40 ps |
| up_gain_wide, dn_gain_wide | worst phase of −(shift − shift at zero)/skew at +40 ps, and at −40 ps |
| pfd_slope_small | slope of the phase-mean up minus dn width between −2 and +2 ps |
| pfd_slope_large | mean slope of that difference from 10 to 40 ps on either side |
| slope_ratio | pfd_slope_small / pfd_slope_large |
| offset_ps | phase-mean shift at zero skew, interpolated between −2 and +2 ps |
| min_pulse_ps | shortest up or dn pulse over all events, at half supply |

### 2.2 Proportional legs

Each dco_stage (circuits/dco_stage.sp) holds one UP and one DN leg. On each side a leg is a data device (gate on in) at the output over a switch at the rail. The UP leg conducts while up is high and adds to the stage's drive. The DN leg conducts at rest and turns off while dn is high. The leg sizes are listed below.

| Leg | Devices | NMOS fins | PMOS fins | First cut (NMOS, PMOS) |
|---|---|---|---|---|
| UP | Nupd, Nups, Nupq, Nupt | 19 | 17 | 19, 17 |
| DN | Ndnd, Ndns, Ndnq, Ndnt | 16 | 14 | 19, 17 |

The legs are sized from the measured transfer, not from their DC conductance. The PFD's slope of about 1.1 near zero lifts the small-signal gain above the large-signal one by the same factor, and a DN leg of 16 and 14 fins puts both near 0.13.

The UP and DN pulses overlap for the whole reset delay (30 ps at ff_0p735v_m40c, 39 ps at tt_0p70v_25c and 54 ps at ss_0p665v_125c), and during that time the UP leg adds what the DN leg removes. A difference between the legs therefore acts once for the 40 ps of skew and twice more through the common pulse, so kp_up and kp_down at ±40 ps differ by about three times the legs' own difference, and the zero-skew shift moves with them. With both legs at 16 and 14 fins the transfer kept an offset of 0.4 to 1.0 ps a cycle toward a later fb, and the loop settled a quarter of a code above the fitted code (doc/failures/loop-code-offset.md). The UP leg was therefore made 19 and 17 fins, which holds the phase-mean zero-skew shift near zero but leaves kp_up 21 to 31% above kp_down. The model bench's figures with these legs are listed below (`signoff sim signoff/neetick.toml model --corner C -j 1`, commit 5ce66bb, model fitted to schematic runs).

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| transfer at (band, whole code) | 11, 23 | 3, 17 | 18, 18 |
| kp_up | 0.1424 | 0.1437 | 0.1556 |
| kp_down | 0.1179 | 0.1124 | 0.1189 |
| kp_up / kp_down | 1.208 | 1.278 | 1.309 |
| de_slope | 0.152 | 0.138 | 0.161 |
| zero-skew shift, largest over the phases (ps) | −0.460 | −0.486 | −0.549 |

A smaller UP leg lowers the ratio of the gains faster at ss than at ff, so no whole-fin set of the UP leg alone holds every corner within 5%, and a trim of the PFD's pulse widths moves every corner alike. Five fin sets were compared in the transfer, and 18 and 15 fins and 18 and 16 fins were run through the model and loop benches and not taken (failure note "UP and DN leg gains split across corners"). The split and the spur it costs are taken up in the closed-loop record (section 10).

Note that the DN leg is part of the stage's rest conductance, so its size enters R0, from which the fine legs are sized. Going from 19 to 16 NMOS fins takes about 2% off the rest pull-down conductance.

### 2.3 Results

The target for the proportional gain is 0.13 within ±15% (0.11 to 0.15), which puts the loop bandwidth near 10 MHz. The pfd_dco bench has not been run with the present UP leg of 19 and 17 fins. The model bench's eight-phase transfer makes the same measurement at skews of ±3 and ±40 ps at every corner and gives the figures of section 2.2. The runs of this bench with the first-cut PFD and with equal legs are in failure notes "PFD clear timing set by the order of arrival" and "Settled code above the fitted code with equal proportional legs". Its pulsed run took 7 to 8 CPU minutes a corner at commit ef7d956, because the ASAP7 ring needs the 2 ps maximum step.

## 3. Bang-bang flop

### 3.1 Design

The bbpd (circuits/bbpd.sp) is a StrongARM latch clocked by ref, followed by a NAND SR latch. d takes fb and db takes fbb. Each data input passes through two inverters before the input pair, because the latch decides on its inputs a few picoseconds after the clock crosses half supply and the inverters delay the data by about as much.

The latch outputs outd and outdb are precharged high while ref is low. When d was high at the rising edge of ref, outd falls first. Each latch output reaches the SR latch through two inverters, so the held decision does not load outd and outdb unequally. The SR latch sets q when outd falls and holds it while the latch is precharged. early buffers q through one inverter, and the other latch node carries a matched dummy inverter.

Near lock the fb edge is still moving when ref rises. A late fb edge can turn off the input device under the side that leads, and without a path to the tail that side stopped part way down and the latch rested half split (failure note "BBPD latch rests half split when the data edge is late"). An always-on 1-fin NMOS joins xd and xdb, as in the improved sense-amplifier flip-flop (Nikolić et al., IEEE JSSC 2000, section II). The leading side then discharges through the shunt and the other input device, and the latch regenerates whatever the data does after the decision.

Every internal node of the cell carries 0.15 fF × wire_scale of wire. The decision itself slows when that wire doubles, and a data delay with too small a share of wire leaves the decision point moving with the wire load (failure note "BBPD offset followed the latch's own wire load"). The delay inverters are sized so that each delay node holds about 0.3 fF of device capacitance against its 0.15 fF of wire, estimated from the gate charge of a 1 + 1 fin inverter at tt (0.115 fF), and so that the delay's share of wire is about that of the latch. The 4-fin tail places the offset near zero.

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| clk | in | ref, decision on its rising edge |
| d, db | in | fb and fbb from the divider, 3 + 3 fins each |
| early | out | 1 when fb rose before ref, held until the next decision |
| vdd, vss | supply | |

The devices are sized as below. Every device is 20 nm long.

| Devices | Fins | Reason |
|---|---|---|
| first delay inverters (Nd1, Nb1) | 3 + 3 | delay node set by device capacitance, about the latch's share of wire |
| second delay inverters (Nd2, Nb2) | 2 + 2 | with the first, holds the offset within 0.34 ps between wire scales |
| tail | 4 | offset near zero, 8 fins put it 1.1 ps early |
| input pair, latch NMOS | 4 each | |
| shunt between xd and xdb, gate at vdd | 1 | regeneration after the input turns off |
| latch PMOS | 2 each | |
| precharge PMOS on outd, outdb, xd, xdb | 2 each | precharge within the low half of ref |
| SR latch, early and dummy inverters | 1 and 2 | as before the change |

The clock input is the tail (4 fins) and the four precharge PMOS (2 fins each).

### 3.2 Results

The bbpd bench (benches/bbpd.sp) drives ref, fb and fbb from pulse sources through 100 Ω, with 5 fF on each node, and line_driver cells. early drives a 2-fin inverter and 1 fF, standing in for one flop input of the logic, and the ref pin carries the gate load of a data pin. Skew is fb minus ref at the bbpd pins, at half supply. The first pass sweeps the skew up in 0.5 ps steps from −3 to +3 ps, and the second down in 1 ps steps. Each must flip exactly once, and the two flips must lie within 1 ps. The third pass sweeps up in 0.05 ps steps over ±0.5 ps around the first flip and gives the offset, read to ±0.025 ps. It also counts the cycles whose outd and outdb are not half a supply apart within 1 ns of ref, and dead_zone_ps is that count times 0.05 ps. The resolution time runs from ref rising to early crossing half supply, with the previous decision opposite. The third pass and the resolution runs take time steps of at most 1 ps (failure note "BBPD offset moved with the time step").

The figures below are from the schematic, `signoff sim signoff/neetick.toml bbpd --corner CORNER -j 1` at commit 47ca948, with `--at wire_scale=2` for the second scale.

| Figure | tt, wire 1 | tt, wire 2 | ss, wire 1 | ss, wire 2 | ff, wire 1 | ff, wire 2 | Unit |
|---|---:|---:|---:|---:|---:|---:|---|
| offset_ps, systematic decision offset | 0.058 | 0.295 | 0.576 | 0.914 | −0.343 | −0.195 | ps |
| change between wire scales | | 0.237 | | 0.338 | | 0.148 | ps |
| dead_zone_ps | 0 | 0 | 0 | 0 | 0 | 0 | ps |
| resolution_05_ps, 0.5 ps from the offset | 51.5 | 70.7 | 77.7 | 111.4 | 35.8 | 46.3 | ps |
| resolution_01_ps, 0.1 ps from the offset | 55.6 | 76.6 | 85.2 | 121.4 | 39.4 | 50.3 | ps |
| power_uw, 400 MHz, clock input excluded | 0.86 | 1.17 | 0.91 | 1.25 | 0.95 | 1.22 | µW |

The bench was also run at the crossings of `make crossings` with the same command and the settings listed below.

| Crossing | Settings | offset_ps | dead_zone_ps | resolution_05_ps, resolution_01_ps | power_uw |
|---|---|---:|---:|---|---:|
| ss cold, 0.665 V | ss_0p665v_125c, temp −40 | 0.236 | 0 | 66.1, 73.0 | 0.75 |
| ss cold, 0.735 V | ss_0p665v_125c, temp −40, vdd 0.735 | −0.006 | 0 | 57.2, 61.9 | 0.93 |
| ff hot, 0.665 V | ff_0p735v_m40c, temp 125, vdd 0.665 | −0.244 | 0 | 47.0, 51.4 | 1.02 |
| ss, passives 0.8 | ss_0p665v_125c, res_scale 0.8, cap_scale 0.8 | 0.378 | 0 | 66.3, 72.0 | 0.79 |
| ff, passives 1.2 | ff_0p735v_m40c, res_scale 1.2, cap_scale 1.2 | −0.285 | 0 | 41.0, 44.1 | 1.09 |

No cycle of any fine sweep failed to split within 1 ns, and ±0.1 ps resolved within 122 ps everywhere, well before the falling edge of ref 1250 ps after the decision, where the logic captures early. The offset lies within 0.92 ps of zero and inside the ±3 ps budget. The bench took 0.93 to 1.02 CPU minutes a run (user time of `signoff sim`).

The bbpd_crossing bench (benches/bbpd_crossing.py) runs the same deck at ss devices and passives, −40 °C and 0.735 V whatever corner starts it. It takes the header that signoff writes, replaces the model card, temperature, supply and passive scales, and keeps the options and wire_scale. Its project row bbpd_dead_zone_crossing holds dead_zone_ps at 0.2 ps or less. It read 0 ps in the two-core `.ci/run` at 7cb322c. tests/test_bbpd.py tests the header change and the reading of the figures.

In the loop the flop meets static_phase_error with at least 7.19 ps of margin with wire_scale 1 and 5.38 ps with doubled wires (Closed loop, section 6, and Margins, section 2.2). The first loop runs with this flop, which missed model_agreement at tt and ff before the trimmed ladders and the comparison's coupling were in, are in failure note "Loop model agreement missed after the flop change".

The PFD and bbpd together draw about 9 µW at 400 MHz at typical, against a budget of 0.3 mW. The clock and data inputs are charged from the driving stage and are not included.

## 4. Mismatch offset

neetick/bbpd.py measures the offset that threshold mismatch adds. `offset_samples(where, folder, seeds)` runs at the corner that signoff sets. Two nominal sweeps find the threshold, in 0.5 ps steps over ±8 ps and then in 0.1 ps steps around the flip. Then for each seed every device in the bbpd cell gets delvtrand from a normal draw of σ = 10 mV seeded by the seed, and one transient at 400 MHz sweeps the skew up in 0.1 ps steps over ±1 ps around the nominal threshold, which is about ±4σ. A sample that does not flip there is swept again over ±3 ps. Two lead-in cycles 5 ps to the early side start every sweep and are not counted. The decision is read just before the next rising edge of ref. The pin skew is the source skew plus the path difference, which is measured from the waves and must hold to within 0.1 ps. `three_sigma(offsets)` returns |mean| + 3σ.

delvtrand is an instance parameter of the kit's BSIM-CMG model and is set with `alter` before the transient. The sweep reads the first device's value back and fails if it was not applied. A DC check on one 4-fin nmos_lvt with the TT models at 27 °C (Vgs = 0.35 V, Vds = 0.7 V) gave 26.5 µA nominal, 29.9 µA at delvtrand = +10 mV and 23.3 µA at −10 mV, so a positive delvtrand lowers the threshold.

The mean of the samples holds the systematic offset of the nominal circuit as well. The loop run at nominal already sees that part, so three_sigma counts it twice, and the mismatch part alone is 3σ. The first decision after start-up can differ from a settled one, so every sweep begins with two lead-in cycles 5 ps to the early side (failure note "Offset sweep read the first cycle after start-up").

The loop bench's flop search (bisection on the same 30 seeds, Closed loop, section 3) gave the figures below for the present flop in the two-core `.ci/run` at 7cb322c, on the schematic, with trap at 5 ps steps and chgtol = 1e-16 C.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Unit |
|---|---:|---:|---:|---|
| mean of the 30 samples | 0.00 | 0.45 | −0.45 | ps |
| flop_offset_ps, \|mean\| + 3σ | 0.75 | 1.49 | 1.03 | ps |
| nominal_flop_offset_ps, search without mismatch | 0.10 | 0.58 | −0.38 | ps |

The search took 1.47 CPU minutes at tt in that run. The figures with doubled wires are in the margins record (section 2.3).

## 5. Running

Each bench runs at one corner with `signoff sim signoff/neetick.toml pfd --corner tt_0p70v_25c` (or bbpd, or pfd_dco). The pfd bench starts from zero with uic, because the operating point does not converge at ff_0p735v_m40c, and en holds the flops reset while the supplies settle. The pfd and bbpd benches fail when a measure is missing, when a sweep does not flip exactly once, or when the run stops before its end. The bbpd bench also fails when its two coarse flips lie more than 1 ps apart or early is unresolved at the falling edge of ref. `signoff sim signoff/neetick.toml bbpd_crossing` runs the bbpd deck at the crossing of section 3.2 in about one CPU minute, whatever corner is named. The pfd_dco bench fails when a run stops early, when an event's pulse or edge is missing or extra, when a pin skew is off, or when the ring drifts past the event plan. tests/test_transfer.py tests its measurement on synthetic waveforms.
