# Mismatch at sky130_tt_1p80v_24p85c

Monte Carlo mismatch of nfet_01v8 and pfet_01v8 with section tt_mm of the sky130 models, at 1.8 V and 24.85 C. Made by `axmis mismatch` and `axmis report` from axmis.toml at commit 9ffc06e, with 200 samples from seed 100001. Pfet figures are magnitudes of a mirrored sweep. The only mismatch parameter of sky130 is the BSIM4 instance parameter delvto, which is what the kit varies, so every per-transistor parameter moves with it.

## Sizes

The error of a form is its predicted sigma_ID/ID divided by the Monte Carlo sigma_ID/ID, less one, at each gate step above threshold in every sample. The worst error is the largest in magnitude, given with its gate voltage (a magnitude for pfets). The reduced form keeps the variance terms of Vth0, DIBL and r_c alone, the full form adds their covariance terms, and the area-law form is the full form with each CoV taken from an area law. The corrected form draws 20000 parameter vectors of each size from its means and covariance (numpy seed 2006), moves the nominal VD = VDD curve to each draw's threshold x = Vth0 - DIBL VD, and scales the current by the part of the draw's r_c that the move does not explain, through G(r) = (1 - r)/(1 + r). The nominal sweep for it ran on to 2.06 V.

A spread is marked below floor where its SD is less than the floor of its size and parameter. The floor is the SD of the nominal device's figure over four phases of the coarse gate grid. A spread below it lies within the scatter of the method itself.

| Size | Vth0 mean (V) | Vth0 SD (V) | Vth0 CoV | DIBL CoV | r_c CoV | Corr. Vth0-DIBL | Corr. Vth0-r_c | Corr. DIBL-r_c | Worst reduced | Worst full | Worst area law | Worst corrected | In sigma_ID model | In corrected model |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---|
| nfet_w0.42_l0.15 | 0.7563 | 0.05460 | 0.07220 | 0.0001500 | 0.03434 | 0.9965 | 0.9979 | 0.9994 | -39.0% at 0.95 V | -22.1% at 0.95 V | -41.8% at 0.95 V | -1.4% at 0.95 V | no | yes |
| nfet_w0.42_l1.5 | 0.5908 | 0.007297 | 0.01235 | 1.363e-05 | 0.001005 | -0.9779 | 1.0000 | -0.9782 | -32.8% at 0.79 V | -6.1% at 0.79 V | -50.1% at 1.80 V | -3.8% at 1.80 V | yes | yes |
| nfet_w0.42_l15 | 0.5530 | 0.001951 | 0.003528 | 0.0005897 | 2.910e-05 | 0.9833 | 1.0000 | 0.9837 | -32.8% at 1.80 V | +15.1% at 0.66 V | -42.2% at 1.80 V | -4.6% at 1.80 V | yes | yes |
| nfet_w10_l0.15 | 0.7148 | 0.003984 | 0.005573 | 7.167e-05 | 0.002511 | -0.9990 | 0.9999 | -0.9993 | -37.9% at 0.87 V | -24.0% at 0.86 V | -35.1% at 0.87 V | -2.7% at 1.80 V | no | yes |
| nfet_w10_l1.5 | 0.5899 | 0.0008779 | 0.001488 | 1.106e-05 | 0.0001469 (below floor) | -0.9569 | 1.0000 | -0.9570 | -32.2% at 0.80 V | -5.3% at 0.79 V | -26.8% at 1.80 V | +3.0% at 1.05 V | yes | yes |
| nfet_w10_l15 | 0.5524 | 0.0002604 | 0.0004713 | 1.388e-05 | 5.092e-06 (below floor) | -0.6800 | 1.0000 | -0.6800 | -32.1% at 1.80 V | +16.5% at 0.65 V | +40.2% at 0.65 V | +3.8% at 1.00 V | yes | yes |
| nfet_w0.84_l0.15 | 0.7484 | 0.02285 | 0.03053 | 1.953e-05 | 0.01290 | 0.9872 | 0.9997 | 0.9908 | -40.3% at 0.91 V | -25.7% at 0.90 V | -38.4% at 0.92 V | -0.2% at 0.94 V | no | yes |
| nfet_w2_l0.5 | 0.6510 | 0.004250 | 0.006528 | 0.0001169 | 0.001566 | 0.9993 | 1.0000 | 0.9993 | -35.5% at 0.89 V | -11.4% at 0.87 V | -41.0% at 1.80 V | -3.0% at 1.80 V | yes | yes |
| pfet_w0.42_l0.15 | 0.7217 | 0.02270 | 0.03145 | 0.001715 | 0.008192 | 0.9997 | 0.9998 | 1.0000 | -34.0% at 0.95 V | -7.5% at 0.95 V | -50.8% at 1.80 V | -12.5% at 1.80 V | yes | yes |
| pfet_w0.42_l1.5 | 0.9291 | 0.007276 | 0.007831 | 0.0004094 | 0.0004520 | -0.9961 | 1.0000 | -0.9962 | -32.4% at 1.80 V | +14.0% at 1.05 V | -49.8% at 1.80 V | -1.9% at 1.05 V | yes | yes |
| pfet_w0.42_l15 | 0.9486 | 0.001862 | 0.001963 | 0.0008393 | 1.311e-05 (below floor) | 0.9999 | 1.0000 | 0.9999 | -33.2% at 1.80 V | +17.9% at 1.05 V | -32.0% at 1.80 V | -9.4% at 1.05 V | yes | yes |
| pfet_w10_l0.15 | 0.8135 | 0.004214 | 0.005180 | 0.0004645 | 0.001075 | 0.9999 | 1.0000 | 1.0000 | -34.0% at 0.87 V | -13.1% at 0.85 V | -28.4% at 0.88 V | -14.7% at 1.80 V | yes | yes |
| pfet_w10_l1.5 | 1.0431 | 0.001438 | 0.001379 | 0.0002631 | 9.002e-05 (below floor) | -0.9144 | 1.0000 | -0.9143 | -33.4% at 1.80 V | +17.1% at 1.15 V | -32.5% at 1.80 V | -0.9% at 1.80 V | yes | yes |
| pfet_w10_l15 | 1.0635 | 0.0004544 | 0.0004273 | 2.730e-05 | 2.742e-06 (below floor) | -0.3600 | 1.0000 | -0.3596 | -34.1% at 1.80 V | +19.9% at 1.16 V | +40.0% at 1.16 V | -0.5% at 1.16 V | yes | yes |
| pfet_w0.84_l0.15 | 0.7438 | 0.01416 | 0.01904 | 0.001499 | 0.003611 | 0.9992 | 0.9999 | 0.9996 | -33.9% at 0.83 V | -10.9% at 0.81 V | -37.6% at 1.80 V | -16.8% at 1.80 V | yes | yes |
| pfet_w2_l0.5 | 0.9581 | 0.005799 | 0.006053 | 6.532e-06 | 0.0009743 | 0.3227 | 1.0000 | 0.3212 | -31.8% at 1.36 V | +11.8% at 1.07 V | -48.7% at 1.80 V | -1.7% at 1.80 V | yes | yes |

