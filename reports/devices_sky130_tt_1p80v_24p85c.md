# Devices at sky130_tt_1p80v_24p85c

Nominal characterisation of nfet_01v8 and pfet_01v8 with the sky130 models of section tt, at 1.8 V and 24.85 C. Made by `axmis devices` and `axmis report` from axmis.toml at commit 9ffc06e. Pfet figures are magnitudes of a mirrored sweep.

## Thresholds

I_crit is the thesis's critical current, the current of the 10 mV curve at VG = Vth0. DIBL is taken at I_ref = I_crit / (1 - exp(-q VD/kT)) / 100, with the 10 mV curve divided by the same drain factor. The thesis's DIBL compares the two curves as they are at I_crit, with the VDD curve read on the coarse grid. It is given for comparison and is used nowhere else.

| Device | Vth0 (V) | I_crit (A) | I_ref (A) | DIBL (V/V) | Thesis DIBL at I_crit (V/V) | Thesis / own | Vth_sat (V) |
|---|---|---|---|---|---|---|---|
| nfet_w0.42_l0.15 | 0.7508 | 1.914e-07 | 5.935e-09 | 0.04472 | 0.08938 | 2.0 | 0.6708 |
| nfet_w0.42_l1.5 | 0.5902 | 2.027e-08 | 6.283e-10 | 0.01353 | 0.05327 | 3.9 | 0.5660 |
| nfet_w0.42_l15 | 0.5530 | 2.039e-09 | 6.321e-11 | 0.00025 | 0.03976 | 160.9 | 0.5526 |
| nfet_w10_l0.15 | 0.7146 | 5.790e-06 | 1.795e-07 | 0.04163 | 0.09265 | 2.2 | 0.6401 |
| nfet_w10_l1.5 | 0.5899 | 5.601e-07 | 1.737e-08 | 0.00575 | 0.04330 | 7.5 | 0.5796 |
| nfet_w10_l15 | 0.5524 | 5.675e-08 | 1.759e-09 | 0.00198 | 0.03904 | 19.7 | 0.5488 |
| nfet_w0.84_l0.15 | 0.7490 | 4.219e-07 | 1.308e-08 | 0.04654 | 0.09182 | 2.0 | 0.6656 |
| nfet_w2_l0.5 | 0.6507 | 3.297e-07 | 1.022e-08 | 0.00705 | 0.04776 | 6.8 | 0.6381 |
| pfet_w0.42_l0.15 | 0.7241 | 5.660e-08 | 1.755e-09 | 0.05824 | 0.12036 | 2.1 | 0.6199 |
| pfet_w0.42_l1.5 | 0.9296 | 9.730e-09 | 3.017e-10 | 0.00208 | 0.05765 | 27.7 | 0.9259 |
| pfet_w0.42_l15 | 0.9485 | 1.340e-09 | 4.156e-11 | 0.00219 | 0.06041 | 27.5 | 0.9446 |
| pfet_w10_l0.15 | 0.8134 | 1.603e-06 | 4.969e-08 | 0.12948 | 0.18863 | 1.5 | 0.5817 |
| pfet_w10_l1.5 | 1.0431 | 1.978e-07 | 6.131e-09 | 0.00047 | 0.05118 | 107.9 | 1.0423 |
| pfet_w10_l15 | 1.0635 | 2.050e-08 | 6.354e-10 | 0.00295 | 0.05251 | 17.8 | 1.0582 |
| pfet_w0.84_l0.15 | 0.7444 | 1.204e-07 | 3.733e-09 | 0.11603 | 0.17869 | 1.5 | 0.5367 |
| pfet_w2_l0.5 | 0.9588 | 1.018e-07 | 3.157e-09 | 0.00672 | 0.05874 | 8.7 | 0.9467 |

## Backscattering coefficient

r_c is fitted with lmfit over VG = 1.5 +- 0.2 V at VD = VDD. The column with the thesis's DIBL refits r_c at v_inj with that DIBL in place of the project's.

