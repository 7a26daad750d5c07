# Surrogate at sg13g2_tt_1p20v_24p85c

The surrogate of a latch case gives its Qcrit (fC) from the Vth0, DIBL and r_c of every transistor of the cell. Each transistor's parameters come from the written draw map of its size at its four printed draws (w, l, delvto and factuo). The regression and its degree rule are those of sky130, and the predicted sigma_Qcrit is the SD of the surrogate over 20000 draws of every transistor from the mismatch model, from seed 1.

Made by `axmis surrogate` and `axmis report` at commit d861a51 with uncommitted changes, with the draw maps of nfet_w0.15_l0.13, nfet_w0.3_l0.13, pfet_w0.15_l0.13, pfet_w0.3_l0.13. The cell Monte Carlo on decks/generated/strike_latch_sg13g2_tt_1p20v_24p85c.sp, with the kit's mismatch section at 1.2 V and 24.85 C, was made by `axmis cells` at commit d861a51 with uncommitted changes and holds 150 samples from seed 400001. The first 100 samples train each surrogate, and the others are kept from the fit for the replay.

## Cases

The Monte Carlo mean and sigma_Qcrit are taken over all 150 samples of the cell Monte Carlo. The full prediction draws each transistor's Vth0, DIBL and r_c with the correlations of its size, and the reduced prediction draws them independently. On this kit the four draws move the three parameters apart, so the two forms differ for a physical reason. A case is written to the model where its worst replay and attribution ratios are 1 or less and its full prediction lies within 20% of the Monte Carlo sigma_Qcrit.

| Case | MC mean (fC) | MC sigma_Qcrit (fC) | Full (fC) | Full error | Reduced (fC) | Reduced error | Degree | Penalty | Worst replay | Worst attribution | Written |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| latch_n1 | 3.9900 | 0.1179 | 0.1177 | -0.1% | 0.1062 | -9.9% | 1 | 1 | 0.280 | 0.875 | yes |
| latch_n0 | 5.3550 | 0.2232 | 0.2468 | +10.6% | 0.2247 | +0.7% | 1 | 0.398 | 0.299 | 0.704 | yes |

## Sampling intervals

The interval of the predicted sigma_Qcrit holds the middle 95% of the prediction over 200 resamples of the 200 mismatch samples (from seed 300001, made by `axmis mismatch` at commit d861a51), each a draw of 200 with replacement from numpy seed 1. A resample recomputes the means, CoVs and correlation of every transistor size of the case, draws 4000 parameter sets from seed 1 and evaluates the case's surrogate. The interval therefore also carries the draw error of 4000 draws, about 1.1% of sigma_Qcrit. The interval of the Monte Carlo sigma_Qcrit resamples the 150 cell Monte Carlo samples 1000 times from the same seed.

The interval of the prediction resamples the project's own mismatch samples, so it gives the prediction's sampling error given those samples and not its error against the kit. Signoff's Monte Carlo of 300 samples is the independent check.

| Case | Full (fC) | Full interval (fC) | MC sigma_Qcrit (fC) | MC interval (fC) | Overlap |
|---|---:|---|---:|---|---|
| latch_n1 | 0.1177 | 0.1072 to 0.1233 | 0.1179 | 0.0993 to 0.1363 | yes |
| latch_n0 | 0.2468 | 0.2192 to 0.2703 | 0.2232 | 0.1978 to 0.2463 | yes |

The intervals overlap in 2 of 2 cases.

The case nearest its bound is latch_n0, whose full prediction lies +10.6% from the project's Monte Carlo. Its predicted sigma_Qcrit of 0.2468 fC has an interval of 0.2192 to 0.2703 fC (-11.2% to +9.5% of the prediction) from the sampling of the mismatch samples alone. More mismatch samples would narrow the interval, but the users' range of 50 to 200 samples ends at 200, and this run took 200.

## Replay

Every unseen sample of every case is replayed through the surrogate of its case, 100 samples over 2 cases. The replay ratio is abs(Q_regression - Q_ngspice) / max(0.05 Q_ngspice, 0.2 fC), and a case passes where every ratio is 1 or less.

### Replay ratio

Each bin holds its upper edge and the first also holds 0, so a ratio of exactly 1, which passes, is counted below the bound. Each # stands for one sample.

```
0.00 to 0.05 | ##############################                     30
0.05 to 0.10 | ########################                           24
0.10 to 0.15 | #################                                  17
0.15 to 0.20 | ##################                                 18
0.20 to 0.25 | #######                                            7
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
  -1.5% to   -1.0% | ########                                           8
  -1.0% to   -0.5% | ##################                                 18
  -0.5% to   +0.0% | #########################                          25
  +0.0% to   +0.5% | #############################                      29
  +0.5% to   +1.0% | #################                                  17
  +1.0% to   +1.5% | ###                                                3
```

