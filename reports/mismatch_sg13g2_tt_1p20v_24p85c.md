# Mismatch at sg13g2_tt_1p20v_24p85c

Monte Carlo mismatch of sg13_lv_nmos and sg13_lv_pmos with section mos_tt_mismatch of the ihp-sg13g2 models, at 1.2 V and 24.85 C. Made by `axmis mismatch` and `axmis report` from axmis_sg13g2.toml at commit 9ffc06e, with 200 samples from seed 300001. Pfet figures are magnitudes of a mirrored sweep. The kit draws w, l, delvto and factuo of every instance independently, so the three parameters of a transistor are separable and the section Draws splits their variance by draw.

## Sizes

The error of a form is its predicted sigma_ID/ID divided by the Monte Carlo sigma_ID/ID, less one, at each gate step above threshold in every sample. The worst error is the largest in magnitude, given with its gate voltage (a magnitude for pfets). The reduced form keeps the variance terms of Vth0, DIBL and r_c alone, the full form adds their covariance terms, and the area-law form is the full form with each CoV taken from an area law. The corrected form draws 20000 parameter vectors of each size from its means and covariance (numpy seed 2006), moves the nominal VD = VDD curve to each draw's threshold x = Vth0 - DIBL VD, and scales the current by the part of the draw's r_c that the move does not explain, through G(r) = (1 - r)/(1 + r). The nominal sweep for it ran on to 1.37 V.

A spread is marked below floor where its SD is less than the floor of its size and parameter. The floor is the SD of the nominal device's figure over four phases of the coarse gate grid. A spread below it lies within the scatter of the method itself.

| Size | Vth0 mean (V) | Vth0 SD (V) | Vth0 CoV | DIBL CoV | r_c CoV | Corr. Vth0-DIBL | Corr. Vth0-r_c | Corr. DIBL-r_c | Worst reduced | Worst full | Worst area law | Worst corrected | In sigma_ID model | In corrected model |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---|
| nfet_w0.15_l0.13 | 0.5302 | 0.02916 | 0.05500 | 0.02569 | 0.04695 | 0.2015 | 0.3784 | -0.0252 | -21.2% at 0.78 V | -10.5% at 0.76 V | +12.2% at 0.71 V | -0.7% at 0.89 V | yes | yes |
| nfet_w0.15_l1.3 | 0.2584 | 0.008531 | 0.03301 | 0.05832 | 0.004029 | 0.0492 | 0.1594 | -0.9116 | +29.4% at 0.38 V | +41.6% at 0.38 V | -77.1% at 1.20 V | -2.3% at 1.20 V | no | yes |
| nfet_w0.15_l10 | 0.2062 | 0.003368 | 0.01634 | 0.06755 | 0.0005215 | 0.3271 | -0.2316 | -0.9839 | +188.2% at 0.32 V | +177.8% at 0.32 V | -92.9% at 1.20 V | +4.3% at 0.51 V | no | yes |
| nfet_w10_l0.13 | 0.5018 | 0.005126 | 0.01021 | 0.008301 | 0.007406 | 0.7323 | -0.2511 | -0.7812 | +26.1% at 0.56 V | -9.5% at 0.74 V | -26.4% at 1.20 V | +2.5% at 0.56 V | yes | yes |
| nfet_w10_l1.3 | 0.2532 | 0.001086 | 0.004289 | 0.0004582 | 0.0003469 | 0.0448 | 0.3516 | -0.7104 | -16.7% at 1.20 V | +27.1% at 0.33 V | -46.0% at 1.20 V | -1.2% at 0.67 V | no | yes |
| nfet_w10_l10 | 0.2052 | 0.0003675 | 0.001791 | 6.074e-05 | 1.554e-05 (below floor) | -0.1816 | 0.5094 | -0.0666 | -20.5% at 1.20 V | +29.7% at 0.30 V | +34.5% at 0.30 V | +0.4% at 0.30 V | no | yes |
| nfet_w0.3_l0.13 | 0.5651 | 0.01966 | 0.03479 | 0.01065 | 0.02240 | 0.2529 | 0.4817 | -0.3981 | -23.2% at 0.87 V | -7.3% at 0.86 V | +37.2% at 0.67 V | +1.9% at 0.67 V | yes | yes |
| nfet_w1_l0.5 | 0.3338 | 0.005361 | 0.01606 | 0.001425 | 0.002950 | 0.0660 | 0.5161 | -0.3695 | -21.2% at 0.78 V | +15.3% at 0.42 V | -44.9% at 1.20 V | +0.4% at 1.20 V | yes | yes |
| pfet_w0.15_l0.13 | 0.4708 | 0.01793 | 0.03808 | 0.04398 | 0.02488 | 0.2389 | 0.4229 | -0.5982 | -23.9% at 0.81 V | -8.2% at 0.81 V | -55.4% at 0.87 V | -8.5% at 0.75 V | yes | yes |
| pfet_w0.15_l1.3 | 0.3716 | 0.005406 | 0.01455 | 0.01967 | 0.001507 | 0.1183 | 0.3360 | 0.9325 | +60.8% at 0.49 V | +78.1% at 0.49 V | -79.4% at 1.20 V | -3.8% at 0.49 V | no | yes |
| pfet_w0.15_l10 | 0.3589 | 0.001891 | 0.005269 | 0.05275 | 0.0001800 | -0.1845 | 0.3034 | -0.7550 | +167.0% at 0.47 V | +178.7% at 0.47 V | -91.2% at 1.20 V | -5.8% at 0.47 V | no | yes |
| pfet_w10_l0.13 | 0.4628 | 0.002161 | 0.004670 | 0.04351 | 0.01020 | 0.3972 | -0.3242 | -0.9940 | +92.7% at 0.52 V | +115.6% at 0.52 V | -90.9% at 1.20 V | +4.0% at 0.52 V | no | yes |
| pfet_w10_l1.3 | 0.3656 | 0.0005967 | 0.001632 | 0.002280 | 7.045e-05 (below floor) | -0.0543 | 0.4170 | -0.7802 | -20.3% at 1.20 V | +38.6% at 0.47 V | -49.9% at 1.20 V | +0.2% at 1.20 V | no | yes |
| pfet_w10_l10 | 0.3567 | 0.0002303 | 0.0006456 | 0.0007317 | 2.552e-06 (below floor) | 0.0308 | 0.4502 | 0.6335 | -21.0% at 1.20 V | +24.5% at 0.46 V | +40.5% at 0.46 V | -1.0% at 0.57 V | no | yes |
| pfet_w0.3_l0.13 | 0.4987 | 0.01199 | 0.02403 | 0.03885 | 0.01254 | 0.1570 | 0.4567 | -0.6419 | -23.5% at 1.20 V | +26.4% at 0.59 V | -58.2% at 1.20 V | +1.8% at 0.59 V | no | yes |
| pfet_w1_l0.5 | 0.3836 | 0.003263 | 0.008506 | 0.007087 | 0.0008057 | -0.0288 | 0.4506 | -0.4760 | -20.8% at 1.20 V | +20.6% at 0.50 V | -56.3% at 1.20 V | +0.6% at 0.50 V | no | yes |