13 of 16 sizes are in the sigma_ID model, which holds the sizes whose full prediction lies within 20% of Monte Carlo at every step above threshold, and 16 are in the corrected model, which holds them by the same rule on the corrected form. The plot build/reports/mismatch_sky130_tt_1p80v_24p85c_sigma_id.png shows the reduced, full and corrected predictions against Monte Carlo for every size.

## Forms

The worst error of a form is the largest in magnitude over every size that the form predicts, and a size counts as within 20% where the form's worst error at that size lies within it.

| Form | Worst error | Size | VG (V) | Sizes within 20% |
|---|---:|---|---:|---:|
| reduced | -40.3% | nfet_w0.84_l0.15 | 0.91 | 0 of 16 |
| full | -25.7% | nfet_w0.84_l0.15 | 0.90 | 13 of 16 |
| area law | -50.8% | pfet_w0.42_l0.15 | 1.80 | 0 of 16 |
| corrected | -16.8% | pfet_w0.84_l0.15 | 1.80 | 16 of 16 |

## The full form's miss

Each size is read at the step of the full form's worst error. The exact-overdrive form takes the corrected form's draws through Idsat = W C_eff v_inj (VG - x) G(r_c(VG) r_c / mean r_c), which is the full form's own model without its linearisation, because the draw's relative r_c applies at the step's mean r_c(VG) where the full form takes its r_c sensitivity. Its difference from the full form is therefore the curvature in Vov (and in G) that the first order leaves out. The corrected form lets r_c follow the overdrive along the nominal curve, so its further difference is the part that comes from r_c(VG). Both parts are in points of error.

| Size | VG (V) | Full | Exact overdrive | Corrected | Curvature in Vov | r_c(VG) |
|---|---:|---:|---:|---:|---:|---:|
| nfet_w0.42_l0.15 | 0.95 | -22.1% | -23.0% | -1.4% | -0.9 | +21.5 |
| nfet_w0.42_l1.5 | 0.79 | -6.1% | -6.2% | +1.9% | -0.1 | +8.1 |
| nfet_w0.42_l15 | 0.66 | +15.1% | +15.0% | +1.2% | -0.1 | -13.7 |
| nfet_w10_l0.15 | 0.86 | -24.0% | -24.1% | +0.7% | -0.1 | +24.8 |
| nfet_w10_l1.5 | 0.79 | -5.3% | -5.3% | +1.5% | -0.0 | +6.8 |
| nfet_w10_l15 | 0.65 | +16.5% | +16.7% | +1.5% | +0.2 | -15.2 |
| nfet_w0.84_l0.15 | 0.90 | -25.7% | -25.9% | -0.2% | -0.2 | +25.7 |
| nfet_w2_l0.5 | 0.87 | -11.4% | -11.6% | +1.3% | -0.1 | +12.8 |
| pfet_w0.42_l0.15 | 0.95 | -7.5% | -7.9% | +3.9% | -0.4 | +11.8 |
| pfet_w0.42_l1.5 | 1.05 | +14.0% | +13.7% | -1.9% | -0.3 | -15.7 |
| pfet_w0.42_l15 | 1.05 | +17.9% | +17.7% | -9.4% | -0.2 | -27.1 |
| pfet_w10_l0.15 | 0.85 | -13.1% | -13.3% | +2.0% | -0.2 | +15.3 |
| pfet_w10_l1.5 | 1.15 | +17.1% | +17.1% | -0.4% | +0.0 | -17.5 |
| pfet_w10_l15 | 1.16 | +19.9% | +20.1% | -0.5% | +0.2 | -20.6 |
| pfet_w0.84_l0.15 | 0.81 | -10.9% | -11.2% | -0.6% | -0.3 | +10.6 |
| pfet_w2_l0.5 | 1.07 | +11.8% | +11.9% | +0.1% | +0.1 | -11.7 |

