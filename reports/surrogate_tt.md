# Surrogate at tt

The surrogate of a strike case gives its Qcrit (fC) from the Vth0, DIBL and r_c of every transistor of its cell, each read from the delvto tables at the transistor's delvto. It is a ridge regression on standardised polynomial terms of degree 1, or of degree 2 where degree 1 misses the replay or attribution bound, with the penalty chosen by cross-validation on the training samples. The predicted sigma_Qcrit is the SD of the surrogate over 20000 draws of every transistor from the mismatch model, from seed 1.

Made by `axmis surrogate` and `axmis report` at commit c5b2ec1. The cell Monte Carlo, with section tt_mm of the sky130 models at 1.8 V and 24.85 C, was made by `axmis cells` at commit c5b2ec1 and holds 200 samples from seed 200001. The first 150 samples train each surrogate, and the other 50 are kept from the fit for the replay.

## Cases

The Monte Carlo mean and sigma_Qcrit are taken over all 200 samples of the cell Monte Carlo. The error of a prediction is the predicted sigma_Qcrit over the Monte Carlo sigma_Qcrit, less one. The penalty is the ridge alpha on the standardised terms. A case is written to the model (build/surrogate/model_tt.json) where its worst replay ratio and its worst attribution ratio are both 1 or less and its full prediction lies within 20% of the Monte Carlo sigma_Qcrit. You can evaluate a written surrogate with numpy alone.

| Case | Nominal Qcrit (fC) | MC mean (fC) | MC sigma_Qcrit (fC) | Full (fC) | Full error | Reduced (fC) | Reduced error | Degree | Penalty | Worst replay | Worst attribution | Written |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| keeper_q1 | 7.0709 | 7.0885 | 0.1868 | 0.2094 | +12.1% | 0.4817 | +157.9% | 1 | 0.00398 | 0.149 | 0.560 | yes |
| keeper_q0 | 15.4387 | 15.4286 | 1.0795 | 1.0974 | +1.7% | 1.2405 | +14.9% | 1 | 0.0158 | 0.080 | 0.041 | yes |
| asym_q1 | 13.9273 | 13.9229 | 0.3458 | 0.3582 | +3.6% | 0.2563 | -25.9% | 1 | 0.0158 | 0.046 | 0.087 | yes |
| asym_qb1 | 8.0587 | 8.0603 | 0.1751 | 0.1866 | +6.6% | 0.1709 | -2.4% | 1 | 0.00398 | 0.020 | 0.037 | yes |
| sram6t_q1 | 9.0091 | 9.0109 | 0.2076 | 0.2443 | +17.6% | 0.7441 | +258.3% | 1 | 0.000251 | 0.055 | 0.295 | yes |
| sram6t_q0 | 32.3790 | 32.4289 | 0.9096 | 0.9090 | -0.1% | 0.7328 | -19.4% | 1 | 0.00398 | 0.017 | 0.040 | yes |
| latch_n1 | 8.5113 | 8.5250 | 0.1958 | 0.2086 | +6.6% | 0.6022 | +207.6% | 1 | 0.00631 | 0.137 | 0.443 | yes |
| latch_n0 | 13.1677 | 13.1918 | 0.7880 | 0.7751 | -1.6% | 0.5177 | -34.3% | 1 | 0.158 | 0.120 | 0.117 | yes |

Signoff holds the full prediction of each case within 20% of its own Monte Carlo of 300 samples (goal gap_qcrit_CASE), while the reduced form draws Vth0, DIBL and r_c of each transistor independently, which breaks the tie that the one delvto of the transistor sets between them on sky130. This report does not run signoff.

## Replay

Every unseen sample of every case is replayed through the surrogate of its case, 400 samples over 8 cases. The replay ratio is abs(Q_regression - Q_ngspice) / max(0.05 Q_ngspice, 0.2 fC), and a case passes where every ratio is 1 or less.

### Replay ratio

Each bin holds its upper edge and the first also holds 0, so a ratio of exactly 1, which passes, is counted below the bound. Each # stands for 8 samples, rounded up.

```
0.00 to 0.05 | ###############################################    371
0.05 to 0.10 | ###                                                23
0.10 to 0.15 | #                                                  6
0.15 to 0.20 |                                                    0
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
  -1.0% to   -0.5% | #                                                  4
  -0.5% to   +0.0% | ###########################################        212
  +0.0% to   +0.5% | #####################################              182
  +0.5% to   +1.0% | #                                                  2
```

### Error in fC

Q_regression - Q_ngspice in bins of 0.01 fC, each bin holding its lower edge. Each # stands for 3 samples, rounded up.

```
 -0.09 to  -0.08 | #                                                  1
 -0.08 to  -0.07 |                                                    0
 -0.07 to  -0.06 |                                                    0
 -0.06 to  -0.05 | ##                                                 4
 -0.05 to  -0.04 | #                                                  3
 -0.04 to  -0.03 | ##                                                 5
 -0.03 to  -0.02 | ######                                             16
 -0.02 to  -0.01 | ###############                                    45
 -0.01 to  +0.00 | ################################################   142
 +0.00 to  +0.01 | #############################################      133
 +0.01 to  +0.02 | ###########                                        33
 +0.02 to  +0.03 | ###                                                9
 +0.03 to  +0.04 | ##                                                 5
 +0.04 to  +0.05 |                                                    0
 +0.05 to  +0.06 | #                                                  2
 +0.06 to  +0.07 | #                                                  1
 +0.07 to  +0.08 | #                                                  1
```

