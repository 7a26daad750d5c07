# Mismatch at sg13g2_tt_1p20v_24p85c

Monte Carlo mismatch of sg13_lv_nmos and sg13_lv_pmos with section mos_tt_mismatch of the ihp-sg13g2 models, at 1.2 V and 24.85 C. Made by `axmis mismatch` and `axmis report` from axmis_sg13g2.toml at commit 9eb379b, with 200 samples from seed 300001. Pfet figures are magnitudes of a mirrored sweep. The kit draws w, l, delvto and factuo of every instance independently, so the three parameters of a transistor are separable and the section Draws splits their variance by draw.

## Sizes

The error of a form is its predicted sigma_ID/ID divided by the Monte Carlo sigma_ID/ID, less one, at each gate step above threshold in every sample. The worst error is the largest in magnitude, given with its gate voltage (a magnitude for pfets). The reduced form keeps the variance terms of Vth0, DIBL and r_c alone, the full form adds their covariance terms, and the area-law form is the full form with each CoV taken from an area law. The corrected form draws 20000 parameter vectors of each size from its means and covariance (numpy seed 2006), moves the nominal VD = VDD curve to each draw's threshold x = Vth0 - DIBL VD, and scales the current by the part of the draw's r_c that the move does not explain, through G(r) = (1 - r)/(1 + r). The nominal sweep for it ran on to 1.37 V.

A spread is marked below floor where its SD is less than the floor of its size and parameter. The floor is the SD of the nominal device's figure over four phases of the coarse gate grid. A spread below it lies within the scatter of the method itself.

| Size | Vth0 mean (V) | Vth0 SD (V) | Vth0 CoV | DIBL CoV | r_c CoV | Corr. Vth0-DIBL | Corr. Vth0-r_c | Corr. DIBL-r_c | Worst reduced | Worst full | Worst area law | Worst corrected | In sigma_ID model | In corrected model |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---|
| nfet_w0.15_l0.13 | 0.5302 | 0.02916 | 0.05500 | 0.02487 | 0.04258 | 0.1617 | 0.5374 | 0.4050 | -32.0% at 0.66 V | -17.7% at 0.67 V | -21.6% at 0.65 V | +2.4% at 1.20 V | yes | yes |
| nfet_w0.15_l1.3 | 0.2584 | 0.008531 | 0.03301 | 0.006333 | 0.003739 | 0.0476 | 0.1879 | -0.8922 | +77.8% at 0.31 V | +89.4% at 0.31 V | -78.4% at 1.20 V | -2.1% at 1.20 V | no | yes |
| nfet_w0.15_l10 | 0.2062 | 0.003368 | 0.01634 | 0.004039 | 0.0004834 | 0.3288 | -0.2215 | -0.9825 | +378.4% at 0.25 V | +370.1% at 0.25 V | -93.2% at 1.20 V | +3.9% at 0.53 V | no | yes |
| nfet_w10_l0.13 | 0.5018 | 0.005126 | 0.01021 | 0.007301 | 0.005711 | 0.7388 | -0.0508 | -0.6004 | +25.2% at 0.47 V | +21.8% at 0.47 V | -38.5% at 0.68 V | -1.5% at 0.56 V | no | yes |
| nfet_w10_l1.3 | 0.2532 | 0.001086 | 0.004289 | 0.0001651 | 0.0003258 | -0.0179 | 0.3905 | -0.6287 | +34.7% at 0.27 V | +54.1% at 0.27 V | -45.9% at 1.20 V | +0.5% at 1.20 V | no | yes |
| nfet_w10_l10 | 0.2052 | 0.0003675 | 0.001791 | 1.432e-05 (below floor) | 1.478e-05 (below floor) | 0.4626 | 0.5414 | 0.2448 | +36.9% at 0.23 V | +62.6% at 0.23 V | +97.4% at 0.23 V | +0.9% at 0.23 V | no | yes |
| nfet_w0.3_l0.13 | 0.5651 | 0.01966 | 0.03479 | 0.009698 | 0.02031 | 0.2219 | 0.6305 | 0.0070 | -27.5% at 0.83 V | +18.4% at 0.56 V | -16.7% at 0.76 V | +2.1% at 0.56 V | yes | yes |
| nfet_w1_l0.5 | 0.3338 | 0.005361 | 0.01606 | 0.0008070 | 0.002791 | 0.0738 | 0.5647 | -0.0537 | -21.2% at 0.84 V | +31.1% at 0.35 V | -47.8% at 0.69 V | -0.6% at 0.35 V | no | yes |
| pfet_w0.15_l0.13 | 0.4708 | 0.01793 | 0.03808 | 0.04603 | 0.02414 | 0.4437 | 0.5246 | 0.1514 | -20.5% at 0.83 V | +24.1% at 0.52 V | -60.9% at 0.75 V | -11.8% at 0.71 V | no | yes |
| pfet_w0.15_l1.3 | 0.3716 | 0.005406 | 0.01455 | 0.004721 | 0.001382 | -0.1151 | 0.3581 | -0.9293 | +133.1% at 0.44 V | +150.4% at 0.44 V | -80.6% at 1.20 V | +1.7% at 1.20 V | no | yes |
| pfet_w0.15_l10 | 0.3589 | 0.001891 | 0.005269 | 0.003717 | 0.0001653 | -0.2224 | 0.3114 | -0.9788 | +345.4% at 0.42 V | +359.1% at 0.42 V | -91.6% at 1.20 V | -2.7% at 0.74 V | no | yes |
| pfet_w10_l0.13 | 0.4628 | 0.002161 | 0.004670 | 0.01629 | 0.009108 | 0.3946 | -0.3119 | -0.9905 | +280.9% at 0.45 V | +301.8% at 0.45 V | -91.6% at 1.20 V | +5.8% at 0.45 V | no | yes |
| pfet_w10_l1.3 | 0.3656 | 0.0005967 | 0.001632 | 9.002e-05 | 6.566e-05 (below floor) | -0.1842 | 0.4480 | -0.7217 | +57.1% at 0.42 V | +78.0% at 0.42 V | -51.1% at 1.20 V | +0.5% at 0.42 V | no | yes |
| pfet_w10_l10 | 0.3567 | 0.0002303 | 0.0006456 | 9.283e-06 (below floor) | 2.407e-06 (below floor) | -0.9080 | 0.4878 | -0.4288 | +28.4% at 0.41 V | +50.5% at 0.41 V | +77.8% at 0.41 V | +0.5% at 1.20 V | no | yes |
| pfet_w0.3_l0.13 | 0.4987 | 0.01199 | 0.02403 | 0.01494 | 0.01144 | 0.1731 | 0.5200 | -0.5129 | +31.0% at 0.51 V | +56.8% at 0.51 V | -61.9% at 1.20 V | +1.9% at 0.51 V | no | yes |
| pfet_w1_l0.5 | 0.3836 | 0.003263 | 0.008506 | 0.0008944 | 0.0007531 | -0.0217 | 0.4956 | -0.2317 | +24.2% at 0.43 V | +46.6% at 0.43 V | -58.9% at 1.20 V | +0.4% at 1.20 V | no | yes |

