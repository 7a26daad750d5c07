# Mismatch at sky130_tt_1p80v_24p85c

Monte Carlo mismatch of nfet_01v8 and pfet_01v8 with section tt_mm of the sky130 models, at 1.8 V and 24.85 C. Made by `axmis mismatch` and `axmis report` from axmis.toml at commit 9eb379b, with 200 samples from seed 100001. Pfet figures are magnitudes of a mirrored sweep. The kit's combined model library (libs.tech/combined, section tt_mm) draws mismatch into the BSIM4 instance parameter delvto alone, so every per-transistor parameter moves with it.

## Sizes

The error of a form is its predicted sigma_ID/ID divided by the Monte Carlo sigma_ID/ID, less one, at each gate step above threshold in every sample. The worst error is the largest in magnitude, given with its gate voltage (a magnitude for pfets). The reduced form keeps the variance terms of Vth0, DIBL and r_c alone, the full form adds their covariance terms, and the area-law form is the full form with each CoV taken from an area law. The corrected form draws 20000 parameter vectors of each size from its means and covariance (numpy seed 2006), moves the nominal VD = VDD curve to each draw's threshold x = Vth0 - DIBL VD, and scales the current by the part of the draw's r_c that the move does not explain, through G(r) = (1 - r)/(1 + r). The nominal sweep for it ran on to 2.05 V.

A spread is marked below floor where its SD is less than the floor of its size and parameter. The floor is the SD of the nominal device's figure over four phases of the coarse gate grid. A spread below it lies within the scatter of the method itself.

| Size | Vth0 mean (V) | Vth0 SD (V) | Vth0 CoV | DIBL CoV | r_c CoV | Corr. Vth0-DIBL | Corr. Vth0-r_c | Corr. DIBL-r_c | Worst reduced | Worst full | Worst area law | Worst corrected | In sigma_ID model | In corrected model |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---|
| nfet_w0.42_l0.15 | 0.7563 | 0.05460 | 0.07220 | 0.0008743 | 0.03497 | -0.9784 | 0.9979 | -0.9632 | -49.1% at 0.87 V | -29.4% at 0.88 V | -56.9% at 0.87 V | -1.5% at 0.87 V | no | yes |
| nfet_w0.42_l1.5 | 0.5908 | 0.007297 | 0.01235 | 0.0003321 | 0.0009968 | -0.9975 | 1.0000 | -0.9976 | -33.7% at 0.80 V | +31.1% at 0.62 V | -57.2% at 0.73 V | -4.0% at 1.80 V | no | yes |
| nfet_w0.42_l15 | 0.5530 | 0.001951 | 0.003528 | 0.0001543 | 2.864e-05 | -0.9967 | 1.0000 | -0.9969 | -32.6% at 1.80 V | +48.2% at 0.59 V | -43.9% at 1.80 V | -4.8% at 1.80 V | no | yes |
| nfet_w10_l0.15 | 0.7148 | 0.003984 | 0.005573 | 0.0004638 | 0.002521 | -0.9985 | 1.0000 | -0.9989 | -52.9% at 0.80 V | -34.8% at 0.81 V | -52.1% at 0.79 V | -3.3% at 1.80 V | no | yes |
| nfet_w10_l1.5 | 0.5899 | 0.0008779 | 0.001488 | 7.127e-05 | 0.0001451 (below floor) | -0.9977 | 1.0000 | -0.9978 | -33.5% at 0.79 V | +32.3% at 0.62 V | -32.0% at 0.76 V | +3.2% at 1.03 V | no | yes |
| nfet_w10_l15 | 0.5524 | 0.0002604 | 0.0004713 | 8.905e-06 (below floor) | 5.015e-06 (below floor) | -0.9874 | 1.0000 | -0.9874 | -31.8% at 1.80 V | +47.8% at 0.59 V | +96.5% at 0.59 V | +3.7% at 1.00 V | no | yes |
| nfet_w0.84_l0.15 | 0.7484 | 0.02285 | 0.03053 | 0.0006344 | 0.01337 | -0.9986 | 0.9997 | -0.9975 | -51.8% at 0.85 V | -33.7% at 0.86 V | -55.1% at 0.83 V | +0.8% at 0.75 V | no | yes |
| nfet_w2_l0.5 | 0.6510 | 0.004250 | 0.006528 | 0.0005058 | 0.001552 | -0.9988 | 1.0000 | -0.9989 | -39.6% at 0.85 V | +16.5% at 0.68 V | -52.7% at 0.80 V | -3.3% at 1.80 V | yes | yes |
| pfet_w0.42_l0.15 | 0.7217 | 0.02270 | 0.03145 | 0.001866 | 0.007964 | -0.9923 | 0.9998 | -0.9897 | -33.8% at 1.02 V | +67.3% at 0.67 V | -63.1% at 0.83 V | -13.5% at 1.80 V | no | yes |
| pfet_w0.42_l1.5 | 0.9291 | 0.007276 | 0.007831 | 0.0009516 | 0.0004475 | -0.9998 | 1.0000 | -0.9998 | -32.5% at 1.80 V | +57.2% at 0.95 V | -56.8% at 1.14 V | -1.4% at 0.95 V | no | yes |
| pfet_w0.42_l15 | 0.9486 | 0.001862 | 0.001963 | 0.001197 | 1.215e-05 (below floor) | -1.0000 | 1.0000 | -1.0000 | -34.9% at 1.80 V | +39.3% at 0.95 V | -35.6% at 1.80 V | -5.7% at 0.95 V | no | yes |
| pfet_w10_l0.15 | 0.8135 | 0.004214 | 0.005180 | 0.0001041 | 0.001067 | -0.9973 | 1.0000 | -0.9970 | -41.5% at 0.82 V | +33.1% at 0.59 V | -40.5% at 0.78 V | -16.1% at 1.80 V | no | yes |
| pfet_w10_l1.5 | 1.0431 | 0.001438 | 0.001379 | 8.872e-05 | 8.920e-05 (below floor) | -0.9986 | 1.0000 | -0.9987 | -33.0% at 1.80 V | +72.2% at 1.06 V | -34.7% at 1.80 V | -1.3% at 1.80 V | no | yes |
| pfet_w10_l15 | 1.0635 | 0.0004544 | 0.0004273 | 1.780e-05 | 2.724e-06 (below floor) | -0.9977 | 1.0000 | -0.9977 | -33.7% at 1.80 V | +67.8% at 1.08 V | +127.2% at 1.08 V | -0.9% at 1.80 V | no | yes |
| pfet_w0.84_l0.15 | 0.7438 | 0.01416 | 0.01904 | 0.001490 | 0.003456 | -0.9928 | 0.9999 | -0.9909 | -39.6% at 0.80 V | +24.7% at 0.56 V | -52.8% at 0.71 V | -18.9% at 1.80 V | no | yes |
| pfet_w2_l0.5 | 0.9581 | 0.005799 | 0.006053 | 0.0003402 | 0.0009658 | -0.9992 | 1.0000 | -0.9992 | -31.2% at 1.49 V | +72.1% at 0.97 V | -56.1% at 1.16 V | -2.2% at 1.80 V | no | yes |