5 of 16 sizes are in the sigma_ID model, which holds the sizes whose full prediction lies within 20% of Monte Carlo at every step above threshold, and 16 are in the corrected model, which holds them by the same rule on the corrected form. The plot build/reports/mismatch_sg13g2_tt_1p20v_24p85c_sigma_id.png shows the reduced, full and corrected predictions against Monte Carlo for every size.

## Forms

The worst error of a form is the largest in magnitude over every size that the form predicts, and a size counts as within 20% where the form's worst error at that size lies within it.

| Form | Worst error | Size | VG (V) | Sizes within 20% |
|---|---:|---|---:|---:|
| reduced | +188.2% | nfet_w0.15_l10 | 0.32 | 1 of 16 |
| full | +178.7% | pfet_w0.15_l10 | 0.47 | 5 of 16 |
| area law | -92.9% | nfet_w0.15_l10 | 1.20 | 1 of 16 |
| corrected | -8.5% | pfet_w0.15_l0.13 | 0.75 | 16 of 16 |

## The full form's miss

Each size is read at the step of the full form's worst error. The exact-overdrive form takes the corrected form's draws through Idsat = W C_eff v_inj (VG - x) G(r_c(VG) r_c / mean r_c), which is the full form's own model without its linearisation, because the draw's relative r_c applies at the step's mean r_c(VG) where the full form takes its r_c sensitivity. Its difference from the full form is therefore the curvature in Vov (and in G) that the first order leaves out. The corrected form lets r_c follow the overdrive along the nominal curve, so its further difference is the part that comes from r_c(VG). Both parts are in points of error.

| Size | VG (V) | Full | Exact overdrive | Corrected | Curvature in Vov | r_c(VG) |
|---|---:|---:|---:|---:|---:|---:|
| nfet_w0.15_l0.13 | 0.76 | -10.5% | -11.0% | -0.3% | -0.5 | +10.6 |
| nfet_w0.15_l1.3 | 0.38 | +41.6% | +40.5% | +0.4% | -1.1 | -40.2 |
| nfet_w0.15_l10 | 0.32 | +177.8% | +179.5% | +2.6% | +1.6 | -176.9 |
| nfet_w10_l0.13 | 0.74 | -9.5% | -9.5% | +1.7% | -0.0 | +11.2 |
| nfet_w10_l1.3 | 0.33 | +27.1% | +26.0% | -1.2% | -1.1 | -27.2 |
| nfet_w10_l10 | 0.30 | +29.7% | +29.9% | +0.4% | +0.2 | -29.5 |
| nfet_w0.3_l0.13 | 0.86 | -7.3% | -7.0% | +1.1% | +0.2 | +8.1 |
| nfet_w1_l0.5 | 0.42 | +15.3% | +15.6% | +0.1% | +0.3 | -15.5 |
| pfet_w0.15_l0.13 | 0.81 | -8.2% | -7.8% | -8.0% | +0.4 | -0.2 |
| pfet_w0.15_l1.3 | 0.49 | +78.1% | +77.1% | -3.8% | -1.0 | -80.8 |
| pfet_w0.15_l10 | 0.47 | +178.7% | +177.9% | -5.8% | -0.7 | -183.8 |
| pfet_w10_l0.13 | 0.52 | +115.6% | +116.4% | +4.0% | +0.8 | -112.4 |
| pfet_w10_l1.3 | 0.47 | +38.6% | +39.0% | +0.2% | +0.4 | -38.8 |
| pfet_w10_l10 | 0.46 | +24.5% | +23.6% | -1.0% | -0.9 | -24.5 |
| pfet_w0.3_l0.13 | 0.59 | +26.4% | +26.7% | +1.8% | +0.3 | -24.8 |
| pfet_w1_l0.5 | 0.50 | +20.6% | +21.0% | +0.6% | +0.4 | -20.4 |

nfet_w0.15_l1.3 misses by +41.6%. Of that miss, 40.2 points come from r_c(VG) and 1.1 from the curvature in Vov.
nfet_w0.15_l10 misses by +177.8%. Of that miss, 176.9 points come from r_c(VG) and -1.6 from the curvature in Vov.
nfet_w10_l1.3 misses by +27.1%. Of that miss, 27.2 points come from r_c(VG) and 1.1 from the curvature in Vov.
nfet_w10_l10 misses by +29.7%. Of that miss, 29.5 points come from r_c(VG) and -0.2 from the curvature in Vov.
pfet_w0.15_l1.3 misses by +78.1%. Of that miss, 80.8 points come from r_c(VG) and 1.0 from the curvature in Vov.
pfet_w0.15_l10 misses by +178.7%. Of that miss, 183.8 points come from r_c(VG) and 0.7 from the curvature in Vov.
pfet_w10_l0.13 misses by +115.6%. Of that miss, 112.4 points come from r_c(VG) and -0.8 from the curvature in Vov.
pfet_w10_l1.3 misses by +38.6%. Of that miss, 38.8 points come from r_c(VG) and -0.4 from the curvature in Vov.
pfet_w10_l10 misses by +24.5%. Of that miss, 24.5 points come from r_c(VG) and 0.9 from the curvature in Vov.
pfet_w0.3_l0.13 misses by +26.4%. Of that miss, 24.8 points come from r_c(VG) and -0.3 from the curvature in Vov.
pfet_w1_l0.5 misses by +20.6%. Of that miss, 20.4 points come from r_c(VG) and -0.4 from the curvature in Vov.

A negative share widens the miss instead of closing it.

## Error distribution

Each line counts the steps whose error lies in a 5% bin, from its lower edge up to but not including its upper edge, over every step above threshold of every size.

### Full form

1159 steps. Each # stands for 7 steps, rounded up.