2 of 16 sizes are in the sigma_ID model, which holds the sizes whose full prediction lies within 20% of Monte Carlo at every step above threshold, and 16 are in the corrected model, which holds them by the same rule on the corrected form. The plot build/reports/mismatch_sg13g2_tt_1p20v_24p85c_sigma_id.png shows the reduced, full and corrected predictions against Monte Carlo for every size.

## Forms

The worst error of a form is the largest in magnitude over every size that the form predicts, and a size counts as within 20% where the form's worst error at that size lies within it.

| Form | Worst error | Size | VG (V) | Sizes within 20% |
|---|---:|---|---:|---:|
| reduced | +378.4% | nfet_w0.15_l10 | 0.25 | 0 of 16 |
| full | +370.1% | nfet_w0.15_l10 | 0.25 | 2 of 16 |
| area law | +97.4% | nfet_w10_l10 | 0.23 | 1 of 16 |
| corrected | -11.8% | pfet_w0.15_l0.13 | 0.71 | 16 of 16 |

## The full form's miss

Each size is read at the step of the full form's worst error. The exact-overdrive form takes the corrected form's draws through Idsat = W C_eff v_inj (VG - x) G(r_c(VG) r_c / mean r_c), which is the full form's own model without its linearisation, because the draw's relative r_c applies at the step's mean r_c(VG) where the full form takes its r_c sensitivity. Its difference from the full form is therefore the curvature in Vov (and in G) that the first order leaves out. The corrected form lets r_c follow the overdrive along the nominal curve, so its further difference is the part that comes from r_c(VG). Both parts are in points of error.

| Size | VG (V) | Full | Exact overdrive | Corrected | Curvature in Vov | r_c(VG) |
|---|---:|---:|---:|---:|---:|---:|
| nfet_w0.15_l0.13 | 0.67 | -17.7% | -17.5% | +0.5% | +0.2 | +18.1 |
| nfet_w0.15_l1.3 | 0.31 | +89.4% | +88.2% | -0.3% | -1.3 | -88.5 |
| nfet_w0.15_l10 | 0.25 | +370.1% | +372.4% | +0.9% | +2.4 | -371.5 |
| nfet_w10_l0.13 | 0.47 | +21.8% | +21.4% | -0.4% | -0.4 | -21.9 |
| nfet_w10_l1.3 | 0.27 | +54.1% | +54.3% | +0.1% | +0.2 | -54.1 |
| nfet_w10_l10 | 0.23 | +62.6% | +63.2% | +0.9% | +0.6 | -62.4 |
| nfet_w0.3_l0.13 | 0.56 | +18.4% | +17.6% | +2.1% | -0.8 | -15.5 |
| nfet_w1_l0.5 | 0.35 | +31.1% | +30.7% | -0.6% | -0.4 | -31.3 |
| pfet_w0.15_l0.13 | 0.52 | +24.1% | +23.5% | -6.6% | -0.5 | -30.1 |
| pfet_w0.15_l1.3 | 0.44 | +150.4% | +149.6% | -1.0% | -0.8 | -150.6 |
| pfet_w0.15_l10 | 0.42 | +359.1% | +357.3% | -2.6% | -1.8 | -359.9 |
| pfet_w10_l0.13 | 0.45 | +301.8% | +302.1% | +5.8% | +0.3 | -296.3 |
| pfet_w10_l1.3 | 0.42 | +78.0% | +77.9% | +0.5% | -0.1 | -77.4 |
| pfet_w10_l10 | 0.41 | +50.5% | +51.1% | -0.2% | +0.6 | -51.3 |
| pfet_w0.3_l0.13 | 0.51 | +56.8% | +55.9% | +1.9% | -0.9 | -54.0 |
| pfet_w1_l0.5 | 0.43 | +46.6% | +46.8% | +0.1% | +0.2 | -46.7 |

nfet_w0.15_l1.3 misses by +89.4%. Of that miss, 88.5 points come from r_c(VG) and 1.3 from the curvature in Vov.
nfet_w0.15_l10 misses by +370.1%. Of that miss, 371.5 points come from r_c(VG) and -2.4 from the curvature in Vov.
nfet_w10_l0.13 misses by +21.8%. Of that miss, 21.9 points come from r_c(VG) and 0.4 from the curvature in Vov.
nfet_w10_l1.3 misses by +54.1%. Of that miss, 54.1 points come from r_c(VG) and -0.2 from the curvature in Vov.
nfet_w10_l10 misses by +62.6%. Of that miss, 62.4 points come from r_c(VG) and -0.6 from the curvature in Vov.
nfet_w1_l0.5 misses by +31.1%. Of that miss, 31.3 points come from r_c(VG) and 0.4 from the curvature in Vov.
pfet_w0.15_l0.13 misses by +24.1%. Of that miss, 30.1 points come from r_c(VG) and 0.5 from the curvature in Vov.
pfet_w0.15_l1.3 misses by +150.4%. Of that miss, 150.6 points come from r_c(VG) and 0.8 from the curvature in Vov.
pfet_w0.15_l10 misses by +359.1%. Of that miss, 359.9 points come from r_c(VG) and 1.8 from the curvature in Vov.
pfet_w10_l0.13 misses by +301.8%. Of that miss, 296.3 points come from r_c(VG) and -0.3 from the curvature in Vov.
pfet_w10_l1.3 misses by +78.0%. Of that miss, 77.4 points come from r_c(VG) and 0.1 from the curvature in Vov.
pfet_w10_l10 misses by +50.5%. Of that miss, 51.3 points come from r_c(VG) and -0.6 from the curvature in Vov.
pfet_w0.3_l0.13 misses by +56.8%. Of that miss, 54.0 points come from r_c(VG) and 0.9 from the curvature in Vov.
pfet_w1_l0.5 misses by +46.6%. Of that miss, 46.7 points come from r_c(VG) and -0.2 from the curvature in Vov.

A negative share widens the miss instead of closing it.

## Error distribution

Each line counts the steps whose error lies in a 5% bin, from its lower edge up to but not including its upper edge, over every step above threshold of every size.

### Full form

1270 steps. Each # stands for 6 steps, rounded up.