1 of 16 sizes are in the sigma_ID model, which holds the sizes whose full prediction lies within 20% of Monte Carlo at every step above threshold, and 16 are in the corrected model, which holds them by the same rule on the corrected form. The plot build/reports/mismatch_sky130_tt_1p80v_24p85c_sigma_id.png shows the reduced, full and corrected predictions against Monte Carlo for every size.

## Forms

The worst error of a form is the largest in magnitude over every size that the form predicts, and a size counts as within 20% where the form's worst error at that size lies within it.

| Form | Worst error | Size | VG (V) | Sizes within 20% |
|---|---:|---|---:|---:|
| reduced | -52.9% | nfet_w10_l0.15 | 0.80 | 0 of 16 |
| full | +72.2% | pfet_w10_l1.5 | 1.06 | 1 of 16 |
| area law | +127.2% | pfet_w10_l15 | 1.08 | 0 of 16 |
| corrected | -18.9% | pfet_w0.84_l0.15 | 1.80 | 16 of 16 |

## The full form's miss

Each size is read at the step of the full form's worst error. The exact-overdrive form takes the corrected form's draws through Idsat = W C_eff v_inj (VG - x) G(r_c(VG) r_c / mean r_c), which is the full form's own model without its linearisation, because the draw's relative r_c applies at the step's mean r_c(VG) where the full form takes its r_c sensitivity. Its difference from the full form is therefore the curvature in Vov (and in G) that the first order leaves out. The corrected form lets r_c follow the overdrive along the nominal curve, so its further difference is the part that comes from r_c(VG). Both parts are in points of error.

| Size | VG (V) | Full | Exact overdrive | Corrected | Curvature in Vov | r_c(VG) |
|---|---:|---:|---:|---:|---:|---:|
| nfet_w0.42_l0.15 | 0.88 | -29.4% | -30.5% | -1.5% | -1.1 | +29.0 |
| nfet_w0.42_l1.5 | 0.62 | +31.1% | +30.3% | +0.9% | -0.8 | -29.5 |
| nfet_w0.42_l15 | 0.59 | +48.2% | +48.0% | +1.2% | -0.3 | -46.7 |
| nfet_w10_l0.15 | 0.81 | -34.8% | -34.9% | +1.5% | -0.1 | +36.4 |
| nfet_w10_l1.5 | 0.62 | +32.3% | +32.1% | +0.3% | -0.2 | -31.9 |
| nfet_w10_l15 | 0.59 | +47.8% | +47.6% | +1.1% | -0.1 | -46.5 |
| nfet_w0.84_l0.15 | 0.86 | -33.7% | -34.0% | +0.2% | -0.3 | +34.2 |
| nfet_w2_l0.5 | 0.68 | +16.5% | +16.2% | +0.0% | -0.3 | -16.2 |
| pfet_w0.42_l0.15 | 0.67 | +67.3% | not made | +0.6% |  |  |
| pfet_w0.42_l1.5 | 0.95 | +57.2% | +56.1% | -1.4% | -1.1 | -57.5 |
| pfet_w0.42_l15 | 0.95 | +39.3% | +39.0% | -5.7% | -0.3 | -44.7 |
| pfet_w10_l0.15 | 0.59 | +33.1% | +32.8% | -3.1% | -0.4 | -35.9 |
| pfet_w10_l1.5 | 1.06 | +72.2% | +71.9% | -0.1% | -0.3 | -72.0 |
| pfet_w10_l15 | 1.08 | +67.8% | +67.6% | -0.8% | -0.2 | -68.4 |
| pfet_w0.84_l0.15 | 0.56 | +24.7% | +23.0% | -7.6% | -1.7 | -30.5 |
| pfet_w2_l0.5 | 0.97 | +72.1% | +71.1% | +0.1% | -1.0 | -71.0 |

