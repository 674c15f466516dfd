# Neetick behavioural models

## 1. Design

The behavioural models stand in for the DCO, the divider, the PFD and the BBPD while the loop is closed around the real logic in d_cosim. The settling run of the loop bench uses a newer model of its own, the phase model of section 2, in which the DCO and the divider are one phase integrator. Each model is one subcircuit in circuits/behavioural/ with exactly the ports of the transistor block it replaces, in the same order, so an instance is swapped by changing the subcircuit name. The models are not cells and are never listed in signoff.

Every model is continuous in time, built from B sources and capacitors, with no XSPICE event. Every input is sensed at half of its own vdd to vss, as a level that runs from 0 to 1 across 20 mV, and carries a load of cin. Every output swings from vss to vdd with linear edges of tedge (20 ps) behind a resistance of rout (50 Ω), so it can drive a transistor block. The delays below are measured at half supply, from input to output.

State is held on nodes of 1 pF driven by B-source currents, so a current of 1 A moves a node 1 V/ps. A flop is a master that follows d while the clock is low and a slave that follows the master while the clock is high, each with a time constant of 1 ps (0.25 ps in the BBPD master). The master closes at half supply and the slave opens at 0.65 of the supply, so a slave can never race through the next master. Delays are made by ramp timers, nodes that ramp between 0 and 1 in a set time and switch at 0.5, so an edge is delayed by half the ramp time whatever the pulse width, as long as the pulse outlasts the ramp.

The DCO runs at

f = (fzero / (1 + dcap·band) + step·code) · (1 + kpup·UP − kpdn·DN)

where band is b4 to b0 in binary, code is the number of fn lines high plus fpb lines low, and UP and DN run from 0 to 1 with the voltages of up − upb and dn − dnb. The UP and DN terms add, as the leg conductances do, so equal pulses cancel. The phase is integrated on a capacitor in cycles and ph0 is high for phase fractions from 0.5 to 1. With run low the phase rests at a whole number plus 5/6 and ph0 is held high, so ph0 first falls a sixth of a period after run rises, as stage 0 of the ring does.

The divider is the Johnson counter of the transistor divider: four flops with the feedback d1 = not((q3 or s1) and (q4 or e)) and a retiming flop whose input (not q2) and (q3 or fb) sets fb after state 0011 and holds it while q2 is low. fb is high for 3, 3 and 4 clk periods at divide by 6, 7 and 8 and first rises tdiv after the Nth rising clk edge after rst_n is released. rst_n low holds the counter in 0001 and fb low, and fbb is the exact complement of fb. The PFD has two flops with D tied high, clocked by ref and fb through a timer of tclk. When both are set a timer starts, and at its threshold a clear latch clears both flops, which sets the pulse width at zero skew to treset. en low holds the clear. The BBPD delays clk and d − db by ramp timers whose difference is the offset, decides on the delayed clock and drives early through a timer of tdec.

## 2. Phase model of the settling run

circuits/behavioural/phase_model.sp replaces the transistor DCO and divider in the settling run. It has the DCO's control ports, the divider's select and reset ports, and fb and fbb, so it takes the place of both instances of the top level. It makes no edge at the DCO's rate, so the run's time step is set by the reference-rate blocks alone.

The model integrates the DCO frequency on a capacitor, so the phase is counted in ring cycles and is never wrapped. The frequency is

f = (1 + kup·UP − kdn·DN) / ((tzero + tstep·code) · r(band))

where code and band are read from the line levels as in dco_model, UP and DN from up − upb and dn − dnb, and r(band) interpolates the coarse map of code 16 over bands 0, 16 and 31, normalised to 1 at the fitted band. The period is linear in code because the legs are sized for equal period steps.

Each output follows the phase through a first-order lag whose time constant is that output's fitted delay. A lag delays a phase ramp by exactly its time constant, so in lock each edge comes its own delay after the ring edge that clocks it, and a leg pulse reaches the output about as it does through the counter. fb is high for ⌊N/2⌋ ring cycles from phase N − 1/3, where N is 6, 7 or 8 from s1 and s0, as in the transistor divider, because ph0 first rises 2/3 of a cycle after run. The window wraps a quarter of the divided period before each rise, so the fall keeps its whole ramp. The counts before phase N/2 are masked so that no fb edge comes out of reset. fbb is a separate window of its own delay and edge times, not the complement of fb. Each edge is a linear ramp whose length is the fitted 20 to 80% time divided by 0.6, behind rout (50 Ω).

The loop bench fits every parameter at the corner and passes them on the instance line. They are listed below.

