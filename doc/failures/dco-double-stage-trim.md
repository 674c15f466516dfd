# A twice-as-wide stage with trimmed 2-fin legs

## Cause

The first 20 nm stage left every pull-up half-leg at the one-fin minimum, so only the pull-down ladder could be trimmed, and fine_step_wire2 read 18.89% at ss_0p665v_125c (Design review, DR19). The four-times-wider stage of the first attempt met the dco rows but moved the loop gain away from the model (failure note "A four-times-wider stage moves the loop gain away from the model"). This second attempt doubles the stage instead. The NAND, the UP and DN legs, the fixed load and every device of the bank are twice as wide, and every fine half-leg is two 2-fin data devices over a switch of 2 or 3 fins. The pull-down is 248 fins a device and the data pull-up 132 fins, 3% off an exact doubling each way, because with 256 and 128 the mean pull-up step was 9% above the mean pull-down step at band 0, ss, doubled wires. tools/size_dco_legs.py then trimmed both ladders in one pass from that staircase, which moved N12 to N15, P11, P14 and P15 to 3 fins.

The staircases of the tool at band 0, ss_0p665v_125c, wire_scale 2 read the step deviations below (schematic, about 0.75 CPU minutes each).

| Stage | Step deviation |
|---|---:|
| first 20 nm stage | 18.89% |
| doubled, 256 and 128 fins, every switch at 2 fins | 14.84% |
| doubled, 248 and 132 fins, every switch at 2 fins | 9.32% |
| doubled, 248 and 132 fins, trimmed | 9.56% |

Most of the gain comes from the doubled stage and the split of its NAND. The one-fin trim (about 10% in the ring) is coarse against the scatter of one staircase, and it reads no better than identical legs at the corner it was trimmed at.

## Result

Every figure below was read with the dco bench's earlier linear edges, which put the first stage's fine_step_wire2 at 18.89% where cubic edges read 13.92% (failure note "Fine-step figure inflated by the edge measurement").

The dco bench on the doubled stage met every dco row in the runs below (`signoff sim signoff/neetick.toml dco --corner CORNER --at wire_scale=N -j 1`, schematic).

| Run | f_min_ghz | f_max_ghz | overlap_codes | step_dev_pct | cpu_minutes |
|---|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 1.8734 | 4.8896 | 11.73 | 10.68 | 6.15 |
| tt_0p70v_25c, wire_scale 2 | 1.8629 | 4.8190 | 10.44 | 9.32 | 5.61 |
| ss_0p665v_125c, wire_scale 2 | 1.4565 | 3.7320 | 9.72 | 10.26 | 6.89 |
| ff_0p735v_m40c | 2.2633 | 5.9533 | 11.82 | 13.11 | 10.10 |
| ff_0p735v_m40c, wire_scale 2 | 2.2548 | 5.8938 | 11.03 | 15.69 | 8.59 |

The worst step deviation fell from 18.89% to 15.69%, and it moved from ss with doubled wires to band 0 at ff with doubled wires, where the first stage read 13.77%. ss with normal wires and dco_mismatch were not run. The bank bench met bank_weights at every corner with the doubled bank (0.80, 1.09 and 0.54% at tt, ss and ff).

The cost is the problem. At ff the trap time step collapsed in more decks than before (three at wire_scale 1, against one on the first stage, and one at wire_scale 2), and the gear reruns took the dco bench to 10.10 and 8.59 CPU minutes, against 6.86 and 5.69. The other runs grew by 0.27 to 0.86 CPU minutes. Over the six dco runs of a sign-off that is about 8.5 CPU minutes more (ss at wire_scale 1 taken as its doubled-wire growth), where the sign-off stands at about 156 of its 160.

The loop bench at ss (`signoff sim signoff/neetick.toml loop --corner ss_0p665v_125c -j 1`, on the doubled stage) met model_agreement with 18.52% against 10.90% on the first stage. The transistor run decayed 0.8835 and 0.9028 a cycle after the +150 and −150 ps steps, against 0.8570 and 0.8910 in the model, so the model's loop gain is again stronger than the transistors', as with the four-times-wider stage. kp_up and kp_dn were 0.1330 and 0.1094, and the lock, static-error, power (1.79 mW) and code rows were met. limit_cycle_agreement, already pending, read 39.6%. The bench took 21.10 CPU minutes.

At ff (`--corner ff_0p735v_m40c`, same commit) the loop bench missed model_agreement with 25.07% against 14.05% on the first stage. The transistor run decayed 0.8909 and 0.8696 after the two steps, against 0.8544 and 0.8913 in the model, at an arrival phase of 0.150 of a period. kp_up and kp_dn were 0.1398 and 0.1131, the lock, static-error, power (4.28 mW) and code rows were met, and limit_cycle_agreement read 4.17%. The bench took 20.03 CPU minutes. tt was not run on the loop bench.

## Fix

None taken. The doubled stage was not kept, and the first ladders stay in the product, because model_agreement is missed at ff, and because the dco bench's gear reruns at ff cost more CPU time than the sign-off has left. A next attempt must first stop the trap collapse at ff without a smaller step for every deck, and find why the transistor loop gain falls away from the model's as the stage grows.