nfet_w0.42_l0.15 misses by -29.4%. Of that miss, 29.0 points come from r_c(VG) and -1.1 from the curvature in Vov.
nfet_w0.42_l1.5 misses by +31.1%. Of that miss, 29.5 points come from r_c(VG) and 0.8 from the curvature in Vov.
nfet_w0.42_l15 misses by +48.2%. Of that miss, 46.7 points come from r_c(VG) and 0.3 from the curvature in Vov.
nfet_w10_l0.15 misses by -34.8%. Of that miss, 36.4 points come from r_c(VG) and -0.1 from the curvature in Vov.
nfet_w10_l1.5 misses by +32.3%. Of that miss, 31.9 points come from r_c(VG) and 0.2 from the curvature in Vov.
nfet_w10_l15 misses by +47.8%. Of that miss, 46.5 points come from r_c(VG) and 0.1 from the curvature in Vov.
nfet_w0.84_l0.15 misses by -33.7%. Of that miss, 34.2 points come from r_c(VG) and -0.3 from the curvature in Vov.
pfet_w0.42_l1.5 misses by +57.2%. Of that miss, 57.5 points come from r_c(VG) and 1.1 from the curvature in Vov.
pfet_w0.42_l15 misses by +39.3%. Of that miss, 44.7 points come from r_c(VG) and 0.3 from the curvature in Vov.
pfet_w10_l0.15 misses by +33.1%. Of that miss, 35.9 points come from r_c(VG) and 0.4 from the curvature in Vov.
pfet_w10_l1.5 misses by +72.2%. Of that miss, 72.0 points come from r_c(VG) and 0.3 from the curvature in Vov.
pfet_w10_l15 misses by +67.8%. Of that miss, 68.4 points come from r_c(VG) and 0.2 from the curvature in Vov.
pfet_w0.84_l0.15 misses by +24.7%. Of that miss, 30.5 points come from r_c(VG) and 1.7 from the curvature in Vov.
pfet_w2_l0.5 misses by +72.1%. Of that miss, 71.0 points come from r_c(VG) and 1.0 from the curvature in Vov.

A negative share widens the miss instead of closing it.

## Error distribution

Each line counts the steps whose error lies in a 5% bin, from its lower edge up to but not including its upper edge, over every step above threshold of every size.

### Full form

1675 steps. Each # stands for 16 steps, rounded up.

```
 -35.0% to  -30.0% | ###                                                37
 -30.0% to  -25.0% | ###                                                35
 -25.0% to  -20.0% | ##                                                 26
 -20.0% to  -15.0% | ###                                                43
 -15.0% to  -10.0% | #######                                            105
 -10.0% to   -5.0% | #############                                      194
  -5.0% to   +0.0% | #################################################  778
  +0.0% to   +5.0% | #############                                      193
  +5.0% to  +10.0% | ##########                                         146
 +10.0% to  +15.0% | ##                                                 29
 +15.0% to  +20.0% | ##                                                 20
 +20.0% to  +25.0% | #                                                  14
 +25.0% to  +30.0% | #                                                  13
 +30.0% to  +35.0% | #                                                  11
 +35.0% to  +40.0% | #                                                  6
 +40.0% to  +45.0% | #                                                  6
 +45.0% to  +50.0% | #                                                  5
 +50.0% to  +55.0% | #                                                  5
 +55.0% to  +60.0% | #                                                  3
 +60.0% to  +65.0% | #                                                  2
 +65.0% to  +70.0% | #                                                  2
 +70.0% to  +75.0% | #                                                  2
```

### Corrected form

1675 steps. Each # stands for 18 steps, rounded up.

```
 -20.0% to  -15.0% | #                                                  8
 -15.0% to  -10.0% | ##                                                 21
 -10.0% to   -5.0% | ###                                                44
  -5.0% to   +0.0% | ###############################                    547
  +0.0% to   +5.0% | ################################################## 890
  +5.0% to  +10.0% | #######                                            113
 +10.0% to  +15.0% | ###                                                52
```

### Reduced form

1675 steps. Each # stands for 15 steps, rounded up.

```
 -55.0% to  -50.0% | ##                                                 29
 -50.0% to  -45.0% | ###                                                44
 -45.0% to  -40.0% | ####                                               51
 -40.0% to  -35.0% | ##########                                         148
 -35.0% to  -30.0% | ################################################## 750
 -30.0% to  -25.0% | ##########################                         390
 -25.0% to  -20.0% | ##########                                         150
 -20.0% to  -15.0% | ##                                                 30
 -15.0% to  -10.0% | ##                                                 22
 -10.0% to   -5.0% | ##                                                 16
  -5.0% to   +0.0% | #                                                  14
  +0.0% to   +5.0% | #                                                  7
  +5.0% to  +10.0% | #                                                  7
 +10.0% to  +15.0% | #                                                  5
 +15.0% to  +20.0% | #                                                  5
 +20.0% to  +25.0% | #                                                  3
 +25.0% to  +30.0% | #                                                  3
 +30.0% to  +35.0% | #                                                  1
```

## Misses

A size misses in a form where the form's worst error exceeds 20%. The full form decides whether a size enters the sigma_ID model and the corrected form whether it enters the corrected model. The reduced and area-law forms are listed for comparison.

The reduced form misses at 16 of 16 sizes, the full form at 15 of 16, the area-law form at 16 of 16 and the corrected form at 0 of 16.

