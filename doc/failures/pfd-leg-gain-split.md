# UP and DN leg gains split across corners

## Cause

With the UP leg at 19 N and 17 P fins and the DN leg at 16 and 14, the model bench read kp_up 0.142, 0.144 and 0.156 against kp_down 0.118, 0.112 and 0.119 at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c (commit 76f1b6d, model fitted to schematic runs), so the UP side was 21 to 31% stronger. The two pulses overlap for the whole reset delay of 30 to 54 ps, in which the UP leg adds what the DN leg removes, so a difference between the legs appears about three times over in the gains at ±40 ps. The 19 and 17 fins had been chosen to null the zero-skew shift, and they overshot the gains. A smaller UP leg lowers the ratio of the gains faster at ss than at ff, so with tt within 5% it rises by 0.15 to 0.18 from ss to ff (transfer runs of five fin sets, Phase detectors, section 2.2), which is wider than the ±5% asked, and a trim of the PFD's pulse widths shifts every corner alike.

## Attempt

The UP leg was cut to 18 and 15 fins, the set with the smallest worst-corner split. The model bench read kp_up / kp_down 0.985, 0.924 and 1.101 and met every row at every corner (commit 7cb94f7). The loop bench at the same commit met every row at tt and ss, but at ff model_agreement read 41.56% against its limit of 20. After the −150 ps step the transistor run decayed 0.853 a cycle and the model 0.896, while after the +150 ps step they decayed 0.892 and 0.866, so the model's D(e), taken from events of ±40 ps at the loop's arrival phase, did not carry the new legs' balance out to the 120 ps errors of the steps.

## Fix

The UP leg was put back to 19 and 17 fins (commit 5ce66bb), and the split stays on signoff/pending as leg-gain-split. 18 and 16 fins, whose PMOS to NMOS proportion (0.89) is close to the DN leg's (0.88), were then run on a copy of commit 5ce66bb. The loop bench met every row but the pending limit_cycle_agreement at every corner (model_agreement 7.38, 18.14 and 17.76%), and the model bench read kp_up / kp_down 1.059 and 1.187 at tt and ff with every row met. At ss the model bench stopped in its random jitter estimate, which returned a σe of 0.28 s, so it printed no figure there and the set was not taken. It is the next candidate once that estimate runs at ss.
