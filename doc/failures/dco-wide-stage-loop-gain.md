# A four-times-wider stage moves the loop gain away from the model

## Cause

To give the pull-up ladder a trim (Design review, DR19), a stage four times wider was built and trimmed outside the product: NAND 512 and 256 fins, every fine half-leg two four-fin data devices over a switch (pull-down switches 4 4 4 5 5 4 5 5 5 6 6 6 7 7 8 8 fins, pull-up 3 3 3 3 3 3 3 3 3 3 3 4 4 4 4 4 fins, N0 to N15 and P0 to P15), UP leg 76 and 68 fins, DN leg 64 and 56 fins, and the bank four times wider. Trimmed by tools/size_dco_legs.py at band 0, ss_0p665v_125c, doubled wires, it met every dco row at tt and ss at both wire scales, with step_dev_pct from 5.53 to 7.38% (18.89% before at ss with doubled wires), and the dco_stage bench at tt read kp_up 0.1418 and kp_dn 0.1147 against 0.1408 and 0.1141, at 5.34 mW against 1.35.

With that stage the loop bench (`signoff sim signoff/neetick.toml loop --corner tt_0p70v_25c,ss_0p665v_125c,ff_0p735v_m40c -j 3`, with the model bench's 2 ps DCO fits) missed model_agreement at ss (32.22%) and ff (22.08%), where it had read 10.90 and 14.05. At ss the transistor run decayed 0.909 a cycle after the step against 0.882 in the model. The lock, static-error, power (5.38, 3.46 and 8.45 mW) and code rows were met. The dco bench also grew to 10.3 to 11.0 CPU minutes a run, because its step had to fall to 4 ps, where the gate-tunnelling current of the kit's model made trap collapse at ff with 6 ps, and because the lock band's staircase was added. ff, the mismatch runs at ss with doubled wires and the tuning plot were not run.

## Fix

None yet. The first ladders stay in the product, and fine-step-trim stays on the pending list. The next attempt must bring the model's loop gain back to the transistor run's at ss and ff with the wider stage (the arrival phase and the PFD transfer at the new node capacitance are the first suspects), and keep the dco bench within its CPU share.