```
 -20.0% to  -15.0% | ###                                                17
 -15.0% to  -10.0% | ######                                             35
 -10.0% to   -5.0% | ###########################                        160
  -5.0% to   +0.0% | ###############################################    281
  +0.0% to   +5.0% | ##########################                         154
  +5.0% to  +10.0% | ##################                                 106
 +10.0% to  +15.0% | ##############                                     80
 +15.0% to  +20.0% | ###########                                        65
 +20.0% to  +25.0% | #########                                          50
 +25.0% to  +30.0% | #######                                            39
 +30.0% to  +35.0% | ######                                             31
 +35.0% to  +40.0% | #####                                              29
 +40.0% to  +45.0% | #####                                              25
 +45.0% to  +50.0% | ####                                               22
 +50.0% to  +55.0% | ###                                                17
 +55.0% to  +60.0% | ###                                                14
 +60.0% to  +65.0% | ##                                                 12
 +65.0% to  +70.0% | ##                                                 9
 +70.0% to  +75.0% | ##                                                 10
 +75.0% to  +80.0% | ##                                                 7
 +80.0% to  +85.0% | #                                                  6
 +85.0% to  +90.0% | ##                                                 7
 +90.0% to  +95.0% | #                                                  4
 +95.0% to +100.0% | #                                                  4
+100.0% to +105.0% | #                                                  5
+105.0% to +110.0% | #                                                  3
+110.0% to +115.0% | #                                                  3
+115.0% to +120.0% | #                                                  4
+120.0% to +125.0% | #                                                  4
+125.0% to +130.0% | #                                                  3
+130.0% to +135.0% | #                                                  2
+135.0% to +140.0% | #                                                  4
+140.0% to +145.0% | #                                                  3
+145.0% to +150.0% | #                                                  2
+150.0% to +155.0% | #                                                  2
+155.0% to +160.0% | #                                                  2
+160.0% to +165.0% | #                                                  3
+165.0% to +170.0% | #                                                  1
+170.0% to +175.0% | #                                                  2
+175.0% to +180.0% | #                                                  1
+180.0% to +185.0% | #                                                  2
+185.0% to +190.0% | #                                                  1
+190.0% to +195.0% | #                                                  2
+195.0% to +200.0% | #                                                  2
+200.0% to +205.0% | #                                                  1
+205.0% to +210.0% | #                                                  2
+210.0% to +215.0% | #                                                  1
+215.0% to +220.0% | #                                                  1
+220.0% to +225.0% | #                                                  2
+225.0% to +230.0% | #                                                  1
+230.0% to +235.0% | #                                                  1
+235.0% to +240.0% | #                                                  2
+240.0% to +245.0% | #                                                  1
+245.0% to +250.0% |                                                    0
+250.0% to +255.0% | #                                                  3
+255.0% to +260.0% |                                                    0
+260.0% to +265.0% | #                                                  1
+265.0% to +270.0% | #                                                  2
+270.0% to +275.0% | #                                                  1
+275.0% to +280.0% |                                                    0
+280.0% to +285.0% | #                                                  3
+285.0% to +290.0% |                                                    0
+290.0% to +295.0% | #                                                  1
+295.0% to +300.0% |                                                    0
+300.0% to +305.0% | #                                                  3
+305.0% to +310.0% |                                                    0
+310.0% to +315.0% | #                                                  1
+315.0% to +320.0% | #                                                  1
+320.0% to +325.0% |                                                    0
+325.0% to +330.0% | #                                                  1
+330.0% to +335.0% |                                                    0
+335.0% to +340.0% | #                                                  2
+340.0% to +345.0% |                                                    0
+345.0% to +350.0% | #                                                  1
+350.0% to +355.0% |                                                    0
+355.0% to +360.0% | #                                                  2
+360.0% to +365.0% |                                                    0
+365.0% to +370.0% |                                                    0
+370.0% to +375.0% | #                                                  1
```

### Corrected form

1270 steps. Each # stands for 16 steps, rounded up.

```
 -15.0% to  -10.0% | ##                                                 23
 -10.0% to   -5.0% | ##                                                 21
  -5.0% to   +0.0% | ############################                       445
  +0.0% to   +5.0% | #################################################  772
  +5.0% to  +10.0% | #                                                  9
```

### Reduced form

1270 steps. Each # stands for 4 steps, rounded up.

```
 -35.0% to  -30.0% | ####                                               15
 -30.0% to  -25.0% | ###########                                        42
 -25.0% to  -20.0% | ######################################             150
 -20.0% to  -15.0% | #################################################  193
 -15.0% to  -10.0% | #######################################            156
 -10.0% to   -5.0% | ###############################                    124
  -5.0% to   +0.0% | ###########################                        106
  +0.0% to   +5.0% | ######################                             86
  +5.0% to  +10.0% | ##############                                     53
 +10.0% to  +15.0% | ###########                                        44
 +15.0% to  +20.0% | #########                                          36
 +20.0% to  +25.0% | ########                                           32
 +25.0% to  +30.0% | #######                                            26
 +30.0% to  +35.0% | ######                                             22
 +35.0% to  +40.0% | ####                                               14
 +40.0% to  +45.0% | ####                                               14
 +45.0% to  +50.0% | ###                                                9
 +50.0% to  +55.0% | ####                                               13
 +55.0% to  +60.0% | ###                                                9
 +60.0% to  +65.0% | ###                                                9
 +65.0% to  +70.0% | ##                                                 6
 +70.0% to  +75.0% | ##                                                 8
 +75.0% to  +80.0% | ##                                                 5
 +80.0% to  +85.0% | #                                                  4
 +85.0% to  +90.0% | ##                                                 6
 +90.0% to  +95.0% | #                                                  4
 +95.0% to +100.0% | #                                                  4
+100.0% to +105.0% | #                                                  4
+105.0% to +110.0% | #                                                  3
+110.0% to +115.0% | #                                                  3
+115.0% to +120.0% | #                                                  3
+120.0% to +125.0% | #                                                  3
+125.0% to +130.0% | #                                                  4
+130.0% to +135.0% | #                                                  3
+135.0% to +140.0% | #                                                  2
+140.0% to +145.0% | #                                                  3
+145.0% to +150.0% | #                                                  1
+150.0% to +155.0% | #                                                  3
+155.0% to +160.0% |                                                    0
+160.0% to +165.0% | #                                                  3
+165.0% to +170.0% | #                                                  1
+170.0% to +175.0% | #                                                  3
+175.0% to +180.0% |                                                    0
+180.0% to +185.0% | #                                                  3
+185.0% to +190.0% | #                                                  1
+190.0% to +195.0% | #                                                  2
+195.0% to +200.0% | #                                                  1
+200.0% to +205.0% | #                                                  1
+205.0% to +210.0% | #                                                  2
+210.0% to +215.0% | #                                                  1
+215.0% to +220.0% | #                                                  2
+220.0% to +225.0% | #                                                  1
+225.0% to +230.0% | #                                                  1
+230.0% to +235.0% | #                                                  2
+235.0% to +240.0% | #                                                  1
+240.0% to +245.0% | #                                                  1
+245.0% to +250.0% | #                                                  2
+250.0% to +255.0% |                                                    0
+255.0% to +260.0% | #                                                  2
+260.0% to +265.0% | #                                                  1
+265.0% to +270.0% | #                                                  1
+270.0% to +275.0% | #                                                  1
+275.0% to +280.0% | #                                                  1
+280.0% to +285.0% | #                                                  1
+285.0% to +290.0% | #                                                  2
+290.0% to +295.0% |                                                    0
+295.0% to +300.0% | #                                                  1
+300.0% to +305.0% |                                                    0
+305.0% to +310.0% | #                                                  1
+310.0% to +315.0% | #                                                  1
+315.0% to +320.0% |                                                    0
+320.0% to +325.0% | #                                                  1
+325.0% to +330.0% | #                                                  1
+330.0% to +335.0% | #                                                  1
+335.0% to +340.0% |                                                    0
+340.0% to +345.0% | #                                                  1
+345.0% to +350.0% | #                                                  1
+350.0% to +355.0% |                                                    0
+355.0% to +360.0% | #                                                  1
+360.0% to +365.0% |                                                    0
+365.0% to +370.0% | #                                                  1
+370.0% to +375.0% |                                                    0
+375.0% to +380.0% | #                                                  1
```

