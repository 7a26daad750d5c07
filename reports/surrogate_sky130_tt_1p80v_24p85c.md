# Surrogate at sky130_tt_1p80v_24p85c

The surrogate of a strike case gives its Qcrit (fC) from the Vth0, DIBL and r_c of every transistor of its cell, each read from the delvto tables at the transistor's delvto. It is a ridge regression on standardised polynomial terms of degree 1, or of degree 2 where degree 1 misses the replay or attribution bound, with the penalty chosen by cross-validation on the training samples. The predicted sigma_Qcrit is the SD of the surrogate over 20000 draws of every transistor from the mismatch model, from seed 1.

Made by `axmis surrogate` and `axmis report` at commit 9eb379b. The cell Monte Carlo, with section tt_mm of the sky130 models at 1.8 V and 24.85 C, was made by `axmis cells` at commit 9eb379b and holds 200 samples from seed 200001. The first 150 samples train each surrogate, and the other 50 are kept from the fit for the replay.

## Cases

The Monte Carlo mean and sigma_Qcrit are taken over all 200 samples of the cell Monte Carlo. The error of a prediction is the predicted sigma_Qcrit over the Monte Carlo sigma_Qcrit, less one. The penalty is the ridge alpha on the standardised terms. The regression of a case is written to the model (build/surrogate/model_sky130_tt_1p80v_24p85c.json) where its worst replay ratio and its worst attribution ratio are both 1 or less. Its predicted sigma_Qcrit is written with it where the full prediction also lies within 20% of the Monte Carlo sigma_Qcrit and signoff/pending lists no miss of signoff's goal for the case. You can evaluate a written surrogate with numpy alone.

| Case | Nominal Qcrit (fC) | MC mean (fC) | MC sigma_Qcrit (fC) | Full (fC) | Full error | Reduced (fC) | Reduced error | Degree | Penalty | Worst replay | Worst attribution | Written |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| keeper_q1 | 7.0675 | 7.0927 | 0.1865 | 0.2093 | +12.3% | 0.5635 | +202.2% | 1 | 0.001 | 0.161 | 0.509 | yes |
| keeper_q0 | 15.4317 | 15.4373 | 1.0795 | 1.0963 | +1.6% | 1.0094 | -6.5% | 1 | 0.00398 | 0.061 | 0.053 | yes |
| asym_q1 | 13.9221 | 13.9323 | 0.3479 | 0.3606 | +3.7% | 0.2525 | -27.4% | 1 | 0.0631 | 0.070 | 0.220 | yes |
| asym_qb1 | 8.0553 | 8.0657 | 0.1752 | 0.1863 | +6.3% | 0.2767 | +57.9% | 1 | 0.001 | 0.045 | 0.200 | yes |
| sram6t_q1 | 9.0050 | 9.0177 | 0.2072 | 0.2435 | +17.5% | 0.3892 | +87.9% | 1 | 0.00251 | 0.068 | 0.209 | yes |
| sram6t_q0 | 32.3677 | 32.4479 | 0.9088 | 0.9070 | -0.2% | 0.7413 | -18.4% | 1 | 0.01 | 0.037 | 0.157 | yes |
| latch_n1 | 8.5092 | 8.5318 | 0.1958 | 0.2076 | +6.0% | 0.1601 | -18.2% | 1 | 0.251 | 0.108 | 0.358 | yes |
| latch_n0 | 13.1616 | 13.2010 | 0.7869 | 0.7744 | -1.6% | 0.5297 | -32.7% | 1 | 0.158 | 0.112 | 0.247 | yes |

Signoff holds the full prediction of each case within 20% of its own Monte Carlo of 300 samples (goal gap_qcrit_CASE), while the reduced form draws Vth0, DIBL and r_c of each transistor independently, which breaks the tie that the one delvto of the transistor sets between them on sky130. This report does not run signoff.

## Sampling intervals

The interval of the predicted sigma_Qcrit holds the middle 95% of the prediction over 200 resamples of the 200 mismatch samples (from seed 100001, made by `axmis mismatch` at commit 9eb379b), each a draw of 200 with replacement from numpy seed 1. A resample recomputes the means, CoVs and correlation of every transistor size of the case, draws 4000 parameter sets from seed 1 and evaluates the case's surrogate. The interval therefore also carries the draw error of 4000 draws, about 1.1% of sigma_Qcrit. The interval of the Monte Carlo sigma_Qcrit resamples the 200 cell Monte Carlo samples 1000 times from the same seed.

