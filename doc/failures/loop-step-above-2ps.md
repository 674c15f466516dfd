# Loop bench runs above a 2 ps step stop on a collapsed time step

## Cause

The settling run and the transistor run take nearly every step at the 2 ps maximum, because the default chgtol of 1e-14 C is larger than the charge of these nodes and the truncation error never limits a step (settling run at tt_0p70v_25c: 184,732 time points and 402,037 iterations, transistor run: 39,608 and 125,979). A 4 ps step would save about 1.7 CPU minutes of settling run and 3.4 of transistor run a corner, which is what `make loop` needs to finish within 15 minutes on one core.

Scratch copies of the loop bench at commit 2c309ff were run with `signoff sim` at the steps below, with chgtol = 1e-16 C so that the truncation error shortens the steps across edges, and a last pair with the default chgtol at 4 ps (commit 09020a8). Each copy ran once.

| Step and chgtol | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| 10 ps, 1e-16 C | fit stopped at 1.08 ns on ph0 | not run | fit stopped at 0.77 ns on ph0 |
| 5 ps, 1e-16 C | transistor run stopped at 8.75 ns on ref_in | not run | fit stopped at 1.77 ns on ph0 |
| 4 ps, 1e-16 C | ran to the end | not run | fit stopped at 6.75 ns on xref.ref_b |
| 3 ps, 1e-16 C | not run | not run | fit stopped at 1.25 ns on xref.ref_b |
| 2.5 ps, 1e-16 C | ran to the end | ran to the end | transistor run stopped at 13.74 ns on ref_in |
| 4 ps, 1e-14 C | settling run stopped at 191.3 ns | settling and transistor runs ran to the end | not run (2 ps kept) |

The stops fall on the reference path, ref_in or the reference buffer's inner node about 20 to 30 ps after a reference edge, or on ph0 within 1.1 ns of the ring starting. Gear with chgtol = 1e-16 C stopped within 31 ps in the ff band-18 fit at 5 and 10 ps. Where a run reached its end, band, kup and kdn agreed with the 2 ps runs to 0.0001 and the pin figures within 0.17 ps. The fitted code for 3.2 GHz rose with the step, as trap's error does, by 0.042 codes at 2 ps, 0.072 at 2.5 ps and 0.17 at 4 ps against a 1 ps fit of the same deck at tt. With chgtol = 1e-16 C at 2 ps the settling run took 14% more iterations.

The flop offset search (gear, chgtol = 1e-16 C, 2 ps) was tried the same way, as the whole 30-sample search at each corner and by rerunning each of its 32 decks with only the step changed. At 3 ps it ran to its end at every corner with offsets within 0.004 ps of the 2 ps search but for one sample that moved by one 0.3 ps interval, and saved about a quarter of its iterations (about 1 CPU minute a corner). At 4 ps one of eight ff decks tried stopped, at 5 ps 15 of 32 ff decks stopped, and at 10 ps 7 to 20 of 32 decks reached their end at each corner. Every stop was on refs, the search's reference source node.

## Fix

None yet. The fits, the settling run and the transistor run keep trap, the default chgtol and a 2 ps maximum step, because no larger step ran at every corner, and 4 ps, which ran at tt with chgtol = 1e-16 C, stopped there with the default chgtol. The flop search kept its 2 ps as well at first, because 3 ps sat one step below a setting that stopped at ff. A cure of the collapses on the reference path and at the ring's start would allow about 4 ps. `make loop` stays over its 15 minutes on one core (signoff/pending, main-job-time).

## Later fix for the flop search

Trap with chgtol = 1e-16 C, which had not been tried on the search, ran at 5 ps. Scratch runs of neetick.bbpd.bisect_offsets on the corner headers of the two-core .ci/run at commit c248b4c (30 samples and the sample without mismatch, each corner once) gave the figures below against the search as run there (gear, 2 ps). Gear with chgtol = 1e-16 C and gmin = 1e-15 S stopped at ff on refs within 30 ps of the start at 5 ps, as plain gear did. Scratch copies of the settling deck of that run stopped at tt and at ff with trap at 4 ps and gmin = 1e-15 S (at 51.3 and 21.2 ns) and with gear at 5 ps with and without it (at 48.8 ns and 58 ps), so the other runs keep their 2 ps.

| Corner, wire scale | \|mean\| + 3σ, gear 2 ps | \|mean\| + 3σ, trap 5 ps | samples that moved | CPU minutes, gear 2 ps and trap 5 ps, with six to fourteen runs on the machine |
|---|---|---|---|---|
| tt_0p70v_25c, 1 | 0.752 ps | 0.752 ps | none beyond 0.01 ps | 4.55 and 2.25 |
| ss_0p665v_125c, 1 | 1.444 ps | 1.489 ps | 2 of 30 by one 0.3 ps interval | 4.44 and 2.30 |
| ff_0p735v_m40c, 1 | 1.076 ps | 1.029 ps | 2 of 30 by one 0.3 ps interval | 4.68 and 2.52 |
| tt_0p70v_25c, 2 | not run | 1.105 ps | | 1.91 |
| ss_0p665v_125c, 2 | not run | 1.934 ps | | 2.00 |
| ff_0p735v_m40c, 2 | not run | 0.956 ps | | 2.03 |

The search now runs trap at 5 ps with chgtol = 1e-16 C, and a collapse still fails the bench.
