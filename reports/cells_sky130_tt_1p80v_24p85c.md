# Cells at sky130_tt_1p80v_24p85c

Nominal Qcrit of every strike case with the sky130 models of section tt, at 1.8 V and 24.85 C. Made by `axmis cells` and `axmis report` from axmis.toml at commit 9eb379b.

The strike is I0 [exp(-t/tau_f) - exp(-t/tau_r)] from 100 ps, with tau_r = 5 ps and tau_f = 50 ps, so its nominal charge is I0 x 45 ps. The step is held by a grid of 68 breakpoints through the strike, finest on its rise, and may grow to 25 ps elsewhere. A trial flips where the struck node stays on the far side of VDD/2, more than 0.3 V from it, from 1 to 1.5 ns. Each nominal search runs both ends of 0 to 200 fC and then 18 halvings, and Qcrit is the charge that the smallest flipping trial delivered.

## Nominal Qcrit

Every case is searched in the shared deck, again in a deck of its own, and again with the run extended to 3 ns and the settling window moved to 2.5 to 3 ns.

| Case | Cell | Node | Holds | Strike | Qcrit (fC) | Alone (fC) | Alone - shared (fC) | To 3 ns (fC) | Difference (fC) |
|---|---|---|---:|---|---:|---:|---:|---:|---:|
| keeper_q1 | keeper | q | 1 | n | 7.0675 | 7.0690 | +1.53e-03 | 7.0675 | +0.00e+00 |
| keeper_q0 | keeper | q | 0 | p | 15.4317 | 15.4317 | +0.00e+00 | 15.4317 | +0.00e+00 |
| asym_q1 | keeper_asym | q | 1 | n | 13.9221 | 13.9236 | +1.53e-03 | 13.9221 | +0.00e+00 |
| asym_qb1 | keeper_asym | qb | 1 | n | 8.0553 | 8.0561 | +7.65e-04 | 8.0553 | +0.00e+00 |
| sram6t_q1 | sram6t | q | 1 | n | 9.0050 | 9.0065 | +1.53e-03 | 9.0050 | +0.00e+00 |
| sram6t_q0 | sram6t | q | 0 | p | 32.3677 | 32.3677 | +0.00e+00 | 32.3677 | +0.00e+00 |
| latch_n1 | latch_node | n | 1 | n | 8.5092 | 8.5092 | +0.00e+00 | 8.5092 | +0.00e+00 |
| latch_n0 | latch_node | n | 0 | p | 13.1616 | 13.1616 | +0.00e+00 | 13.1616 | +0.00e+00 |

## Step study

Every case is searched again with a plain maximum step everywhere, the reference, of min(1.25 ps, tau_r/4). The grid's search must lie within 0.1% of the reference in every case at every pair of time constants, or the stage fails. The grid ends 10 tau_f after the start of the strike, and the largest step alone holds the rest of the run. At the study's own time constants each case is also searched with the plain step of 2.5 ps (tau_r/2).

| Case | Reference, 1.25 ps (fC) | Grid (fC) | Against the reference | Plain 2.5 ps (fC) | Against the reference |
|---|---:|---:|---:|---:|---:|
| keeper_q1 | 7.0687 | 7.0675 | -0.018% | 7.0709 | +0.031% |
| keeper_q0 | 15.4346 | 15.4317 | -0.019% | 15.4387 | +0.026% |
| asym_q1 | 13.9238 | 13.9221 | -0.012% | 13.9273 | +0.025% |
| asym_qb1 | 8.0569 | 8.0553 | -0.020% | 8.0587 | +0.022% |
| sram6t_q1 | 9.0068 | 9.0050 | -0.020% | 9.0091 | +0.025% |
| sram6t_q0 | 32.3739 | 32.3677 | -0.019% | 32.3790 | +0.016% |
| latch_n1 | 8.5101 | 8.5092 | -0.011% | 8.5113 | +0.014% |
| latch_n0 | 13.1631 | 13.1616 | -0.011% | 13.1677 | +0.036% |

At tau_r = 2 ps and tau_f = 200 ps the run ends at 2.6 ns and the largest step is 100 ps.

| Case | Reference, 0.5 ps (fC) | Grid (fC) | Against the reference |
|---|---:|---:|---:|
| keeper_q1 | 17.1457 | 17.1396 | -0.035% |
| keeper_q0 | 42.9440 | 42.9348 | -0.021% |
| asym_q1 | 33.4682 | 33.4531 | -0.045% |
| asym_qb1 | 18.5480 | 18.5442 | -0.020% |
| sram6t_q1 | 19.6893 | 19.6848 | -0.023% |
| sram6t_q0 | 93.2526 | 93.2399 | -0.014% |
| latch_n1 | 14.9369 | 14.9370 | +0.000% |
| latch_n0 | 30.6536 | 30.6454 | -0.027% |

At tau_r = 20 ps and tau_f = 100 ps the run ends at 1.6 ns and the largest step is 100 ps.

| Case | Reference, 1.25 ps (fC) | Grid (fC) | Against the reference |
|---|---:|---:|---:|
| keeper_q1 | 11.4435 | 11.4419 | -0.014% |
| keeper_q0 | 28.3451 | 28.3405 | -0.016% |
| asym_q1 | 22.4040 | 22.4002 | -0.017% |
| asym_qb1 | 12.4826 | 12.4830 | +0.003% |
| sram6t_q1 | 13.4180 | 13.4182 | +0.001% |
| sram6t_q0 | 61.5075 | 61.4932 | -0.023% |
| latch_n1 | 11.0231 | 11.0216 | -0.013% |
| latch_n0 | 20.6736 | 20.6726 | -0.005% |

Each search is a nominal search of every case in one deck, run beside the stage's other decks, and its time points are those of its last transient.

| tau_r/tau_f (ps) | Step | Time points of a transient | Search (s) |
|---|---|---:|---:|
| 5/50 | grid | 346 | 7.03 |
| 5/50 | plain 1.25 ps | 1208 | 17.59 |
| 5/50 | plain 2.5 ps | 608 | 12.29 |
| 2/200 | grid | 501 | 8.20 |
| 2/200 | plain 0.5 ps | 5208 | 51.82 |
| 20/100 | grid | 180 | 7.22 |
| 20/100 | plain 1.25 ps | 1288 | 15.51 |

## Latch write

latch_node is written through its input gate with the feedback off, then held for 1 ns with the gate closed, the feedback on and the data input moved to the other level.

| Level | Written (V) | Held after 1 ns (V) |
|---:|---:|---:|
| 0 | 0.0001 | 0.0001 |
| 1 | 1.7999 | 1.7997 |

## Deck time

Wall times of the runs of this stage, which ran on 8 workers at once, so each shared the machine with the others.

| Deck | Time (s) |
|---|---:|
| shared deck of 8 cases | 7.03 |
| keeper_q1 alone | 0.88 |
| keeper_q0 alone | 0.95 |
| asym_q1 alone | 0.89 |
| asym_qb1 alone | 1.81 |
| sram6t_q1 alone | 1.08 |
| sram6t_q0 alone | 0.96 |
| latch_n1 alone | 1.36 |
| latch_n0 alone | 1.56 |
| sum of the 8 decks of one case | 9.49 |