| Parameter | Fitted from |
|---|---|
| tzero, tstep | transistor DCO at codes 8 and 24 of the band nearest 3.2 GHz |
| ratio0 to ratio31 | transistor DCO at code 16 of bands 0, 16 and 31 |
| kup, kdn | transistor DCO at code 16 with the UP leg held on and with the DN leg held off |
| dfb, dfbb | transistor divider, rising ph0 to rising fb and to falling fbb |
| risefb, fallfb, risefbb, fallfbb | transistor divider, 20 to 80% times at the flop's pins |
| fnominal | 3.2 GHz, which converts the edge times to phase |

The model's drive is not fitted. rout is a fixed 50 Ω, small beside the pin loads, so the pin edges follow the fitted ramps. The transistor run checks the result at the flop's pins (doc/loop.md, section 4).

## 3. Parameters

Every figure that a corner fit changes is a subcircuit parameter, with the defaults listed below. The DCO defaults put band 16 at code 16 on 3.2 GHz with the bank step of the architecture. tdiv, treset and offset are the typical figures of the transistor blocks (doc/blocks-clock.md and doc/blocks-detectors.md, schematic, tt_0p70v_25c). tclk and tdec keep placeholder values, because the PFD's clock-to-output delay and the flop's decision delay were not measured on the transistor blocks.

| Model | Parameter | Default | Meaning |
|---|---|---|---|
| dco_model | fzero | 5.8761 GHz | frequency at band 0, code 0 |
| dco_model | dcap | 0.056 | capacitance added per band, relative to band 0 |
| dco_model | step | 6.3 MHz | frequency step per fine code |
| dco_model | kpup, kpdn | 0.13, 0.13 | relative frequency change while UP or DN is high |
| divider_model | tdiv | 38 ps | rising clk to rising fb |
| pfd_model | tclk | 20 ps | rising ref or fb to rising UP or DN |
| pfd_model | treset | 26 ps | width of UP and DN at zero skew |
| bbpd_model | tdec | 40 ps | rising clk to the new early |
| bbpd_model | offset | −1.3 ps | skew (fb − ref) at which the decision flips |
| all | tedge, rout, cin | 20 ps, 50 Ω, 0.5 fF | output edge, output resistance, input load |

The overheads of the flops and timers (tlatch, tinput, treturn, tsetup) are fixed inside each model, measured once on the model at 0.70 V, and subtracted from the ramp times. The DCO step does not scale with band, so a fit holds near the band it was made at. The PFD model keeps the later pulse at treset for any skew, whereas the transistor PFD shrinks it from 27 ps at zero skew to 21 ps beyond 15 ps, so the model's proportional gain near lock is lower than the transistor block's.

## 4. Checks

The models were checked on scratch testbenches at 0.70 V and 25 °C that drive their inputs from pulse sources. These figures come from the behavioural models, not the schematic. They are listed below.

| Check | Expected | Result |
|---|---|---|
| DCO frequency at band 16, code 16 | 3.2000 GHz | 3.200009 GHz |
| DCO ph0 advance for a 200 ps UP pulse | 26.0 ps | 26.0 ps |
| DCO ph0 advance for a 2 ns UP pulse | 260.0 ps | 260.0 ps |
| divider clk to fb, ÷8 at 3.2 GHz | 38 ps | 38.0 ps |
| divider fb high | 312.5 ps | 312.5 ps |
| divider fb period, ÷6, ÷7, ÷8 | 1.875, 2.1875, 2.5 ns | 1.875, 2.1875, 2.5 ns |
| PFD ref to UP | 20 ps | 20.0 ps |
| PFD UP and DN width at zero skew | 26 ps | 26.0 ps, 26.0 ps |
| PFD UP and DN width at +20 ps skew | 46, 26 ps | 45.4, 25.4 ps |
| BBPD decision flip (fb − ref) | −1.30 ps | between −1.32 and −1.30 ps |
| BBPD clk to early, 10 ps from the flip | 40 ps | 40.0 ps |

The DCO rows come from the earlier checks of dco_model and were not rerun, because the DCO model did not change.

## 5. Behavioural loop

benches/loop_behavioural.sp closes the loop at 3.2 GHz at the typical corner. It is a plain ngspice deck, run from the repository root with `ngspice -b benches/loop_behavioural.sp`, and it compiles the logic with Icarus itself. The setup is listed below.

