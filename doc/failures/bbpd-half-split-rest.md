# BBPD latch rests half split when the data edge is late

At ss, −40 °C and 0.735 V the bbpd bench stopped at its resolution check: 0.1 ps to the late side of the −2.18 ps offset, early did not toggle before ref fell (make crossings at 1814fc6, and again at 890e6fe). A transient of the bench's skew sweep at 890e6fe, with the StrongARM nodes written out, shows the cause. The fb edge is the flop's data and is still moving when the clock rises. When fb is a little late, outdb starts to fall first, then di rises and dib falls, so the input device under the leading side turns off. outdb can fall no further than xdb, which has lost its path to the tail, and rests near 0.33 V. outd rests near 0.6 V, because the NMOS that should pull it down has only outdb (0.33 V) on its gate, which is about a threshold at the cold slow corner. In cycles 17 and 18 of the sweep the pair stayed 0.26 to 0.33 V apart for the whole 1.2 ns of evaluation. Whether the SR latch then flips depends on where its input inverters switch, so in that window early keeps its previous decision. The same state makes the flop slow at the typical corner too, where the bench reads 803 ps to resolve 0.1 ps.

A bleed NMOS of one fin from each of xd and xdb to the tail, gated by the clock, gave the leading side its path back. Resolution at 0.1 ps fell to 58 ps at the crossing, but the offset moved from −2.18 to −5.42 ps. Gated by the clock through two inverters, the bleeds gave 55 ps at 0.1 ps and a clean split in every cycle of the sweep at the crossing, with the offset moved from −1.30 to −3.79 ps at tt_0p70v_25c. The bench then stopped at its ±0.1 ps check at the crossing anyway, because it places those skews from an offset read to within half of its 0.25 ps sweep step. An offset larger by 2.5 ps would take most of the 0.80 ps that static_phase_error keeps with doubled wires, so neither bleed was taken. A later attempt must re-centre the data delay with the bleeds in and read the offset to better than 0.1 ps.

The flop now has an always-on 1-fin NMOS between xd and xdb, as in the improved sense-amplifier flip-flop (Nikolić et al., IEEE JSSC 2000, section II). A side whose input device has turned off discharges through the shunt and the other input device. The data delay and the tail were re-sized to re-centre the offset (failure note "BBPD offset followed the latch's own wire load"), and the bench reads the offset in 0.05 ps steps and prints the dead zone (Phase detectors, section 3).