```
 -15.0% to  -10.0% | ####                                               27
 -10.0% to   -5.0% | #########################                          169
  -5.0% to   +0.0% | ############################################       302
  +0.0% to   +5.0% | ########################                           162
  +5.0% to  +10.0% | #################                                  117
 +10.0% to  +15.0% | ############                                       81
 +15.0% to  +20.0% | #########                                          59
 +20.0% to  +25.0% | #######                                            43
 +25.0% to  +30.0% | #####                                              31
 +30.0% to  +35.0% | ####                                               23
 +35.0% to  +40.0% | ###                                                20
 +40.0% to  +45.0% | ##                                                 13
 +45.0% to  +50.0% | ##                                                 9
 +50.0% to  +55.0% | ##                                                 8
 +55.0% to  +60.0% | ##                                                 8
 +60.0% to  +65.0% | ##                                                 8
 +65.0% to  +70.0% | #                                                  7
 +70.0% to  +75.0% | #                                                  6
 +75.0% to  +80.0% | ##                                                 8
 +80.0% to  +85.0% | #                                                  4
 +85.0% to  +90.0% | #                                                  3
 +90.0% to  +95.0% | #                                                  5
 +95.0% to +100.0% | #                                                  3
+100.0% to +105.0% | #                                                  3
+105.0% to +110.0% | #                                                  5
+110.0% to +115.0% | #                                                  3
+115.0% to +120.0% | #                                                  3
+120.0% to +125.0% | #                                                  2
+125.0% to +130.0% | #                                                  3
+130.0% to +135.0% | #                                                  2
+135.0% to +140.0% | #                                                  2
+140.0% to +145.0% | #                                                  2
+145.0% to +150.0% | #                                                  1
+150.0% to +155.0% | #                                                  3
+155.0% to +160.0% | #                                                  2
+160.0% to +165.0% | #                                                  2
+165.0% to +170.0% | #                                                  3
+170.0% to +175.0% | #                                                  3
+175.0% to +180.0% | #                                                  4
```

### Corrected form

1159 steps. Each # stands for 14 steps, rounded up.

```
 -10.0% to   -5.0% | ###                                                42
  -5.0% to   +0.0% | ###############################                    426
  +0.0% to   +5.0% | ################################################## 687
  +5.0% to  +10.0% | #                                                  4
```

### Reduced form

1159 steps. Each # stands for 5 steps, rounded up.

```
 -25.0% to  -20.0% | ################################                   160
 -20.0% to  -15.0% | #############################################      221
 -15.0% to  -10.0% | ######################################             187
 -10.0% to   -5.0% | ##########################                         128
  -5.0% to   +0.0% | ################                                   79
  +0.0% to   +5.0% | #############                                      62
  +5.0% to  +10.0% | #############                                      63
 +10.0% to  +15.0% | ############                                       58
 +15.0% to  +20.0% | ######                                             27
 +20.0% to  +25.0% | #####                                              23
 +25.0% to  +30.0% | #####                                              21
 +30.0% to  +35.0% | ###                                                11
 +35.0% to  +40.0% | ##                                                 10
 +40.0% to  +45.0% | ##                                                 9
 +45.0% to  +50.0% | ##                                                 8
 +50.0% to  +55.0% | ##                                                 9
 +55.0% to  +60.0% | ##                                                 10
 +60.0% to  +65.0% | ##                                                 6
 +65.0% to  +70.0% | #                                                  5
 +70.0% to  +75.0% | #                                                  5
 +75.0% to  +80.0% | #                                                  4
 +80.0% to  +85.0% | #                                                  4
 +85.0% to  +90.0% | #                                                  4
 +90.0% to  +95.0% | ##                                                 6
 +95.0% to +100.0% | #                                                  2
+100.0% to +105.0% | #                                                  2
+105.0% to +110.0% | #                                                  2
+110.0% to +115.0% | #                                                  3
+115.0% to +120.0% | #                                                  2
+120.0% to +125.0% | #                                                  1
+125.0% to +130.0% | #                                                  2
+130.0% to +135.0% | #                                                  2
+135.0% to +140.0% | #                                                  2
+140.0% to +145.0% | #                                                  3
+145.0% to +150.0% | #                                                  2
+150.0% to +155.0% | #                                                  2
+155.0% to +160.0% | #                                                  2
+160.0% to +165.0% | #                                                  2
+165.0% to +170.0% | #                                                  2
+170.0% to +175.0% | #                                                  2
+175.0% to +180.0% | #                                                  1
+180.0% to +185.0% | #                                                  2
+185.0% to +190.0% | #                                                  3
```

## Misses

A size misses in a form where the form's worst error exceeds 20%. The full form decides whether a size enters the sigma_ID model and the corrected form whether it enters the corrected model. The reduced and area-law forms are listed for comparison.

The reduced form misses at 15 of 16 sizes, the full form at 11 of 16, the area-law form at 15 of 16 and the corrected form at 0 of 16.

| Form | Size | Worst error | VG (V) |
|---|---|---:|---:|
| reduced | nfet_w0.15_l0.13 | -21.2% | 0.78 |
| reduced | nfet_w0.15_l1.3 | +29.4% | 0.38 |
| reduced | nfet_w0.15_l10 | +188.2% | 0.32 |
| reduced | nfet_w10_l0.13 | +26.1% | 0.56 |
| reduced | nfet_w10_l10 | -20.5% | 1.20 |
| reduced | nfet_w0.3_l0.13 | -23.2% | 0.87 |
| reduced | nfet_w1_l0.5 | -21.2% | 0.78 |
| reduced | pfet_w0.15_l0.13 | -23.9% | 0.81 |
| reduced | pfet_w0.15_l1.3 | +60.8% | 0.49 |
| reduced | pfet_w0.15_l10 | +167.0% | 0.47 |
| reduced | pfet_w10_l0.13 | +92.7% | 0.52 |
| reduced | pfet_w10_l1.3 | -20.3% | 1.20 |
| reduced | pfet_w10_l10 | -21.0% | 1.20 |
| reduced | pfet_w0.3_l0.13 | -23.5% | 1.20 |
| reduced | pfet_w1_l0.5 | -20.8% | 1.20 |
| full | nfet_w0.15_l1.3 | +41.6% | 0.38 |
| full | nfet_w0.15_l10 | +177.8% | 0.32 |
| full | nfet_w10_l1.3 | +27.1% | 0.33 |
| full | nfet_w10_l10 | +29.7% | 0.30 |
| full | pfet_w0.15_l1.3 | +78.1% | 0.49 |
| full | pfet_w0.15_l10 | +178.7% | 0.47 |
| full | pfet_w10_l0.13 | +115.6% | 0.52 |
| full | pfet_w10_l1.3 | +38.6% | 0.47 |
| full | pfet_w10_l10 | +24.5% | 0.46 |
| full | pfet_w0.3_l0.13 | +26.4% | 0.59 |
| full | pfet_w1_l0.5 | +20.6% | 0.50 |
| area law | nfet_w0.15_l1.3 | -77.1% | 1.20 |
| area law | nfet_w0.15_l10 | -92.9% | 1.20 |
| area law | nfet_w10_l0.13 | -26.4% | 1.20 |
| area law | nfet_w10_l1.3 | -46.0% | 1.20 |
| area law | nfet_w10_l10 | +34.5% | 0.30 |
| area law | nfet_w0.3_l0.13 | +37.2% | 0.67 |
| area law | nfet_w1_l0.5 | -44.9% | 1.20 |
| area law | pfet_w0.15_l0.13 | -55.4% | 0.87 |
| area law | pfet_w0.15_l1.3 | -79.4% | 1.20 |
| area law | pfet_w0.15_l10 | -91.2% | 1.20 |
| area law | pfet_w10_l0.13 | -90.9% | 1.20 |
| area law | pfet_w10_l1.3 | -49.9% | 1.20 |
| area law | pfet_w10_l10 | +40.5% | 0.46 |
| area law | pfet_w0.3_l0.13 | -58.2% | 1.20 |
| area law | pfet_w1_l0.5 | -56.3% | 1.20 |

