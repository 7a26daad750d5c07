# Surrogate at sg13g2_tt_1p20v_24p85c

The surrogate of a latch case gives its Qcrit (fC) from the Vth0, DIBL and r_c of every transistor of the cell. Each transistor's parameters come from the written draw map of its size at its four printed draws (w, l, delvto and factuo). The regression and its degree rule are those of sky130, and the predicted sigma_Qcrit is the SD of the surrogate over 20000 draws of every transistor from the mismatch model, from seed 1.

Made by `axmis surrogate` and `axmis report` at commit 9eb379b, with the draw maps of nfet_w0.15_l0.13, nfet_w0.3_l0.13, pfet_w0.15_l0.13, pfet_w0.3_l0.13. The cell Monte Carlo on decks/generated/strike_latch_sg13g2_tt_1p20v_24p85c.sp, with the kit's mismatch section at 1.2 V and 24.85 C, was made by `axmis cells` at commit 9eb379b and holds 150 samples from seed 400001. The first 100 samples train each surrogate, and the others are kept from the fit for the replay.

## Cases

The Monte Carlo mean and sigma_Qcrit are taken over all 150 samples of the cell Monte Carlo. The full prediction draws each transistor's Vth0, DIBL and r_c with the correlations of its size, and the reduced prediction draws them independently. On this kit the four draws move the three parameters apart, so the two forms differ for a physical reason. The regression of a case is written to the model where its worst replay and attribution ratios are 1 or less, and its predicted sigma_Qcrit with it where the full prediction also lies within 20% of the Monte Carlo sigma_Qcrit and signoff/pending lists no miss of signoff's goal for the case.

| Case | MC mean (fC) | MC sigma_Qcrit (fC) | Full (fC) | Full error | Reduced (fC) | Reduced error | Degree | Penalty | Worst replay | Worst attribution | Written |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| latch_n1 | 3.9897 | 0.1179 | 0.1184 | +0.4% | 0.1026 | -13.0% | 2 | 0.158 | 0.247 | 1.095 | no |
| latch_n0 | 5.3550 | 0.2236 | 0.2470 | +10.5% | 0.2159 | -3.5% | 1 | 0.398 | 0.300 | 0.593 | yes |

## Sampling intervals

The interval of the predicted sigma_Qcrit holds the middle 95% of the prediction over 200 resamples of the 200 mismatch samples (from seed 300001, made by `axmis mismatch` at commit 9eb379b), each a draw of 200 with replacement from numpy seed 1. A resample recomputes the means, CoVs and correlation of every transistor size of the case, draws 4000 parameter sets from seed 1 and evaluates the case's surrogate. The interval therefore also carries the draw error of 4000 draws, about 1.1% of sigma_Qcrit. The interval of the Monte Carlo sigma_Qcrit resamples the 150 cell Monte Carlo samples 1000 times from the same seed.

The interval of the prediction resamples the project's own mismatch samples, so it gives the prediction's sampling error given those samples and not its error against the kit. Signoff's Monte Carlo of 300 samples is the independent check.

| Case | Full (fC) | Full interval (fC) | MC sigma_Qcrit (fC) | MC interval (fC) | Overlap |
|---|---:|---|---:|---|---|
| latch_n1 | 0.1184 | 0.1069 to 0.1228 | 0.1179 | 0.0994 to 0.1362 | yes |
| latch_n0 | 0.2470 | 0.2167 to 0.2688 | 0.2236 | 0.1990 to 0.2468 | yes |

The intervals overlap in 2 of 2 cases.

The case nearest its bound is latch_n0, whose full prediction lies +10.5% from the project's Monte Carlo. Its predicted sigma_Qcrit of 0.2470 fC has an interval of 0.2167 to 0.2688 fC (-12.3% to +8.8% of the prediction) from the sampling of the mismatch samples alone. More mismatch samples would narrow the interval, but the users' range of 50 to 200 samples ends at 200, and this run took 200.

## Replay

Every unseen sample of every case is replayed through the surrogate of its case, 100 samples over 2 cases. The replay ratio is abs(Q_regression - Q_ngspice) / max(0.05 Q_ngspice, 0.2 fC), and a case passes where every ratio is 1 or less.

### Replay ratio

Each bin holds its upper edge and the first also holds 0, so a ratio of exactly 1, which passes, is counted below the bound. Each # stands for one sample.

```
0.00 to 0.05 | ########################################           40
0.05 to 0.10 | #############################                      29
0.10 to 0.15 | #############                                      13
0.15 to 0.20 | ###############                                    15
0.20 to 0.25 | ##                                                 2
0.25 to 0.30 | #                                                  1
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
  -1.5% to   -1.0% | ###                                                3
  -1.0% to   -0.5% | #############                                      13
  -0.5% to   +0.0% | ###################################                35
  +0.0% to   +0.5% | ##################################                 34
  +0.5% to   +1.0% | ###############                                    15
```