## Misses

A size misses in a form where the form's worst error exceeds 20%. The full form decides whether a size enters the sigma_ID model and the corrected form whether it enters the corrected model. The reduced and area-law forms are listed for comparison.

The reduced form misses at 16 of 16 sizes, the full form at 14 of 16, the area-law form at 15 of 16 and the corrected form at 0 of 16.

| Form | Size | Worst error | VG (V) |
|---|---|---:|---:|
| reduced | nfet_w0.15_l0.13 | -32.0% | 0.66 |
| reduced | nfet_w0.15_l1.3 | +77.8% | 0.31 |
| reduced | nfet_w0.15_l10 | +378.4% | 0.25 |
| reduced | nfet_w10_l0.13 | +25.2% | 0.47 |
| reduced | nfet_w10_l1.3 | +34.7% | 0.27 |
| reduced | nfet_w10_l10 | +36.9% | 0.23 |
| reduced | nfet_w0.3_l0.13 | -27.5% | 0.83 |
| reduced | nfet_w1_l0.5 | -21.2% | 0.84 |
| reduced | pfet_w0.15_l0.13 | -20.5% | 0.83 |
| reduced | pfet_w0.15_l1.3 | +133.1% | 0.44 |
| reduced | pfet_w0.15_l10 | +345.4% | 0.42 |
| reduced | pfet_w10_l0.13 | +280.9% | 0.45 |
| reduced | pfet_w10_l1.3 | +57.1% | 0.42 |
| reduced | pfet_w10_l10 | +28.4% | 0.41 |
| reduced | pfet_w0.3_l0.13 | +31.0% | 0.51 |
| reduced | pfet_w1_l0.5 | +24.2% | 0.43 |
| full | nfet_w0.15_l1.3 | +89.4% | 0.31 |
| full | nfet_w0.15_l10 | +370.1% | 0.25 |
| full | nfet_w10_l0.13 | +21.8% | 0.47 |
| full | nfet_w10_l1.3 | +54.1% | 0.27 |
| full | nfet_w10_l10 | +62.6% | 0.23 |
| full | nfet_w1_l0.5 | +31.1% | 0.35 |
| full | pfet_w0.15_l0.13 | +24.1% | 0.52 |
| full | pfet_w0.15_l1.3 | +150.4% | 0.44 |
| full | pfet_w0.15_l10 | +359.1% | 0.42 |
| full | pfet_w10_l0.13 | +301.8% | 0.45 |
| full | pfet_w10_l1.3 | +78.0% | 0.42 |
| full | pfet_w10_l10 | +50.5% | 0.41 |
| full | pfet_w0.3_l0.13 | +56.8% | 0.51 |
| full | pfet_w1_l0.5 | +46.6% | 0.43 |
| area law | nfet_w0.15_l0.13 | -21.6% | 0.65 |
| area law | nfet_w0.15_l1.3 | -78.4% | 1.20 |
| area law | nfet_w0.15_l10 | -93.2% | 1.20 |
| area law | nfet_w10_l0.13 | -38.5% | 0.68 |
| area law | nfet_w10_l1.3 | -45.9% | 1.20 |
| area law | nfet_w10_l10 | +97.4% | 0.23 |
| area law | nfet_w1_l0.5 | -47.8% | 0.69 |
| area law | pfet_w0.15_l0.13 | -60.9% | 0.75 |
| area law | pfet_w0.15_l1.3 | -80.6% | 1.20 |
| area law | pfet_w0.15_l10 | -91.6% | 1.20 |
| area law | pfet_w10_l0.13 | -91.6% | 1.20 |
| area law | pfet_w10_l1.3 | -51.1% | 1.20 |
| area law | pfet_w10_l10 | +77.8% | 0.41 |
| area law | pfet_w0.3_l0.13 | -61.9% | 1.20 |
| area law | pfet_w1_l0.5 | -58.9% | 1.20 |

## Sampling intervals

An interval holds the middle 95% of a figure over 1000 resamples of the 200 samples, each drawn with replacement from numpy seed 1. For the full prediction a resample recomputes the spreads, CoVs and correlations, and the sensitivities at its own means. For Monte Carlo it recomputes sigma_ID/ID from the Idsat of the same resampled samples. Both are given at the three steps that signoff checks.

The interval of the prediction resamples the project's own mismatch samples, so it gives the prediction's sampling error given those samples and not its error against the kit. Signoff's Monte Carlo of 1000 samples at the same steps is the independent check. Where the two intervals do not overlap, the gap between prediction and Monte Carlo is larger than the sampling of these samples explains.

