# Loop model agreement missed after the flop change

With the shunt flop, the loop bench at commit 47ca948 read model_agreement 32.50% at tt_0p70v_25c and 23.10% at ff_0p735v_m40c, over the limit of 20. After the −150 ps step at tt the transistor run decayed by 0.917 a cycle and the model by 0.877. The earlier flop on a copy of the same commit read 5.10% at tt, with 0.879 and 0.877. The transistor run replays the logic's codes, so the flop enters it only as the load on ref (4 tail fins and 8 precharge fins, against 8 and 8) and on fb and fbb (3 + 3 fins each, against 1 + 1). The decay fit over twelve cycles also trades against the fitted drift when the replayed code dithers, and the present trajectories step unevenly.

Not traced. With the trimmed fine ladders as well (loop bench at the three corners on a merge of both changes, 5f6d03f), model_agreement read 17.31, 17.56 and 16.95%, and both changes were taken together. The cause of the miss with the earlier ladders is still open. A transistor run with the earlier flop's pin loads on a dummy beside the present flop would tell the loads from the fit.