nfet_w0.42_l0.15 misses by -22.1%. Of that miss, 21.5 points come from r_c(VG) and -0.9 from the curvature in Vov.
nfet_w10_l0.15 misses by -24.0%. Of that miss, 24.8 points come from r_c(VG) and -0.1 from the curvature in Vov.
nfet_w0.84_l0.15 misses by -25.7%. Of that miss, 25.7 points come from r_c(VG) and -0.2 from the curvature in Vov.

A negative share widens the miss instead of closing it.

## Error distribution

Each line counts the steps whose error lies in a 5% bin, from its lower edge up to but not including its upper edge, over every step above threshold of every size.

### Full form

1536 steps. Each # stands for 17 steps, rounded up.

```
 -30.0% to  -25.0% | #                                                  8
 -25.0% to  -20.0% | ###                                                41
 -20.0% to  -15.0% | ##                                                 32
 -15.0% to  -10.0% | ######                                             89
 -10.0% to   -5.0% | #############                                      219
  -5.0% to   +0.0% | ################################################   812
  +0.0% to   +5.0% | ############                                       199
  +5.0% to  +10.0% | #######                                            116
 +10.0% to  +15.0% | #                                                  14
 +15.0% to  +20.0% | #                                                  6
```

### Corrected form

1536 steps. Each # stands for 17 steps, rounded up.

```
 -20.0% to  -15.0% | #                                                  3
 -15.0% to  -10.0% | ##                                                 21
 -10.0% to   -5.0% | ####                                               54
  -5.0% to   +0.0% | ##############################                     509
  +0.0% to   +5.0% | ################################################   813
  +5.0% to  +10.0% | ########                                           136
```

### Reduced form

1536 steps. Each # stands for 15 steps, rounded up.

```
 -45.0% to  -40.0% | #                                                  6
 -40.0% to  -35.0% | #####                                              71
 -35.0% to  -30.0% | #################################################  733
 -30.0% to  -25.0% | ########################################           589
 -25.0% to  -20.0% | ########                                           119
 -20.0% to  -15.0% | #                                                  14
 -15.0% to  -10.0% | #                                                  4
```

## Misses

A size misses in a form where the form's worst error exceeds 20%. The full form decides whether a size enters the sigma_ID model and the corrected form whether it enters the corrected model. The reduced and area-law forms are listed for comparison.

The reduced form misses at 16 of 16 sizes, the full form at 3 of 16, the area-law form at 16 of 16 and the corrected form at 0 of 16.

| Form | Size | Worst error | VG (V) |
|---|---|---:|---:|
| reduced | nfet_w0.42_l0.15 | -39.0% | 0.95 |
| reduced | nfet_w0.42_l1.5 | -32.8% | 0.79 |
| reduced | nfet_w0.42_l15 | -32.8% | 1.80 |
| reduced | nfet_w10_l0.15 | -37.9% | 0.87 |
| reduced | nfet_w10_l1.5 | -32.2% | 0.80 |
| reduced | nfet_w10_l15 | -32.1% | 1.80 |
| reduced | nfet_w0.84_l0.15 | -40.3% | 0.91 |
| reduced | nfet_w2_l0.5 | -35.5% | 0.89 |
| reduced | pfet_w0.42_l0.15 | -34.0% | 0.95 |
| reduced | pfet_w0.42_l1.5 | -32.4% | 1.80 |
| reduced | pfet_w0.42_l15 | -33.2% | 1.80 |
| reduced | pfet_w10_l0.15 | -34.0% | 0.87 |
| reduced | pfet_w10_l1.5 | -33.4% | 1.80 |
| reduced | pfet_w10_l15 | -34.1% | 1.80 |
| reduced | pfet_w0.84_l0.15 | -33.9% | 0.83 |
| reduced | pfet_w2_l0.5 | -31.8% | 1.36 |
| full | nfet_w0.42_l0.15 | -22.1% | 0.95 |
| full | nfet_w10_l0.15 | -24.0% | 0.86 |
| full | nfet_w0.84_l0.15 | -25.7% | 0.90 |
| area law | nfet_w0.42_l0.15 | -41.8% | 0.95 |
| area law | nfet_w0.42_l1.5 | -50.1% | 1.80 |
| area law | nfet_w0.42_l15 | -42.2% | 1.80 |
| area law | nfet_w10_l0.15 | -35.1% | 0.87 |
| area law | nfet_w10_l1.5 | -26.8% | 1.80 |
| area law | nfet_w10_l15 | +40.2% | 0.65 |
| area law | nfet_w0.84_l0.15 | -38.4% | 0.92 |
| area law | nfet_w2_l0.5 | -41.0% | 1.80 |
| area law | pfet_w0.42_l0.15 | -50.8% | 1.80 |
| area law | pfet_w0.42_l1.5 | -49.8% | 1.80 |
| area law | pfet_w0.42_l15 | -32.0% | 1.80 |
| area law | pfet_w10_l0.15 | -28.4% | 0.88 |
| area law | pfet_w10_l1.5 | -32.5% | 1.80 |
| area law | pfet_w10_l15 | +40.0% | 1.16 |
| area law | pfet_w0.84_l0.15 | -37.6% | 1.80 |
| area law | pfet_w2_l0.5 | -48.7% | 1.80 |