| Size | Step | VG (V) | Full | Full interval | Monte Carlo | Monte Carlo interval | Overlap |
|---|---|---:|---:|---|---:|---|---|
| nfet_w0.15_l0.13 | lowest | 0.62 | 0.2188 | 0.1945 to 0.2419 | 0.2631 | 0.2364 to 0.2877 | yes |
| nfet_w0.15_l0.13 | VG_ref | 1.00 | 0.07931 | 0.07109 to 0.08758 | 0.08212 | 0.07373 to 0.09027 | yes |
| nfet_w0.15_l0.13 | VDD | 1.20 | 0.06187 | 0.05553 to 0.06830 | 0.05903 | 0.05305 to 0.06473 | yes |
| nfet_w0.15_l1.3 | lowest | 0.31 | 0.2398 | 0.2163 to 0.2618 | 0.1266 | 0.1151 to 0.1377 | no |
| nfet_w0.15_l1.3 | VG_ref | 1.00 | 0.03473 | 0.03133 to 0.03780 | 0.03430 | 0.03095 to 0.03733 | yes |
| nfet_w0.15_l1.3 | VDD | 1.20 | 0.02925 | 0.02637 to 0.03187 | 0.03261 | 0.02943 to 0.03560 | yes |
| nfet_w0.15_l10 | lowest | 0.25 | 0.2473 | 0.2233 to 0.2694 | 0.05260 | 0.04776 to 0.05717 | no |
| nfet_w0.15_l10 | VG_ref | 1.00 | 0.02865 | 0.02588 to 0.03119 | 0.02783 | 0.02511 to 0.03027 | yes |
| nfet_w0.15_l10 | VDD | 1.20 | 0.02416 | 0.02183 to 0.02631 | 0.02836 | 0.02559 to 0.03096 | yes |
| nfet_w10_l0.13 | lowest | 0.47 | 0.06654 | 0.05987 to 0.07282 | 0.05463 | 0.04976 to 0.05946 | no |
| nfet_w10_l0.13 | VG_ref | 1.00 | 0.01122 | 0.01010 to 0.01229 | 0.01163 | 0.01049 to 0.01274 | yes |
| nfet_w10_l0.13 | VDD | 1.20 | 0.008536 | 0.007680 to 0.009353 | 0.008874 | 0.007964 to 0.009668 | yes |
| nfet_w10_l1.3 | lowest | 0.27 | 0.02719 | 0.02483 to 0.02962 | 0.01765 | 0.01589 to 0.01957 | no |
| nfet_w10_l1.3 | VG_ref | 1.00 | 0.003166 | 0.002889 to 0.003449 | 0.003187 | 0.002910 to 0.003481 | yes |
| nfet_w10_l1.3 | VDD | 1.20 | 0.002599 | 0.002372 to 0.002832 | 0.002744 | 0.002503 to 0.002989 | yes |
| nfet_w10_l10 | lowest | 0.23 | 0.01015 | 0.009047 to 0.01122 | 0.006238 | 0.005621 to 0.006805 | no |
| nfet_w10_l10 | VG_ref | 1.00 | 0.001064 | 0.0009483 to 0.001178 | 0.001070 | 0.0009529 to 0.001185 | yes |
| nfet_w10_l10 | VDD | 1.20 | 0.0008758 | 0.0007810 to 0.0009700 | 0.0009217 | 0.0008194 to 0.001020 | yes |
| nfet_w0.3_l0.13 | lowest | 0.56 | 0.2670 | 0.2401 to 0.2929 | 0.2254 | 0.2039 to 0.2466 | yes |
| nfet_w0.3_l0.13 | VG_ref | 1.00 | 0.06231 | 0.05632 to 0.06810 | 0.06551 | 0.05917 to 0.07140 | yes |
| nfet_w0.3_l0.13 | VDD | 1.20 | 0.04668 | 0.04217 to 0.05100 | 0.04628 | 0.04155 to 0.05062 | yes |
| nfet_w1_l0.5 | lowest | 0.35 | 0.1041 | 0.09256 to 0.1144 | 0.07944 | 0.07115 to 0.08756 | no |
| nfet_w1_l0.5 | VG_ref | 1.00 | 0.01505 | 0.01340 to 0.01651 | 0.01537 | 0.01368 to 0.01685 | yes |
| nfet_w1_l0.5 | VDD | 1.20 | 0.01219 | 0.01085 to 0.01337 | 0.01236 | 0.01101 to 0.01361 | yes |
| pfet_w0.15_l0.13 | lowest | 0.52 | 0.2963 | 0.2675 to 0.3242 | 0.2388 | 0.2139 to 0.2615 | no |
| pfet_w0.15_l0.13 | VG_ref | 1.00 | 0.06132 | 0.05536 to 0.06733 | 0.06414 | 0.05785 to 0.07019 | yes |
| pfet_w0.15_l0.13 | VDD | 1.20 | 0.04654 | 0.04202 to 0.05108 | 0.04649 | 0.04196 to 0.05096 | yes |
| pfet_w0.15_l1.3 | lowest | 0.44 | 0.2411 | 0.2195 to 0.2602 | 0.09628 | 0.08675 to 0.1050 | no |
| pfet_w0.15_l1.3 | VG_ref | 1.00 | 0.03583 | 0.03266 to 0.03869 | 0.03498 | 0.03189 to 0.03776 | yes |
| pfet_w0.15_l1.3 | VDD | 1.20 | 0.02768 | 0.02523 to 0.02989 | 0.03180 | 0.02898 to 0.03429 | yes |
| pfet_w0.15_l10 | lowest | 0.42 | 0.2271 | 0.2042 to 0.2499 | 0.04948 | 0.04426 to 0.05411 | no |
| pfet_w0.15_l10 | VG_ref | 1.00 | 0.03014 | 0.02711 to 0.03320 | 0.02903 | 0.02615 to 0.03196 | yes |
| pfet_w0.15_l10 | VDD | 1.20 | 0.02335 | 0.02101 to 0.02571 | 0.02750 | 0.02478 to 0.03024 | yes |
| pfet_w10_l0.13 | lowest | 0.45 | 0.2095 | 0.1862 to 0.2304 | 0.05213 | 0.04681 to 0.05717 | no |
| pfet_w10_l0.13 | VG_ref | 1.00 | 0.03005 | 0.02668 to 0.03300 | 0.02938 | 0.02606 to 0.03229 | yes |
| pfet_w10_l0.13 | VDD | 1.20 | 0.02337 | 0.02074 to 0.02566 | 0.02687 | 0.02389 to 0.02955 | yes |
| pfet_w10_l1.3 | lowest | 0.42 | 0.01836 | 0.01640 to 0.02032 | 0.01032 | 0.009196 to 0.01139 | no |
| pfet_w10_l1.3 | VG_ref | 1.00 | 0.002619 | 0.002338 to 0.002898 | 0.002600 | 0.002317 to 0.002875 | yes |
| pfet_w10_l1.3 | VDD | 1.20 | 0.002060 | 0.001839 to 0.002278 | 0.002286 | 0.002044 to 0.002527 | yes |
| pfet_w10_l10 | lowest | 0.41 | 0.005921 | 0.005327 to 0.006488 | 0.003933 | 0.003541 to 0.004293 | no |
| pfet_w10_l10 | VG_ref | 1.00 | 0.0008103 | 0.0007301 to 0.0008849 | 0.0008153 | 0.0007339 to 0.0008909 | yes |
| pfet_w10_l10 | VDD | 1.20 | 0.0006358 | 0.0005729 to 0.0006943 | 0.0006851 | 0.0006160 to 0.0007528 | yes |
| pfet_w0.3_l0.13 | lowest | 0.51 | 0.2475 | 0.2235 to 0.2718 | 0.1578 | 0.1424 to 0.1722 | no |
| pfet_w0.3_l0.13 | VG_ref | 1.00 | 0.04734 | 0.04280 to 0.05191 | 0.04788 | 0.04335 to 0.05250 | yes |
| pfet_w0.3_l0.13 | VDD | 1.20 | 0.03533 | 0.03194 to 0.03873 | 0.03800 | 0.03434 to 0.04168 | yes |
| pfet_w1_l0.5 | lowest | 0.43 | 0.08022 | 0.07272 to 0.08679 | 0.05473 | 0.04940 to 0.05918 | no |
| pfet_w1_l0.5 | VG_ref | 1.00 | 0.01176 | 0.01064 to 0.01272 | 0.01186 | 0.01073 to 0.01283 | yes |
| pfet_w1_l0.5 | VDD | 1.20 | 0.009186 | 0.008313 to 0.009937 | 0.009867 | 0.008982 to 0.01070 | yes |

The intervals overlap at 34 of 48 checked steps. They lie apart at nfet_w0.15_l1.3 at 0.31 V, nfet_w0.15_l10 at 0.25 V, nfet_w10_l0.13 at 0.47 V, nfet_w10_l1.3 at 0.27 V, nfet_w10_l10 at 0.23 V, nfet_w1_l0.5 at 0.35 V, pfet_w0.15_l0.13 at 0.52 V, pfet_w0.15_l1.3 at 0.44 V, pfet_w0.15_l10 at 0.42 V, pfet_w10_l0.13 at 0.45 V, pfet_w10_l1.3 at 0.42 V, pfet_w10_l10 at 0.41 V, pfet_w0.3_l0.13 at 0.51 V and pfet_w1_l0.5 at 0.43 V.