## Sampling intervals

An interval holds the middle 95% of a figure over 1000 resamples of the 200 samples, each drawn with replacement from numpy seed 1. For the full prediction a resample recomputes the spreads, CoVs and correlations, and the sensitivities at its own means. For Monte Carlo it recomputes sigma_ID/ID from the Idsat of the same resampled samples. Both are given at the three steps that signoff checks.

The interval of the prediction resamples the project's own mismatch samples, so it gives the prediction's sampling error given those samples and not its error against the kit. Signoff's Monte Carlo of 1000 samples at the same steps is the independent check. Where the two intervals do not overlap, the gap between prediction and Monte Carlo is larger than the sampling of these samples explains.

| Size | Step | VG (V) | Full | Full interval | Monte Carlo | Monte Carlo interval | Overlap |
|---|---|---:|---:|---|---:|---|---|
| nfet_w0.15_l0.13 | lowest | 0.71 | 0.1661 | 0.1482 to 0.1839 | 0.1840 | 0.1654 to 0.2029 | yes |
| nfet_w0.15_l0.13 | VG_ref | 1.00 | 0.07934 | 0.07118 to 0.08747 | 0.08212 | 0.07373 to 0.09027 | yes |
| nfet_w0.15_l0.13 | VDD | 1.20 | 0.06076 | 0.05457 to 0.06676 | 0.05903 | 0.05305 to 0.06473 | yes |
| nfet_w0.15_l1.3 | lowest | 0.38 | 0.1310 | 0.1179 to 0.1424 | 0.09254 | 0.08389 to 0.1008 | no |
| nfet_w0.15_l1.3 | VG_ref | 1.00 | 0.03472 | 0.03131 to 0.03778 | 0.03430 | 0.03095 to 0.03733 | yes |
| nfet_w0.15_l1.3 | VDD | 1.20 | 0.02956 | 0.02666 to 0.03224 | 0.03261 | 0.02943 to 0.03560 | yes |
| nfet_w0.15_l10 | lowest | 0.32 | 0.1116 | 0.1006 to 0.1212 | 0.04016 | 0.03646 to 0.04354 | no |
| nfet_w0.15_l10 | VG_ref | 1.00 | 0.02864 | 0.02587 to 0.03118 | 0.02783 | 0.02511 to 0.03027 | yes |
| nfet_w0.15_l10 | VDD | 1.20 | 0.02451 | 0.02215 to 0.02671 | 0.02836 | 0.02559 to 0.03096 | yes |
| nfet_w10_l0.13 | lowest | 0.56 | 0.04247 | 0.03814 to 0.04669 | 0.03913 | 0.03555 to 0.04253 | yes |
| nfet_w10_l0.13 | VG_ref | 1.00 | 0.01121 | 0.01009 to 0.01228 | 0.01163 | 0.01049 to 0.01274 | yes |
| nfet_w10_l0.13 | VDD | 1.20 | 0.008533 | 0.007664 to 0.009334 | 0.008874 | 0.007964 to 0.009668 | yes |
| nfet_w10_l1.3 | lowest | 0.33 | 0.01656 | 0.01498 to 0.01817 | 0.01303 | 0.01174 to 0.01441 | no |
| nfet_w10_l1.3 | VG_ref | 1.00 | 0.003164 | 0.002887 to 0.003446 | 0.003187 | 0.002910 to 0.003481 | yes |
| nfet_w10_l1.3 | VDD | 1.20 | 0.002612 | 0.002384 to 0.002844 | 0.002744 | 0.002503 to 0.002989 | yes |
| nfet_w10_l10 | lowest | 0.30 | 0.005736 | 0.005107 to 0.006333 | 0.004423 | 0.003978 to 0.004834 | no |
| nfet_w10_l10 | VG_ref | 1.00 | 0.001063 | 0.0009476 to 0.001177 | 0.001070 | 0.0009529 to 0.001185 | yes |
| nfet_w10_l10 | VDD | 1.20 | 0.0008790 | 0.0007838 to 0.0009729 | 0.0009217 | 0.0008194 to 0.001020 | yes |
| nfet_w0.3_l0.13 | lowest | 0.67 | 0.1638 | 0.1481 to 0.1787 | 0.1559 | 0.1412 to 0.1700 | yes |
| nfet_w0.3_l0.13 | VG_ref | 1.00 | 0.06215 | 0.05618 to 0.06789 | 0.06551 | 0.05917 to 0.07140 | yes |
| nfet_w0.3_l0.13 | VDD | 1.20 | 0.04613 | 0.04168 to 0.05044 | 0.04628 | 0.04155 to 0.05062 | yes |
| nfet_w1_l0.5 | lowest | 0.42 | 0.06654 | 0.05934 to 0.07302 | 0.05771 | 0.05170 to 0.06359 | yes |
| nfet_w1_l0.5 | VG_ref | 1.00 | 0.01504 | 0.01339 to 0.01650 | 0.01537 | 0.01368 to 0.01685 | yes |
| nfet_w1_l0.5 | VDD | 1.20 | 0.01220 | 0.01086 to 0.01339 | 0.01236 | 0.01101 to 0.01361 | yes |
| pfet_w0.15_l0.13 | lowest | 0.58 | 0.1980 | 0.1788 to 0.2159 | 0.1887 | 0.1692 to 0.2067 | yes |
| pfet_w0.15_l0.13 | VG_ref | 1.00 | 0.06110 | 0.05515 to 0.06711 | 0.06414 | 0.05785 to 0.07019 | yes |
| pfet_w0.15_l0.13 | VDD | 1.20 | 0.04650 | 0.04195 to 0.05107 | 0.04649 | 0.04196 to 0.05096 | yes |
| pfet_w0.15_l1.3 | lowest | 0.49 | 0.1376 | 0.1259 to 0.1488 | 0.07730 | 0.06979 to 0.08393 | no |
| pfet_w0.15_l1.3 | VG_ref | 1.00 | 0.03581 | 0.03265 to 0.03867 | 0.03498 | 0.03189 to 0.03776 | yes |
| pfet_w0.15_l1.3 | VDD | 1.20 | 0.02807 | 0.02558 to 0.03032 | 0.03180 | 0.02898 to 0.03429 | yes |
| pfet_w0.15_l10 | lowest | 0.47 | 0.1190 | 0.1071 to 0.1310 | 0.04271 | 0.03831 to 0.04678 | no |
| pfet_w0.15_l10 | VG_ref | 1.00 | 0.03014 | 0.02711 to 0.03319 | 0.02903 | 0.02615 to 0.03196 | yes |
| pfet_w0.15_l10 | VDD | 1.20 | 0.02374 | 0.02135 to 0.02614 | 0.02750 | 0.02478 to 0.03024 | yes |
| pfet_w10_l0.13 | lowest | 0.52 | 0.09443 | 0.08396 to 0.1041 | 0.04380 | 0.03936 to 0.04825 | no |
| pfet_w10_l0.13 | VG_ref | 1.00 | 0.03001 | 0.02664 to 0.03296 | 0.02938 | 0.02606 to 0.03229 | yes |
| pfet_w10_l0.13 | VDD | 1.20 | 0.02388 | 0.02120 to 0.02623 | 0.02687 | 0.02389 to 0.02955 | yes |
| pfet_w10_l1.3 | lowest | 0.47 | 0.01110 | 0.009883 to 0.01226 | 0.008011 | 0.007122 to 0.008845 | no |
| pfet_w10_l1.3 | VG_ref | 1.00 | 0.002617 | 0.002336 to 0.002895 | 0.002600 | 0.002317 to 0.002875 | yes |
| pfet_w10_l1.3 | VDD | 1.20 | 0.002078 | 0.001856 to 0.002299 | 0.002286 | 0.002044 to 0.002527 | yes |
| pfet_w10_l10 | lowest | 0.46 | 0.003778 | 0.003400 to 0.004120 | 0.003034 | 0.002732 to 0.003312 | no |
| pfet_w10_l10 | VG_ref | 1.00 | 0.0008093 | 0.0007292 to 0.0008839 | 0.0008153 | 0.0007339 to 0.0008909 | yes |
| pfet_w10_l10 | VDD | 1.20 | 0.0006389 | 0.0005760 to 0.0006977 | 0.0006851 | 0.0006160 to 0.0007528 | yes |
| pfet_w0.3_l0.13 | lowest | 0.59 | 0.1465 | 0.1328 to 0.1611 | 0.1160 | 0.1050 to 0.1270 | no |
| pfet_w0.3_l0.13 | VG_ref | 1.00 | 0.04723 | 0.04270 to 0.05179 | 0.04788 | 0.04335 to 0.05250 | yes |
| pfet_w0.3_l0.13 | VDD | 1.20 | 0.03556 | 0.03215 to 0.03896 | 0.03800 | 0.03434 to 0.04168 | yes |
| pfet_w1_l0.5 | lowest | 0.50 | 0.04622 | 0.04158 to 0.05002 | 0.03833 | 0.03460 to 0.04151 | no |
| pfet_w1_l0.5 | VG_ref | 1.00 | 0.01175 | 0.01063 to 0.01270 | 0.01186 | 0.01073 to 0.01283 | yes |
| pfet_w1_l0.5 | VDD | 1.20 | 0.009236 | 0.008352 to 0.009994 | 0.009867 | 0.008982 to 0.01070 | yes |

