# Cells at sg13g2_tt_1p20v_24p85c

Nominal Qcrit of every strike case with the ihp-sg13g2 models of section tt, at 1.2 V and 24.85 C. Made by `axmis cells` and `axmis report` from axmis_sg13g2.toml at commit 9eb379b.

The strike is I0 [exp(-t/tau_f) - exp(-t/tau_r)] from 100 ps, with tau_r = 5 ps and tau_f = 50 ps, so its nominal charge is I0 x 45 ps. The step is held by a grid of 68 breakpoints through the strike, finest on its rise, and may grow to 25 ps elsewhere. A trial flips where the struck node stays on the far side of VDD/2, more than 0.3 V from it, from 1 to 1.5 ns. Each nominal search runs both ends of 0 to 200 fC and then 18 halvings, and Qcrit is the charge that the smallest flipping trial delivered.

## Nominal Qcrit

Every case is searched in the shared deck, again in a deck of its own, and again with the run extended to 3 ns and the settling window moved to 2.5 to 3 ns.

| Case | Cell | Node | Holds | Strike | Qcrit (fC) | Alone (fC) | Alone - shared (fC) | To 3 ns (fC) | Difference (fC) |
|---|---|---|---:|---|---:|---:|---:|---:|---:|
| keeper_q1 | sg13_keeper | q | 1 | n | 3.9926 | 3.9941 | +1.52e-03 | 3.9926 | +0.00e+00 |
| keeper_q0 | sg13_keeper | q | 0 | p | 6.4031 | 6.4031 | +0.00e+00 | 6.4031 | +0.00e+00 |
| asym_q1 | sg13_keeper_asym | q | 1 | n | 5.8340 | 5.8386 | +4.59e-03 | 5.8340 | +0.00e+00 |
| asym_qb1 | sg13_keeper_asym | qb | 1 | n | 4.6517 | 4.6539 | +2.30e-03 | 4.6517 | +0.00e+00 |
| sram6t_q1 | sg13_sram6t | q | 1 | n | 5.0079 | 5.0086 | +7.65e-04 | 5.0079 | +0.00e+00 |
| sram6t_q0 | sg13_sram6t | q | 0 | p | 10.0295 | 10.0303 | +7.70e-04 | 10.0295 | +0.00e+00 |
| latch_n1 | sg13_latch_node | n | 1 | n | 3.9834 | 3.9834 | +0.00e+00 | 3.9834 | +0.00e+00 |
| latch_n0 | sg13_latch_node | n | 0 | p | 5.3092 | 5.3099 | +7.65e-04 | 5.3092 | +0.00e+00 |

## Step study

Every case is searched again with a plain maximum step everywhere, the reference, of min(1.25 ps, tau_r/4). The grid's search must lie within 0.1% of the reference in every case at every pair of time constants, or the stage fails. The grid ends 10 tau_f after the start of the strike, and the largest step alone holds the rest of the run. At the study's own time constants each case is also searched with the plain step of 2.5 ps (tau_r/2).

| Case | Reference, 1.25 ps (fC) | Grid (fC) | Against the reference | Plain 2.5 ps (fC) | Against the reference |
|---|---:|---:|---:|---:|---:|
| keeper_q1 | 3.9929 | 3.9926 | -0.010% | 3.9946 | +0.041% |
| keeper_q0 | 6.4041 | 6.4031 | -0.017% | 6.4076 | +0.053% |
| asym_q1 | 5.8349 | 5.8340 | -0.015% | 5.8366 | +0.028% |
| asym_qb1 | 4.6530 | 4.6517 | -0.029% | 4.6541 | +0.025% |
| sram6t_q1 | 5.0085 | 5.0079 | -0.013% | 5.0098 | +0.026% |
| sram6t_q0 | 10.0308 | 10.0295 | -0.013% | 10.0342 | +0.034% |
| latch_n1 | 3.9838 | 3.9834 | -0.009% | 3.9847 | +0.022% |
| latch_n0 | 5.3107 | 5.3092 | -0.029% | 5.3121 | +0.027% |

At tau_r = 2 ps and tau_f = 200 ps the run ends at 2.6 ns and the largest step is 100 ps.

| Case | Reference, 0.5 ps (fC) | Grid (fC) | Against the reference |
|---|---:|---:|---:|
| keeper_q1 | 10.4295 | 10.4257 | -0.036% |
| keeper_q0 | 17.6790 | 17.6745 | -0.026% |
| asym_q1 | 14.3762 | 14.3717 | -0.032% |
| asym_qb1 | 11.2519 | 11.2489 | -0.027% |
| sram6t_q1 | 11.6776 | 11.6746 | -0.026% |
| sram6t_q0 | 26.2049 | 26.2005 | -0.017% |
| latch_n1 | 8.1277 | 8.1285 | +0.010% |
| latch_n0 | 12.7557 | 12.7542 | -0.012% |

At tau_r = 20 ps and tau_f = 100 ps the run ends at 1.6 ns and the largest step is 100 ps.

| Case | Reference, 1.25 ps (fC) | Grid (fC) | Against the reference |
|---|---:|---:|---:|
| keeper_q1 | 6.9619 | 6.9600 | -0.027% |
| keeper_q0 | 11.7723 | 11.7683 | -0.034% |
| asym_q1 | 9.6330 | 9.6296 | -0.035% |
| asym_qb1 | 7.5662 | 7.5649 | -0.017% |
| sram6t_q1 | 7.9019 | 7.8997 | -0.027% |
| sram6t_q0 | 17.4121 | 17.4074 | -0.027% |
| latch_n1 | 5.6832 | 5.6832 | -0.000% |
| latch_n0 | 8.5870 | 8.5862 | -0.009% |

Each search is a nominal search of every case in one deck, run beside the stage's other decks, and its time points are those of its last transient.

| tau_r/tau_f (ps) | Step | Time points of a transient | Search (s) |
|---|---|---:|---:|
| 5/50 | grid | 346 | 11.77 |
| 5/50 | plain 1.25 ps | 1208 | 41.70 |
| 5/50 | plain 2.5 ps | 608 | 26.29 |
| 2/200 | grid | 501 | 20.36 |
| 2/200 | plain 0.5 ps | 5208 | 174.43 |
| 20/100 | grid | 180 | 8.59 |
| 20/100 | plain 1.25 ps | 1288 | 42.44 |

## Latch write

latch_node is written through its input gate with the feedback off, then held for 1 ns with the gate closed, the feedback on and the data input moved to the other level.

| Level | Written (V) | Held after 1 ns (V) |
|---:|---:|---:|
| 0 | 0.0000 | 0.0001 |
| 1 | 1.2000 | 1.1998 |

## Deck time

Wall times of the runs of this stage, which ran on 8 workers at once, so each shared the machine with the others.

| Deck | Time (s) |
|---|---:|
| shared deck of 8 cases | 11.77 |
| keeper_q1 alone | 0.86 |
| keeper_q0 alone | 0.82 |
| asym_q1 alone | 1.08 |
| asym_qb1 alone | 1.10 |
| sram6t_q1 alone | 1.49 |
| sram6t_q0 alone | 1.28 |
| latch_n1 alone | 2.73 |
| latch_n0 alone | 2.32 |
| sum of the 8 decks of one case | 11.69 |