| Form | Size | Worst error | VG (V) |
|---|---|---:|---:|
| reduced | nfet_w0.42_l0.15 | -49.1% | 0.87 |
| reduced | nfet_w0.42_l1.5 | -33.7% | 0.80 |
| reduced | nfet_w0.42_l15 | -32.6% | 1.80 |
| reduced | nfet_w10_l0.15 | -52.9% | 0.80 |
| reduced | nfet_w10_l1.5 | -33.5% | 0.79 |
| reduced | nfet_w10_l15 | -31.8% | 1.80 |
| reduced | nfet_w0.84_l0.15 | -51.8% | 0.85 |
| reduced | nfet_w2_l0.5 | -39.6% | 0.85 |
| reduced | pfet_w0.42_l0.15 | -33.8% | 1.02 |
| reduced | pfet_w0.42_l1.5 | -32.5% | 1.80 |
| reduced | pfet_w0.42_l15 | -34.9% | 1.80 |
| reduced | pfet_w10_l0.15 | -41.5% | 0.82 |
| reduced | pfet_w10_l1.5 | -33.0% | 1.80 |
| reduced | pfet_w10_l15 | -33.7% | 1.80 |
| reduced | pfet_w0.84_l0.15 | -39.6% | 0.80 |
| reduced | pfet_w2_l0.5 | -31.2% | 1.49 |
| full | nfet_w0.42_l0.15 | -29.4% | 0.88 |
| full | nfet_w0.42_l1.5 | +31.1% | 0.62 |
| full | nfet_w0.42_l15 | +48.2% | 0.59 |
| full | nfet_w10_l0.15 | -34.8% | 0.81 |
| full | nfet_w10_l1.5 | +32.3% | 0.62 |
| full | nfet_w10_l15 | +47.8% | 0.59 |
| full | nfet_w0.84_l0.15 | -33.7% | 0.86 |
| full | pfet_w0.42_l0.15 | +67.3% | 0.67 |
| full | pfet_w0.42_l1.5 | +57.2% | 0.95 |
| full | pfet_w0.42_l15 | +39.3% | 0.95 |
| full | pfet_w10_l0.15 | +33.1% | 0.59 |
| full | pfet_w10_l1.5 | +72.2% | 1.06 |
| full | pfet_w10_l15 | +67.8% | 1.08 |
| full | pfet_w0.84_l0.15 | +24.7% | 0.56 |
| full | pfet_w2_l0.5 | +72.1% | 0.97 |
| area law | nfet_w0.42_l0.15 | -56.9% | 0.87 |
| area law | nfet_w0.42_l1.5 | -57.2% | 0.73 |
| area law | nfet_w0.42_l15 | -43.9% | 1.80 |
| area law | nfet_w10_l0.15 | -52.1% | 0.79 |
| area law | nfet_w10_l1.5 | -32.0% | 0.76 |
| area law | nfet_w10_l15 | +96.5% | 0.59 |
| area law | nfet_w0.84_l0.15 | -55.1% | 0.83 |
| area law | nfet_w2_l0.5 | -52.7% | 0.80 |
| area law | pfet_w0.42_l0.15 | -63.1% | 0.83 |
| area law | pfet_w0.42_l1.5 | -56.8% | 1.14 |
| area law | pfet_w0.42_l15 | -35.6% | 1.80 |
| area law | pfet_w10_l0.15 | -40.5% | 0.78 |
| area law | pfet_w10_l1.5 | -34.7% | 1.80 |
| area law | pfet_w10_l15 | +127.2% | 1.08 |
| area law | pfet_w0.84_l0.15 | -52.8% | 0.71 |
| area law | pfet_w2_l0.5 | -56.1% | 1.16 |

## Sampling intervals

An interval holds the middle 95% of a figure over 1000 resamples of the 200 samples, each drawn with replacement from numpy seed 1. For the full prediction a resample recomputes the spreads, CoVs and correlations, and the sensitivities at its own means. For Monte Carlo it recomputes sigma_ID/ID from the Idsat of the same resampled samples. Both are given at the three steps that signoff checks.

The interval of the prediction resamples the project's own mismatch samples, so it gives the prediction's sampling error given those samples and not its error against the kit. Signoff's Monte Carlo of 1000 samples at the same steps is the independent check. Where the two intervals do not overlap, the gap between prediction and Monte Carlo is larger than the sampling of these samples explains.

