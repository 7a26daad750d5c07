# Surrogate at sg13g2_tt_1p20v_24p85c

The surrogate of a latch case gives its Qcrit (fC) from the Vth0, DIBL and r_c of every transistor of the cell. Each transistor's parameters come from the written draw map of its size at its four printed draws (w, l, delvto and factuo). The regression and its degree rule are those of sky130, and the predicted sigma_Qcrit is the SD of the surrogate over 20000 draws of every transistor from the mismatch model, from seed 1.

Made by `axmis surrogate` and `axmis report` at commit 9ffc06e, with the draw maps of nfet_w0.15_l0.13, nfet_w0.3_l0.13, pfet_w0.15_l0.13, pfet_w0.3_l0.13. The cell Monte Carlo on decks/generated/strike_latch_sg13g2_tt_1p20v_24p85c.sp, with the kit's mismatch section at 1.2 V and 24.85 C, was made by `axmis cells` at commit 9ffc06e and holds 150 samples from seed 400001. The first 100 samples train each surrogate, and the others are kept from the fit for the replay.

## Cases

The Monte Carlo mean and sigma_Qcrit are taken over all 150 samples of the cell Monte Carlo. The full prediction draws each transistor's Vth0, DIBL and r_c with the correlations of its size, and the reduced prediction draws them independently. On this kit the four draws move the three parameters apart, so the two forms differ for a physical reason. The regression of a case is written to the model where its worst replay and attribution ratios are 1 or less, and its predicted sigma_Qcrit with it where the full prediction also lies within 20% of the Monte Carlo sigma_Qcrit and signoff/pending lists no miss of signoff's goal for the case.

| Case | MC mean (fC) | MC sigma_Qcrit (fC) | Full (fC) | Full error | Reduced (fC) | Reduced error | Degree | Penalty | Worst replay | Worst attribution | Written |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| latch_n1 | 3.9897 | 0.1179 | 0.1193 | +1.2% | 0.1079 | -8.5% | 1 | 0.631 | 0.287 | 0.934 | yes |
| latch_n0 | 5.3550 | 0.2236 | 0.2485 | +11.1% | 0.2260 | +1.1% | 1 | 0.398 | 0.286 | 0.729 | yes |

## Sampling intervals

The interval of the predicted sigma_Qcrit holds the middle 95% of the prediction over 200 resamples of the 200 mismatch samples (from seed 300001, made by `axmis mismatch` at commit 9ffc06e), each a draw of 200 with replacement from numpy seed 1. A resample recomputes the means, CoVs and correlation of every transistor size of the case, draws 4000 parameter sets from seed 1 and evaluates the case's surrogate. The interval therefore also carries the draw error of 4000 draws, about 1.1% of sigma_Qcrit. The interval of the Monte Carlo sigma_Qcrit resamples the 150 cell Monte Carlo samples 1000 times from the same seed.

The interval of the prediction resamples the project's own mismatch samples, so it gives the prediction's sampling error given those samples and not its error against the kit. Signoff's Monte Carlo of 300 samples is the independent check.

| Case | Full (fC) | Full interval (fC) | MC sigma_Qcrit (fC) | MC interval (fC) | Overlap |
|---|---:|---|---:|---|---|
| latch_n1 | 0.1193 | 0.1087 to 0.1252 | 0.1179 | 0.0994 to 0.1362 | yes |
| latch_n0 | 0.2485 | 0.2204 to 0.2721 | 0.2236 | 0.1990 to 0.2468 | yes |

The intervals overlap in 2 of 2 cases.

The case nearest its bound is latch_n0, whose full prediction lies +11.1% from the project's Monte Carlo. Its predicted sigma_Qcrit of 0.2485 fC has an interval of 0.2204 to 0.2721 fC (-11.3% to +9.5% of the prediction) from the sampling of the mismatch samples alone. More mismatch samples would narrow the interval, but the users' range of 50 to 200 samples ends at 200, and this run took 200.

## Replay

Every unseen sample of every case is replayed through the surrogate of its case, 100 samples over 2 cases. The replay ratio is abs(Q_regression - Q_ngspice) / max(0.05 Q_ngspice, 0.2 fC), and a case passes where every ratio is 1 or less.

### Replay ratio

Each bin holds its upper edge and the first also holds 0, so a ratio of exactly 1, which passes, is counted below the bound. Each # stands for one sample.

