# Logic flow over its CPU share in the detailed router

The first whole flow of the logic, at 50 % core utilisation and a placement density of 0.65, took 16.37 CPU minutes against a share of 10 (ORFS make run directly on one core, user and system time of /usr/bin/time). The detailed router took 771 s of it. Its first two iterations took about 3.6 minutes each for about 6,100 cells, and pin access ran once in global routing and again in detailed routing, about 70 s each. Synthesis, placement and the clock tree together took under 2 minutes.

The router's time follows the number of nets and pins more than the area. The variants were run three at a time, one core each, on the same RTL, and the first row alone had host port budgets of 1000 ps in place of 800. The results are listed below.

| Utilisation | Placement density | Other | CPU minutes | First iteration violations |
|---|---|---|---:|---:|
| 50 % | 0.65 | none | 16.37 | 1166 |
| 35 % | 0.50 | none | 13.97 | 949 |
| 40 % | 0.55 | ROUTING_LAYER_ADJUSTMENT 0.6 | 14.39 | 1109 |
| 50 % | 0.45 | none | 14.37 | 968 |
| 35 % | 0.35 | none | 12.68 | 833 |
| 25 % | 0.30 | none | 12.40 | 846 |
| 35 % | 0.50 | ROUTING_LAYER_ADJUSTMENT 0.3 | 13.30 | 949 |

A denser core (65 %, density 0.75) was slower in the first iteration and was stopped. The flow bench took 13.51 CPU minutes at 35 % and 0.5 alone on one core at cc6f284, against 13.97 beside two other runs. The 35 % core with a density of 0.35 is taken, because the 25 % core adds 200 cells for under 0.3 CPU minutes. With it the flow bench took 12.91 CPU minutes alone on one core at 85cf6af. The flow still runs above its share because the first two router iterations cost about 7 CPU minutes whatever the floorplan, and no step may be left out.