| Size | Step | VG (V) | Full | Full interval | Monte Carlo | Monte Carlo interval | Overlap |
|---|---|---:|---:|---|---:|---|---|
| nfet_w0.42_l0.15 | lowest | 0.87 | 0.3327 | 0.2936 to 0.3669 | 0.4707 | 0.4200 to 0.5137 | no |
| nfet_w0.42_l0.15 | VG_ref | 1.50 | 0.1034 | 0.09170 to 0.1137 | 0.1044 | 0.09276 to 0.1147 | yes |
| nfet_w0.42_l0.15 | VDD | 1.80 | 0.08335 | 0.07397 to 0.09167 | 0.07638 | 0.06779 to 0.08394 | yes |
| nfet_w0.42_l1.5 | lowest | 0.62 | 0.1630 | 0.1462 to 0.1782 | 0.1243 | 0.1116 to 0.1362 | no |
| nfet_w0.42_l1.5 | VG_ref | 1.50 | 0.01560 | 0.01404 to 0.01706 | 0.01575 | 0.01417 to 0.01724 | yes |
| nfet_w0.42_l1.5 | VDD | 1.80 | 0.01235 | 0.01112 to 0.01350 | 0.01251 | 0.01126 to 0.01369 | yes |
| nfet_w0.42_l15 | lowest | 0.59 | 0.05142 | 0.04623 to 0.05601 | 0.03469 | 0.03126 to 0.03767 | no |
| nfet_w0.42_l15 | VG_ref | 1.50 | 0.004371 | 0.003931 to 0.004760 | 0.004398 | 0.003957 to 0.004788 | yes |
| nfet_w0.42_l15 | VDD | 1.80 | 0.003411 | 0.003068 to 0.003715 | 0.003601 | 0.003240 to 0.003921 | yes |
| nfet_w10_l0.15 | lowest | 0.66 | 0.06135 | 0.05501 to 0.06753 | 0.06779 | 0.06060 to 0.07479 | yes |
| nfet_w10_l0.15 | VG_ref | 1.50 | 0.006862 | 0.006159 to 0.007548 | 0.006922 | 0.006211 to 0.007616 | yes |
| nfet_w10_l0.15 | VDD | 1.80 | 0.005601 | 0.005027 to 0.006160 | 0.005270 | 0.004729 to 0.005798 | yes |
| nfet_w10_l1.5 | lowest | 0.62 | 0.02174 | 0.01943 to 0.02395 | 0.01643 | 0.01469 to 0.01813 | no |
| nfet_w10_l1.5 | VG_ref | 1.50 | 0.001945 | 0.001739 to 0.002144 | 0.001966 | 0.001757 to 0.002167 | yes |
| nfet_w10_l1.5 | VDD | 1.80 | 0.001547 | 0.001383 to 0.001705 | 0.001558 | 0.001393 to 0.001717 | yes |
| nfet_w10_l15 | lowest | 0.59 | 0.007051 | 0.006346 to 0.007650 | 0.004772 | 0.004295 to 0.005178 | no |
| nfet_w10_l15 | VG_ref | 1.50 | 0.0006020 | 0.0005417 to 0.0006532 | 0.0006059 | 0.0005452 to 0.0006574 | yes |
| nfet_w10_l15 | VDD | 1.80 | 0.0004726 | 0.0004252 to 0.0005128 | 0.0004959 | 0.0004462 to 0.0005380 | yes |
| nfet_w0.84_l0.15 | lowest | 0.75 | 0.2373 | 0.2165 to 0.2584 | 0.3121 | 0.2843 to 0.3375 | no |
| nfet_w0.84_l0.15 | VG_ref | 1.50 | 0.04026 | 0.03673 to 0.04373 | 0.04072 | 0.03715 to 0.04421 | yes |
| nfet_w0.84_l0.15 | VDD | 1.80 | 0.03216 | 0.02934 to 0.03492 | 0.02953 | 0.02695 to 0.03207 | yes |
| nfet_w2_l0.5 | lowest | 0.68 | 0.08753 | 0.07848 to 0.09529 | 0.07513 | 0.06732 to 0.08194 | yes |
| nfet_w2_l0.5 | VG_ref | 1.50 | 0.009134 | 0.008190 to 0.009946 | 0.009265 | 0.008306 to 0.01009 | yes |
| nfet_w2_l0.5 | VDD | 1.80 | 0.007249 | 0.006500 to 0.007894 | 0.007046 | 0.006316 to 0.007676 | yes |
| pfet_w0.42_l0.15 | lowest | 0.67 | 0.5092 | 0.4635 to 0.5517 | 0.3043 | 0.2760 to 0.3300 | no |
| pfet_w0.42_l0.15 | VG_ref | 1.50 | 0.04794 | 0.04352 to 0.05181 | 0.04829 | 0.04395 to 0.05219 | yes |
| pfet_w0.42_l0.15 | VDD | 1.80 | 0.03761 | 0.03413 to 0.04063 | 0.03825 | 0.03480 to 0.04132 | yes |
| pfet_w0.42_l1.5 | lowest | 0.95 | 0.1747 | 0.1566 to 0.1920 | 0.1112 | 0.09961 to 0.1219 | no |
| pfet_w0.42_l1.5 | VG_ref | 1.50 | 0.02402 | 0.02149 to 0.02642 | 0.02471 | 0.02213 to 0.02718 | yes |
| pfet_w0.42_l1.5 | VDD | 1.80 | 0.01608 | 0.01438 to 0.01769 | 0.01678 | 0.01502 to 0.01847 | yes |
| pfet_w0.42_l15 | lowest | 0.95 | 0.04336 | 0.03884 to 0.04799 | 0.03112 | 0.02792 to 0.03446 | no |
| pfet_w0.42_l15 | VG_ref | 1.50 | 0.006739 | 0.006042 to 0.007456 | 0.006909 | 0.006197 to 0.007648 | yes |
| pfet_w0.42_l15 | VDD | 1.80 | 0.004493 | 0.004029 to 0.004971 | 0.004765 | 0.004274 to 0.005273 | yes |
| pfet_w10_l0.15 | lowest | 0.59 | 0.08511 | 0.07706 to 0.09297 | 0.06393 | 0.05779 to 0.06990 | no |
| pfet_w10_l0.15 | VG_ref | 1.50 | 0.007281 | 0.006575 to 0.007947 | 0.007352 | 0.006641 to 0.008022 | yes |
| pfet_w10_l0.15 | VDD | 1.80 | 0.005773 | 0.005213 to 0.006301 | 0.005864 | 0.005297 to 0.006398 | yes |
| pfet_w10_l1.5 | lowest | 1.06 | 0.04093 | 0.03684 to 0.04487 | 0.02377 | 0.02137 to 0.02606 | no |
| pfet_w10_l1.5 | VG_ref | 1.50 | 0.006054 | 0.005445 to 0.006637 | 0.006300 | 0.005668 to 0.006907 | yes |
| pfet_w10_l1.5 | VDD | 1.80 | 0.003785 | 0.003404 to 0.004150 | 0.004008 | 0.003605 to 0.004393 | yes |
| pfet_w10_l15 | lowest | 1.08 | 0.01238 | 0.01122 to 0.01365 | 0.007377 | 0.006688 to 0.008140 | no |
| pfet_w10_l15 | VG_ref | 1.50 | 0.001979 | 0.001795 to 0.002182 | 0.002062 | 0.001870 to 0.002273 | yes |
| pfet_w10_l15 | VDD | 1.80 | 0.001216 | 0.001103 to 0.001340 | 0.001301 | 0.001180 to 0.001435 | yes |
| pfet_w0.84_l0.15 | lowest | 0.56 | 0.2678 | 0.2412 to 0.2941 | 0.2148 | 0.1880 to 0.2402 | no |
| pfet_w0.84_l0.15 | VG_ref | 1.50 | 0.02449 | 0.02199 to 0.02694 | 0.02470 | 0.02215 to 0.02720 | yes |
| pfet_w0.84_l0.15 | VDD | 1.80 | 0.01952 | 0.01753 to 0.02147 | 0.02037 | 0.01826 to 0.02244 | yes |
| pfet_w2_l0.5 | lowest | 0.97 | 0.1612 | 0.1440 to 0.1788 | 0.09368 | 0.08350 to 0.1050 | no |
| pfet_w2_l0.5 | VG_ref | 1.50 | 0.02016 | 0.01801 to 0.02242 | 0.02079 | 0.01858 to 0.02312 | yes |
| pfet_w2_l0.5 | VDD | 1.80 | 0.01354 | 0.01210 to 0.01507 | 0.01391 | 0.01242 to 0.01547 | yes |

