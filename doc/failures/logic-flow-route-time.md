# Logic flow over its CPU share in the detailed router

The first whole flow of the logic, at 50 % core utilisation and a placement density of 0.65, took 16.37 CPU minutes against a share of 10 (ORFS make run directly on one core, user and system time of /usr/bin/time). The detailed router took 771 s of it. Its first two iterations took about 3.6 minutes each for about 6,100 cells, and pin access ran once in global routing and again in detailed routing, about 70 s each. Synthesis, placement and the clock tree together took under 2 minutes.

The router's time follows the number of nets and pins more than the area. Three variants were run side by side, one core each, on the same RTL and SDC. The results are listed below.

| Utilisation | Placement density | Other | CPU minutes | First iteration violations |
|---|---|---|---:|---:|
| 50 % | 0.65 | none | 16.37 | 1166 |
| 35 % | 0.50 | none | 13.97 | 949 |
| 40 % | 0.55 | ROUTING_LAYER_ADJUSTMENT 0.6 | 14.39 | 1109 |
| 50 % | 0.45 | none | 14.37 | 968 |

A denser core (65 %, density 0.75) was slower in the first iteration and was stopped. The 35 % core with a density of 0.5 is taken, and the flow bench took 13.51 CPU minutes with it at cc6f284. The flow still runs above its share because the first two router iterations cost about 7 CPU minutes whatever the floorplan, and no step may be left out.
