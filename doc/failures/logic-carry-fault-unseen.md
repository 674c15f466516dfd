# The first logic bench passed with the modulator carry dropped

With the carry fault applied to a copy (tests/faults/fault-dsm-carry.patch), the first version of the logic bench failed only the two cases that fail without it. Every lock, gear and capture case still locked and held, with no lol.

Cause. Without the carry the accumulator's integer part itself dithers about the target, as a bang-bang loop with a whole-code step. Lock and lol count decisions over 32-cycle windows, and those windows stay balanced, so the lost fraction never shows in them. It shows in the phase error. At the typical corner of the typed-in model the rms error over the last 128 cycles of a lock, 1.2 to 3.5 ps with the carry, rose to between 4.1 and 6.8 ps in most cases without it. Targets that lie on a whole code hardly change.

Fix. The lock, gear and capture cases also judge the settled phase error. Its rms over the last 128 cycles must stay within sigma_e plus 2 ps. With the fault 41 of 60 cases miss (bench logic, typed-in model parameters), and without it none of them do.