## Area laws

Each law is fitted on the area-law sizes and judged at every size of its type. The columns are W/L in um. A fitted size gives the residual of the fit and an unseen size gives the error of the law, both as the law's value over the Monte Carlo value, less one. An SD law is fitted on the SD and a CoV law on the CoV. A law is written to the model only where it lies within 20% at every fitted and unseen size.

Each parameter is fitted with lmfit and given with its standard error, which lmfit takes from the covariance of the fit scaled by the reduced chi-square of the residuals. Where lmfit cannot estimate it, the table says not estimated.

| Type | Parameter | Law | Basis | Parameters ± standard error | 0.15/0.13 | 0.15/1.3 | 0.15/10 | 10/0.13 | 10/1.3 | 10/10 | 0.3/0.13 unseen | 1/0.5 unseen | Worst | Written |
|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| nfet | Vth0 | area | CoV | A = 0.01172 ± 0.001850 | +52.6% | -19.6% | -41.4% | +0.6% | -24.2% | -34.5% | +70.6% | +3.2% | +70.6% at 0.3/0.13 | no |
| nfet | Vth0 | area | SD | A = 0.004055 ± 0.0002500 | -0.4% | +7.6% | -1.7% | -30.6% | +3.6% | +10.3% | +4.4% | +7.0% | -30.6% at 10/0.13 | no |
| nfet | Vth0 | geometry | CoV | A = 0.01689 ± 0.001778, B = 0.004472 ± 0.02302, C = -0.04028 ± 0.01627, D = -0.007113 ± 0.003178 | -0.7% | +11.4% | -13.9% | -0.4% | +5.8% | -6.1% | +40.7% | +35.4% | +40.7% at 0.3/0.13 | no |
| nfet | Vth0 | geometry | SD | A = 0.003676 ± 0.0001605, B = 0.008346 ± 0.009281, C = 0.07688 ± 0.01541, D = -0.006685 ± 0.001292 | -0.3% | +5.4% | -5.6% | -0.3% | -0.5% | +0.9% | +28.3% | +11.3% | +28.3% at 0.3/0.13 | no |
| nfet | DIBL | area | CoV | A = 0.0001857 ± 0.0001275 | -94.7% | -93.4% | -96.2% | -97.8% | -68.8% | +29.7% | -90.3% | -67.5% | -97.8% at 10/0.13 | no |
| nfet | DIBL | area | SD | A = 1.171e-05 ± 8.405e-06 | -96.8% | -93.4% | -95.8% | -98.9% | -73.9% | +26.6% | -95.3% | -76.3% | -98.9% at 10/0.13 | no |
| nfet | DIBL | geometry | CoV | A = 7.225e-05 ± 0.0001006, B = 0.6774 ± 0.6504, C = 9.914 ± 17.88, D = -0.01730 ± 0.001962 | -0.1% | +12.0% | -84.1% | -29.4% | +11.6% | +7.3% | +428.3% | +327.0% | +428.3% at 0.3/0.13 | no |
| nfet | DIBL | geometry | SD | A = 3.403e-06 ± 8.159e-06, B = 0.4967 ± 0.5951, C = 17.60 ± 51.41, D = -0.01591 ± 0.003650 | -0.2% | +11.2% | -85.7% | -53.5% | +15.5% | +6.6% | +194.9% | +260.8% | +260.8% at 1/0.5 | no |
| nfet | r_c | length | CoV | A = 0.0002076 ± 0.0001178 | -96.2% | -95.7% | -95.7% | -72.0% | -51.0% | +40.5% | -92.1% | -85.1% | -96.2% at 0.15/0.13 | no |
| pfet | Vth0 | area | CoV | A = 0.005888 ± 0.0002291 | +10.7% | -8.3% | -8.8% | +10.6% | +0.1% | -8.8% | +24.1% | -2.1% | +24.1% at 0.3/0.13 | no |
| pfet | Vth0 | area | SD | A = 0.002343 ± 5.285e-05 | -6.4% | -1.9% | +1.1% | -4.9% | +8.9% | +1.7% | -1.0% | +1.5% | +8.9% at 10/1.3 | yes |
| pfet | DIBL | area | CoV | A = 0.0001173 ± 8.236e-05 | -98.2% | -94.4% | -97.4% | -99.4% | -63.9% | +26.4% | -96.0% | -81.5% | -99.4% at 10/0.13 | no |
| pfet | DIBL | area | SD | A = 5.319e-06 ± 3.797e-06 | -99.0% | -94.4% | -97.3% | -99.7% | -65.6% | +25.3% | -98.4% | -84.2% | -99.7% at 10/0.13 | no |
| pfet | r_c | length | CoV | A = 2.980e-05 ± 2.158e-05 | -99.1% | -98.3% | -98.2% | -97.5% | -65.1% | +23.8% | -98.0% | -92.1% | -99.1% at 0.15/0.13 | no |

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
| nfet_w0.15_l0.13 | lowest | 0.62 | +37.6% | +0.4% | +30.1% | +31.9% |
| nfet_w0.15_l0.13 | VG_ref | 1.00 | +37.9% | +0.4% | +29.8% | +31.8% |
| nfet_w0.15_l0.13 | VDD | 1.20 | +34.9% | +0.4% | +32.6% | +32.1% |
| nfet_w0.15_l1.3 | lowest | 0.31 | +7.8% | +0.0% | +80.3% | +11.9% |
| nfet_w0.15_l1.3 | VG_ref | 1.00 | +9.0% | +0.0% | +78.3% | +12.6% |
| nfet_w0.15_l1.3 | VDD | 1.20 | +8.2% | +0.0% | +79.6% | +12.1% |
| nfet_w0.15_l10 | lowest | 0.25 | +1.5% | +0.0% | +102.1% | -3.6% |
| nfet_w0.15_l10 | VG_ref | 1.00 | +1.9% | +0.0% | +102.1% | -4.0% |
| nfet_w0.15_l10 | VDD | 1.20 | +1.7% | +0.0% | +102.1% | -3.8% |
| nfet_w10_l0.13 | lowest | 0.47 | +43.0% | +1.9% | +60.7% | -5.7% |
| nfet_w10_l0.13 | VG_ref | 1.00 | +49.8% | +2.3% | +55.5% | -7.6% |
| nfet_w10_l0.13 | VDD | 1.20 | +50.2% | +2.3% | +55.2% | -7.7% |
| nfet_w10_l1.3 | lowest | 0.27 | +13.8% | +0.0% | +62.6% | +23.5% |
| nfet_w10_l1.3 | VG_ref | 1.00 | +16.8% | +0.0% | +58.2% | +25.0% |
| nfet_w10_l1.3 | VDD | 1.20 | +16.2% | +0.0% | +59.0% | +24.7% |
| nfet_w10_l10 | lowest | 0.23 | +12.5% | +0.0% | +58.3% | +29.2% |
| nfet_w10_l10 | VG_ref | 1.00 | +15.7% | +0.0% | +53.1% | +31.2% |
| nfet_w10_l10 | VDD | 1.20 | +15.3% | +0.0% | +53.7% | +31.0% |
| nfet_w0.3_l0.13 | lowest | 0.56 | +24.1% | +0.1% | +38.3% | +37.5% |
| nfet_w0.3_l0.13 | VG_ref | 1.00 | +28.6% | +0.2% | +33.3% | +37.9% |
| nfet_w0.3_l0.13 | VDD | 1.20 | +28.4% | +0.2% | +33.5% | +37.9% |
| nfet_w1_l0.5 | lowest | 0.35 | +18.3% | +0.0% | +48.1% | +33.5% |
| nfet_w1_l0.5 | VG_ref | 1.00 | +21.4% | +0.0% | +44.0% | +34.6% |
| nfet_w1_l0.5 | VDD | 1.20 | +20.5% | +0.0% | +45.1% | +34.4% |
| pfet_w0.15_l0.13 | lowest | 0.52 | +15.6% | +1.1% | +57.9% | +25.4% |
| pfet_w0.15_l0.13 | VG_ref | 1.00 | +21.3% | +1.5% | +50.4% | +26.7% |
| pfet_w0.15_l0.13 | VDD | 1.20 | +21.4% | +1.5% | +50.4% | +26.7% |
| pfet_w0.15_l1.3 | lowest | 0.44 | +3.3% | +0.0% | +83.3% | +13.4% |
| pfet_w0.15_l1.3 | VG_ref | 1.00 | +4.9% | +0.0% | +79.2% | +15.9% |
| pfet_w0.15_l1.3 | VDD | 1.20 | +4.9% | +0.0% | +79.2% | +15.9% |
| pfet_w0.15_l10 | lowest | 0.42 | +0.5% | +0.0% | +93.6% | +5.9% |
| pfet_w0.15_l10 | VG_ref | 1.00 | +0.8% | +0.0% | +92.0% | +7.2% |
| pfet_w0.15_l10 | VDD | 1.20 | +0.8% | +0.0% | +92.0% | +7.2% |
| pfet_w10_l0.13 | lowest | 0.45 | +0.8% | +0.8% | +88.3% | +10.1% |
| pfet_w10_l0.13 | VG_ref | 1.00 | +1.2% | +1.1% | +86.1% | +11.7% |
| pfet_w10_l0.13 | VDD | 1.20 | +1.1% | +1.0% | +86.2% | +11.6% |
| pfet_w10_l1.3 | lowest | 0.42 | +8.5% | +0.0% | +69.4% | +22.1% |
| pfet_w10_l1.3 | VG_ref | 1.00 | +10.9% | +0.0% | +65.0% | +24.2% |
| pfet_w10_l1.3 | VDD | 1.20 | +10.6% | +0.0% | +65.5% | +23.9% |
| pfet_w10_l10 | lowest | 0.41 | +12.9% | +0.0% | +59.8% | +27.2% |
| pfet_w10_l10 | VG_ref | 1.00 | +16.6% | +0.0% | +54.1% | +29.3% |
| pfet_w10_l10 | VDD | 1.20 | +16.3% | +0.0% | +54.6% | +29.2% |
| pfet_w0.3_l0.13 | lowest | 0.51 | +11.2% | +0.3% | +58.2% | +30.3% |
| pfet_w0.3_l0.13 | VG_ref | 1.00 | +15.9% | +0.4% | +50.3% | +33.3% |
| pfet_w0.3_l0.13 | VDD | 1.20 | +16.5% | +0.5% | +49.4% | +33.6% |
| pfet_w1_l0.5 | lowest | 0.43 | +13.6% | +0.0% | +58.2% | +28.2% |
| pfet_w1_l0.5 | VG_ref | 1.00 | +16.6% | +0.0% | +53.5% | +29.8% |
| pfet_w1_l0.5 | VDD | 1.20 | +16.3% | +0.0% | +54.0% | +29.7% |

