# UP and DN leg gains split across corners

## Cause

With the UP leg at 19 N and 17 P fins and the DN leg at 16 and 14, the model bench read kp_up 0.142, 0.144 and 0.156 against kp_down 0.118, 0.112 and 0.119 at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c (commit 76f1b6d, model fitted to schematic runs), so the UP side was 21 to 31% stronger. The two pulses overlap for the whole reset delay of 30 to 54 ps, in which the UP leg adds what the DN leg removes, so a difference between the legs appears about three times over in the gains at ±40 ps. The 19 and 17 fins had been chosen to null the zero-skew shift, and they overshot the gains.

## Attempts

The first attempt ran the eight-phase transfer of neetick.transfer.measure (skews ±3 and ±40 ps, trap at a 2 ps step, the loop's ph0 load) at the 3.2 GHz band and code typed into neetick.model for each corner, outside signoff with the corner's models, on the cells of commit 7cb94f7 with the UP leg's fins changed in a copy (schematic). The ratio is kp_up / kp_down, and the shift is the range over the eight phases at zero skew.

| UP leg (NMOS, PMOS) | Ratio at tt | Ratio at ss | Ratio at ff | Zero-skew shift at tt (ps) |
|---|---:|---:|---:|---|
| 16, 14 | 0.700 | | | +0.36 to +1.00 |
| 19, 17 | 1.208 | | | −0.48 to +0.19 |
| 18, 16 | 1.060 | 1.040 | 1.186 | −0.19 to +0.45 |
| 17, 16 | 1.035 | 0.968 | | −0.04 to +0.56 |
| 18, 15 | 0.988 | 0.923 | 1.100 | −0.06 to +0.64 |

One PMOS fin moves the ratio by 0.07 at tt, 0.12 at ss and 0.09 at ff, and one NMOS fin by 0.025 at tt and 0.07 at ss. A smaller UP leg therefore lowers ss fastest, and with tt within 5% the ratio rises by 0.15 to 0.18 from ss to ff, which is wider than the ±5% asked. A trim of the PFD's pulse widths moves kp_up − kp_down by about the same amount at every corner, so it cannot take out that spread either. The trim was reasoned from the transfer and not run.

The second attempt cut the UP leg to 18 and 15 fins, the set with the smallest worst-corner split (commit 7cb94f7, `signoff sim signoff/neetick.toml model` and `loop` at each corner, schematic).

| Figure | Bench | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Limit |
|---|---|---:|---:|---:|---|
| kp_up / kp_down | model | 0.985 | 0.924 | 1.101 | |
| bandwidth_mhz | model | 10.150 | 8.843 | 10.586 | 7.5 to 12.5 |
| kick at lock (ps, positive when fb comes later) | model | +0.624 | +0.726 | +0.378 | |
| ref_spur_dbc | model | −54.0 | −52.7 | −58.3 | at most −35 (stretch) |
| lock_error_ps | loop | 7.13 | 6.89 | 8.27 | at most 15 |
| static_error_ps | loop | 1.16 | 3.24 | 2.83 | at most 10 |
| code_residual_pct | loop | 11.94 | 12.06 | 18.49 | at most 50 |
| model_error_pct | loop | 15.53 | 15.16 | 41.56 | at most 20, missed at ff |
| limit_cycle_error_pct | loop | 42.41 | 11.78 | 10.03 | at most 20 (pending) |

Every model row was met at every corner, and with the leg doubled by the fault patch the model bench read 18.42 MHz at ff, past the bandwidth row. At ff the loop bench missed model_agreement. After the −150 ps step the transistor run decayed 0.853 a cycle and the model 0.896, while after the +150 ps step they decayed 0.892 and 0.866, so the model's D(e), taken from events of ±40 ps at the loop's arrival phase, did not carry the new legs' balance out to the 120 ps errors of the steps. Matching the legs did not lower the reference spur either, which is set by the zero-skew shift of the pulse pair rather than by the gains at ±40 ps.

The UP leg was put back to 19 and 17 fins (commit 5ce66bb). The third attempt, 18 and 16 fins, whose PMOS to NMOS proportion (0.89) is close to the DN leg's (0.88), was run on a copy of commit 5ce66bb. The loop bench met every row but the pending limit_cycle_agreement at every corner (model_error_pct 7.38, 18.14 and 17.76%, limit_cycle_error_pct 40.97, 31.72 and 10.43%), and the model bench read kp_up / kp_down 1.059 and 1.187 and ref_spur_dbc −57.1 and −59.7 dBc at tt and ff with every row met. At ss the model bench stopped in its random jitter estimate, which returned a σe of 0.28 s, so it printed no figure there.

## Fix

None yet. The UP leg stays at 19 and 17 fins, and the split stays on signoff/pending as leg-gain-split. The bandwidth and peaking rows carry it, because the model takes D(e) of the steepest phase with both sides in it. 18 and 16 fins are the next candidate once the jitter estimate runs at ss with them.