```
0.00 to 0.05 | #############################                      29
0.05 to 0.10 | ###############################                    31
0.10 to 0.15 | #############                                      13
0.15 to 0.20 | ###############                                    15
0.20 to 0.25 | ########                                           8
0.25 to 0.30 | ####                                               4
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

Q_regression / Q_ngspice - 1 in bins of 0.5%, each bin holding its lower edge. Each # stands for one sample.

```
  -1.5% to   -1.0% | #########                                          9
  -1.0% to   -0.5% | ##############                                     14
  -0.5% to   +0.0% | #################################                  33
  +0.0% to   +0.5% | ##########################                         26
  +0.5% to   +1.0% | ###############                                    15
  +1.0% to   +1.5% | ###                                                3
```

### Error in fC

Q_regression - Q_ngspice in bins of 0.01 fC, each bin holding its lower edge. Each # stands for one sample.

```
 -0.08 to  -0.07 | ##                                                 2
 -0.07 to  -0.06 |                                                    0
 -0.06 to  -0.05 | ####                                               4
 -0.05 to  -0.04 | ########                                           8
 -0.04 to  -0.03 | ###                                                3
 -0.03 to  -0.02 | #######                                            7
 -0.02 to  -0.01 | ##############                                     14
 -0.01 to  +0.00 | ##################                                 18
 +0.00 to  +0.01 | ###########                                        11
 +0.01 to  +0.02 | ###########                                        11
 +0.02 to  +0.03 | #######                                            7
 +0.03 to  +0.04 | #####                                              5
 +0.04 to  +0.05 | #####                                              5
 +0.05 to  +0.06 | #####                                              5