## Sampling intervals

An interval holds the middle 95% of a figure over 1000 resamples of the 200 samples, each drawn with replacement from numpy seed 1. For the full prediction a resample recomputes the spreads, CoVs and correlations, and the sensitivities at its own means. For Monte Carlo it recomputes sigma_ID/ID from the Idsat of the same resampled samples. Both are given at the three steps that signoff checks.

The interval of the prediction resamples the project's own mismatch samples, so it gives the prediction's sampling error given those samples and not its error against the kit. Signoff's Monte Carlo of 1000 samples at the same steps is the independent check. Where the two intervals do not overlap, the gap between prediction and Monte Carlo is larger than the sampling of these samples explains.

| Size | Step | VG (V) | Full | Full interval | Monte Carlo | Monte Carlo interval | Overlap |
|---|---|---:|---:|---|---:|---|---|
| nfet_w0.42_l0.15 | lowest | 0.95 | 0.2699 | 0.2386 to 0.2973 | 0.3463 | 0.3081 to 0.3774 | no |
| nfet_w0.42_l0.15 | VG_ref | 1.50 | 0.1035 | 0.09174 to 0.1138 | 0.1044 | 0.09276 to 0.1147 | yes |
| nfet_w0.42_l0.15 | VDD | 1.80 | 0.08237 | 0.07309 to 0.09057 | 0.07638 | 0.06779 to 0.08394 | yes |
| nfet_w0.42_l1.5 | lowest | 0.69 | 0.09598 | 0.08616 to 0.1049 | 0.09409 | 0.08465 to 0.1031 | yes |
| nfet_w0.42_l1.5 | VG_ref | 1.50 | 0.01559 | 0.01404 to 0.01705 | 0.01575 | 0.01417 to 0.01724 | yes |
| nfet_w0.42_l1.5 | VDD | 1.80 | 0.01233 | 0.01110 to 0.01348 | 0.01251 | 0.01126 to 0.01369 | yes |
| nfet_w0.42_l15 | lowest | 0.66 | 0.02964 | 0.02666 to 0.03228 | 0.02576 | 0.02319 to 0.02799 | yes |
| nfet_w0.42_l15 | VG_ref | 1.50 | 0.004369 | 0.003929 to 0.004757 | 0.004398 | 0.003957 to 0.004788 | yes |
| nfet_w0.42_l15 | VDD | 1.80 | 0.003412 | 0.003069 to 0.003715 | 0.003601 | 0.003240 to 0.003921 | yes |
| nfet_w10_l0.15 | lowest | 0.75 | 0.04301 | 0.03856 to 0.04736 | 0.04819 | 0.04313 to 0.05315 | yes |
| nfet_w10_l0.15 | VG_ref | 1.50 | 0.006870 | 0.006166 to 0.007557 | 0.006922 | 0.006211 to 0.007616 | yes |
| nfet_w10_l0.15 | VDD | 1.80 | 0.005531 | 0.004964 to 0.006083 | 0.005270 | 0.004729 to 0.005798 | yes |
| nfet_w10_l1.5 | lowest | 0.69 | 0.01257 | 0.01123 to 0.01385 | 0.01214 | 0.01085 to 0.01339 | yes |
| nfet_w10_l1.5 | VG_ref | 1.50 | 0.001945 | 0.001738 to 0.002143 | 0.001966 | 0.001757 to 0.002167 | yes |
| nfet_w10_l1.5 | VDD | 1.80 | 0.001545 | 0.001381 to 0.001703 | 0.001558 | 0.001393 to 0.001717 | yes |
| nfet_w10_l15 | lowest | 0.65 | 0.004269 | 0.003842 to 0.004632 | 0.003665 | 0.003298 to 0.003976 | yes |
| nfet_w10_l15 | VG_ref | 1.50 | 0.0006017 | 0.0005414 to 0.0006529 | 0.0006059 | 0.0005452 to 0.0006574 | yes |
| nfet_w10_l15 | VDD | 1.80 | 0.0004729 | 0.0004255 to 0.0005131 | 0.0004959 | 0.0004462 to 0.0005380 | yes |
| nfet_w0.84_l0.15 | lowest | 0.83 | 0.1751 | 0.1598 to 0.1906 | 0.2260 | 0.2061 to 0.2450 | no |
| nfet_w0.84_l0.15 | VG_ref | 1.50 | 0.04029 | 0.03676 to 0.04376 | 0.04072 | 0.03715 to 0.04421 | yes |
| nfet_w0.84_l0.15 | VDD | 1.80 | 0.03172 | 0.02895 to 0.03445 | 0.02953 | 0.02695 to 0.03207 | yes |
| nfet_w2_l0.5 | lowest | 0.75 | 0.05526 | 0.04954 to 0.06017 | 0.05579 | 0.05005 to 0.06076 | yes |
| nfet_w2_l0.5 | VG_ref | 1.50 | 0.009133 | 0.008189 to 0.009945 | 0.009265 | 0.008306 to 0.01009 | yes |
| nfet_w2_l0.5 | VDD | 1.80 | 0.007219 | 0.006472 to 0.007861 | 0.007046 | 0.006316 to 0.007676 | yes |
| pfet_w0.42_l0.15 | lowest | 0.78 | 0.2431 | 0.2213 to 0.2628 | 0.2318 | 0.2112 to 0.2509 | yes |
| pfet_w0.42_l0.15 | VG_ref | 1.50 | 0.04792 | 0.04351 to 0.05179 | 0.04829 | 0.04395 to 0.05219 | yes |
| pfet_w0.42_l0.15 | VDD | 1.80 | 0.03747 | 0.03401 to 0.04048 | 0.03825 | 0.03480 to 0.04132 | yes |
| pfet_w0.42_l1.5 | lowest | 1.05 | 0.09098 | 0.08147 to 0.09999 | 0.07979 | 0.07149 to 0.08751 | yes |
| pfet_w0.42_l1.5 | VG_ref | 1.50 | 0.02392 | 0.02140 to 0.02632 | 0.02471 | 0.02213 to 0.02718 | yes |
| pfet_w0.42_l1.5 | VDD | 1.80 | 0.01603 | 0.01434 to 0.01764 | 0.01678 | 0.01502 to 0.01847 | yes |
| pfet_w0.42_l15 | lowest | 1.05 | 0.02534 | 0.02270 to 0.02804 | 0.02149 | 0.01927 to 0.02381 | yes |
| pfet_w0.42_l15 | VG_ref | 1.50 | 0.006725 | 0.006029 to 0.007440 | 0.006909 | 0.006197 to 0.007648 | yes |
| pfet_w0.42_l15 | VDD | 1.80 | 0.004498 | 0.004033 to 0.004976 | 0.004765 | 0.004274 to 0.005273 | yes |
| pfet_w10_l0.15 | lowest | 0.70 | 0.04657 | 0.04212 to 0.05085 | 0.04609 | 0.04173 to 0.05036 | yes |
| pfet_w10_l0.15 | VG_ref | 1.50 | 0.007281 | 0.006576 to 0.007948 | 0.007352 | 0.006641 to 0.008022 | yes |
| pfet_w10_l0.15 | VDD | 1.80 | 0.005729 | 0.005174 to 0.006254 | 0.005864 | 0.005297 to 0.006398 | yes |
| pfet_w10_l1.5 | lowest | 1.15 | 0.02105 | 0.01895 to 0.02308 | 0.01798 | 0.01618 to 0.01971 | yes |
| pfet_w10_l1.5 | VG_ref | 1.50 | 0.006019 | 0.005414 to 0.006599 | 0.006300 | 0.005668 to 0.006907 | yes |
| pfet_w10_l1.5 | VDD | 1.80 | 0.003773 | 0.003393 to 0.004136 | 0.004008 | 0.003605 to 0.004393 | yes |
| pfet_w10_l15 | lowest | 1.16 | 0.006928 | 0.006281 to 0.007637 | 0.005780 | 0.005240 to 0.006375 | yes |
| pfet_w10_l15 | VG_ref | 1.50 | 0.001967 | 0.001784 to 0.002168 | 0.002062 | 0.001870 to 0.002273 | yes |
| pfet_w10_l15 | VDD | 1.80 | 0.001212 | 0.001099 to 0.001336 | 0.001301 | 0.001180 to 0.001435 | yes |
| pfet_w0.84_l0.15 | lowest | 0.67 | 0.1476 | 0.1325 to 0.1622 | 0.1493 | 0.1325 to 0.1654 | yes |
| pfet_w0.84_l0.15 | VG_ref | 1.50 | 0.02449 | 0.02200 to 0.02694 | 0.02470 | 0.02215 to 0.02720 | yes |
| pfet_w0.84_l0.15 | VDD | 1.80 | 0.01943 | 0.01745 to 0.02137 | 0.02037 | 0.01826 to 0.02244 | yes |
| pfet_w2_l0.5 | lowest | 1.07 | 0.07661 | 0.06844 to 0.08506 | 0.06852 | 0.06123 to 0.07665 | yes |
| pfet_w2_l0.5 | VG_ref | 1.50 | 0.02008 | 0.01794 to 0.02234 | 0.02079 | 0.01858 to 0.02312 | yes |
| pfet_w2_l0.5 | VDD | 1.80 | 0.01350 | 0.01206 to 0.01502 | 0.01391 | 0.01242 to 0.01547 | yes |

