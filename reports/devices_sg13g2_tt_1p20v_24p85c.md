# Devices at sg13g2_tt_1p20v_24p85c

Nominal characterisation of sg13_lv_nmos and sg13_lv_pmos with the ihp-sg13g2 models of section mos_tt, at 1.2 V and 24.85 C. Made by `axmis devices` and `axmis report` from axmis_sg13g2.toml at commit 9ffc06e. Pfet figures are magnitudes of a mirrored sweep.

## Thresholds

I_crit is the thesis's critical current, the current of the 10 mV curve at VG = Vth0. DIBL is taken at I_ref = I_crit / (1 - exp(-q VD/kT)) / 100, with the 10 mV curve divided by the same drain factor. The thesis's DIBL compares the two curves as they are at I_crit, with the VDD curve read on the coarse grid. It is given for comparison and is used nowhere else.

| Device | Vth0 (V) | I_crit (A) | I_ref (A) | DIBL (V/V) | Thesis DIBL at I_crit (V/V) | Thesis / own | Vth_sat (V) |
|---|---|---|---|---|---|---|---|
| nfet_w0.15_l0.13 | 0.5330 | 2.428e-07 | 7.528e-09 | 0.03026 | 0.10624 | 3.5 | 0.4970 |
| nfet_w0.15_l1.3 | 0.2590 | 1.671e-08 | 5.180e-10 | 0.00797 | 0.06306 | 7.9 | 0.2495 |
| nfet_w0.15_l10 | 0.2065 | 2.095e-09 | 6.496e-11 | 0.00388 | 0.05657 | 14.6 | 0.2019 |
| nfet_w10_l0.13 | 0.5020 | 1.088e-05 | 3.373e-07 | 0.05217 | 0.12442 | 2.4 | 0.4399 |
| nfet_w10_l1.3 | 0.2531 | 1.105e-06 | 3.426e-08 | 0.02232 | 0.07545 | 3.4 | 0.2265 |
| nfet_w10_l10 | 0.2053 | 1.462e-07 | 4.531e-09 | 0.01294 | 0.06458 | 5.0 | 0.1899 |
| nfet_w0.3_l0.13 | 0.5645 | 3.306e-07 | 1.025e-08 | 0.04440 | 0.12919 | 2.9 | 0.5117 |
| nfet_w1_l0.5 | 0.3342 | 2.742e-07 | 8.501e-09 | 0.03042 | 0.08672 | 2.9 | 0.2980 |
| pfet_w0.15_l0.13 | 0.4756 | 6.648e-08 | 2.061e-09 | 0.03372 | 0.08755 | 2.6 | 0.4354 |
| pfet_w0.15_l1.3 | 0.3721 | 4.344e-09 | 1.347e-10 | 0.00069 | 0.04590 | 66.8 | 0.3712 |
| pfet_w0.15_l10 | 0.3589 | 5.491e-10 | 1.703e-11 | -0.00001 | 0.04344 | -2902.9 | 0.3589 |
| pfet_w10_l0.13 | 0.4628 | 2.733e-06 | 8.473e-08 | 0.04062 | 0.10440 | 2.6 | 0.4145 |
| pfet_w10_l1.3 | 0.3656 | 2.191e-07 | 6.792e-09 | 0.00046 | 0.04764 | 103.1 | 0.3650 |
| pfet_w10_l10 | 0.3568 | 2.830e-08 | 8.772e-10 | 0.00012 | 0.04572 | 372.7 | 0.3566 |
| pfet_w0.3_l0.13 | 0.4989 | 1.097e-07 | 3.400e-09 | 0.04047 | 0.11085 | 2.7 | 0.4507 |
| pfet_w1_l0.5 | 0.3838 | 6.586e-08 | 2.042e-09 | 0.00216 | 0.05318 | 24.6 | 0.3812 |

## Backscattering coefficient

r_c is fitted with lmfit over VG = 1 +- 0.2 V at VD = VDD. The column with the thesis's DIBL refits r_c at v_inj with that DIBL in place of the project's.