| Device | r_c at 0.8 v_inj | r_c at 1 v_inj | r_c at 1.2 v_inj | r_c with the thesis's DIBL | r_c(VG) range |
|---|---|---|---|---|---|
| nfet_w0.42_l0.15 | 0.3395 | 0.4342 | 0.5052 | 0.4706 | 0.408 to 0.764 |
| nfet_w0.42_l1.5 | 0.8483 | 0.8768 | 0.8963 | 0.8850 | 0.855 to 0.975 |
| nfet_w0.42_l15 | 0.9840 | 0.9872 | 0.9893 | 0.9881 | 0.984 to 0.997 |
| nfet_w10_l0.15 | 0.2798 | 0.3791 | 0.4543 | 0.4211 | 0.362 to 0.702 |
| nfet_w10_l1.5 | 0.8284 | 0.8603 | 0.8822 | 0.8692 | 0.838 to 0.970 |
| nfet_w10_l15 | 0.9804 | 0.9843 | 0.9869 | 0.9853 | 0.981 to 0.997 |
| nfet_w0.84_l0.15 | 0.3159 | 0.4125 | 0.4852 | 0.4499 | 0.384 to 0.761 |
| nfet_w2_l0.5 | 0.6275 | 0.6904 | 0.7352 | 0.7111 | 0.653 to 0.916 |
| pfet_w0.42_l0.15 | 0.6330 | 0.6952 | 0.7394 | 0.7247 | 0.650 to 0.939 |
| pfet_w0.42_l1.5 | 0.9477 | 0.9579 | 0.9648 | 0.9640 | 0.943 to 0.987 |
| pfet_w0.42_l15 | 0.9948 | 0.9958 | 0.9965 | 0.9965 | 0.994 to 0.998 |
| pfet_w10_l0.15 | 0.6208 | 0.6846 | 0.7301 | 0.7126 | 0.644 to 0.918 |
| pfet_w10_l1.5 | 0.9578 | 0.9661 | 0.9717 | 0.9716 | 0.953 to 0.988 |
| pfet_w10_l15 | 0.9959 | 0.9968 | 0.9973 | 0.9973 | 0.995 to 0.999 |
| pfet_w0.84_l0.15 | 0.6406 | 0.7017 | 0.7451 | 0.7287 | 0.661 to 0.928 |
| pfet_w2_l0.5 | 0.8736 | 0.8976 | 0.9139 | 0.9117 | 0.865 to 0.970 |

## Long devices

DIBL of the L = 15 um devices with I_ref taken at one, two and three decades below I_crit, each with the drain factor removed from the 10 mV curve. Where the barrier does not move, the three agree near zero.

| Device | 1 decade (V/V) | 2 decades (V/V) | 3 decades (V/V) |
|---|---|---|---|
| nfet_w0.42_l15 | 0.00076 | 0.00025 | not read (I_ref 6.32e-12 A lies within 10 times the floor 1.81e-12 A of the VDD curve) |
| nfet_w10_l15 | 0.00291 | 0.00198 | 0.00203 |
| pfet_w0.42_l15 | 0.00380 | 0.00219 | not read (I_ref 4.16e-12 A lies within 10 times the floor 1.87e-12 A of the VDD curve) |
| pfet_w10_l15 | 0.00473 | 0.00295 | 0.00274 |

## Effective capacitance

C_eff is -(csg + cdg) of W = 2 um devices of two lengths at VD = 0, differenced over the lengths, averaged over VG = 1.5 +- 0.2 V. The charge method takes the slope of -(qs + qd) over the same window. C_ox is epsrox eps0 / toxe of the model card.

| Type | C_eff (uF/cm2) | Charge method (uF/cm2) | Difference | toxe (nm) | C_ox (uF/cm2) | C_eff / C_ox |
|---|---|---|---|---|---|---|
| nfet | 0.7754 | 0.7756 | +0.01% | 4.148 | 0.8325 | 0.931 |
| pfet | 0.7227 | 0.7246 | +0.26% | 4.230 | 0.8163 | 0.885 |

## Injection velocity

| Type | v_inj (cm/s) | Basis |
|---|---|---|
| nfet | 1.2e+07 | non-degenerate thermal velocity, electrons, m* = 0.19 m0 |
| pfet | 1e+07 | non-degenerate thermal velocity, holes, m* = 0.29 m0 |

## Extraction check

The deck extracts Vth0 and DIBL a second time in ngspice's own control commands from the same sweeps. Largest differences in this run:

| Figure | Largest difference |
|---|---|
| Vth0 | 0.0000 mV |
| DIBL | 1.08e-13 V/V |