The interval of the prediction resamples the project's own mismatch samples, so it gives the prediction's sampling error given those samples and not its error against the kit. Signoff's Monte Carlo of 300 samples is the independent check.

| Case | Full (fC) | Full interval (fC) | MC sigma_Qcrit (fC) | MC interval (fC) | Overlap |
|---|---:|---|---:|---|---|
| keeper_q1 | 0.2093 | 0.1896 to 0.2287 | 0.1865 | 0.1681 to 0.2048 | yes |
| keeper_q0 | 1.0963 | 0.9907 to 1.2211 | 1.0795 | 0.9694 to 1.1756 | yes |
| asym_q1 | 0.3606 | 0.3378 to 0.3826 | 0.3479 | 0.3154 to 0.3810 | yes |
| asym_qb1 | 0.1863 | 0.1689 to 0.1994 | 0.1752 | 0.1547 to 0.1930 | yes |
| sram6t_q1 | 0.2435 | 0.2167 to 0.2614 | 0.2072 | 0.1865 to 0.2261 | yes |
| sram6t_q0 | 0.9070 | 0.8232 to 0.9757 | 0.9088 | 0.8151 to 0.9971 | yes |
| latch_n1 | 0.2076 | 0.1899 to 0.2160 | 0.1958 | 0.1759 to 0.2148 | yes |
| latch_n0 | 0.7744 | 0.6786 to 0.8416 | 0.7869 | 0.7058 to 0.8693 | yes |

The intervals overlap in 8 of 8 cases.

The case nearest its bound is sram6t_q1, whose full prediction lies +17.5% from the project's Monte Carlo. Its predicted sigma_Qcrit of 0.2435 fC has an interval of 0.2167 to 0.2614 fC (-11.0% to +7.4% of the prediction) from the sampling of the mismatch samples alone. More mismatch samples would narrow the interval, but the users' range of 50 to 200 samples ends at 200, and this run took 200.

## Replay

Every unseen sample of every case is replayed through the surrogate of its case, 400 samples over 8 cases. The replay ratio is abs(Q_regression - Q_ngspice) / max(0.05 Q_ngspice, 0.2 fC), and a case passes where every ratio is 1 or less.

### Replay ratio

Each bin holds its upper edge and the first also holds 0, so a ratio of exactly 1, which passes, is counted below the bound. Each # stands for 8 samples, rounded up.

```
0.00 to 0.05 | ##############################################     364
0.05 to 0.10 | ####                                               28
0.10 to 0.15 | #                                                  7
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

Q_regression / Q_ngspice - 1 in bins of 0.5%, each bin holding its lower edge. Each # stands for 4 samples, rounded up.

```
  -1.0% to   -0.5% | ##                                                 5
  -0.5% to   +0.0% | #################################################  195
  +0.0% to   +0.5% | ################################################## 197
  +0.5% to   +1.0% | #                                                  3
```

### Error in fC

Q_regression - Q_ngspice in bins of 0.01 fC, each bin holding its lower edge. Each # stands for 3 samples, rounded up.

```
 -0.09 to  -0.08 | #                                                  1
 -0.08 to  -0.07 |                                                    0
 -0.07 to  -0.06 | #                                                  3
 -0.06 to  -0.05 | ###                                                7
 -0.05 to  -0.04 | ###                                                8
 -0.04 to  -0.03 | ###                                                7
 -0.03 to  -0.02 | ########                                           22
 -0.02 to  -0.01 | ###################                                57
 -0.01 to  +0.00 | ################################                   95
 +0.00 to  +0.01 | ##################################                 102
 +0.01 to  +0.02 | ####################                               58
 +0.02 to  +0.03 | #######                                            20
 +0.03 to  +0.04 | ###                                                8
 +0.04 to  +0.05 | ##                                                 5
 +0.05 to  +0.06 | #                                                  3
 +0.06 to  +0.07 | #                                                  2
 +0.07 to  +0.08 | #                                                  2
