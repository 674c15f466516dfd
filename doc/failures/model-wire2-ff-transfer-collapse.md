# Model bench's PFD transfer collapses at ff with doubled wires

With the trimmed fine ladders and the shunt flop, `make wire2` at commit 3709a44 stopped the model bench at ff_0p735v_m40c with wire_scale 2 after 2.53 CPU minutes. The fits put 3.2 GHz at band 18, code 23.13 (band 17, code 11.30 at 1814fc6 with the first ladders), and the pulsed PFD transfer at band 18, code 23 stopped at 20.7 ns with "Timestep too small" on the PFD supply source (vpfd#branch) at the 2 ps maximum step of trap. The model and loop benches allow trap alone and fail on a collapse (Time step collapse in the PFD-to-DCO decks), so no figure of the model bench was printed there.

Not mended. The same bench ran to its end at every corner with wire_scale 1 on the same circuits. The ff decks of the bbpd bench needed a charge tolerance of 1e-16 C for a similar collapse (Phase detectors, section 3), and that setting on the transfer decks is the first thing to try.

## Fix

The pulsed deck of that run was rerun by hand in ngspice with one option changed at a time. With reltol = 1e-3 in place of the header's 1e-4, and with chgtol = 1e-16 C, it ran to its end at 34.05 ns both times. The eight-phase transfer of the model bench now takes reltol = 1e-3, which the loop bench and its own transfer already use (neetick.fit.TRANSFER_OPTIONS, commit e95362b). `signoff sim signoff/neetick.toml model --corner ff_0p735v_m40c --at wire_scale=2 -j 1` then ran to its end at that commit with the divider's matched output stage (schematic): bandwidth 11.18 MHz, peaking 0.134 dB, lock_time 2.51 µs and track_quiet 0%, in 4.04 CPU minutes.
