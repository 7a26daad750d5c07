# Surrogate at sky130_tt_1p80v_24p85c

The surrogate of a strike case gives its Qcrit (fC) from the Vth0, DIBL and r_c of every transistor of its cell, each read from the delvto tables at the transistor's delvto. It is a ridge regression on standardised polynomial terms of degree 1, or of degree 2 where degree 1 misses the replay or attribution bound, with the penalty chosen by cross-validation on the training samples. The predicted sigma_Qcrit is the SD of the surrogate over 20000 draws of every transistor from the mismatch model, from seed 1.

Made by `axmis surrogate` and `axmis report` at commit 73733f4 with uncommitted changes. The cell Monte Carlo, with section tt_mm of the sky130 models at 1.8 V and 24.85 C, was made by `axmis cells` at commit 73733f4 with uncommitted changes and holds 200 samples from seed 200001. The first 150 samples train each surrogate, and the other 50 are kept from the fit for the replay.

## Cases

The Monte Carlo mean and sigma_Qcrit are taken over all 200 samples of the cell Monte Carlo. The error of a prediction is the predicted sigma_Qcrit over the Monte Carlo sigma_Qcrit, less one. The penalty is the ridge alpha on the standardised terms. A case is written to the model (build/surrogate/model_sky130_tt_1p80v_24p85c.json) where its worst replay ratio and its worst attribution ratio are both 1 or less and its full prediction lies within 20% of the Monte Carlo sigma_Qcrit. You can evaluate a written surrogate with numpy alone.

| Case | Nominal Qcrit (fC) | MC mean (fC) | MC sigma_Qcrit (fC) | Full (fC) | Full error | Reduced (fC) | Reduced error | Degree | Penalty | Worst replay | Worst attribution | Written |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| keeper_q1 | 7.0675 | 7.0927 | 0.1864 | 0.2089 | +12.1% | 0.4893 | +162.5% | 1 | 0.00398 | 0.170 | 0.565 | yes |
| keeper_q0 | 15.4317 | 15.4385 | 1.0796 | 1.0974 | +1.6% | 1.2562 | +16.4% | 1 | 0.0158 | 0.075 | 0.034 | yes |
| asym_q1 | 13.9221 | 13.9329 | 0.3463 | 0.3567 | +3.0% | 0.2254 | -34.9% | 1 | 0.0398 | 0.054 | 0.138 | yes |
| asym_qb1 | 8.0553 | 8.0657 | 0.1758 | 0.1870 | +6.4% | 0.1915 | +8.9% | 1 | 0.01 | 0.054 | 0.240 | yes |
| sram6t_q1 | 9.0050 | 9.0185 | 0.2078 | 0.2440 | +17.4% | 0.2728 | +31.3% | 1 | 0.01 | 0.056 | 0.375 | no |
| sram6t_q0 | 32.3677 | 32.4541 | 0.9071 | 0.9091 | +0.2% | 0.7459 | -17.8% | 1 | 0.0251 | 0.038 | 0.136 | yes |
| latch_n1 | 8.5092 | 8.5327 | 0.1954 | 0.2078 | +6.3% | 0.5868 | +200.2% | 1 | 0.01 | 0.138 | 0.378 | yes |
| latch_n0 | 13.1616 | 13.2017 | 0.7886 | 0.7761 | -1.6% | 0.5253 | -33.4% | 1 | 0.158 | 0.108 | 0.105 | yes |

Signoff holds the full prediction of each case within 20% of its own Monte Carlo of 300 samples (goal gap_qcrit_CASE), while the reduced form draws Vth0, DIBL and r_c of each transistor independently, which breaks the tie that the one delvto of the transistor sets between them on sky130. This report does not run signoff.

## Sampling intervals

The interval of the predicted sigma_Qcrit holds the middle 95% of the prediction over 200 resamples of the 200 mismatch samples (from seed 100001, made by `axmis mismatch` at commit 73733f4 with uncommitted changes), each a draw of 200 with replacement from numpy seed 1. A resample recomputes the means, CoVs and correlation of every transistor size of the case, draws 4000 parameter sets from seed 1 and evaluates the case's surrogate. The interval therefore also carries the draw error of 4000 draws, about 1.1% of sigma_Qcrit. The interval of the Monte Carlo sigma_Qcrit resamples the 200 cell Monte Carlo samples 1000 times from the same seed.

The interval of the prediction resamples the project's own mismatch samples, so it gives the prediction's sampling error given those samples and not its error against the kit. Signoff's Monte Carlo of 300 samples is the independent check.