## Attribution

The delvto of one transistor at a time is set to +2 kit sigma of its size in a nominal search of `axmis cells`, and the surrogate is evaluated at the same shift. The ratio is abs(surrogate change - simulated change) / max(0.2 abs(simulated change), 0.1 sigma_Qcrit), with the Monte Carlo sigma_Qcrit of the case, and must be 1 or less. The share is the transistor's share of the predicted variance.

| Case | Transistor | Size | Simulated change (fC) | Surrogate change (fC) | Ratio | Share |
|---|---|---|---:|---:|---:|---:|
| keeper_q1 | xpq | pfet_w0.42_l0.15 | +0.3427 | +0.3404 | 0.034 | 81.5% |
| keeper_q1 | xnq | nfet_w0.42_l0.15 | +0.0031 | +0.0036 | 0.027 | 0.0% |
| keeper_q1 | xpb | pfet_w0.42_l0.15 | -0.1443 | -0.1553 | 0.381 | 16.6% |
| keeper_q1 | xnb | nfet_w0.42_l0.15 | +0.1031 | +0.0915 | 0.560 | 1.8% |
| keeper_q0 | xpq | pfet_w0.42_l0.15 | +0.0023 | +0.0036 | 0.012 | 0.0% |
| keeper_q0 | xnq | nfet_w0.42_l0.15 | -1.9717 | -1.9733 | 0.004 | 80.4% |
| keeper_q0 | xpb | pfet_w0.42_l0.15 | -0.0428 | -0.0440 | 0.011 | 0.1% |
| keeper_q0 | xnb | nfet_w0.42_l0.15 | +0.9718 | +0.9637 | 0.041 | 19.5% |
| asym_q1 | xpq | pfet_w0.84_l0.15 | +0.4985 | +0.4924 | 0.060 | 49.3% |
| asym_q1 | xnq | nfet_w0.84_l0.15 | +0.0053 | +0.0023 | 0.087 | 0.0% |
| asym_q1 | xpb | pfet_w0.42_l0.15 | -0.3382 | -0.3368 | 0.021 | 28.0% |
| asym_q1 | xnb | nfet_w0.42_l0.15 | +0.3626 | +0.3665 | 0.054 | 22.7% |
| asym_qb1 | xpq | pfet_w0.84_l0.15 | -0.0687 | -0.0685 | 0.012 | 3.7% |
| asym_qb1 | xnq | nfet_w0.84_l0.15 | -0.1138 | -0.1129 | 0.037 | 9.0% |
| asym_qb1 | xpb | pfet_w0.42_l0.15 | +0.3137 | +0.3124 | 0.021 | 87.3% |
| asym_qb1 | xnb | nfet_w0.42_l0.15 | +0.0015 | +0.0019 | 0.020 | 0.0% |
| sram6t_q1 | xpq | pfet_w0.42_l0.15 | +0.3908 | +0.3897 | 0.015 | 79.7% |
| sram6t_q1 | xpb | pfet_w0.42_l0.15 | -0.1870 | -0.1882 | 0.031 | 20.2% |
| sram6t_q1 | xnq | nfet_w0.84_l0.15 | +0.0053 | +0.0114 | 0.295 | 0.0% |
| sram6t_q1 | xnb | nfet_w0.84_l0.15 | +0.0198 | +0.0173 | 0.121 | 0.0% |
| sram6t_q1 | xaq | nfet_w0.42_l0.15 | +0.0000 | +0.0009 | 0.043 | 0.0% |
| sram6t_q1 | xab | nfet_w0.42_l0.15 | +0.0000 | +0.0010 | 0.046 | 0.0% |
| sram6t_q0 | xpq | pfet_w0.42_l0.15 | +0.0038 | +0.0021 | 0.018 | 0.0% |
| sram6t_q0 | xpb | pfet_w0.42_l0.15 | -0.0809 | -0.0832 | 0.025 | 0.3% |
| sram6t_q0 | xnq | nfet_w0.84_l0.15 | -1.7130 | -1.7111 | 0.006 | 80.5% |
| sram6t_q0 | xnb | nfet_w0.84_l0.15 | +0.8290 | +0.8247 | 0.026 | 19.3% |
| sram6t_q0 | xaq | nfet_w0.42_l0.15 | +0.0000 | -0.0037 | 0.040 | 0.0% |
| sram6t_q0 | xab | nfet_w0.42_l0.15 | +0.0000 | -0.0015 | 0.016 | 0.0% |
| latch_n1 | xtn | nfet_w0.42_l0.15 | +0.0000 | -0.0029 | 0.146 | 0.0% |
| latch_n1 | xtp | pfet_w0.42_l0.15 | +0.0000 | +0.0011 | 0.057 | 0.0% |
| latch_n1 | xfp | pfet_w0.42_l0.15 | -0.1809 | -0.1792 | 0.047 | 25.1% |
| latch_n1 | xfn | nfet_w0.42_l0.15 | -0.2107 | -0.2154 | 0.113 | 40.8% |
| latch_n1 | xbp1 | pfet_w0.42_l0.15 | +0.1107 | +0.1067 | 0.182 | 8.5% |
| latch_n1 | xbp2 | pfet_w0.42_l0.15 | +0.1412 | +0.1537 | 0.443 | 16.4% |
| latch_n1 | xbn2 | nfet_w0.42_l0.15 | -0.1412 | -0.1390 | 0.079 | 7.9% |
| latch_n1 | xbn1 | nfet_w0.42_l0.15 | +0.0260 | +0.0254 | 0.028 | 0.8% |
| latch_n1 | xop | pfet_w0.84_l0.15 | +0.0298 | +0.0288 | 0.051 | 0.5% |
| latch_n1 | xon | nfet_w0.84_l0.15 | -0.0045 | -0.0017 | 0.146 | 0.0% |
| latch_n0 | xtn | nfet_w0.42_l0.15 | +0.0000 | +0.0062 | 0.079 | 0.0% |
| latch_n0 | xtp | pfet_w0.42_l0.15 | +0.0000 | -0.0002 | 0.003 | 0.0% |
| latch_n0 | xfp | pfet_w0.42_l0.15 | +0.0473 | +0.0490 | 0.021 | 0.1% |
| latch_n0 | xfn | nfet_w0.42_l0.15 | +1.1061 | +1.1138 | 0.035 | 47.0% |
| latch_n0 | xbp1 | pfet_w0.42_l0.15 | +0.0008 | +0.0068 | 0.076 | 0.0% |
| latch_n0 | xbp2 | pfet_w0.42_l0.15 | +0.0603 | +0.0524 | 0.101 | 0.1% |
| latch_n0 | xbn2 | nfet_w0.42_l0.15 | -1.0008 | -0.9946 | 0.031 | 36.4% |
| latch_n0 | xbn1 | nfet_w0.42_l0.15 | -0.6595 | -0.6531 | 0.048 | 16.0% |
| latch_n0 | xop | pfet_w0.84_l0.15 | +0.0076 | +0.0117 | 0.051 | 0.0% |
| latch_n0 | xon | nfet_w0.84_l0.15 | -0.0916 | -0.1008 | 0.117 | 0.4% |