The correlation of Vth0 with r_c lies between -0.31 and +0.63 over the sizes, because ihp-sg13g2 moves each transistor by several independent draws. The covariance terms are therefore small beside the variance terms, and the reduced and full forms differ where the sensitivities are large, not through collinear parameters.

## Draws

Each sample deck prints the 4 draws of every instance (w, l, delvto, factuo) as ngspice read them, and the stage keeps them beside the sample's Vth0, DIBL and r_c. Each parameter is fitted by least squares on the standardised draws (each draw less its nominal value, over the kit's sigma at the size) and a constant. The share of a draw is its coefficient times its covariance with the parameter, over the parameter's variance, so the shares of the draws and the rest, the variance that the fit leaves, add up to 100%.

| Size | Parameter | w | l | delvto | factuo | Rest |
|---|---|---:|---:|---:|---:|---:|
| nfet_w0.15_l0.13 | Vth0 | +1.8% | +2.4% | +95.3% | +0.4% | +0.0% |
| nfet_w0.15_l0.13 | DIBL | +81.1% | +4.8% | +0.0% | +13.4% | +0.8% |
| nfet_w0.15_l0.13 | r_c | +4.6% | +10.0% | +27.0% | +58.0% | +0.4% |
| nfet_w0.15_l1.3 | Vth0 | +0.6% | +0.0% | +99.4% | -0.0% | +0.0% |
| nfet_w0.15_l1.3 | DIBL | +99.7% | -0.0% | +0.0% | +0.2% | +0.1% |
| nfet_w0.15_l1.3 | r_c | +81.1% | +0.0% | +7.6% | +11.3% | +0.0% |
| nfet_w0.15_l10 | Vth0 | +10.2% | +0.0% | +89.8% | +0.0% | +0.0% |
| nfet_w0.15_l10 | DIBL | +99.9% | -0.0% | +0.0% | +0.0% | +0.1% |
| nfet_w0.15_l10 | r_c | +97.1% | -0.0% | +0.9% | +1.9% | +0.0% |
| nfet_w10_l0.13 | Vth0 | -0.0% | +54.9% | +44.5% | +0.7% | +0.0% |
| nfet_w10_l0.13 | DIBL | -0.0% | +98.6% | -0.0% | +1.4% | +0.1% |
| nfet_w10_l0.13 | r_c | +1.0% | +43.1% | +32.0% | +23.7% | +0.2% |
| nfet_w10_l1.3 | Vth0 | +0.0% | +0.2% | +99.8% | -0.1% | +0.0% |
| nfet_w10_l1.3 | DIBL | +0.0% | +99.0% | +0.3% | +0.5% | +0.2% |
| nfet_w10_l1.3 | r_c | +2.8% | +44.1% | +20.0% | +33.0% | +0.0% |
| nfet_w10_l10 | Vth0 | -0.0% | -0.1% | +100.1% | +0.0% | +0.0% |
| nfet_w10_l10 | DIBL | +11.6% | +61.8% | +24.7% | +0.6% | +1.4% |
| nfet_w10_l10 | r_c | +26.3% | +8.8% | +26.2% | +38.7% | +0.0% |
| nfet_w0.3_l0.13 | Vth0 | -0.0% | +5.2% | +94.8% | -0.1% | +0.0% |
| nfet_w0.3_l0.13 | DIBL | +1.5% | +86.4% | -0.0% | +12.0% | +0.0% |
| nfet_w0.3_l0.13 | r_c | +6.8% | +3.6% | +48.5% | +41.0% | +0.1% |
| nfet_w1_l0.5 | Vth0 | -0.0% | +0.3% | +99.6% | +0.1% | +0.0% |
| nfet_w1_l0.5 | DIBL | +0.7% | +84.7% | +0.0% | +14.5% | +0.1% |
| nfet_w1_l0.5 | r_c | +17.0% | +8.5% | +32.9% | +41.7% | +0.0% |
| pfet_w0.15_l0.13 | Vth0 | +22.8% | +0.4% | +75.7% | -0.0% | +1.1% |
| pfet_w0.15_l0.13 | DIBL | +91.3% | +7.0% | -0.1% | +0.3% | +1.4% |
| pfet_w0.15_l0.13 | r_c | +11.4% | +46.0% | +20.7% | +21.6% | +0.3% |
| pfet_w0.15_l1.3 | Vth0 | +0.3% | -0.0% | +99.7% | +0.0% | +0.0% |
| pfet_w0.15_l1.3 | DIBL | +98.8% | +0.2% | -0.0% | -0.1% | +1.2% |
| pfet_w0.15_l1.3 | r_c | +83.0% | +0.7% | +8.1% | +8.2% | +0.0% |
| pfet_w0.15_l10 | Vth0 | +3.2% | -0.0% | +96.6% | +0.0% | +0.3% |
| pfet_w0.15_l10 | DIBL | +97.9% | -0.0% | +0.0% | +0.1% | +2.1% |
| pfet_w0.15_l10 | r_c | +97.8% | -0.0% | +1.7% | +0.5% | +0.0% |
| pfet_w10_l0.13 | Vth0 | +0.0% | +18.2% | +81.9% | -0.1% | +0.0% |
| pfet_w10_l0.13 | DIBL | +0.0% | +99.7% | -0.0% | +0.1% | +0.1% |
| pfet_w10_l0.13 | r_c | -0.0% | +97.9% | +1.4% | +0.5% | +0.2% |
| pfet_w10_l1.3 | Vth0 | -0.0% | -0.2% | +100.2% | +0.0% | +0.0% |
| pfet_w10_l1.3 | DIBL | +0.0% | +91.9% | +2.9% | +4.8% | +0.3% |
| pfet_w10_l1.3 | r_c | +4.6% | +59.9% | +17.6% | +17.8% | +0.0% |
| pfet_w10_l10 | Vth0 | -0.0% | -0.0% | +100.0% | -0.0% | +0.0% |
| pfet_w10_l10 | DIBL | +0.0% | +2.5% | +81.8% | +1.8% | +13.8% |
| pfet_w10_l10 | r_c | +35.7% | +8.0% | +25.3% | +31.0% | +0.0% |
| pfet_w0.3_l0.13 | Vth0 | +0.4% | +2.1% | +96.9% | +0.6% | +0.0% |
| pfet_w0.3_l0.13 | DIBL | -0.1% | +97.9% | +0.0% | +2.1% | +0.1% |
| pfet_w0.3_l0.13 | r_c | +11.8% | +39.4% | +31.4% | +17.3% | +0.1% |
| pfet_w1_l0.5 | Vth0 | -0.0% | -0.1% | +100.2% | -0.0% | +0.0% |
| pfet_w1_l0.5 | DIBL | +0.0% | +86.1% | -0.1% | +13.8% | +0.3% |
| pfet_w1_l0.5 | r_c | +21.7% | +21.8% | +26.0% | +30.5% | +0.0% |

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