The intervals overlap at 34 of 48 checked steps. They lie apart at nfet_w0.42_l0.15 at 0.87 V, nfet_w0.42_l1.5 at 0.62 V, nfet_w0.42_l15 at 0.59 V, nfet_w10_l1.5 at 0.62 V, nfet_w10_l15 at 0.59 V, nfet_w0.84_l0.15 at 0.75 V, pfet_w0.42_l0.15 at 0.67 V, pfet_w0.42_l1.5 at 0.95 V, pfet_w0.42_l15 at 0.95 V, pfet_w10_l0.15 at 0.59 V, pfet_w10_l1.5 at 1.06 V, pfet_w10_l15 at 1.08 V, pfet_w0.84_l0.15 at 0.56 V and pfet_w2_l0.5 at 0.97 V.

## Area laws

Each law is fitted on the area-law sizes and judged at every size of its type. The columns are W/L in um. A fitted size gives the residual of the fit and an unseen size gives the error of the law, both as the law's value over the Monte Carlo value, less one. An SD law is fitted on the SD and a CoV law on the CoV. A law is written to the model only where it lies within 20% at every fitted and unseen size.

Each parameter is fitted with lmfit and given with its standard error, which lmfit takes from the covariance of the fit scaled by the reduced chi-square of the residuals. Where lmfit cannot estimate it, the table says not estimated.

| Type | Parameter | Law | Basis | Parameters ± standard error | 0.42/0.15 | 0.42/1.5 | 0.42/15 | 10/0.15 | 10/1.5 | 10/15 | 0.84/0.15 unseen | 2/0.5 unseen | Worst | Written |
|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| nfet | Vth0 | area | CoV | A = 0.007083 ± 0.001049 | -60.9% | -27.8% | -20.0% | +3.8% | +22.9% | +22.7% | -34.6% | +8.5% | -60.9% at 0.42/0.15 | no |
| nfet | Vth0 | area | SD | A = 0.004157 ± 0.0007035 | -69.7% | -28.2% | -15.1% | -14.8% | +22.3% | +30.4% | -48.7% | -2.2% | -69.7% at 0.42/0.15 | no |
| nfet | Vth0 | geometry | CoV | A = 0.005575 ± 6.387e-05, B = 0.2472 ± 0.01114, C = 0.02331 ± 0.003445, D = 0.04875 ± 0.003207 | +0.2% | -1.1% | +1.0% | -0.2% | +1.0% | -0.8% | +6.7% | +5.3% | +6.7% at 0.84/0.15 | yes |
| nfet | Vth0 | geometry | SD | A = 0.003127 ± 6.937e-05, B = 0.2432 ± 0.02121, C = 0.07030 ± 0.008490, D = 0.05658 ± 0.006590 | +0.4% | -2.7% | +2.2% | +0.0% | -1.0% | +1.0% | +5.8% | -0.6% | +5.8% at 0.84/0.15 | yes |
| nfet | DIBL | area | CoV | A = 0.0001793 ± 4.486e-05 | -18.3% | -32.0% | -53.7% | -68.4% | -35.0% | +64.4% | -20.4% | -64.5% | -68.4% at 10/0.15 | no |
| nfet | DIBL | area | SD | A = 7.052e-06 ± 2.487e-06 | -64.0% | -49.8% | -54.2% | -86.6% | -41.0% | +65.6% | -65.9% | -70.8% | -86.6% at 10/0.15 | no |
| nfet | DIBL | geometry | CoV | A = 0.0001200 ± 4.297e-05, B = 0.4522 ± 0.3791, C = 0.5581 ± 0.3844, D = -0.05129 ± 0.007673 | -0.4% | +19.1% | -33.8% | +0.6% | -37.9% | +19.2% | +129.4% | -41.6% | +129.4% at 0.84/0.15 | no |
| nfet | DIBL | geometry | SD | A = 4.319e-06 ± 1.451e-06, B = 0.4391 ± 0.3183, C = 1.608 ± 0.8799, D = -0.05111 ± 0.006310 | -0.4% | +19.8% | -37.0% | -3.0% | -22.1% | +17.2% | +121.5% | -12.8% | +121.5% at 0.84/0.15 | no |
| nfet | r_c | length | CoV | A = 0.0001126 ± 5.622e-05 | -97.9% | -92.5% | -73.8% | -70.2% | -48.3% | +49.6% | -94.4% | -85.5% | -97.9% at 0.42/0.15 | no |
| pfet | Vth0 | area | CoV | A = 0.005717 ± 0.0003827 | -27.6% | -8.0% | +16.0% | -9.9% | +7.1% | +9.2% | -15.4% | -5.5% | -27.6% at 0.42/0.15 | no |
| pfet | Vth0 | area | SD | A = 0.005347 ± 0.0001818 | -6.1% | -7.4% | +14.4% | +3.6% | -4.0% | -3.9% | +6.4% | -7.8% | +14.4% at 0.42/15 | yes |
| pfet | DIBL | area | CoV | A = 0.0001964 ± 6.787e-05 | -58.1% | -74.0% | -93.5% | +54.0% | -42.8% | -9.9% | -62.9% | -42.3% | -93.5% at 0.42/15 | no |
| pfet | DIBL | area | SD | A = 1.723e-05 ± 5.454e-06 | -69.4% | -60.4% | -90.5% | -28.4% | -2.0% | +50.5% | -81.8% | -13.8% | -90.5% at 0.42/15 | no |
| pfet | r_c | length | CoV | A = 6.329e-05 ± 2.914e-05 | -94.7% | -90.6% | -65.3% | -60.4% | -52.7% | +54.9% | -87.8% | -86.9% | -94.7% at 0.42/0.15 | no |

Every law was fitted.

The area-law form takes the written law of each parameter with the least worst error, else the thesis's law, which is the first of its parameter in the table above.

| Type | Vth0 | DIBL | r_c |
|---|---|---|---|
| nfet | geometry_sd | area_cov | length_cov |
| pfet | area_sd | area_cov | length_cov |