## Largest share

A share is the variance of the surrogate Qcrit with one transistor drawn and every other at its mean, over the sum of those variances. Vth0, DIBL and r_c of a transistor all follow its delvto on sky130, so the variance splits by transistor and not by parameter. Each case names the fewest transistors, largest first, that together carry more than half of the predicted variance.

- In keeper_q1, the pull-up of the inverter that drives q (xpq) carries 81.5% of the predicted variance, and because its delvto moves its Vth0 and r_c together on sky130, the parameter behind the share is its threshold shift, not DIBL or r_c alone.
- In keeper_q0, the pull-down of the inverter that drives q (xnq) carries 80.4% of the predicted variance, and because its delvto moves its Vth0 and r_c together on sky130, the parameter behind the share is its threshold shift, not DIBL or r_c alone.
- In asym_q1, the pull-up of the inverter that drives q (xpq) and the pull-up of the inverter that drives qb (xpb) carry 49.3% and 28.0% of the predicted variance, and because the delvto of each moves its Vth0 and r_c together on sky130, the parameter behind the shares is their threshold shift, not DIBL or r_c alone.
- In asym_qb1, the pull-up of the inverter that drives qb (xpb) carries 87.3% of the predicted variance, and because its delvto moves its Vth0 and r_c together on sky130, the parameter behind the share is its threshold shift, not DIBL or r_c alone.
- In sram6t_q1, the pull-up of q (xpq) carries 79.7% of the predicted variance, and because its delvto moves its Vth0 and r_c together on sky130, the parameter behind the share is its threshold shift, not DIBL or r_c alone.
- In sram6t_q0, the pull-down of q (xnq) carries 80.5% of the predicted variance, and because its delvto moves its Vth0 and r_c together on sky130, the parameter behind the share is its threshold shift, not DIBL or r_c alone.
- In latch_n1, the pull-down of the forward inverter (xfn) and the pull-up of the forward inverter (xfp) carry 40.8% and 25.1% of the predicted variance, and because the delvto of each moves its Vth0 and r_c together on sky130, the parameter behind the shares is their threshold shift, not DIBL or r_c alone.
- In latch_n0, the pull-down of the forward inverter (xfn) and the en-clocked nfet of the feedback inverter (xbn2) carry 47.0% and 36.4% of the predicted variance, and because the delvto of each moves its Vth0 and r_c together on sky130, the parameter behind the shares is their threshold shift, not DIBL or r_c alone.

## Misses

Every case passes at its chosen degree and is in the written model.

## Pending rows

No case missed, so this run adds no miss:surrogate row to signoff/pending.
