# Cells at sg13g2_tt_1p20v_24p85c

Nominal Qcrit of every strike case with the ihp-sg13g2 models of section tt, at 1.2 V and 24.85 C. Made by `axmis cells` and `axmis report` from axmis_sg13g2.toml at commit d861a51 with uncommitted changes.

The strike is I0 [exp(-t/tau_f) - exp(-t/tau_r)] from 100 ps, with tau_r = 5 ps and tau_f = 50 ps, so its nominal charge is I0 x 45 ps. The step is held by a grid of 104 breakpoints, finest on the rise of the strike, and may grow to 25 ps elsewhere. A trial flips where the struck node stays on the far side of VDD/2, more than 0.3 V from it, from 1 to 1.5 ns. Each nominal search runs both ends of 0 to 200 fC and then 18 halvings, and Qcrit is the charge that the smallest flipping trial delivered.

## Nominal Qcrit

Every case is searched in the shared deck, again in a deck of its own, and again with the run extended to 3 ns and the settling window moved to 2.5 to 3 ns.

| Case | Cell | Node | Holds | Strike | Qcrit (fC) | Alone (fC) | Alone - shared (fC) | To 3 ns (fC) | Difference (fC) |
|---|---|---|---:|---|---:|---:|---:|---:|---:|
| keeper_q1 | sg13_keeper | q | 1 | n | 3.9926 | 3.9941 | +1.52e-03 | 3.9926 | +0.00e+00 |
| keeper_q0 | sg13_keeper | q | 0 | p | 6.4031 | 6.4031 | +0.00e+00 | 6.4031 | +0.00e+00 |
| asym_q1 | sg13_keeper_asym | q | 1 | n | 5.8340 | 5.8386 | +4.59e-03 | 5.8340 | +0.00e+00 |
| asym_qb1 | sg13_keeper_asym | qb | 1 | n | 4.6516 | 4.6539 | +2.29e-03 | 4.6516 | +0.00e+00 |
| sram6t_q1 | sg13_sram6t | q | 1 | n | 5.0079 | 5.0086 | +7.65e-04 | 5.0079 | +0.00e+00 |
| sram6t_q0 | sg13_sram6t | q | 0 | p | 10.0295 | 10.0302 | +7.60e-04 | 10.0295 | +0.00e+00 |
| latch_n1 | sg13_latch_node | n | 1 | n | 3.9834 | 3.9834 | +0.00e+00 | 3.9834 | +0.00e+00 |
| latch_n0 | sg13_latch_node | n | 0 | p | 5.3092 | 5.3099 | +7.65e-04 | 5.3092 | +0.00e+00 |

## Step study

Every case is searched again with a plain maximum step of 1.25 ps everywhere, the reference, and with the plain step of 2.5 ps (tau_r/2). The study's own search must lie within 0.1% of the reference in every case, or the stage fails. Each time is the wall time of one nominal search of all cases in one deck, run beside the stage's other decks.

| Case | Reference (fC) | Study's step (fC) | Against the reference | Plain tau_r/2 (fC) | Against the reference |
|---|---:|---:|---:|---:|---:|
| keeper_q1 | 3.9929 | 3.9926 | -0.010% | 3.9946 | +0.041% |
| keeper_q0 | 6.4041 | 6.4031 | -0.017% | 6.4076 | +0.053% |
| asym_q1 | 5.8349 | 5.8340 | -0.016% | 5.8366 | +0.028% |
| asym_qb1 | 4.6530 | 4.6516 | -0.029% | 4.6541 | +0.025% |
| sram6t_q1 | 5.0085 | 5.0079 | -0.013% | 5.0098 | +0.026% |
| sram6t_q0 | 10.0308 | 10.0295 | -0.013% | 10.0342 | +0.034% |
| latch_n1 | 3.9838 | 3.9834 | -0.009% | 3.9847 | +0.022% |
| latch_n0 | 5.3107 | 5.3092 | -0.029% | 5.3121 | +0.027% |

| Search | Time (s) |
|---|---:|
| study's step | 11.12 |
| reference, 1.25 ps | 25.82 |
| plain, 2.5 ps | 15.00 |

## Latch write

latch_node is written through its input gate with the feedback off, then held for 1 ns with the gate closed, the feedback on and the data input moved to the other level.

| Level | Written (V) | Held after 1 ns (V) |
|---:|---:|---:|
| 0 | 0.0000 | 0.0001 |
| 1 | 1.2000 | 1.1998 |

## Deck time

Wall times of the runs of this stage, which ran on 6 workers at once, so each shared the machine with the others.

| Deck | Time (s) |
|---|---:|
| shared deck of 8 cases | 11.12 |
| keeper_q1 alone | 1.23 |
| keeper_q0 alone | 1.20 |
| asym_q1 alone | 1.26 |
| asym_qb1 alone | 1.31 |
| sram6t_q1 alone | 1.46 |
| sram6t_q0 alone | 1.86 |
| latch_n1 alone | 2.02 |
| latch_n0 alone | 2.55 |
| sum of the 8 decks of one case | 12.88 |