### Error in fC

Q_regression - Q_ngspice in bins of 0.01 fC, each bin holding its lower edge. Each # stands for one sample.

```
 -0.09 to  -0.08 | #                                                  1
 -0.08 to  -0.07 | #                                                  1
 -0.07 to  -0.06 | #                                                  1
 -0.06 to  -0.05 | ###                                                3
 -0.05 to  -0.04 | ######                                             6
 -0.04 to  -0.03 | ########                                           8
 -0.03 to  -0.02 | ########                                           8
 -0.02 to  -0.01 | ###########                                        11
 -0.01 to  +0.00 | ############                                       12
 +0.00 to  +0.01 | ###############                                    15
 +0.01 to  +0.02 | ###########                                        11
 +0.02 to  +0.03 | ####                                               4
 +0.03 to  +0.04 | ###########                                        11
 +0.04 to  +0.05 | ##                                                 2
 +0.05 to  +0.06 | #####                                              5
 +0.06 to  +0.07 | #                                                  1
```

## Attribution

The delvto and then the factuo of one transistor at a time is set to +2 kit sigmas of its size in a nominal search of `axmis cells`, and the surrogate is evaluated through the draw maps at the same draws. The ratio is abs(surrogate change - simulated change) / max(0.2 abs(simulated change), 0.1 sigma_Qcrit), with the Monte Carlo sigma_Qcrit of the case, and must be 1 or less.

| Case | Shifted draw | Simulated change (fC) | Surrogate change (fC) | Ratio |
|---|---|---:|---:|---:|
| latch_n1 | delvto xtn | +0.0000 | +0.0004 | 0.033 |
| latch_n1 | delvto xtp | +0.0000 | -0.0002 | 0.021 |
| latch_n1 | delvto xfp | +0.1175 | +0.1288 | 0.480 |
| latch_n1 | delvto xfn | -0.0664 | -0.0755 | 0.689 |
| latch_n1 | delvto xbp1 | -0.0687 | -0.0711 | 0.178 |
| latch_n1 | delvto xbp2 | -0.0839 | -0.0910 | 0.424 |
| latch_n1 | delvto xbn2 | -0.0732 | -0.0648 | 0.574 |
| latch_n1 | delvto xbn1 | +0.0198 | +0.0236 | 0.323 |
| latch_n1 | delvto xop | -0.0130 | -0.0233 | 0.875 |
| latch_n1 | delvto xon | -0.0053 | -0.0062 | 0.069 |
| latch_n1 | factuo xtn | +0.0000 | -0.0002 | 0.014 |
| latch_n1 | factuo xtp | +0.0000 | +0.0019 | 0.161 |
| latch_n1 | factuo xfp | -0.0221 | -0.0254 | 0.279 |
| latch_n1 | factuo xfn | +0.0046 | +0.0048 | 0.022 |
| latch_n1 | factuo xbp1 | +0.0374 | +0.0327 | 0.396 |
| latch_n1 | factuo xbp2 | +0.0343 | +0.0373 | 0.249 |
| latch_n1 | factuo xbn2 | +0.0053 | +0.0005 | 0.412 |
| latch_n1 | factuo xbn1 | -0.0008 | -0.0025 | 0.149 |
| latch_n1 | factuo xop | +0.0023 | +0.0049 | 0.225 |
| latch_n1 | factuo xon | +0.0000 | +0.0003 | 0.026 |
| latch_n0 | delvto xtn | +0.0008 | -0.0002 | 0.041 |
| latch_n0 | delvto xtp | +0.0008 | -0.0009 | 0.074 |
| latch_n0 | delvto xfp | -0.0213 | -0.0058 | 0.698 |
| latch_n0 | delvto xfn | +0.3204 | +0.3087 | 0.182 |
| latch_n0 | delvto xbp1 | +0.0023 | +0.0027 | 0.017 |
| latch_n0 | delvto xbp2 | -0.0313 | -0.0455 | 0.640 |
| latch_n0 | delvto xbn2 | -0.2532 | -0.2611 | 0.156 |
| latch_n0 | delvto xbn1 | -0.1922 | -0.1899 | 0.061 |
| latch_n0 | delvto xop | -0.0015 | -0.0079 | 0.285 |
| latch_n0 | delvto xon | -0.0221 | -0.0262 | 0.184 |
| latch_n0 | factuo xtn | +0.0008 | -0.0088 | 0.429 |
| latch_n0 | factuo xtp | +0.0008 | -0.0015 | 0.103 |
| latch_n0 | factuo xfp | +0.0008 | -0.0029 | 0.165 |
| latch_n0 | factuo xfn | -0.0366 | -0.0487 | 0.545 |
| latch_n0 | factuo xbp1 | +0.0008 | -0.0058 | 0.296 |
| latch_n0 | factuo xbp2 | +0.0038 | -0.0071 | 0.489 |
| latch_n0 | factuo xbn2 | +0.0969 | +0.1039 | 0.316 |
| latch_n0 | factuo xbn1 | +0.0854 | +0.1011 | 0.704 |
| latch_n0 | factuo xop | +0.0008 | +0.0153 | 0.651 |
| latch_n0 | factuo xon | +0.0031 | +0.0022 | 0.037 |