## Variance split

Shares of the full variance held by the terms of Vth0, DIBL and r_c and by all covariance terms together, at the three steps that signoff checks: the lowest step above threshold, the step nearest VG_ref and the step at VDD.

| Size | Step | VG (V) | Vth0 | DIBL | r_c | Covariance |
|---|---|---:|---:|---:|---:|---:|
| nfet_w0.42_l0.15 | lowest | 0.87 | +35.7% | +0.0% | +16.1% | +48.2% |
| nfet_w0.42_l0.15 | VG_ref | 1.50 | +34.0% | +0.0% | +17.3% | +48.7% |
| nfet_w0.42_l0.15 | VDD | 1.80 | +29.6% | +0.0% | +20.7% | +49.7% |
| nfet_w0.42_l1.5 | lowest | 0.62 | +12.8% | +0.0% | +41.0% | +46.2% |
| nfet_w0.42_l1.5 | VG_ref | 1.50 | +21.7% | +0.0% | +28.4% | +50.0% |
| nfet_w0.42_l1.5 | VDD | 1.80 | +20.5% | +0.0% | +29.7% | +49.8% |
| nfet_w0.42_l15 | lowest | 0.59 | +12.2% | +0.0% | +42.0% | +45.7% |
| nfet_w0.42_l15 | VG_ref | 1.50 | +19.2% | +0.0% | +31.3% | +49.5% |
| nfet_w0.42_l15 | VDD | 1.80 | +18.8% | +0.0% | +31.8% | +49.4% |
| nfet_w10_l0.15 | lowest | 0.66 | +33.6% | +0.0% | +16.7% | +49.6% |
| nfet_w10_l0.15 | VG_ref | 1.50 | +37.2% | +0.0% | +14.3% | +48.5% |
| nfet_w10_l0.15 | VDD | 1.80 | +32.3% | +0.0% | +17.7% | +50.0% |
| nfet_w10_l1.5 | lowest | 0.62 | +14.0% | +0.0% | +38.9% | +47.1% |
| nfet_w10_l1.5 | VG_ref | 1.50 | +20.9% | +0.0% | +29.2% | +49.9% |
| nfet_w10_l1.5 | VDD | 1.80 | +19.4% | +0.0% | +31.0% | +49.6% |
| nfet_w10_l15 | lowest | 0.59 | +11.7% | +0.0% | +43.2% | +45.1% |
| nfet_w10_l15 | VG_ref | 1.50 | +18.1% | +0.0% | +33.0% | +49.0% |
| nfet_w10_l15 | VDD | 1.80 | +17.5% | +0.0% | +33.8% | +48.8% |
| nfet_w0.84_l0.15 | lowest | 0.75 | +33.3% | +0.0% | +17.7% | +49.0% |
| nfet_w0.84_l0.15 | VG_ref | 1.50 | +38.3% | +0.0% | +14.3% | +47.4% |
| nfet_w0.84_l0.15 | VDD | 1.80 | +34.1% | +0.0% | +17.1% | +48.8% |
| nfet_w2_l0.5 | lowest | 0.68 | +17.8% | +0.0% | +32.9% | +49.3% |
| nfet_w2_l0.5 | VG_ref | 1.50 | +24.8% | +0.0% | +24.7% | +50.5% |
| nfet_w2_l0.5 | VDD | 1.80 | +22.5% | +0.0% | +27.1% | +50.4% |
| pfet_w0.42_l0.15 | lowest | 0.67 | +7.3% | +0.0% | +52.6% | +40.1% |
| pfet_w0.42_l0.15 | VG_ref | 1.50 | +22.6% | +0.0% | +26.6% | +50.7% |
| pfet_w0.42_l0.15 | VDD | 1.80 | +21.7% | +0.0% | +27.6% | +50.6% |
| pfet_w0.42_l1.5 | lowest | 0.95 | +11.2% | +0.0% | +43.8% | +45.1% |
| pfet_w0.42_l1.5 | VG_ref | 1.50 | +20.2% | +0.0% | +29.7% | +50.1% |
| pfet_w0.42_l1.5 | VDD | 1.80 | +21.6% | +0.0% | +28.0% | +50.4% |
| pfet_w0.42_l15 | lowest | 0.95 | +15.2% | +0.1% | +34.0% | +50.7% |
| pfet_w0.42_l15 | VG_ref | 1.50 | +17.5% | +0.1% | +30.5% | +51.9% |
| pfet_w0.42_l15 | VDD | 1.80 | +18.6% | +0.1% | +29.0% | +52.3% |
| pfet_w10_l0.15 | lowest | 0.59 | +18.2% | +0.0% | +32.4% | +49.3% |
| pfet_w10_l0.15 | VG_ref | 1.50 | +31.8% | +0.0% | +18.6% | +49.6% |
| pfet_w10_l0.15 | VDD | 1.80 | +30.3% | +0.0% | +19.8% | +49.9% |
| pfet_w10_l1.5 | lowest | 1.06 | +10.4% | +0.0% | +45.7% | +43.9% |
| pfet_w10_l1.5 | VG_ref | 1.50 | +18.7% | +0.0% | +31.9% | +49.4% |
| pfet_w10_l1.5 | VDD | 1.80 | +20.0% | +0.0% | +30.2% | +49.7% |
| pfet_w10_l15 | lowest | 1.08 | +10.9% | +0.0% | +44.6% | +44.4% |
| pfet_w10_l15 | VG_ref | 1.50 | +18.7% | +0.0% | +32.0% | +49.3% |
| pfet_w10_l15 | VDD | 1.80 | +20.2% | +0.0% | +30.1% | +49.7% |
| pfet_w0.84_l0.15 | lowest | 0.56 | +14.7% | +0.0% | +36.4% | +48.8% |
| pfet_w0.84_l0.15 | VG_ref | 1.50 | +28.8% | +0.0% | +19.8% | +51.3% |
| pfet_w0.84_l0.15 | VDD | 1.80 | +27.7% | +0.0% | +20.8% | +51.5% |
| pfet_w2_l0.5 | lowest | 0.97 | +9.3% | +0.0% | +47.9% | +42.7% |
| pfet_w2_l0.5 | VG_ref | 1.50 | +19.7% | +0.0% | +30.6% | +49.7% |
| pfet_w2_l0.5 | VDD | 1.80 | +20.4% | +0.0% | +29.7% | +49.8% |

