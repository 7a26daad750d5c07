# Cells at tt

Nominal Qcrit of every strike case with the sky130 models of section tt, at 1.8 V and 24.85 C. Made by `axmis cells` and `axmis report` from axmis.toml at commit c5b2ec1.

The strike is I0 [exp(-t/tau_f) - exp(-t/tau_r)] from 100 ps, with tau_r = 5 ps and tau_f = 50 ps, so its nominal charge is I0 x 45 ps. The maximum step is tau_r/2. A trial flips where the struck node stays on the far side of VDD/2, more than 0.3 V from it, from 1 to 1.5 ns. Each search runs both ends of 0 to 200 fC and then 18 halvings, and Qcrit is the charge that the smallest flipping trial delivered.

## Nominal Qcrit

Every case is searched in the shared deck, again in a deck of its own, and again with the run extended to 3 ns and the settling window moved to 2.5 to 3 ns.

| Case | Cell | Node | Holds | Strike | Qcrit (fC) | Alone (fC) | Alone - shared (fC) | To 3 ns (fC) | Difference (fC) |
|---|---|---|---:|---|---:|---:|---:|---:|---:|
| keeper_q1 | keeper | q | 1 | n | 7.0709 | 7.0709 | +0.00e+00 | 7.0709 | +0.00e+00 |
| keeper_q0 | keeper | q | 0 | p | 15.4387 | 15.4387 | +0.00e+00 | 15.4387 | +0.00e+00 |
| asym_q1 | keeper_asym | q | 1 | n | 13.9273 | 13.9273 | +0.00e+00 | 13.9273 | +0.00e+00 |
| asym_qb1 | keeper_asym | qb | 1 | n | 8.0587 | 8.0587 | +0.00e+00 | 8.0587 | +0.00e+00 |
| sram6t_q1 | sram6t | q | 1 | n | 9.0091 | 9.0091 | +0.00e+00 | 9.0091 | +0.00e+00 |
| sram6t_q0 | sram6t | q | 0 | p | 32.3790 | 32.3790 | +0.00e+00 | 32.3790 | +0.00e+00 |
| latch_n1 | latch_node | n | 1 | n | 8.5113 | 8.5113 | +0.00e+00 | 8.5113 | +0.00e+00 |
| latch_n0 | latch_node | n | 0 | p | 13.1677 | 13.1677 | +0.00e+00 | 13.1677 | +0.00e+00 |

## Step study

keeper_q1 searched alone at three maximum steps. A step whose delivered charge is off by more than 0.5% fails its run, and the table gives the failure instead of a value.

| Maximum step (ps) | Share of tau_r | Qcrit (fC) | Against tau_r/2 |
|---:|---:|---:|---:|
| 1.25 | 0.25 | 7.0687 | -0.031% |
| 2.5 | 0.5 | 7.0709 | +0.000% |
| 5 | 1 | 7.0802 | +0.132% |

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
| shared deck of 8 cases | 5.41 |
| keeper_q1 alone | 0.78 |
| keeper_q0 alone | 0.85 |
| asym_q1 alone | 0.85 |
| asym_qb1 alone | 0.84 |
| sram6t_q1 alone | 1.00 |
| sram6t_q0 alone | 0.94 |
| latch_n1 alone | 1.35 |
| latch_n0 alone | 1.39 |
| sum of the 8 decks of one case | 7.99 |
