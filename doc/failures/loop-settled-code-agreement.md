# Model agreement moved with the settled code when lock came sooner

## Cause

With lock rising on the first TRACK window that is not one-sided, the settling run's held flag rose 96 cycles after the start, where it had risen after 128 with lock on a balanced window. The judged 64 cycles then began 32 cycles after the start, and the mean code over them, which the transistor run replays, moved from 22.73 to 22.69 at tt. The loop bench at commit 43ccaea (`signoff sim signoff/neetick.toml loop --corner C -j 1`, schematic) read model_agreement 22.28% at tt and 22.65% at ss against 20, with 9.05% and 12.67% before. Both the code residual and the lock error had settled (4.10% and 10.28 ps at tt), so the loop itself did not change. The comparison fits a decay to 12 cycles of the transistor trajectory, and the replayed modulator sequence kicks that trajectory by a fine code's 4.9 ps on some cycles and not others, so a settled code 0.04 code away gives another pattern of kicks and another fitted decay. The model's trajectory carries a constant drift and no kicks.

## Attempts

| Attempt | Run | tt | ss | ff |
|---|---|---|---|---|
| held after 64 edges of lock, lock on a window that is not one-sided | loop bench at 43ccaea | 22.28% (settled code 22.69) | 22.65% (17.19) | 13.78% (17.44) |
| the same logic with lock on a balanced window again | loop bench at tt on a copy of 43ccaea | 9.05% (22.73), as at 74f0074 | not run | not run |
| the model driven by the replayed code of each cycle instead of a constant drift | the ss run's transistor steps, fits and transfer rerun by a script outside the project, not kept | not run (the script's transfer run stopped) | 17.6%, and 20.6 to 27.1% with the code sequence moved by one or two cycles | not run |
| held after 128 edges of lock | loop bench with the change of commit 0439ca9 (tt on a copy of 43ccaea with the same change) | 5.10% (22.80) | 15.14% (17.27) | 14.02% (17.47) |

## Fix

The settling run now stops once lock has been high at 128 edges, so its judged cycles lie at least 64 edges after lock, as they did while lock waited for a balanced window. The settling run costs about 2 CPU minutes a corner more. The comparison's sensitivity to the replayed code stays: a model that replays the same code sequence would remove it, and the one trial above did not settle which cycle each code belongs to.

## Later fix

Since commit 28f7d32 the settling run stops after 64 edges of lock again, 96 cycles after its start in place of about 160. The comparison's model now replays the fine codes of the transistor run and carries the UP pulse that moves its own fb edge (failure note "Comparison's model left out the loop's own fb edge"), and model_agreement reads at most 18.87% at every corner and wire scale with the divider's matched stage.

## The transfer beyond 40 ps

The model's decay after the +150 ps step is faster than the transistors' at every corner (0.856 against 0.880 at ss and ff in the two-core .ci/run at commit ec25a0b), while the comparison's transfer stops at ±40 ps and the model carries D(e) on to the step's 180 ps by its end segment. The comparison was rerun by a scratch script on the transistor runs that the loop bench had written, with the bench's own fits and comparison code, once with the bench's skews, which repeated its figures exactly, and once with ±100 ps added to the transfer at the arrival phase. D(e) kept nearly its slope from 40 to 100 ps (13.8 ps at +100 ps against 5.5 at +40 ps at tt), and model_agreement moved both ways.

| Transistor runs | Transfer skews | tt | ss | ff |
|---|---|---:|---:|---:|
| .ci/run at ec25a0b | ±3 and ±40 ps, as in the bench | 17.31% | 17.56% | 16.95% |
| .ci/run at ec25a0b | ±3, ±40 and ±100 ps | 18.08% | 13.77% | 19.29% |
| loop bench with the divider's third variant (failure note "fb and fbb drift apart as the wire load grows") | ±3 and ±40 ps | 17.29% | 23.20% | 22.82% |
| the same | ±3, ±40 and ±100 ps | 17.83% | 15.99% | 19.45% |
| the same with doubled wires | ±3 and ±40 ps | 18.34% | 15.76% | 22.60% |
| the same with doubled wires | ±3, ±40 and ±100 ps | 11.41% | 23.82% | 12.90% |