| Case | Full (fC) | Full interval (fC) | MC sigma_Qcrit (fC) | MC interval (fC) | Overlap |
|---|---:|---|---:|---|---|
| keeper_q1 | 0.2089 | 0.1895 to 0.2283 | 0.1864 | 0.1677 to 0.2050 | yes |
| keeper_q0 | 1.0974 | 0.9916 to 1.2223 | 1.0796 | 0.9690 to 1.1753 | yes |
| asym_q1 | 0.3567 | 0.3341 to 0.3777 | 0.3463 | 0.3143 to 0.3798 | yes |
| asym_qb1 | 0.1870 | 0.1698 to 0.2004 | 0.1758 | 0.1559 to 0.1943 | yes |
| sram6t_q1 | 0.2440 | 0.2173 to 0.2621 | 0.2078 | 0.1870 to 0.2266 | yes |
| sram6t_q0 | 0.9091 | 0.8250 to 0.9781 | 0.9071 | 0.8134 to 0.9951 | yes |
| latch_n1 | 0.2078 | 0.1896 to 0.2158 | 0.1954 | 0.1759 to 0.2140 | yes |
| latch_n0 | 0.7761 | 0.6795 to 0.8426 | 0.7886 | 0.7073 to 0.8713 | yes |

The intervals overlap in 8 of 8 cases.

The case nearest its bound is sram6t_q1, whose full prediction lies +17.4% from the project's Monte Carlo. Its predicted sigma_Qcrit of 0.2440 fC has an interval of 0.2173 to 0.2621 fC (-10.9% to +7.4% of the prediction) from the sampling of the mismatch samples alone. More mismatch samples would narrow the interval, but the users' range of 50 to 200 samples ends at 200, and this run took 200.

## Replay

Every unseen sample of every case is replayed through the surrogate of its case, 400 samples over 8 cases. The replay ratio is abs(Q_regression - Q_ngspice) / max(0.05 Q_ngspice, 0.2 fC), and a case passes where every ratio is 1 or less.

### Replay ratio

Each bin holds its upper edge and the first also holds 0, so a ratio of exactly 1, which passes, is counted below the bound. Each # stands for 8 samples, rounded up.

```
0.00 to 0.05 | #############################################      359
0.05 to 0.10 | #####                                              36
0.10 to 0.15 | #                                                  4
0.15 to 0.20 | #                                                  1
0.20 to 0.25 |                                                    0
0.25 to 0.30 |                                                    0
0.30 to 0.35 |                                                    0
0.35 to 0.40 |                                                    0
0.40 to 0.45 |                                                    0
0.45 to 0.50 |                                                    0
0.50 to 0.55 |                                                    0
0.55 to 0.60 |                                                    0
0.60 to 0.65 |                                                    0
0.65 to 0.70 |                                                    0
0.70 to 0.75 |                                                    0
0.75 to 0.80 |                                                    0
0.80 to 0.85 |                                                    0
0.85 to 0.90 |                                                    0
0.90 to 0.95 |                                                    0
0.95 to 1.00 |                                                    0
above 1      |                                                    0
```

### Relative error

Q_regression / Q_ngspice - 1 in bins of 0.5%, each bin holding its lower edge. Each # stands for 5 samples, rounded up.

```
  -1.0% to   -0.5% | #                                                  3
  -0.5% to   +0.0% | #####################################              185
  +0.0% to   +0.5% | ##########################################         210
  +0.5% to   +1.0% | #                                                  2
```

### Error in fC

Q_regression - Q_ngspice in bins of 0.01 fC, each bin holding its lower edge. Each # stands for 3 samples, rounded up.

```
 -0.09 to  -0.08 | #                                                  1
 -0.08 to  -0.07 |                                                    0
 -0.07 to  -0.06 | #                                                  2
 -0.06 to  -0.05 | #                                                  1
 -0.05 to  -0.04 | ##                                                 4
 -0.04 to  -0.03 | ###                                                9
 -0.03 to  -0.02 | #########                                          27
 -0.02 to  -0.01 | ####################                               58
 -0.01 to  +0.00 | #############################                      86
 +0.00 to  +0.01 | ####################################               106
 +0.01 to  +0.02 | #################                                  50
 +0.02 to  +0.03 | ###########                                        33
 +0.03 to  +0.04 | #####                                              13
 +0.04 to  +0.05 | ##                                                 5
 +0.05 to  +0.06 | #                                                  3
 +0.06 to  +0.07 | #                                                  2
```

## Attribution

The delvto of one transistor at a time is set to +2 kit sigma of its size in a nominal search of `axmis cells`, and the surrogate is evaluated at the same shift. The ratio is abs(surrogate change - simulated change) / max(0.2 abs(simulated change), 0.1 sigma_Qcrit), with the Monte Carlo sigma_Qcrit of the case, and must be 1 or less. The share is the transistor's share of the predicted variance.