The intervals overlap at 46 of 48 checked steps. They lie apart at nfet_w0.42_l0.15 at 0.95 V and nfet_w0.84_l0.15 at 0.83 V.

## Area laws

Each law is fitted on the area-law sizes and judged at every size of its type. The columns are W/L in um. A fitted size gives the residual of the fit and an unseen size gives the error of the law, both as the law's value over the Monte Carlo value, less one. An SD law is fitted on the SD and a CoV law on the CoV. A law is written to the model only where it lies within 20% at every fitted and unseen size.

Each parameter is fitted with lmfit and given with its standard error, which lmfit takes from the covariance of the fit scaled by the reduced chi-square of the residuals. Where lmfit cannot estimate it, the table says not estimated.

| Type | Parameter | Law | Basis | Parameters ± standard error | 0.42/0.15 | 0.42/1.5 | 0.42/15 | 10/0.15 | 10/1.5 | 10/15 | 0.84/0.15 unseen | 2/0.5 unseen | Worst | Written |
|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| nfet | Vth0 | area | CoV | A = 0.007083 ± 0.001049 | -60.9% | -27.8% | -20.0% | +3.8% | +22.9% | +22.7% | -34.6% | +8.5% | -60.9% at 0.42/0.15 | no |
| nfet | Vth0 | area | SD | A = 0.004157 ± 0.0007035 | -69.7% | -28.2% | -15.1% | -14.8% | +22.3% | +30.4% | -48.7% | -2.2% | -69.7% at 0.42/0.15 | no |
| nfet | Vth0 | geometry | CoV | A = 0.005575 ± 6.387e-05, B = 0.2472 ± 0.01114, C = 0.02331 ± 0.003445, D = 0.04875 ± 0.003207 | +0.2% | -1.1% | +1.0% | -0.2% | +1.0% | -0.8% | +6.7% | +5.3% | +6.7% at 0.84/0.15 | yes |
| nfet | Vth0 | geometry | SD | A = 0.003127 ± 6.937e-05, B = 0.2432 ± 0.02121, C = 0.07030 ± 0.008490, D = 0.05658 ± 0.006590 | +0.4% | -2.7% | +2.2% | +0.0% | -1.0% | +1.0% | +5.8% | -0.6% | +5.8% at 0.84/0.15 | yes |
| nfet | DIBL | area | CoV | A = 1.610e-05 ± 8.288e-06 | -57.3% | +48.8% | -98.9% | -81.7% | -62.4% | -90.5% | +132.1% | -86.2% | +132.1% at 0.84/0.15 | no |
| nfet | DIBL | area | SD | A = 2.187e-07 ± 7.394e-08 | -87.0% | +49.4% | -40.2% | -94.0% | -11.2% | -35.2% | -32.2% | -73.5% | -94.0% at 10/0.15 | no |
| nfet | DIBL | geometry | CoV | A = 4.955e-05 ± 4.291e-05, B = -0.3452 ± 0.1143, C = 0.09898 ± 0.3848, D = 0.09894 ± 0.3970 | -0.0% | +0.6% | -99.4% | -3.6% | +19.8% | -71.7% | +1147.3% | -53.8% | +1147.3% at 0.84/0.15 | no |
| nfet | DIBL | geometry | SD | A = 2.159e-07 ± 2.285e-07, B = -0.2319 ± 0.1922, C = 0.8411 ± 2.385, D = 0.09860 ± 0.3674 | -2.7% | +19.2% | -71.6% | -59.4% | +34.6% | -33.9% | +470.6% | -31.8% | +470.6% at 0.84/0.15 | no |
| nfet | r_c | length | CoV | A = 0.0001144 ± 5.693e-05 | -97.8% | -92.4% | -73.8% | -69.6% | -48.1% | +49.8% | -94.1% | -85.4% | -97.8% at 0.42/0.15 | no |
| pfet | Vth0 | area | CoV | A = 0.005717 ± 0.0003827 | -27.6% | -8.0% | +16.0% | -9.9% | +7.1% | +9.2% | -15.4% | -5.5% | -27.6% at 0.42/0.15 | no |
| pfet | Vth0 | area | SD | A = 0.005347 ± 0.0001818 | -6.1% | -7.4% | +14.4% | +3.6% | -4.0% | -3.9% | +6.4% | -7.8% | +14.4% at 0.42/15 | yes |
| pfet | DIBL | area | CoV | A = 0.0004131 ± 9.264e-05 | -4.0% | +27.1% | -80.4% | -27.4% | -59.5% | +23.6% | -22.3% | +6224.4% | +6224.4% at 2/0.5 | no |
| pfet | DIBL | area | SD | A = 6.407e-07 ± 2.776e-07 | -97.4% | -5.4% | -86.1% | -99.1% | +32.6% | -34.9% | -99.0% | +1358.7% | +1358.7% at 2/0.5 | no |
| pfet | r_c | length | CoV | A = 6.352e-05 ± 2.960e-05 | -94.8% | -90.6% | -67.7% | -60.6% | -53.0% | +54.4% | -88.3% | -87.0% | -94.8% at 0.42/0.15 | no |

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
| nfet_w0.42_l0.15 | lowest | 0.95 | +54.4% | +0.0% | +6.9% | +38.7% |
| nfet_w0.42_l0.15 | VG_ref | 1.50 | +41.0% | +0.0% | +13.0% | +46.0% |
| nfet_w0.42_l0.15 | VDD | 1.80 | +34.8% | +0.0% | +16.9% | +48.3% |
| nfet_w0.42_l1.5 | lowest | 0.69 | +37.8% | +0.0% | +14.8% | +47.4% |
| nfet_w0.42_l1.5 | VG_ref | 1.50 | +25.1% | +0.0% | +24.9% | +50.0% |
| nfet_w0.42_l1.5 | VDD | 1.80 | +23.0% | +0.0% | +27.1% | +49.9% |
| nfet_w0.42_l15 | lowest | 0.66 | +37.6% | +0.0% | +15.0% | +47.4% |
| nfet_w0.42_l15 | VG_ref | 1.50 | +22.2% | +0.0% | +27.9% | +49.8% |
| nfet_w0.42_l15 | VDD | 1.80 | +21.0% | +0.0% | +29.3% | +49.6% |
| nfet_w10_l0.15 | lowest | 0.75 | +70.7% | +0.0% | +2.5% | +26.8% |
| nfet_w10_l0.15 | VG_ref | 1.50 | +45.4% | +0.0% | +10.6% | +44.0% |
| nfet_w10_l0.15 | VDD | 1.80 | +38.6% | +0.0% | +14.3% | +47.1% |
| nfet_w10_l1.5 | lowest | 0.69 | +40.0% | +0.0% | +13.5% | +46.5% |
| nfet_w10_l1.5 | VG_ref | 1.50 | +24.1% | +0.0% | +26.0% | +50.0% |
| nfet_w10_l1.5 | VDD | 1.80 | +21.7% | +0.0% | +28.6% | +49.8% |
| nfet_w10_l15 | lowest | 0.65 | +36.3% | +0.0% | +15.8% | +47.9% |
| nfet_w10_l15 | VG_ref | 1.50 | +20.7% | +0.0% | +29.7% | +49.6% |
| nfet_w10_l15 | VDD | 1.80 | +19.4% | +0.0% | +31.3% | +49.3% |
| nfet_w0.84_l0.15 | lowest | 0.83 | +62.3% | +0.0% | +4.5% | +33.3% |
| nfet_w0.84_l0.15 | VG_ref | 1.50 | +46.1% | +0.0% | +10.3% | +43.6% |
| nfet_w0.84_l0.15 | VDD | 1.80 | +40.2% | +0.0% | +13.4% | +46.4% |
| nfet_w2_l0.5 | lowest | 0.75 | +47.4% | +0.0% | +9.7% | +42.9% |
| nfet_w2_l0.5 | VG_ref | 1.50 | +29.2% | +0.0% | +21.2% | +49.7% |
| nfet_w2_l0.5 | VDD | 1.80 | +25.7% | +0.0% | +24.3% | +50.0% |
| pfet_w0.42_l0.15 | lowest | 0.78 | +32.8% | +0.0% | +18.7% | +48.6% |
| pfet_w0.42_l0.15 | VG_ref | 1.50 | +28.8% | +0.0% | +21.9% | +49.3% |
| pfet_w0.42_l0.15 | VDD | 1.80 | +26.2% | +0.0% | +24.2% | +49.6% |
| pfet_w0.42_l1.5 | lowest | 1.05 | +41.1% | +0.0% | +12.8% | +46.0% |
| pfet_w0.42_l1.5 | VG_ref | 1.50 | +28.0% | +0.0% | +22.2% | +49.8% |
| pfet_w0.42_l1.5 | VDD | 1.80 | +26.9% | +0.0% | +23.1% | +49.9% |
| pfet_w0.42_l15 | lowest | 1.05 | +48.6% | +0.0% | +9.2% | +42.1% |
| pfet_w0.42_l15 | VG_ref | 1.50 | +24.9% | +0.0% | +25.2% | +49.9% |
| pfet_w0.42_l15 | VDD | 1.80 | +23.4% | +0.0% | +26.7% | +49.9% |
| pfet_w10_l0.15 | lowest | 0.70 | +57.3% | +0.0% | +6.9% | +35.8% |
| pfet_w10_l0.15 | VG_ref | 1.50 | +39.6% | +0.0% | +15.0% | +45.4% |
| pfet_w10_l0.15 | VDD | 1.80 | +36.4% | +0.0% | +17.0% | +46.6% |
| pfet_w10_l1.5 | lowest | 1.15 | +40.2% | +0.0% | +13.4% | +46.4% |
| pfet_w10_l1.5 | VG_ref | 1.50 | +27.2% | +0.0% | +22.9% | +49.9% |
| pfet_w10_l1.5 | VDD | 1.80 | +25.3% | +0.0% | +24.7% | +50.0% |
| pfet_w10_l15 | lowest | 1.16 | +41.5% | +0.0% | +12.6% | +45.8% |
| pfet_w10_l15 | VG_ref | 1.50 | +27.3% | +0.0% | +22.8% | +49.9% |
| pfet_w10_l15 | VDD | 1.80 | +25.5% | +0.0% | +24.5% | +50.0% |
| pfet_w0.84_l0.15 | lowest | 0.67 | +50.5% | +0.0% | +9.3% | +40.2% |
| pfet_w0.84_l0.15 | VG_ref | 1.50 | +35.9% | +0.0% | +17.1% | +46.9% |
| pfet_w0.84_l0.15 | VDD | 1.80 | +33.2% | +0.0% | +19.0% | +47.7% |
| pfet_w2_l0.5 | lowest | 1.07 | +37.2% | +0.0% | +15.2% | +47.6% |
| pfet_w2_l0.5 | VG_ref | 1.50 | +27.2% | +0.0% | +22.9% | +49.9% |
| pfet_w2_l0.5 | VDD | 1.80 | +25.3% | +0.0% | +24.7% | +50.0% |