The wider transfer moved the figure by up to 8 points either way, and its worst case over the three sets of runs stayed above 20% (23.82% at ss with doubled wires), so it was not taken.

The transfer at the arrival phase places the earlier input at that phase, while in the loop the divider places fb there and an early reference comes up to 0.5 of a ring period before it, so an UP pulse of the +150 ps step meets the ring at another phase than the transfer measured. A scratch copy of neetick/transfer.py that places fb at the arrival phase and the reference the skew before it, and checks fb's phase, was run the same way on the same transistor runs.

| Transistor runs | Transfer skews, fb at the arrival phase | tt | ss | ff |
|---|---|---:|---:|---:|
| .ci/run at ec25a0b | ±3 and ±40 ps | 17.33% | 17.47% | 12.02% |
| .ci/run at ec25a0b | ±3, ±40 and ±100 ps | 16.13% | 13.82% | 19.31% |
| the divider's third variant | ±3 and ±40 ps | 17.33% | 21.71% | 18.02% |
| the same | ±3, ±40 and ±100 ps | 15.63% | 15.94% | 5.74% |
| the same with doubled wires | ±3 and ±40 ps | 18.44% | 15.74% | 22.60% |
| the same with doubled wires | ±3, ±40 and ±100 ps | 11.42% | 23.79% | 12.90% |

Placing fb moved the figures by up to 5 points and left a case above 20% in each set, so it was not taken either. Neither change shows the comparison's spread to come from the transfer's range or its placement.

Three more checks were run by scratch scripts on the transistor runs of the two-core .ci/run at ec25a0b, with the bench's fits and comparison code.

- The replayed code's kicks. A model that adds to its constant drift, in each cycle, eight times the period step of the fine code that the transistor run replayed in that cycle, less the mean of those terms over the trajectory, read 17.31, 18.16 and 19.95% at tt, ss and ff, or 17.31, 18.82 and 25.24% with the codes one cycle earlier, against 17.31, 17.56 and 16.95% with the constant drift. At tt the replayed code stays at 23 through both trajectories, so it has no kicks and still reads 17.31%: the figure there is set by the loop gain, the model's 1 − a being 12% (+150 ps step) and 21% (−150 ps step) larger than the transistor run's.
- The read of each transfer event. Reading the shift 4 or 7 ring cycles after the event, with events 6 or 9 cycles apart, in place of 2 and 3, moved D(e) by at most 0.01 ps and the figure by at most 0.2 points, so the shift an event leaves does not relax within 7 cycles.
- Skews of ±100 and ±180 ps with fb at the arrival phase. The ideal fb source then lands up to 0.43 of a period off the arrival phase on the pulsed ring at ss, because a long UP pulse moves the ring before fb arrives, where in the loop fb follows the ring through the divider; at tt and ff the bench's own check stopped the transfer (events 0.026 and 0.038 of a period off). The source-driven transfer therefore cannot stand for the loop at the steps' 150 to 180 ps.
- The ring's load. The transfer with the transistor divider (dividing by 8, fb and fbb under the flop's, PFD's and logic's loads), the out_buffer and the ph0 wire on ph0, in place of the stand-in load, gave the same D(e) within 0.01 ps and the same figures at the three corners.

- The code lines. The transfer with every fine and band line driven through a line driver with its 20 µm of wire, as in the top level, in place of an ideal source through a resistor, moved D(e) by at most 0.02 ps and the figures by at most 0.04 points.

The transfer is measured to ±40 ps, and the model carries its end segments on to the steps' 150 to 180 ps, where a pulse spans about half a ring period and the legs' effect per picosecond need not stay that of the arrival phase. That has not been tested, because sources cannot place such events on the ring (above); a transfer whose fb comes from the ring through the divider could.

After the +150 ps step the model's loop gain 1 − a is larger than the transistor run's at every corner (0.127, 0.144 and 0.144 against 0.113, 0.120 and 0.120 at tt, ss and ff), and after the −150 ps step larger at tt and ff and smaller at ss. What sets that difference has not been found. The figure's spread over runs that differ in the settled code or a few picoseconds of fb timing is about as wide as its margin, which is what keeps a change of the loop that is right in every other row, such as the divider's matched fb and fbb edges, from being taken.