The intervals overlap at 37 of 48 checked steps. They lie apart at nfet_w0.15_l1.3 at 0.38 V, nfet_w0.15_l10 at 0.32 V, nfet_w10_l1.3 at 0.33 V, nfet_w10_l10 at 0.30 V, pfet_w0.15_l1.3 at 0.49 V, pfet_w0.15_l10 at 0.47 V, pfet_w10_l0.13 at 0.52 V, pfet_w10_l1.3 at 0.47 V, pfet_w10_l10 at 0.46 V, pfet_w0.3_l0.13 at 0.59 V and pfet_w1_l0.5 at 0.50 V.

## Area laws

Each law is fitted on the area-law sizes and judged at every size of its type. The columns are W/L in um. A fitted size gives the residual of the fit and an unseen size gives the error of the law, both as the law's value over the Monte Carlo value, less one. An SD law is fitted on the SD and a CoV law on the CoV. A law is written to the model only where it lies within 20% at every fitted and unseen size.

Each parameter is fitted with lmfit and given with its standard error, which lmfit takes from the covariance of the fit scaled by the reduced chi-square of the residuals. Where lmfit cannot estimate it, the table says not estimated.

| Type | Parameter | Law | Basis | Parameters ± standard error | 0.15/0.13 | 0.15/1.3 | 0.15/10 | 10/0.13 | 10/1.3 | 10/10 | 0.3/0.13 unseen | 1/0.5 unseen | Worst | Written |
|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| nfet | Vth0 | area | CoV | A = 0.01172 ± 0.001850 | +52.6% | -19.6% | -41.4% | +0.6% | -24.2% | -34.5% | +70.6% | +3.2% | +70.6% at 0.3/0.13 | no |
| nfet | Vth0 | area | SD | A = 0.004055 ± 0.0002500 | -0.4% | +7.6% | -1.7% | -30.6% | +3.6% | +10.3% | +4.4% | +7.0% | -30.6% at 10/0.13 | no |
| nfet | Vth0 | geometry | CoV | A = 0.01689 ± 0.001778, B = 0.004472 ± 0.02302, C = -0.04028 ± 0.01627, D = -0.007113 ± 0.003178 | -0.7% | +11.4% | -13.9% | -0.4% | +5.8% | -6.1% | +40.7% | +35.4% | +40.7% at 0.3/0.13 | no |
| nfet | Vth0 | geometry | SD | A = 0.003676 ± 0.0001605, B = 0.008346 ± 0.009281, C = 0.07688 ± 0.01541, D = -0.006685 ± 0.001292 | -0.3% | +5.4% | -5.6% | -0.3% | -0.5% | +0.9% | +28.3% | +11.3% | +28.3% at 0.3/0.13 | no |
| nfet | DIBL | area | CoV | A = 0.0008484 ± 0.0004847 | -76.4% | -96.7% | -99.0% | -91.0% | -48.6% | +39.7% | -59.7% | -15.8% | -99.0% at 0.15/10 | no |
| nfet | DIBL | area | SD | A = 1.019e-05 ± 7.048e-06 | -90.6% | -95.0% | -96.8% | -97.9% | -72.4% | +29.6% | -89.1% | -66.8% | -97.9% at 10/0.13 | no |
| nfet | DIBL | geometry | CoV | A = -1.905e-11 (standard error not estimated), B = 5.370 (standard error not estimated), C = -5.524e+07 (standard error not estimated), D = -0.01926 (standard error not estimated) | +0.1% | +4.2% | -95.4% | +29.5% | -24.8% | -73.4% | +3580.3% | +1179.5% | +3580.3% at 0.3/0.13 | no |
| nfet | DIBL | geometry | SD | A = 3.477e-06 ± 5.398e-06, B = 0.8702 ± 0.7958, C = 12.58 ± 24.50, D = -0.01858 ± 0.0007918 | -0.1% | +12.4% | -83.4% | -26.2% | +9.3% | +8.5% | +643.2% | +434.2% | +643.2% at 0.3/0.13 | no |
| nfet | r_c | length | CoV | A = 0.0002155 ± 0.0001264 | -96.5% | -95.9% | -95.9% | -77.6% | -52.2% | +38.7% | -92.6% | -85.4% | -96.5% at 0.15/0.13 | no |
| pfet | Vth0 | area | CoV | A = 0.005888 ± 0.0002291 | +10.7% | -8.3% | -8.8% | +10.6% | +0.1% | -8.8% | +24.1% | -2.1% | +24.1% at 0.3/0.13 | no |
| pfet | Vth0 | area | SD | A = 0.002343 ± 5.285e-05 | -6.4% | -1.9% | +1.1% | -4.9% | +8.9% | +1.7% | -1.0% | +1.5% | +8.9% at 10/1.3 | yes |
| pfet | DIBL | area | CoV | A = 0.007740 ± 0.002064 | +26.0% | -10.9% | -88.0% | -84.4% | -5.8% | +5.8% | +0.9% | +54.5% | -88.0% at 0.15/10 | no |
| pfet | DIBL | area | SD | A = 1.073e-06 ± 5.175e-07 | -99.5% | -82.0% | +11.0% | -99.9% | -71.8% | +19.5% | -99.7% | -90.1% | -99.9% at 10/0.13 | no |
| pfet | r_c | length | CoV | A = 3.155e-05 ± 2.293e-05 | -99.0% | -98.4% | -98.2% | -97.6% | -65.6% | +23.6% | -98.1% | -92.2% | -99.0% at 0.15/0.13 | no |