| Item | Setting |
|---|---|
| reference | 400 MHz pulse with 20 ps edges through 200 Ω into ref |
| logic | benches/cosim/loop_logic.sv and rtl/ in d_cosim (ivlng), 50 ps output delay |
| logic inputs | ref, fb, early and rst_n in bit order, adc_bridge with in_low = in_high = vdd/2 |
| code lines | o0 to o41 in bit order, each through a dac_bridge with 20 ps edges and one line_driver |
| preset | band 16, integer 16, fraction 8192 (half a step above the predicted code 16), start in TRACK |
| gain | GAIN 'hc854, so the last gear is 2^-5 |
| divider | div_sel 2 (÷8) |
| run | 400 ns, trap, reltol 1e-3, rshunt 1e9, 2 ps maximum step |
| written | ref, fb (at the flop's inputs), lock and the code with wrdata to build/loop_behavioural/ |
| printed | phase_error_mean_ps, phase_error_worst_ps and phase_error_spread_ps over the last 64 cycles, and reached |

The 50 ps output delay of d_cosim is longer than any time step, so d_cosim always hands its outputs over directly and never has to cut a step short. The deck runs at reltol 1e-3 with rshunt 1e9, as the transistor loop does, because at 1e-4 the line drivers stalled the time step (doc/failures/behavioural-cosim-time-step.md).

## 6. Results

The loop runs to its end and locks. The figures below come from the behavioural loop (benches/loop_behavioural.sp, typical corner), not the schematic. The phase error is fb − ref at half supply on each of the last 64 reference edges (391 to 399 ns), so a negative error means fb is early.

| Result | Value |
|---|---|
| reached | 400 ns |
| run, pfd_en and div_rst_n rise | 46.33 ns |
| lock rises | 206.3 ns, 64 cycles after run |
| lock over the last 64 cycles | held (lowest value 1) |
| phase error, mean | −1.57 ps |
| phase error, standard deviation | 2.51 ps |
| phase error, range | −6.57 to +2.85 ps (worst 6.6 ps, spread 9.4 ps) |
| fine code, mean from 241 ns | 16.08 |
| CPU time, one core | 370 s |

The mean error sits near the flop's offset of −1.3 ps, as a bang-bang loop should. The fine code dithers between 15, 16 and 17, and the error walks in steps of a few picoseconds between decisions, which is the spread above. The operating point needs dynamic gmin stepping once, after a step of the divider's timer overflows, and then converges.

## 7. Transistor swaps

The transistor PFD (circuits/pfd.sp) and then also the transistor flop (circuits/bbpd.sp) were swapped into scratch copies of the deck, one at a time, with everything else unchanged. With the transistor PFD the up, upb, dn and dnb lines are loaded with the DCO leg gates and wire of the pfd bench (3 × 24 fins and 2.25 fF on each), because the DCO model's own inputs are only cin. The figures below come from the schematic of the swapped blocks with the other blocks behavioural, at the typical corner. The phase error is taken as in section 6, and its standard deviation is computed from the written waveforms.

| Run | Lock rises | Lock, last 64 cycles | Mean (ps) | Std. dev. (ps) | Worst (ps) | Spread (ps) | CPU time (s) |
|---|---|---|---|---|---|---|---|
| all behavioural | 206.3 ns | held | −1.57 | 2.51 | 6.6 | 9.4 | 370 |
| transistor PFD | 206.3 ns | held | −1.76 | 2.08 | 6.8 | 10.5 | 670 |
| transistor PFD and flop | 126.3 ns | held | −4.70 | 1.49 | 6.8 | 4.0 | 672 |

Every run reached 400 ns and locked. The transistor PFD changed little: the lock came at the same reference edge, the mean error moved by 0.2 ps and the spread by 1 ps, and the CPU time rose by four fifths. The transistor flop moved the mean error to −4.70 ps, 3.4 ps earlier than the offset of −1.3 ps that the bbpd bench measured, and the error then stayed between −6.8 and −2.8 ps. The fine code was 17 in 16 of the last 64 cycles, against 6 with the behavioural flop. The flop bench drives ref, fb and fbb through line drivers, while this loop feeds ref from a 20 ps ramp through 200 Ω and fb and fbb from the divider model's linear 20 ps edges. The flop decides several picoseconds after its clock crosses half supply, so the edge rates are the likely cause of the shift, but that was not checked. The same run locked 80 ns earlier.

## 8. Runs not done

The models of section 1 were fitted and the loop was run at the typical corner only. The swaps used the behavioural divider and DCO, and the transistor divider and DCO were not swapped in. The 3.4 ps shift of the transistor flop's threshold in the loop was not traced to its cause. The XSPICE models of the previous revision were not run at reltol 1e-3.

The phase model of section 2 was not checked on a scratch testbench of its own. It was checked only inside the loop bench, where the settling run at typical (commit 31805c4) gave fb − fbb skew and edge times at the flop within 0.06 ps of the transistor run, and every loop bench run checks them within 1 ps (Closed loop, section 4). Its fb count and leg response were not measured apart from the loop.