These 19 rows of this run go into signoff/pending.

```
miss:sigma_id/sg13g2_tt_1p20v_24p85c/nfet_w0.15_l1.3 full prediction off by +89.4% at VG = 0.31 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/nfet_w0.15_l10 full prediction off by +370.1% at VG = 0.25 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/nfet_w10_l0.13 full prediction off by +21.8% at VG = 0.47 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/nfet_w10_l1.3 full prediction off by +54.1% at VG = 0.27 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/nfet_w10_l10 full prediction off by +62.6% at VG = 0.23 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/nfet_w1_l0.5 full prediction off by +31.1% at VG = 0.35 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/pfet_w0.15_l0.13 full prediction off by +24.1% at VG = 0.52 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/pfet_w0.15_l1.3 full prediction off by +150.4% at VG = 0.44 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/pfet_w0.15_l10 full prediction off by +359.1% at VG = 0.42 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/pfet_w10_l0.13 full prediction off by +301.8% at VG = 0.45 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/pfet_w10_l1.3 full prediction off by +78.0% at VG = 0.42 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/pfet_w10_l10 full prediction off by +50.5% at VG = 0.41 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/pfet_w0.3_l0.13 full prediction off by +56.8% at VG = 0.51 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:sigma_id/sg13g2_tt_1p20v_24p85c/pfet_w1_l0.5 full prediction off by +46.6% at VG = 0.43 V against the project's Monte Carlo, axmis mismatch, 200 samples from seed 300001
miss:area_law/sg13g2_tt_1p20v_24p85c/nfet/vth0 no law within 20% at every size: area_cov worst +70.6% at nfet_w0.3_l0.13; area_sd worst -30.6% at nfet_w10_l0.13; geometry_cov worst +40.7% at nfet_w0.3_l0.13; geometry_sd worst +28.3% at nfet_w0.3_l0.13, axmis mismatch, 200 samples from seed 300001
miss:area_law/sg13g2_tt_1p20v_24p85c/nfet/dibl no law within 20% at every size: area_cov worst -97.8% at nfet_w10_l0.13; area_sd worst -98.9% at nfet_w10_l0.13; geometry_cov worst +428.3% at nfet_w0.3_l0.13; geometry_sd worst +260.8% at nfet_w1_l0.5, axmis mismatch, 200 samples from seed 300001
miss:area_law/sg13g2_tt_1p20v_24p85c/nfet/rc no law within 20% at every size: length_cov worst -96.2% at nfet_w0.15_l0.13, axmis mismatch, 200 samples from seed 300001
miss:area_law/sg13g2_tt_1p20v_24p85c/pfet/dibl no law within 20% at every size: area_cov worst -99.4% at pfet_w10_l0.13; area_sd worst -99.7% at pfet_w10_l0.13, axmis mismatch, 200 samples from seed 300001
miss:area_law/sg13g2_tt_1p20v_24p85c/pfet/rc no law within 20% at every size: length_cov worst -99.1% at pfet_w0.15_l0.13, axmis mismatch, 200 samples from seed 300001
```