| Device | r_c at 0.8 v_inj | r_c at 1 v_inj | r_c at 1.2 v_inj | r_c with the thesis's DIBL | r_c(VG) range |
|---|---|---|---|---|---|
| nfet_w0.15_l0.13 | 0.2386 | 0.3407 | 0.4187 | 0.4102 | 0.308 to 0.552 |
| nfet_w0.15_l1.3 | 0.8439 | 0.8732 | 0.8932 | 0.8828 | 0.858 to 0.963 |
| nfet_w0.15_l10 | 0.9771 | 0.9816 | 0.9847 | 0.9829 | 0.979 to 0.995 |
| nfet_w10_l0.13 | 0.3653 | 0.4578 | 0.5268 | 0.5121 | 0.401 to 0.748 |
| nfet_w10_l1.3 | 0.8288 | 0.8607 | 0.8825 | 0.8706 | 0.841 to 0.964 |
| nfet_w10_l10 | 0.9739 | 0.9791 | 0.9825 | 0.9806 | 0.976 to 0.995 |
| nfet_w0.3_l0.13 | 0.4097 | 0.4981 | 0.5635 | 0.5647 | 0.445 to 0.722 |
| nfet_w1_l0.5 | 0.6755 | 0.7317 | 0.7713 | 0.7522 | 0.698 to 0.917 |
| pfet_w0.15_l0.13 | 0.4519 | 0.5361 | 0.5979 | 0.5732 | 0.477 to 0.826 |
| pfet_w0.15_l1.3 | 0.9397 | 0.9514 | 0.9594 | 0.9552 | 0.942 to 0.988 |
| pfet_w0.15_l10 | 0.9919 | 0.9935 | 0.9946 | 0.9940 | 0.992 to 0.998 |
| pfet_w10_l0.13 | 0.6190 | 0.6831 | 0.7288 | 0.7142 | 0.639 to 0.880 |
| pfet_w10_l1.3 | 0.9566 | 0.9651 | 0.9708 | 0.9679 | 0.959 to 0.991 |
| pfet_w10_l10 | 0.9943 | 0.9954 | 0.9962 | 0.9958 | 0.995 to 0.999 |
| pfet_w0.3_l0.13 | 0.5943 | 0.6617 | 0.7099 | 0.6997 | 0.608 to 0.866 |
| pfet_w1_l0.5 | 0.8814 | 0.9040 | 0.9194 | 0.9122 | 0.887 to 0.971 |

## Long devices

DIBL of the L = 10 um devices with I_ref taken at one, two and three decades below I_crit, each with the drain factor removed from the 10 mV curve. Where the barrier does not move, the three agree near zero.

| Device | 1 decade (V/V) | 2 decades (V/V) | 3 decades (V/V) |
|---|---|---|---|
| nfet_w0.15_l10 | 0.00533 | 0.00388 | 0.00440 |
| nfet_w10_l10 | 0.01458 | 0.01294 | 0.01307 |
| pfet_w0.15_l10 | 0.00055 | -0.00001 | 0.00140 |
| pfet_w10_l10 | 0.00074 | 0.00012 | not read (I_ref 8.77e-11 A lies within 10 times the floor 1.21e-11 A of the VDD curve) |

## Effective capacitance

C_eff is +(csg + cdg) of W = 2 um devices of two lengths at VD = 0, differenced over the lengths, averaged over VG = 1 +- 0.2 V. The models give no terminal charges, so there is no charge method. C_ox is epsroxo eps0 / toxo of the model card.

| Type | C_eff (uF/cm2) | Charge method (uF/cm2) | Difference | toxo (nm) | C_ox (uF/cm2) | C_eff / C_ox |
|---|---|---|---|---|---|---|
| nfet | 1.2300 | none | none | 2.240 | 1.5413 | 0.798 |
| pfet | 1.1745 | none | none | 1.970 | 1.7525 | 0.670 |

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
| DIBL | 4.66e-14 V/V |