### Error in fC

Q_regression - Q_ngspice in bins of 0.01 fC, each bin holding its lower edge. Each # stands for one sample.

```
 -0.08 to  -0.07 | #                                                  1
 -0.07 to  -0.06 | #                                                  1
 -0.06 to  -0.05 |                                                    0
 -0.05 to  -0.04 | ######                                             6
 -0.04 to  -0.03 | ###                                                3
 -0.03 to  -0.02 | ##########                                         10
 -0.02 to  -0.01 | ##############                                     14
 -0.01 to  +0.00 | ################                                   16
 +0.00 to  +0.01 | ##################                                 18
 +0.01 to  +0.02 | ##############                                     14
 +0.02 to  +0.03 | #####                                              5
 +0.03 to  +0.04 | #####                                              5
 +0.04 to  +0.05 | #######                                            7
```

## Attribution

The delvto and then the factuo of one transistor at a time is set to +2 kit sigmas of its size in a nominal search of `axmis cells`, and the surrogate is evaluated through the draw maps at the same draws. The ratio is abs(surrogate change - simulated change) / max(0.2 abs(simulated change), 0.1 sigma_Qcrit), with the Monte Carlo sigma_Qcrit of the case, and must be 1 or less.

| Case | Shifted draw | Simulated change (fC) | Surrogate change (fC) | Ratio |
|---|---|---:|---:|---:|
| latch_n1 | delvto xtn | +0.0000 | -0.0031 | 0.262 |
| latch_n1 | delvto xtp | +0.0000 | -0.0020 | 0.170 |
| latch_n1 | delvto xfp | +0.1175 | +0.1159 | 0.066 |
| latch_n1 | delvto xfn | -0.0664 | -0.0809 | 1.095 |
| latch_n1 | delvto xbp1 | -0.0687 | -0.0717 | 0.221 |
| latch_n1 | delvto xbp2 | -0.0839 | -0.0892 | 0.315 |
| latch_n1 | delvto xbn2 | -0.0732 | -0.0683 | 0.339 |
| latch_n1 | delvto xbn1 | +0.0198 | +0.0216 | 0.150 |
| latch_n1 | delvto xop | -0.0130 | -0.0174 | 0.376 |
| latch_n1 | delvto xon | -0.0053 | -0.0041 | 0.106 |
| latch_n1 | factuo xtn | +0.0000 | -0.0002 | 0.013 |
| latch_n1 | factuo xtp | +0.0000 | +0.0012 | 0.101 |
| latch_n1 | factuo xfp | -0.0221 | -0.0281 | 0.504 |
| latch_n1 | factuo xfn | +0.0046 | +0.0046 | 0.005 |
| latch_n1 | factuo xbp1 | +0.0374 | +0.0349 | 0.210 |
| latch_n1 | factuo xbp2 | +0.0343 | +0.0350 | 0.055 |
| latch_n1 | factuo xbn2 | +0.0053 | +0.0002 | 0.434 |
| latch_n1 | factuo xbn1 | -0.0008 | -0.0030 | 0.192 |
| latch_n1 | factuo xop | +0.0023 | +0.0058 | 0.298 |
| latch_n1 | factuo xon | +0.0000 | +0.0036 | 0.306 |
| latch_n0 | delvto xtn | +0.0008 | +0.0017 | 0.041 |
| latch_n0 | delvto xtp | +0.0008 | +0.0037 | 0.131 |
| latch_n0 | delvto xfp | -0.0213 | -0.0154 | 0.263 |
| latch_n0 | delvto xfn | +0.3204 | +0.3102 | 0.159 |
| latch_n0 | delvto xbp1 | +0.0023 | -0.0025 | 0.216 |
| latch_n0 | delvto xbp2 | -0.0313 | -0.0437 | 0.555 |
| latch_n0 | delvto xbn2 | -0.2532 | -0.2638 | 0.209 |
| latch_n0 | delvto xbn1 | -0.1922 | -0.1927 | 0.013 |
| latch_n0 | delvto xop | -0.0015 | -0.0072 | 0.256 |
| latch_n0 | delvto xon | -0.0221 | -0.0195 | 0.117 |
| latch_n0 | factuo xtn | +0.0008 | +0.0005 | 0.012 |
| latch_n0 | factuo xtp | +0.0008 | +0.0023 | 0.068 |
| latch_n0 | factuo xfp | +0.0008 | -0.0118 | 0.560 |
| latch_n0 | factuo xfn | -0.0366 | -0.0485 | 0.533 |
| latch_n0 | factuo xbp1 | +0.0008 | -0.0064 | 0.322 |
| latch_n0 | factuo xbp2 | +0.0038 | +0.0073 | 0.157 |
| latch_n0 | factuo xbn2 | +0.0969 | +0.0976 | 0.031 |
| latch_n0 | factuo xbn1 | +0.0854 | +0.0974 | 0.533 |
| latch_n0 | factuo xop | +0.0008 | +0.0140 | 0.593 |
| latch_n0 | factuo xon | +0.0031 | +0.0080 | 0.223 |

