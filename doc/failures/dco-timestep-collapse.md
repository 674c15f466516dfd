# Time step collapse in the long DCO decks

## Cause

With the maximum step set to a fortieth of the band period, the deck for bands 22 to 31 of the dco bench ran with 10.5 ps and stopped at 1.4 ns with "Timestep too small" on node run (typical corner). Capping the step at 6 ps cured that deck, but the deck for bands 0 to 10 at ff_0p735v_m40c then stopped the same way at 6.6 ns with a 4.75 ps step. A 10 fF capacitor on run, or a 100 Ω run source, only moved the failure to another time. Trap damped with `xmu=0.4` passed that piece but failed the whole ff deck at 24 ns, and it read the frequency 0.43% high. The collapse is a convergence failure of trapezoidal integration in these decks rather than a property of the run input.

## Fix

The dco bench decks run trap with a maximum step of a fortieth of the fastest band's period and at most 6 ps. A deck whose time step collapses is run once more with gear, and the bench names it on stderr. On a 30 ns piece of the ss deck for bands 22 to 31, plain trap at 6 ps agreed with trap at 2 ps within 0.04%, and gear at 6 ps read 0.15% low with the same pattern of fine steps. Gear for every deck was tried too, but it cost 8.3 CPU minutes at tt against 5 to 6 for trap, and with a 10 ps step it cost 11.3 minutes at ff. The dco_stage deck is short, keeps trap and has run at every corner.

## Later fix

The rerun with gear was itself a fallback, and it hid a collapse that came back at ff_0p735v_m40c in the deck for bands 11 to 21 at 6 ps. A copy of that deck with the kit's gate-tunnelling current turned off (igcmod=0) ran through, and so did the kit's own model at 4 ps, so the collapse follows the gate-current terms at a large step. The dco bench now runs trap at a sixtieth of the fastest band's period, chosen for the accuracy of the edges (failure note "Fine-step figure inflated by the edge measurement"), which puts that deck at 4.6 ps. No deck of the dco, dco_mismatch or dco_mismatch_slow benches collapsed in the whole sign-off at commit 99527b3, so a collapse now fails the bench.