Vth0 and r_c move together on sky130, with a correlation of 0.998 or more in magnitude at every size, because both follow the one delvto draw of each transistor. The split is therefore not a separation of causes.

## Deck time

Measured by `axmis deck-time --samples 20 --library-samples 1` at commit 5c580d8 on core 7. The sample deck holds the 16 devices of the study with the mismatch section written out as .include lines, and its median wall time over the 20 seeds from 100001 is 0.925 s (least 0.704 s, greatest 1.148 s). The first seed was also run as one deck a device that loads the section with .lib, which took 127.81 s for the 16 devices, 138 times the median sample deck. Every time is the wall time of ngspice, one run at a time. The machine's load average was 1.0 at the start and 1.0 at the end.

| Seed | Sample deck (s) | 16 one-device decks with .lib (s) |
|---:|---:|---:|
| 100001 | 1.117 | 127.81 |
| 100002 | 0.945 | not run |
| 100003 | 0.812 | not run |
| 100004 | 0.843 | not run |
| 100005 | 0.704 | not run |
| 100006 | 0.811 | not run |
| 100007 | 0.874 | not run |
| 100008 | 1.007 | not run |
| 100009 | 0.854 | not run |
| 100010 | 0.899 | not run |
| 100011 | 0.955 | not run |
| 100012 | 0.905 | not run |
| 100013 | 0.901 | not run |
| 100014 | 0.852 | not run |
| 100015 | 1.148 | not run |
| 100016 | 0.992 | not run |
| 100017 | 0.988 | not run |
| 100018 | 1.001 | not run |
| 100019 | 1.011 | not run |
| 100020 | 0.967 | not run |
| Median | 0.925 | 127.81 |

The Idsat curve at VD = VDD of nfet_w0.42_l0.15, the first device and the only one whose draw is the same in both ways, differs by at most 2.3e-09 relative between them.

## Pending rows

These 19 rows of this run go into signoff/pending.

```
miss:sigma_id/sky130_tt_1p80v_24p85c/nfet_w0.42_l0.15 full prediction off by -29.4% at VG = 0.88 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 100001
miss:sigma_id/sky130_tt_1p80v_24p85c/nfet_w0.42_l1.5 full prediction off by +31.1% at VG = 0.62 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 100001
miss:sigma_id/sky130_tt_1p80v_24p85c/nfet_w0.42_l15 full prediction off by +48.2% at VG = 0.59 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 100001
miss:sigma_id/sky130_tt_1p80v_24p85c/nfet_w10_l0.15 full prediction off by -34.8% at VG = 0.81 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 100001
miss:sigma_id/sky130_tt_1p80v_24p85c/nfet_w10_l1.5 full prediction off by +32.3% at VG = 0.62 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 100001
miss:sigma_id/sky130_tt_1p80v_24p85c/nfet_w10_l15 full prediction off by +47.8% at VG = 0.59 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 100001
miss:sigma_id/sky130_tt_1p80v_24p85c/nfet_w0.84_l0.15 full prediction off by -33.7% at VG = 0.86 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 100001
miss:sigma_id/sky130_tt_1p80v_24p85c/pfet_w0.42_l0.15 full prediction off by +67.3% at VG = 0.67 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 100001
miss:sigma_id/sky130_tt_1p80v_24p85c/pfet_w0.42_l1.5 full prediction off by +57.2% at VG = 0.95 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 100001
miss:sigma_id/sky130_tt_1p80v_24p85c/pfet_w0.42_l15 full prediction off by +39.3% at VG = 0.95 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 100001
miss:sigma_id/sky130_tt_1p80v_24p85c/pfet_w10_l0.15 full prediction off by +33.1% at VG = 0.59 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 100001
miss:sigma_id/sky130_tt_1p80v_24p85c/pfet_w10_l1.5 full prediction off by +72.2% at VG = 1.06 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 100001
miss:sigma_id/sky130_tt_1p80v_24p85c/pfet_w10_l15 full prediction off by +67.8% at VG = 1.08 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 100001
miss:sigma_id/sky130_tt_1p80v_24p85c/pfet_w0.84_l0.15 full prediction off by +24.7% at VG = 0.56 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 100001
miss:sigma_id/sky130_tt_1p80v_24p85c/pfet_w2_l0.5 full prediction off by +72.1% at VG = 0.97 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 100001
miss:area_law/sky130_tt_1p80v_24p85c/nfet/dibl no law within 20% at every size: area_cov worst -68.4% at nfet_w10_l0.15; area_sd worst -86.6% at nfet_w10_l0.15; geometry_cov worst +129.4% at nfet_w0.84_l0.15; geometry_sd worst +121.5% at nfet_w0.84_l0.15, axmis mismatch, 200 samples from seed 100001
miss:area_law/sky130_tt_1p80v_24p85c/nfet/rc no law within 20% at every size: length_cov worst -97.9% at nfet_w0.42_l0.15, axmis mismatch, 200 samples from seed 100001
miss:area_law/sky130_tt_1p80v_24p85c/pfet/dibl no law within 20% at every size: area_cov worst -93.5% at pfet_w0.42_l15; area_sd worst -90.5% at pfet_w0.42_l15, axmis mismatch, 200 samples from seed 100001
miss:area_law/sky130_tt_1p80v_24p85c/pfet/rc no law within 20% at every size: length_cov worst -94.7% at pfet_w0.42_l0.15, axmis mismatch, 200 samples from seed 100001
```