Every law was fitted.

The area-law form takes the written law of each parameter with the least worst error, else the thesis's law, which is the first of its parameter in the table above.

| Type | Vth0 | DIBL | r_c |
|---|---|---|---|
| nfet | area_cov | area_cov | length_cov |
| pfet | area_sd | area_cov | length_cov |

## Variance split

Shares of the full variance held by the terms of Vth0, DIBL and r_c and by all covariance terms together, at the three steps that signoff checks: the lowest step above threshold, the step nearest VG_ref and the step at VDD.

| Size | Step | VG (V) | Vth0 | DIBL | r_c | Covariance |
|---|---|---:|---:|---:|---:|---:|
| nfet_w0.15_l0.13 | lowest | 0.71 | +65.9% | +0.1% | +12.8% | +21.2% |
| nfet_w0.15_l0.13 | VG_ref | 1.00 | +52.7% | +0.1% | +22.0% | +25.2% |
| nfet_w0.15_l0.13 | VDD | 1.20 | +46.2% | +0.0% | +27.4% | +26.4% |
| nfet_w0.15_l1.3 | lowest | 0.38 | +24.7% | +0.1% | +58.7% | +16.5% |
| nfet_w0.15_l1.3 | VG_ref | 1.00 | +10.7% | +0.0% | +76.8% | +12.5% |
| nfet_w0.15_l1.3 | VDD | 1.20 | +9.2% | +0.0% | +79.0% | +11.7% |
| nfet_w0.15_l10 | lowest | 0.32 | +6.5% | +0.1% | +101.1% | -7.6% |
| nfet_w0.15_l10 | VG_ref | 1.00 | +2.2% | +0.0% | +102.1% | -4.3% |
| nfet_w0.15_l10 | VDD | 1.20 | +1.9% | +0.0% | +102.1% | -4.0% |
| nfet_w10_l0.13 | lowest | 0.56 | +99.9% | +1.0% | +33.9% | -34.8% |
| nfet_w10_l0.13 | VG_ref | 1.00 | +66.5% | +0.7% | +65.4% | -32.5% |
| nfet_w10_l0.13 | VDD | 1.20 | +62.4% | +0.6% | +68.8% | -31.8% |
| nfet_w10_l1.3 | lowest | 0.33 | +40.1% | +0.0% | +33.5% | +26.3% |
| nfet_w10_l1.3 | VG_ref | 1.00 | +19.7% | +0.0% | +56.4% | +23.9% |
| nfet_w10_l1.3 | VDD | 1.20 | +18.2% | +0.0% | +58.3% | +23.4% |
| nfet_w10_l10 | lowest | 0.30 | +33.7% | +0.0% | +32.5% | +33.8% |
| nfet_w10_l10 | VG_ref | 1.00 | +18.2% | +0.0% | +50.8% | +31.0% |
| nfet_w10_l10 | VDD | 1.20 | +17.1% | +0.0% | +52.3% | +30.5% |
| nfet_w0.3_l0.13 | lowest | 0.67 | +57.6% | +0.0% | +14.6% | +27.8% |
| nfet_w0.3_l0.13 | VG_ref | 1.00 | +42.0% | +0.0% | +26.0% | +32.0% |
| nfet_w0.3_l0.13 | VDD | 1.20 | +38.4% | +0.0% | +29.2% | +32.4% |
| nfet_w1_l0.5 | lowest | 0.42 | +43.1% | +0.0% | +23.7% | +33.2% |
| nfet_w1_l0.5 | VG_ref | 1.00 | +25.7% | +0.0% | +40.7% | +33.6% |
| nfet_w1_l0.5 | VDD | 1.20 | +23.7% | +0.0% | +43.1% | +33.2% |
| pfet_w0.15_l0.13 | lowest | 0.58 | +36.8% | +0.4% | +31.7% | +31.2% |
| pfet_w0.15_l0.13 | VG_ref | 1.00 | +26.6% | +0.3% | +42.2% | +31.0% |
| pfet_w0.15_l0.13 | VDD | 1.20 | +25.1% | +0.2% | +43.8% | +30.8% |
| pfet_w0.15_l1.3 | lowest | 0.49 | +10.9% | +0.0% | +70.7% | +18.5% |
| pfet_w0.15_l1.3 | VG_ref | 1.00 | +5.8% | +0.0% | +80.0% | +14.3% |
| pfet_w0.15_l1.3 | VDD | 1.20 | +5.4% | +0.0% | +80.7% | +13.9% |
| pfet_w0.15_l10 | lowest | 0.47 | +2.0% | +0.0% | +89.7% | +8.2% |
| pfet_w0.15_l10 | VG_ref | 1.00 | +1.0% | +0.0% | +93.3% | +5.7% |
| pfet_w0.15_l10 | VDD | 1.20 | +0.9% | +0.0% | +93.5% | +5.6% |
| pfet_w10_l0.13 | lowest | 0.52 | +4.6% | +4.5% | +70.7% | +20.1% |
| pfet_w10_l0.13 | VG_ref | 1.00 | +1.5% | +1.5% | +83.5% | +13.5% |
| pfet_w10_l0.13 | VDD | 1.20 | +1.3% | +1.3% | +84.5% | +12.8% |
| pfet_w10_l1.3 | lowest | 0.47 | +26.2% | +0.0% | +45.0% | +28.8% |
| pfet_w10_l1.3 | VG_ref | 1.00 | +12.9% | +0.0% | +63.2% | +23.9% |
| pfet_w10_l1.3 | VDD | 1.20 | +11.8% | +0.0% | +65.0% | +23.2% |
| pfet_w10_l10 | lowest | 0.46 | +34.8% | +0.0% | +34.2% | +31.0% |
| pfet_w10_l10 | VG_ref | 1.00 | +19.6% | +0.0% | +51.8% | +28.6% |
| pfet_w10_l10 | VDD | 1.20 | +18.3% | +0.0% | +53.6% | +28.2% |
| pfet_w0.3_l0.13 | lowest | 0.59 | +34.1% | +0.9% | +30.7% | +34.4% |
| pfet_w0.3_l0.13 | VG_ref | 1.00 | +21.3% | +0.5% | +44.8% | +33.4% |
| pfet_w0.3_l0.13 | VDD | 1.20 | +20.2% | +0.5% | +46.2% | +33.1% |
| pfet_w1_l0.5 | lowest | 0.50 | +35.2% | +0.0% | +33.6% | +31.2% |
| pfet_w1_l0.5 | VG_ref | 1.00 | +20.1% | +0.0% | +50.8% | +29.0% |
| pfet_w1_l0.5 | VDD | 1.20 | +18.6% | +0.0% | +52.9% | +28.5% |