## Variance split

A transistor's share is the variance of the surrogate Qcrit with that transistor's three parameters drawn and every other at its mean, over the sum of those variances. A parameter's share draws one parameter of one transistor alone in the same way, over the sum over every parameter of every transistor. The two splits are normalised apart, so the shares by parameter of a transistor need not add up to its transistor share.

| Case | Transistor | Transistor share | Vth0 | DIBL | r_c |
|---|---|---:|---:|---:|---:|
| latch_n1 | xfp | 35.8% | 24.9% | 0.2% | 6.7% |
| latch_n1 | xbp2 | 23.6% | 8.8% | 0.0% | 11.9% |
| latch_n1 | xbp1 | 17.2% | 3.9% | 0.0% | 12.2% |
| latch_n1 | xfn | 12.8% | 16.4% | 0.7% | 0.1% |
| latch_n1 | xbn2 | 8.3% | 11.1% | 0.4% | 0.0% |
| latch_n1 | xbn1 | 1.0% | 1.3% | 0.0% | 0.0% |
| latch_n1 | xop | 0.8% | 0.4% | 0.2% | 0.2% |
| latch_n1 | xon | 0.3% | 0.1% | 0.3% | 0.0% |
| latch_n1 | xtn | 0.1% | 0.0% | 0.2% | 0.0% |
| latch_n1 | xtp | 0.0% | 0.0% | 0.0% | 0.0% |
| latch_n0 | xfn | 44.3% | 49.5% | 0.3% | 0.6% |
| latch_n0 | xbn2 | 33.9% | 23.2% | 0.3% | 6.1% |
| latch_n0 | xbn1 | 20.1% | 8.9% | 0.1% | 7.5% |
| latch_n0 | xbp2 | 0.9% | 0.9% | 0.2% | 0.1% |
| latch_n0 | xfp | 0.3% | 0.5% | 0.1% | 0.3% |
| latch_n0 | xop | 0.3% | 0.0% | 0.6% | 0.3% |
| latch_n0 | xon | 0.2% | 0.1% | 0.0% | 0.0% |
| latch_n0 | xbp1 | 0.1% | 0.1% | 0.0% | 0.1% |
| latch_n0 | xtn | 0.0% | 0.0% | 0.0% | 0.0% |
| latch_n0 | xtp | 0.0% | 0.0% | 0.0% | 0.0% |

### Largest shares

Each case names the fewest parameters, largest first, that together carry more than half of the predicted variance, and the share of each parameter summed over the transistors.

| Case | Transistor | Parameter | Share |
|---|---|---|---:|
| latch_n1 | xfp (the pull-up of m gated by n, in the forward inverter from n to m) | Vth0 | 24.9% |
| latch_n1 | xfn (the pull-down of m gated by n, in the forward inverter from n to m) | Vth0 | 16.4% |
| latch_n1 | xbp1 (the pull-up of x gated by m, in the clocked feedback inverter from m to n) | r_c | 12.2% |
| latch_n0 | xfn (the pull-down of m gated by n, in the forward inverter from n to m) | Vth0 | 49.5% |
| latch_n0 | xbn2 (the nfet from n to y gated by en, in the clocked feedback inverter from m to n) | Vth0 | 23.2% |

| Case | Vth0 | DIBL | r_c |
|---|---:|---:|---:|
| latch_n1 | 66.8% | 2.1% | 31.1% |
| latch_n0 | 83.3% | 1.6% | 15.1% |

## Misses

1 of 2 cases miss the replay or attribution bound at their chosen degree and are left out of the written model whole.

| Case | Degree | Worst replay | Worst attribution | Full error |
|---|---:|---:|---:|---:|
| latch_n1 | 2 | 0.247 | 1.095 | +0.4% |

## Pending rows

These rows of this run go into signoff/pending.

```
miss:surrogate/sg13g2_tt_1p20v_24p85c/latch_n1 degree 2 surrogate: worst replay ratio 0.25 and worst attribution ratio 1.10 (at most 1), predicted sigma_Qcrit +0.4% against the project's Monte Carlo (at most 20%), so the case is left out of the written model, axmis surrogate
```