Vth0 and r_c move together on sky130, with a correlation of 0.998 or more in magnitude at every size, because both follow the one delvto draw of each transistor. The split is therefore not a separation of causes.

## Deck time

Measured by `axmis deck-time --samples 20 --library-samples 1` at commit 9ffc06e on core 5. The sample deck holds the 16 devices of the study with the mismatch section written out as .include lines, and its median wall time over the 20 seeds from 100001 is 0.603 s (least 0.470 s, greatest 0.779 s). The first seed was also run as one deck a device that loads the section with .lib, which took 95.38 s for the 16 devices, 158 times the median sample deck. Every time is the wall time of ngspice, one run at a time. The machine's load average was 1.0 at the start and 1.0 at the end.

| Seed | Sample deck (s) | 16 one-device decks with .lib (s) |
|---:|---:|---:|
| 100001 | 0.626 | 95.38 |
| 100002 | 0.570 | not run |
| 100003 | 0.482 | not run |
| 100004 | 0.528 | not run |
| 100005 | 0.649 | not run |
| 100006 | 0.602 | not run |
| 100007 | 0.474 | not run |
| 100008 | 0.717 | not run |
| 100009 | 0.750 | not run |
| 100010 | 0.779 | not run |
| 100011 | 0.682 | not run |
| 100012 | 0.736 | not run |
| 100013 | 0.702 | not run |
| 100014 | 0.691 | not run |
| 100015 | 0.561 | not run |
| 100016 | 0.605 | not run |
| 100017 | 0.515 | not run |
| 100018 | 0.470 | not run |
| 100019 | 0.578 | not run |
| 100020 | 0.525 | not run |
| Median | 0.603 | 95.38 |