```

## Attribution

The delvto of one transistor at a time is set to +2 kit sigma of its size in a nominal search of `axmis cells`, and the surrogate is evaluated at the same shift. The ratio is abs(surrogate change - simulated change) / max(0.2 abs(simulated change), 0.1 sigma_Qcrit), with the Monte Carlo sigma_Qcrit of the case, and must be 1 or less. The share is the transistor's share of the predicted variance.

| Case | Transistor | Size | Simulated change (fC) | Surrogate change (fC) | Ratio | Share |
|---|---|---|---:|---:|---:|---:|
| keeper_q1 | xpq | pfet_w0.42_l0.15 | +0.3432 | +0.3404 | 0.042 | 81.1% |
| keeper_q1 | xnq | nfet_w0.42_l0.15 | +0.0031 | +0.0066 | 0.187 | 0.0% |
| keeper_q1 | xpb | pfet_w0.42_l0.15 | -0.1442 | -0.1589 | 0.509 | 17.0% |
| keeper_q1 | xnb | nfet_w0.42_l0.15 | +0.1038 | +0.0932 | 0.509 | 1.9% |
| keeper_q0 | xpq | pfet_w0.42_l0.15 | +0.0015 | +0.0016 | 0.000 | 0.0% |
| keeper_q0 | xnq | nfet_w0.42_l0.15 | -1.9711 | -1.9662 | 0.013 | 80.4% |
| keeper_q0 | xpb | pfet_w0.42_l0.15 | -0.0435 | -0.0493 | 0.053 | 0.1% |
| keeper_q0 | xnb | nfet_w0.42_l0.15 | +0.9703 | +0.9602 | 0.052 | 19.6% |
| asym_q1 | xpq | pfet_w0.84_l0.15 | +0.4981 | +0.5002 | 0.021 | 49.6% |
| asym_q1 | xnq | nfet_w0.84_l0.15 | +0.0053 | -0.0023 | 0.220 | 0.0% |
| asym_q1 | xpb | pfet_w0.42_l0.15 | -0.3387 | -0.3368 | 0.027 | 28.1% |
| asym_q1 | xnb | nfet_w0.42_l0.15 | +0.3638 | +0.3638 | 0.000 | 22.4% |
| asym_qb1 | xpq | pfet_w0.84_l0.15 | -0.0686 | -0.0651 | 0.200 | 3.6% |
| asym_qb1 | xnq | nfet_w0.84_l0.15 | -0.1137 | -0.1107 | 0.129 | 9.3% |
| asym_qb1 | xpb | pfet_w0.42_l0.15 | +0.3136 | +0.3106 | 0.046 | 87.1% |
| asym_qb1 | xnb | nfet_w0.42_l0.15 | +0.0023 | +0.0004 | 0.111 | 0.0% |
| sram6t_q1 | xpq | pfet_w0.42_l0.15 | +0.3913 | +0.3915 | 0.002 | 80.2% |
| sram6t_q1 | xpb | pfet_w0.42_l0.15 | -0.1861 | -0.1858 | 0.007 | 19.7% |
| sram6t_q1 | xnq | nfet_w0.84_l0.15 | +0.0061 | +0.0104 | 0.209 | 0.0% |
| sram6t_q1 | xnb | nfet_w0.84_l0.15 | +0.0206 | +0.0202 | 0.022 | 0.0% |
| sram6t_q1 | xaq | nfet_w0.42_l0.15 | +0.0000 | -0.0028 | 0.134 | 0.0% |
| sram6t_q1 | xab | nfet_w0.42_l0.15 | +0.0000 | -0.0004 | 0.019 | 0.0% |
| sram6t_q0 | xpq | pfet_w0.42_l0.15 | +0.0038 | +0.0113 | 0.083 | 0.0% |
| sram6t_q0 | xpb | pfet_w0.42_l0.15 | -0.0824 | -0.0923 | 0.110 | 0.3% |
| sram6t_q0 | xnq | nfet_w0.84_l0.15 | -1.7133 | -1.7193 | 0.018 | 80.6% |
| sram6t_q0 | xnb | nfet_w0.84_l0.15 | +0.8284 | +0.8203 | 0.049 | 19.1% |
| sram6t_q0 | xaq | nfet_w0.42_l0.15 | +0.0000 | -0.0143 | 0.157 | 0.0% |
| sram6t_q0 | xab | nfet_w0.42_l0.15 | +0.0000 | -0.0035 | 0.039 | 0.0% |
| latch_n1 | xtn | nfet_w0.42_l0.15 | +0.0000 | -0.0006 | 0.030 | 0.0% |
| latch_n1 | xtp | pfet_w0.42_l0.15 | +0.0008 | +0.0043 | 0.181 | 0.0% |
| latch_n1 | xfp | pfet_w0.42_l0.15 | -0.1800 | -0.1816 | 0.043 | 25.4% |
| latch_n1 | xfn | nfet_w0.42_l0.15 | -0.2098 | -0.2216 | 0.282 | 40.5% |
| latch_n1 | xbp1 | pfet_w0.42_l0.15 | +0.1106 | +0.1045 | 0.277 | 8.3% |
| latch_n1 | xbp2 | pfet_w0.42_l0.15 | +0.1419 | +0.1521 | 0.358 | 16.1% |
| latch_n1 | xbn2 | nfet_w0.42_l0.15 | -0.1403 | -0.1370 | 0.118 | 8.3% |
| latch_n1 | xbn1 | nfet_w0.42_l0.15 | +0.0267 | +0.0235 | 0.166 | 0.8% |
| latch_n1 | xop | pfet_w0.84_l0.15 | +0.0305 | +0.0297 | 0.041 | 0.6% |
| latch_n1 | xon | nfet_w0.84_l0.15 | -0.0038 | -0.0018 | 0.102 | 0.0% |
| latch_n0 | xtn | nfet_w0.42_l0.15 | +0.0000 | -0.0011 | 0.015 | 0.0% |
| latch_n0 | xtp | pfet_w0.42_l0.15 | +0.0000 | +0.0055 | 0.070 | 0.0% |
| latch_n0 | xfp | pfet_w0.42_l0.15 | +0.0473 | +0.0668 | 0.247 | 0.1% |
| latch_n0 | xfn | nfet_w0.42_l0.15 | +1.1053 | +1.1038 | 0.007 | 46.9% |
| latch_n0 | xbp1 | pfet_w0.42_l0.15 | +0.0008 | +0.0048 | 0.052 | 0.0% |
| latch_n0 | xbp2 | pfet_w0.42_l0.15 | +0.0602 | +0.0671 | 0.088 | 0.1% |
| latch_n0 | xbn2 | nfet_w0.42_l0.15 | -1.0000 | -0.9793 | 0.104 | 36.4% |
| latch_n0 | xbn1 | nfet_w0.42_l0.15 | -0.6591 | -0.6491 | 0.076 | 16.0% |
| latch_n0 | xop | pfet_w0.84_l0.15 | +0.0076 | +0.0247 | 0.217 | 0.0% |
| latch_n0 | xon | nfet_w0.84_l0.15 | -0.0916 | -0.0990 | 0.094 | 0.4% |

## Largest share

A share is the variance of the surrogate Qcrit with one transistor drawn and every other at its mean, over the sum of those variances. Each case names the fewest transistors, largest first, that together carry more than half of the predicted variance.

| Case | Transistor | Share |
|---|---|---:|
| keeper_q1 | xpq (the pull-up of q gated by qb, in the inverter that drives q) | 81.1% |
| keeper_q0 | xnq (the pull-down of q gated by qb, in the inverter that drives q) | 80.4% |
| asym_q1 | xpq (the pull-up of q gated by qb, in the inverter that drives q) | 49.6% |
| asym_q1 | xpb (the pull-up of qb gated by q, in the inverter that drives qb) | 28.1% |
| asym_qb1 | xpb (the pull-up of qb gated by q, in the inverter that drives qb) | 87.1% |
| sram6t_q1 | xpq (the pull-up of q gated by qb, in the pull-ups) | 80.2% |
| sram6t_q0 | xnq (the pull-down of q gated by qb, in the pull-downs) | 80.6% |
| latch_n1 | xfn (the pull-down of m gated by n, in the forward inverter from n to m) | 40.5% |
| latch_n1 | xfp (the pull-up of m gated by n, in the forward inverter from n to m) | 25.4% |
| latch_n0 | xfn (the pull-down of m gated by n, in the forward inverter from n to m) | 46.9% |
| latch_n0 | xbn2 (the nfet from n to y gated by en, in the clocked feedback inverter from m to n) | 36.4% |

The delvto of a transistor moves its Vth0 and r_c together on sky130, so the variance splits by transistor and not by parameter, and the parameter behind each share is the transistor's threshold shift, not DIBL or r_c alone.

## Misses

Every case passes its replay, attribution and sigma_Qcrit bounds against the project's own Monte Carlo at its chosen degree.

## Pending rows

No case missed, so this run adds no miss:surrogate or miss:sigma_qcrit row to signoff/pending.