```

## Attribution

The delvto and then the factuo of one transistor at a time is set to +2 kit sigmas of its size in a nominal search of `axmis cells`, and the surrogate is evaluated through the draw maps at the same draws. The ratio is abs(surrogate change - simulated change) / max(0.2 abs(simulated change), 0.1 sigma_Qcrit), with the Monte Carlo sigma_Qcrit of the case, and must be 1 or less.

| Case | Shifted draw | Simulated change (fC) | Surrogate change (fC) | Ratio |
|---|---|---:|---:|---:|
| latch_n1 | delvto xtn | +0.0000 | -0.0004 | 0.031 |
| latch_n1 | delvto xtp | +0.0000 | -0.0003 | 0.029 |
| latch_n1 | delvto xfp | +0.1175 | +0.1293 | 0.503 |
| latch_n1 | delvto xfn | -0.0664 | -0.0788 | 0.934 |
| latch_n1 | delvto xbp1 | -0.0687 | -0.0728 | 0.303 |
| latch_n1 | delvto xbp2 | -0.0839 | -0.0941 | 0.609 |
| latch_n1 | delvto xbn2 | -0.0732 | -0.0653 | 0.539 |
| latch_n1 | delvto xbn1 | +0.0198 | +0.0219 | 0.179 |
| latch_n1 | delvto xop | -0.0130 | -0.0225 | 0.806 |
| latch_n1 | delvto xon | -0.0053 | -0.0068 | 0.121 |
| latch_n1 | factuo xtn | +0.0000 | +0.0002 | 0.021 |
| latch_n1 | factuo xtp | +0.0000 | +0.0025 | 0.209 |
| latch_n1 | factuo xfp | -0.0221 | -0.0252 | 0.261 |
| latch_n1 | factuo xfn | +0.0046 | +0.0037 | 0.072 |
| latch_n1 | factuo xbp1 | +0.0374 | +0.0321 | 0.448 |
| latch_n1 | factuo xbp2 | +0.0343 | +0.0363 | 0.168 |
| latch_n1 | factuo xbn2 | +0.0053 | +0.0008 | 0.384 |
| latch_n1 | factuo xbn1 | -0.0008 | -0.0018 | 0.091 |
| latch_n1 | factuo xop | +0.0023 | +0.0057 | 0.288 |
| latch_n1 | factuo xon | +0.0000 | +0.0009 | 0.073 |
| latch_n0 | delvto xtn | +0.0008 | -0.0011 | 0.082 |
| latch_n0 | delvto xtp | +0.0008 | -0.0002 | 0.044 |
| latch_n0 | delvto xfp | -0.0213 | -0.0051 | 0.728 |
| latch_n0 | delvto xfn | +0.3204 | +0.3110 | 0.147 |
| latch_n0 | delvto xbp1 | +0.0023 | +0.0002 | 0.092 |
| latch_n0 | delvto xbp2 | -0.0313 | -0.0459 | 0.652 |
| latch_n0 | delvto xbn2 | -0.2532 | -0.2609 | 0.152 |
| latch_n0 | delvto xbn1 | -0.1922 | -0.1947 | 0.064 |
| latch_n0 | delvto xop | -0.0015 | -0.0089 | 0.332 |
| latch_n0 | delvto xon | -0.0221 | -0.0267 | 0.206 |
| latch_n0 | factuo xtn | +0.0008 | -0.0071 | 0.350 |
| latch_n0 | factuo xtp | +0.0008 | -0.0017 | 0.111 |
| latch_n0 | factuo xfp | +0.0008 | -0.0026 | 0.152 |
| latch_n0 | factuo xfn | -0.0366 | -0.0491 | 0.561 |
| latch_n0 | factuo xbp1 | +0.0008 | -0.0052 | 0.267 |
| latch_n0 | factuo xbp2 | +0.0038 | -0.0069 | 0.478 |
| latch_n0 | factuo xbn2 | +0.0969 | +0.1027 | 0.261 |
| latch_n0 | factuo xbn1 | +0.0854 | +0.1018 | 0.729 |
| latch_n0 | factuo xop | +0.0008 | +0.0149 | 0.632 |
| latch_n0 | factuo xon | +0.0031 | +0.0053 | 0.101 |

## Variance split

A transistor's share is the variance of the surrogate Qcrit with that transistor's three parameters drawn and every other at its mean, over the sum of those variances. A parameter's share draws one parameter of one transistor alone in the same way, over the sum over every parameter of every transistor. The two splits are normalised apart, so the shares by parameter of a transistor need not add up to its transistor share.

| Case | Transistor | Transistor share | Vth0 | DIBL | r_c |
|---|---|---:|---:|---:|---:|
| latch_n1 | xfp | 38.2% | 32.8% | 0.0% | 4.0% |
| latch_n1 | xbp2 | 24.2% | 10.7% | 0.0% | 10.0% |
| latch_n1 | xbp1 | 15.2% | 5.4% | 0.0% | 7.8% |
| latch_n1 | xfn | 11.7% | 14.9% | 0.7% | 0.0% |
| latch_n1 | xbn2 | 7.8% | 10.3% | 0.3% | 0.0% |
| latch_n1 | xop | 1.2% | 0.7% | 0.2% | 0.3% |
| latch_n1 | xbn1 | 0.9% | 1.1% | 0.0% | 0.0% |
| latch_n1 | xon | 0.3% | 0.1% | 0.2% | 0.0% |
| latch_n1 | xtn | 0.3% | 0.0% | 0.3% | 0.0% |
| latch_n1 | xtp | 0.1% | 0.0% | 0.0% | 0.1% |
| latch_n0 | xfn | 43.6% | 46.2% | 0.2% | 0.7% |
| latch_n0 | xbn2 | 33.8% | 23.4% | 0.6% | 6.2% |
| latch_n0 | xbn1 | 20.6% | 10.9% | 0.3% | 6.6% |
| latch_n0 | xbp2 | 1.0% | 1.8% | 0.3% | 0.1% |
| latch_n0 | xop | 0.4% | 0.1% | 1.1% | 0.7% |
| latch_n0 | xon | 0.3% | 0.3% | 0.0% | 0.0% |
| latch_n0 | xbp1 | 0.1% | 0.0% | 0.0% | 0.1% |
| latch_n0 | xfp | 0.1% | 0.0% | 0.0% | 0.0% |
| latch_n0 | xtn | 0.1% | 0.0% | 0.1% | 0.0% |
| latch_n0 | xtp | 0.1% | 0.0% | 0.1% | 0.0% |

### Largest shares

Each case names the fewest parameters, largest first, that together carry more than half of the predicted variance, and the share of each parameter summed over the transistors.

| Case | Transistor | Parameter | Share |
|---|---|---|---:|
| latch_n1 | xfp (the pull-up of m gated by n, in the forward inverter from n to m) | Vth0 | 32.8% |
| latch_n1 | xfn (the pull-down of m gated by n, in the forward inverter from n to m) | Vth0 | 14.9% |
| latch_n1 | xbp2 (the pfet from n to x gated by enb, in the clocked feedback inverter from m to n) | Vth0 | 10.7% |
| latch_n0 | xfn (the pull-down of m gated by n, in the forward inverter from n to m) | Vth0 | 46.2% |
| latch_n0 | xbn2 (the nfet from n to y gated by en, in the clocked feedback inverter from m to n) | Vth0 | 23.4% |

| Case | Vth0 | DIBL | r_c |
|---|---:|---:|---:|
| latch_n1 | 76.1% | 1.8% | 22.1% |
| latch_n0 | 82.7% | 2.8% | 14.6% |

## Misses

Every case passes its replay, attribution and sigma_Qcrit bounds against the project's own Monte Carlo at its chosen degree.

## Pending rows

No case missed, so this run adds no miss:surrogate or miss:sigma_qcrit row to signoff/pending.