## Variance split

A transistor's share is the variance of the surrogate Qcrit with that transistor's three parameters drawn and every other at its mean, over the sum of those variances. A parameter's share draws one parameter of one transistor alone in the same way, over the sum over every parameter of every transistor. The two splits are normalised apart, so the shares by parameter of a transistor need not add up to its transistor share.

| Case | Transistor | Transistor share | Vth0 | DIBL | r_c |
|---|---|---:|---:|---:|---:|
| latch_n1 | xfp | 39.0% | 33.4% | 0.0% | 4.2% |
| latch_n1 | xbp2 | 23.8% | 9.6% | 0.0% | 10.9% |
| latch_n1 | xbp1 | 15.2% | 5.0% | 0.0% | 8.4% |
| latch_n1 | xfn | 11.0% | 13.9% | 0.5% | 0.0% |
| latch_n1 | xbn2 | 8.0% | 10.6% | 0.2% | 0.0% |
| latch_n1 | xop | 1.3% | 0.9% | 0.2% | 0.2% |
| latch_n1 | xbn1 | 1.1% | 1.3% | 0.0% | 0.0% |
| latch_n1 | xon | 0.4% | 0.1% | 0.3% | 0.0% |
| latch_n1 | xtn | 0.2% | 0.0% | 0.2% | 0.0% |
| latch_n1 | xtp | 0.1% | 0.0% | 0.0% | 0.0% |
| latch_n0 | xfn | 43.6% | 46.1% | 0.2% | 0.7% |
| latch_n0 | xbn2 | 34.2% | 23.6% | 0.6% | 6.4% |
| latch_n0 | xbn1 | 20.0% | 10.4% | 0.2% | 6.7% |
| latch_n0 | xbp2 | 1.0% | 1.8% | 0.2% | 0.1% |
| latch_n0 | xop | 0.4% | 0.1% | 1.2% | 0.8% |
| latch_n0 | xon | 0.3% | 0.3% | 0.0% | 0.0% |
| latch_n0 | xbp1 | 0.2% | 0.0% | 0.1% | 0.1% |
| latch_n0 | xfp | 0.1% | 0.0% | 0.0% | 0.0% |
| latch_n0 | xtn | 0.1% | 0.0% | 0.1% | 0.1% |
| latch_n0 | xtp | 0.1% | 0.0% | 0.1% | 0.0% |

### Largest shares

Each case names the fewest parameters, largest first, that together carry more than half of the predicted variance, and the share of each parameter summed over the transistors.

| Case | Transistor | Parameter | Share |
|---|---|---|---:|
| latch_n1 | xfp (the pull-up of m gated by n, in the forward inverter from n to m) | Vth0 | 33.4% |
| latch_n1 | xfn (the pull-down of m gated by n, in the forward inverter from n to m) | Vth0 | 13.9% |
| latch_n1 | xbp2 (the pfet from n to x gated by enb, in the clocked feedback inverter from m to n) | r_c | 10.9% |
| latch_n0 | xfn (the pull-down of m gated by n, in the forward inverter from n to m) | Vth0 | 46.1% |
| latch_n0 | xbn2 (the nfet from n to y gated by en, in the clocked feedback inverter from m to n) | Vth0 | 23.6% |

| Case | Vth0 | DIBL | r_c |
|---|---:|---:|---:|
| latch_n1 | 74.8% | 1.4% | 23.8% |
| latch_n0 | 82.3% | 2.8% | 15.0% |

## Misses

Every case passes its replay, attribution and sigma_Qcrit bounds against the project's own Monte Carlo at its chosen degree.

## Pending rows

No case missed, so this run adds no miss:surrogate row to signoff/pending.