The Idsat curve at VD = VDD of nfet_w0.42_l0.15, the first device and the only one whose draw is the same in both ways, differs by at most 2.3e-09 relative between them.

## Pending rows

These 7 rows of this run go into signoff/pending.

```
miss:sigma_id/sky130_tt_1p80v_24p85c/nfet_w0.42_l0.15 full prediction off by -22.1% at VG = 0.95 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 100001
miss:sigma_id/sky130_tt_1p80v_24p85c/nfet_w10_l0.15 full prediction off by -24.0% at VG = 0.86 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 100001
miss:sigma_id/sky130_tt_1p80v_24p85c/nfet_w0.84_l0.15 full prediction off by -25.7% at VG = 0.90 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 100001
miss:area_law/sky130_tt_1p80v_24p85c/nfet/dibl no law within 20% at every size: area_cov worst +132.1% at nfet_w0.84_l0.15; area_sd worst -94.0% at nfet_w10_l0.15; geometry_cov worst +1147.3% at nfet_w0.84_l0.15; geometry_sd worst +470.6% at nfet_w0.84_l0.15, axmis mismatch, 200 samples from seed 100001
miss:area_law/sky130_tt_1p80v_24p85c/nfet/rc no law within 20% at every size: length_cov worst -97.8% at nfet_w0.42_l0.15, axmis mismatch, 200 samples from seed 100001
miss:area_law/sky130_tt_1p80v_24p85c/pfet/dibl no law within 20% at every size: area_cov worst +6224.4% at pfet_w2_l0.5; area_sd worst +1358.7% at pfet_w2_l0.5, axmis mismatch, 200 samples from seed 100001
miss:area_law/sky130_tt_1p80v_24p85c/pfet/rc no law within 20% at every size: length_cov worst -94.8% at pfet_w0.42_l0.15, axmis mismatch, 200 samples from seed 100001
```