| Case | Transistor | Size | Simulated change (fC) | Surrogate change (fC) | Ratio | Share |
|---|---|---|---:|---:|---:|---:|
| keeper_q1 | xpq | pfet_w0.42_l0.15 | +0.3432 | +0.3377 | 0.081 | 81.6% |
| keeper_q1 | xnq | nfet_w0.42_l0.15 | +0.0031 | +0.0067 | 0.198 | 0.0% |
| keeper_q1 | xpb | pfet_w0.42_l0.15 | -0.1442 | -0.1531 | 0.310 | 16.5% |
| keeper_q1 | xnb | nfet_w0.42_l0.15 | +0.1038 | +0.0920 | 0.565 | 1.8% |
| keeper_q0 | xpq | pfet_w0.42_l0.15 | +0.0015 | +0.0047 | 0.029 | 0.0% |
| keeper_q0 | xnq | nfet_w0.42_l0.15 | -1.9711 | -1.9705 | 0.002 | 80.4% |
| keeper_q0 | xpb | pfet_w0.42_l0.15 | -0.0435 | -0.0450 | 0.014 | 0.1% |
| keeper_q0 | xnb | nfet_w0.42_l0.15 | +0.9703 | +0.9637 | 0.034 | 19.5% |
| asym_q1 | xpq | pfet_w0.84_l0.15 | +0.4981 | +0.4844 | 0.138 | 48.7% |
| asym_q1 | xnq | nfet_w0.84_l0.15 | +0.0054 | +0.0013 | 0.116 | 0.0% |
| asym_q1 | xpb | pfet_w0.42_l0.15 | -0.3387 | -0.3314 | 0.107 | 28.0% |
| asym_q1 | xnb | nfet_w0.42_l0.15 | +0.3639 | +0.3719 | 0.110 | 23.3% |
| asym_qb1 | xpq | pfet_w0.84_l0.15 | -0.0686 | -0.0728 | 0.240 | 4.0% |
| asym_qb1 | xnq | nfet_w0.84_l0.15 | -0.1137 | -0.1149 | 0.056 | 9.2% |
| asym_qb1 | xpb | pfet_w0.42_l0.15 | +0.3136 | +0.3138 | 0.004 | 86.8% |
| asym_qb1 | xnb | nfet_w0.42_l0.15 | +0.0023 | +0.0038 | 0.086 | 0.0% |
| sram6t_q1 | xpq | pfet_w0.42_l0.15 | +0.3913 | +0.3894 | 0.025 | 79.7% |
| sram6t_q1 | xpb | pfet_w0.42_l0.15 | -0.1861 | -0.1893 | 0.086 | 20.2% |
| sram6t_q1 | xnq | nfet_w0.84_l0.15 | +0.0061 | +0.0139 | 0.375 | 0.0% |
| sram6t_q1 | xnb | nfet_w0.84_l0.15 | +0.0206 | +0.0189 | 0.081 | 0.0% |
| sram6t_q1 | xaq | nfet_w0.42_l0.15 | +0.0000 | +0.0005 | 0.023 | 0.0% |
| sram6t_q1 | xab | nfet_w0.42_l0.15 | +0.0000 | +0.0007 | 0.033 | 0.0% |
| sram6t_q0 | xpq | pfet_w0.42_l0.15 | +0.0038 | -0.0085 | 0.136 | 0.0% |
| sram6t_q0 | xpb | pfet_w0.42_l0.15 | -0.0824 | -0.0803 | 0.023 | 0.2% |
| sram6t_q0 | xnq | nfet_w0.84_l0.15 | -1.7133 | -1.7000 | 0.039 | 80.2% |
| sram6t_q0 | xnb | nfet_w0.84_l0.15 | +0.8284 | +0.8331 | 0.028 | 19.6% |
| sram6t_q0 | xaq | nfet_w0.42_l0.15 | +0.0000 | -0.0095 | 0.105 | 0.0% |
| sram6t_q0 | xab | nfet_w0.42_l0.15 | +0.0000 | -0.0084 | 0.092 | 0.0% |
| latch_n1 | xtn | nfet_w0.42_l0.15 | +0.0000 | -0.0021 | 0.109 | 0.0% |
| latch_n1 | xtp | pfet_w0.42_l0.15 | +0.0008 | +0.0030 | 0.115 | 0.0% |
| latch_n1 | xfp | pfet_w0.42_l0.15 | -0.1800 | -0.1773 | 0.075 | 25.2% |
| latch_n1 | xfn | nfet_w0.42_l0.15 | -0.2098 | -0.2119 | 0.052 | 40.4% |
| latch_n1 | xbp1 | pfet_w0.42_l0.15 | +0.1106 | +0.1040 | 0.300 | 8.3% |
| latch_n1 | xbp2 | pfet_w0.42_l0.15 | +0.1419 | +0.1526 | 0.378 | 16.7% |
| latch_n1 | xbn2 | nfet_w0.42_l0.15 | -0.1403 | -0.1347 | 0.199 | 8.0% |
| latch_n1 | xbn1 | nfet_w0.42_l0.15 | +0.0267 | +0.0225 | 0.216 | 0.8% |
| latch_n1 | xop | pfet_w0.84_l0.15 | +0.0305 | +0.0296 | 0.045 | 0.5% |
| latch_n1 | xon | nfet_w0.84_l0.15 | -0.0038 | -0.0038 | 0.001 | 0.0% |
| latch_n0 | xtn | nfet_w0.42_l0.15 | +0.0000 | +0.0034 | 0.043 | 0.0% |
| latch_n0 | xtp | pfet_w0.42_l0.15 | +0.0000 | -0.0001 | 0.002 | 0.0% |
| latch_n0 | xfp | pfet_w0.42_l0.15 | +0.0473 | +0.0486 | 0.017 | 0.1% |
| latch_n0 | xfn | nfet_w0.42_l0.15 | +1.1053 | +1.1122 | 0.031 | 46.9% |
| latch_n0 | xbp1 | pfet_w0.42_l0.15 | +0.0008 | +0.0053 | 0.058 | 0.0% |
| latch_n0 | xbp2 | pfet_w0.42_l0.15 | +0.0602 | +0.0519 | 0.105 | 0.1% |
| latch_n0 | xbn2 | nfet_w0.42_l0.15 | -1.0000 | -0.9953 | 0.024 | 36.5% |
| latch_n0 | xbn1 | nfet_w0.42_l0.15 | -0.6591 | -0.6555 | 0.027 | 16.0% |
| latch_n0 | xop | pfet_w0.84_l0.15 | +0.0076 | +0.0156 | 0.102 | 0.0% |
| latch_n0 | xon | nfet_w0.84_l0.15 | -0.0916 | -0.0927 | 0.015 | 0.4% |

