# Regulated sensitivity over its limit from the ring's direct path

## Cause

The regulator bench at commit b9fb974 read regulated_sensitivity_pct_per_mv 0.01754, 0.01673 and 0.02218 at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c against 0.015. Every worst case is band 31, code 31 at vref + 3σ with vdd at 0.655 V. There the ring's frequency moves −0.0126, −0.0103 and −0.0162 %/mV against vdd with vdco held, and the regulator's path adds only 0.0050, 0.0063 and 0.0060 %/mV (|H| of −34.0, −31.0 and −32.3 dB times a gain of 0.225 to 0.248 %/mV). At the fast corner the direct path alone is past the limit, so no regulator can meet the row while it stays.

The direct path comes from the switch gates that the line drivers hold at vdd. With every band bit set, a higher vdd turns the bank's transmission gates on harder and couples more of the plates, which slows the ring. At band 0, code 0 the run device and the DN leg's switch speed it up instead, by +0.0074 to +0.0085 %/mV at 0.655 V. Both ends are four to five times the architecture's estimate of 0.0022 %/mV at ss. In a scratch run at ss with the ph0 load on a supply of its own the figure moved by under 2%, so the divider and out_buffer inputs are not the cause.

At nominal vdco with the corner's vdd the row is met everywhere (0.01085, 0.01256 and 0.01110 %/mV), and band 0 meets it at +3σ as well (0.01222, 0.01396 and 0.01228 %/mV).

## Fix

The regulator was not changed. In scratch runs at ss, larger pass devices (9000 and 12000 fins) or denser amplifier loads (60 and 75 fins a unit) gained 2.7 to 4.7 dB of static rejection but raised vdco by 1.7 to 3.1 mV through the amplifier's systematic offset, which spends the 2.1 mV left in the headroom budget at ss, and they cannot help at ff.

The DCO was changed instead, so that no gate in the ring follows vdd. Each bank bit takes a second local inverter on the bank's supply, which drives the NMOS half of the transmission gate in place of the band line, and stage 0's run devices take run through two inverters on vdco. The fine and proportional lines still swing to vdd. In scratch runs at ss, tt and ff before the change, moving the band and run lines to the vdco level took the direct path to +0.0011 to +0.0028 %/mV at every band, and moving every line there as well took it to about zero.

With the change, the regulator bench (`signoff sim signoff/neetick.toml regulator --corner CORNER`, schematic, commit 2571f16) read a direct path of +0.00084 to +0.00229 %/mV over both points, both vref settings and the three corners, and regulated_sensitivity_pct_per_mv 0.00658, 0.00815 and 0.00736 at tt, ss and ff, each the figure at vref + 3σ with vdd 0.655 V.