The correlation of Vth0 with r_c lies between -0.32 and +0.52 over the sizes, because ihp-sg13g2 moves each transistor by several independent draws. The covariance terms are therefore small beside the variance terms, and the reduced and full forms differ where the sensitivities are large, not through collinear parameters.

## Draws

Each sample deck prints the 4 draws of every instance (w, l, delvto, factuo) as ngspice read them, and the stage keeps them beside the sample's Vth0, DIBL and r_c. Each parameter is fitted by least squares on the standardised draws (each draw less its nominal value, over the kit's sigma at the size) and a constant. The share of a draw is its coefficient times its covariance with the parameter, over the parameter's variance, so the shares of the draws and the rest, the variance that the fit leaves, add up to 100%.

| Size | Parameter | w | l | delvto | factuo | Rest |
|---|---|---:|---:|---:|---:|---:|
| nfet_w0.15_l0.13 | Vth0 | +1.8% | +2.4% | +95.3% | +0.4% | +0.0% |
| nfet_w0.15_l0.13 | DIBL | +72.7% | +26.9% | +0.0% | +0.3% | +0.1% |
| nfet_w0.15_l0.13 | r_c | +1.4% | +16.9% | +14.4% | +67.1% | +0.3% |
| nfet_w0.15_l1.3 | Vth0 | +0.6% | +0.0% | +99.4% | -0.0% | +0.0% |
| nfet_w0.15_l1.3 | DIBL | +99.9% | -0.0% | +0.0% | +0.0% | +0.1% |
| nfet_w0.15_l1.3 | r_c | +82.3% | +0.0% | +6.1% | +11.5% | +0.0% |
| nfet_w0.15_l10 | Vth0 | +10.2% | +0.0% | +89.8% | +0.0% | +0.0% |
| nfet_w0.15_l10 | DIBL | +99.9% | -0.0% | +0.0% | +0.0% | +0.1% |
| nfet_w0.15_l10 | r_c | +97.3% | -0.0% | +0.7% | +1.9% | +0.0% |
| nfet_w10_l0.13 | Vth0 | -0.0% | +54.9% | +44.5% | +0.7% | +0.0% |
| nfet_w10_l0.13 | DIBL | -0.0% | +99.9% | -0.0% | +0.1% | +0.0% |
| nfet_w10_l0.13 | r_c | +1.0% | +63.2% | +18.4% | +17.2% | +0.2% |
| nfet_w10_l1.3 | Vth0 | +0.0% | +0.2% | +99.8% | -0.1% | +0.0% |
| nfet_w10_l1.3 | DIBL | +0.2% | +99.8% | +0.0% | -0.1% | +0.0% |
| nfet_w10_l1.3 | r_c | +2.9% | +46.1% | +16.7% | +34.3% | +0.0% |
| nfet_w10_l10 | Vth0 | -0.0% | -0.1% | +100.1% | +0.0% | +0.0% |
| nfet_w10_l10 | DIBL | +24.4% | +74.0% | +1.7% | -0.1% | +0.0% |
| nfet_w10_l10 | r_c | +27.5% | +9.1% | +23.0% | +40.4% | +0.0% |
| nfet_w0.3_l0.13 | Vth0 | -0.0% | +5.2% | +94.8% | -0.1% | +0.0% |
| nfet_w0.3_l0.13 | DIBL | +16.6% | +83.4% | +0.0% | -0.0% | +0.0% |
| nfet_w0.3_l0.13 | r_c | +9.4% | +9.7% | +32.8% | +48.1% | +0.0% |
| nfet_w1_l0.5 | Vth0 | -0.0% | +0.3% | +99.6% | +0.1% | +0.0% |
| nfet_w1_l0.5 | DIBL | +5.3% | +94.5% | -0.0% | +0.1% | +0.0% |
| nfet_w1_l0.5 | r_c | +18.5% | +9.6% | +27.6% | +44.3% | +0.0% |
| pfet_w0.15_l0.13 | Vth0 | +22.8% | +0.4% | +75.7% | -0.0% | +1.1% |
| pfet_w0.15_l0.13 | DIBL | +16.9% | +82.9% | -0.0% | +0.0% | +0.3% |
| pfet_w0.15_l0.13 | r_c | +2.9% | +53.0% | +19.1% | +24.8% | +0.2% |
| pfet_w0.15_l1.3 | Vth0 | +0.3% | -0.0% | +99.7% | +0.0% | +0.0% |
| pfet_w0.15_l1.3 | DIBL | +99.3% | +0.4% | +0.0% | +0.2% | +0.1% |
| pfet_w0.15_l1.3 | r_c | +84.3% | +0.7% | +6.8% | +8.2% | +0.0% |
| pfet_w0.15_l10 | Vth0 | +3.2% | -0.0% | +96.6% | +0.0% | +0.3% |
| pfet_w0.15_l10 | DIBL | +65.2% | -0.0% | -0.3% | +34.2% | +0.8% |
| pfet_w0.15_l10 | r_c | +98.1% | -0.0% | +1.4% | +0.5% | +0.0% |
| pfet_w10_l0.13 | Vth0 | +0.0% | +18.2% | +81.9% | -0.1% | +0.0% |
| pfet_w10_l0.13 | DIBL | +0.0% | +99.8% | -0.0% | +0.0% | +0.2% |
| pfet_w10_l0.13 | r_c | -0.0% | +98.3% | +1.1% | +0.4% | +0.2% |
| pfet_w10_l1.3 | Vth0 | -0.0% | -0.2% | +100.2% | +0.0% | +0.0% |
| pfet_w10_l1.3 | DIBL | +0.0% | +99.8% | -0.0% | +0.2% | +0.0% |
| pfet_w10_l1.3 | r_c | +4.7% | +62.0% | +15.1% | +18.2% | +0.0% |
| pfet_w10_l10 | Vth0 | -0.0% | -0.0% | +100.0% | -0.0% | +0.0% |
| pfet_w10_l10 | DIBL | +0.1% | +8.1% | +0.3% | +90.7% | +0.8% |
| pfet_w10_l10 | r_c | +37.3% | +8.4% | +21.7% | +32.6% | +0.0% |
| pfet_w0.3_l0.13 | Vth0 | +0.4% | +2.1% | +96.9% | +0.6% | +0.0% |
| pfet_w0.3_l0.13 | DIBL | -0.6% | +100.3% | +0.0% | +0.0% | +0.2% |
| pfet_w0.3_l0.13 | r_c | +12.6% | +44.8% | +25.1% | +17.5% | +0.1% |
| pfet_w1_l0.5 | Vth0 | -0.0% | -0.1% | +100.2% | -0.0% | +0.0% |
| pfet_w1_l0.5 | DIBL | +0.0% | +100.0% | -0.0% | +0.1% | +0.0% |
| pfet_w1_l0.5 | r_c | +23.0% | +23.6% | +21.6% | +31.8% | +0.0% |