## Largest share

A share is the variance of the surrogate Qcrit with one transistor drawn and every other at its mean, over the sum of those variances. Each case names the fewest transistors, largest first, that together carry more than half of the predicted variance.

| Case | Transistor | Share |
|---|---|---:|
| keeper_q1 | xpq (the pull-up of q gated by qb, in the inverter that drives q) | 81.6% |
| keeper_q0 | xnq (the pull-down of q gated by qb, in the inverter that drives q) | 80.4% |
| asym_q1 | xpq (the pull-up of q gated by qb, in the inverter that drives q) | 48.7% |
| asym_q1 | xpb (the pull-up of qb gated by q, in the inverter that drives qb) | 28.0% |
| asym_qb1 | xpb (the pull-up of qb gated by q, in the inverter that drives qb) | 86.8% |
| sram6t_q1 | xpq (the pull-up of q gated by qb, in the pull-ups) | 79.7% |
| sram6t_q0 | xnq (the pull-down of q gated by qb, in the pull-downs) | 80.2% |
| latch_n1 | xfn (the pull-down of m gated by n, in the forward inverter from n to m) | 40.4% |
| latch_n1 | xfp (the pull-up of m gated by n, in the forward inverter from n to m) | 25.2% |
| latch_n0 | xfn (the pull-down of m gated by n, in the forward inverter from n to m) | 46.9% |
| latch_n0 | xbn2 (the nfet from n to y gated by en, in the clocked feedback inverter from m to n) | 36.5% |

The delvto of a transistor moves its Vth0 and r_c together on sky130, so the variance splits by transistor and not by parameter, and the parameter behind each share is the transistor's threshold shift, not DIBL or r_c alone.

## Misses

Every case passes its replay, attribution and sigma_Qcrit bounds against the project's own Monte Carlo at its chosen degree.

sram6t_q1 passes those bounds but is left out of the written model, because signoff/pending lists a miss of signoff's goal against its own Monte Carlo:

- miss:signoff/sky130_tt_1p80v_24p85c/sram6t_q1: predicted sigma_Qcrit 0.2440 fC lies +20.0% (goal gap_qcrit_sram6t_q1 0.20038 against at most 0.2) from signoff's Monte Carlo of 300 samples (0.2033 fC) in the CI run of make check at eb69db2, after the Monte Carlo search's 9 halvings moved it from 0.19968 at c15acaa; the surrogate stage leaves the case out of the written model, and its replay, attribution and predicted-sigma rows and its goal leave the specification

## Pending rows

No case missed, so this run adds no miss:surrogate row to signoff/pending.