SD of each read-back draw over its kit sigma, over the sizes:

| Draw | Least | Greatest |
|---|---:|---:|
| w | 0.877 | 1.062 |
| l | 0.909 | 1.061 |
| delvto | 0.941 | 1.078 |
| factuo | 0.931 | 1.080 |

## Deck time

The deck-time comparison was not run with this report, and `axmis deck-time` measures it.

## Pending rows

These 16 rows of this run go into signoff/pending.

```
miss:sigma_id/sg13g2_tt_1p20v_24p85c/nfet_w0.15_l1.3 full prediction off by +41.6% at VG = 0.38 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/nfet_w0.15_l10 full prediction off by +177.8% at VG = 0.32 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/nfet_w10_l1.3 full prediction off by +27.1% at VG = 0.33 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/nfet_w10_l10 full prediction off by +29.7% at VG = 0.30 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/pfet_w0.15_l1.3 full prediction off by +78.1% at VG = 0.49 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/pfet_w0.15_l10 full prediction off by +178.7% at VG = 0.47 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/pfet_w10_l0.13 full prediction off by +115.6% at VG = 0.52 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/pfet_w10_l1.3 full prediction off by +38.6% at VG = 0.47 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/pfet_w10_l10 full prediction off by +24.5% at VG = 0.46 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/pfet_w0.3_l0.13 full prediction off by +26.4% at VG = 0.59 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/pfet_w1_l0.5 full prediction off by +20.6% at VG = 0.50 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:area_law/sg13g2_tt_1p20v_24p85c/nfet/vth0 no law within 20% at every size: area_cov worst +70.6% at nfet_w0.3_l0.13; area_sd worst -30.6% at nfet_w10_l0.13; geometry_cov worst +40.7% at nfet_w0.3_l0.13; geometry_sd worst +28.3% at nfet_w0.3_l0.13, axmis mismatch, 200 samples from seed 300001
miss:area_law/sg13g2_tt_1p20v_24p85c/nfet/dibl no law within 20% at every size: area_cov worst -99.0% at nfet_w0.15_l10; area_sd worst -97.9% at nfet_w10_l0.13; geometry_cov worst +3580.3% at nfet_w0.3_l0.13; geometry_sd worst +643.2% at nfet_w0.3_l0.13, axmis mismatch, 200 samples from seed 300001
miss:area_law/sg13g2_tt_1p20v_24p85c/nfet/rc no law within 20% at every size: length_cov worst -96.5% at nfet_w0.15_l0.13, axmis mismatch, 200 samples from seed 300001
miss:area_law/sg13g2_tt_1p20v_24p85c/pfet/dibl no law within 20% at every size: area_cov worst -88.0% at pfet_w0.15_l10; area_sd worst -99.9% at pfet_w10_l0.13, axmis mismatch, 200 samples from seed 300001
miss:area_law/sg13g2_tt_1p20v_24p85c/pfet/rc no law within 20% at every size: length_cov worst -99.0% at pfet_w0.15_l0.13, axmis mismatch, 200 samples from seed 300001
```
