# Devices at sg13g2_tt_1p20v_24p85c

Nominal characterisation of sg13_lv_nmos and sg13_lv_pmos with the ihp-sg13g2 models of section mos_tt, at 1.2 V and 24.85 C. Made by `axmis devices` and `axmis report` from axmis_sg13g2.toml at commit 9eb379b. Pfet figures are magnitudes of a mirrored sweep.

## Thresholds

I_crit is the thesis's critical current, the current of the 10 mV curve at VG = Vth0. DIBL is the constant-current DIBL at I_crit, the gate-voltage shift between the 10 mV and VDD curves at I_crit over VDD - 10 mV, with each crossing read on a 1 mV sub-sweep. The weak-inversion DIBL compares the curves at I_ref = I_crit / (1 - exp(-q VD/kT)) / 100, with the 10 mV curve divided by the same drain factor. It is given for comparison and is used nowhere else.

| Device | Vth0 (V) | I_crit (A) | DIBL (V/V) | Vth_sat (V) | I_ref (A) | Weak-inversion DIBL (V/V) |
|---|---|---|---|---|---|---|
| nfet_w0.15_l0.13 | 0.5330 | 2.428e-07 | 0.10627 | 0.4066 | 7.528e-09 | 0.03026 |
| nfet_w0.15_l1.3 | 0.2590 | 1.671e-08 | 0.06309 | 0.1839 | 5.180e-10 | 0.00797 |
| nfet_w0.15_l10 | 0.2065 | 2.095e-09 | 0.05658 | 0.1391 | 6.496e-11 | 0.00388 |
| nfet_w10_l0.13 | 0.5020 | 1.088e-05 | 0.12446 | 0.3539 | 3.373e-07 | 0.05217 |
| nfet_w10_l1.3 | 0.2531 | 1.105e-06 | 0.07548 | 0.1633 | 3.426e-08 | 0.02232 |
| nfet_w10_l10 | 0.2053 | 1.462e-07 | 0.06459 | 0.1284 | 4.531e-09 | 0.01294 |
| nfet_w0.3_l0.13 | 0.5645 | 3.306e-07 | 0.12921 | 0.4107 | 1.025e-08 | 0.04440 |
| nfet_w1_l0.5 | 0.3342 | 2.742e-07 | 0.08673 | 0.2310 | 8.501e-09 | 0.03042 |
| pfet_w0.15_l0.13 | 0.4756 | 6.648e-08 | 0.08757 | 0.3713 | 2.061e-09 | 0.03372 |
| pfet_w0.15_l1.3 | 0.3721 | 4.344e-09 | 0.04592 | 0.3174 | 1.347e-10 | 0.00069 |
| pfet_w0.15_l10 | 0.3589 | 5.491e-10 | 0.04346 | 0.3072 | 1.703e-11 | -0.00001 |
| pfet_w10_l0.13 | 0.4628 | 2.733e-06 | 0.10441 | 0.3386 | 8.473e-08 | 0.04062 |
| pfet_w10_l1.3 | 0.3656 | 2.191e-07 | 0.04765 | 0.3089 | 6.792e-09 | 0.00046 |
| pfet_w10_l10 | 0.3568 | 2.830e-08 | 0.04574 | 0.3023 | 8.772e-10 | 0.00012 |
| pfet_w0.3_l0.13 | 0.4989 | 1.097e-07 | 0.11087 | 0.3669 | 3.400e-09 | 0.04047 |
| pfet_w1_l0.5 | 0.3838 | 6.586e-08 | 0.05318 | 0.3205 | 2.042e-09 | 0.00216 |

## Backscattering coefficient

r_c is fitted with lmfit over VG = 1 +- 0.2 V at VD = VDD. The column with the weak-inversion DIBL refits r_c at v_inj with that DIBL in place of the model's.

| Device | r_c at 0.8 v_inj | r_c at 1 v_inj | r_c at 1.2 v_inj | r_c with the weak-inversion DIBL | r_c(VG) range |
|---|---|---|---|---|---|
| nfet_w0.15_l0.13 | 0.3134 | 0.4102 | 0.4831 | 0.3407 | 0.362 to 0.837 |
| nfet_w0.15_l1.3 | 0.8556 | 0.8828 | 0.9013 | 0.8732 | 0.867 to 0.985 |
| nfet_w0.15_l10 | 0.9787 | 0.9829 | 0.9858 | 0.9816 | 0.980 to 0.998 |
| nfet_w10_l0.13 | 0.4252 | 0.5121 | 0.5762 | 0.4578 | 0.445 to 0.900 |
| nfet_w10_l1.3 | 0.8408 | 0.8706 | 0.8910 | 0.8607 | 0.850 to 0.985 |
| nfet_w10_l10 | 0.9758 | 0.9806 | 0.9838 | 0.9791 | 0.977 to 0.998 |
| nfet_w0.3_l0.13 | 0.4840 | 0.5647 | 0.6236 | 0.4981 | 0.499 to 0.910 |
| nfet_w1_l0.5 | 0.6995 | 0.7522 | 0.7891 | 0.7317 | 0.716 to 0.965 |
| pfet_w0.15_l0.13 | 0.4935 | 0.5732 | 0.6312 | 0.5361 | 0.508 to 0.926 |
| pfet_w0.15_l1.3 | 0.9443 | 0.9552 | 0.9625 | 0.9514 | 0.945 to 0.995 |
| pfet_w0.15_l10 | 0.9925 | 0.9940 | 0.9950 | 0.9935 | 0.993 to 0.999 |
| pfet_w10_l0.13 | 0.6551 | 0.7142 | 0.7560 | 0.6831 | 0.666 to 0.958 |
| pfet_w10_l1.3 | 0.9600 | 0.9679 | 0.9732 | 0.9651 | 0.961 to 0.996 |
| pfet_w10_l10 | 0.9947 | 0.9958 | 0.9965 | 0.9954 | 0.995 to 0.999 |
| pfet_w0.3_l0.13 | 0.6383 | 0.6997 | 0.7434 | 0.6617 | 0.640 to 0.955 |
| pfet_w1_l0.5 | 0.8915 | 0.9122 | 0.9263 | 0.9040 | 0.895 to 0.989 |

## Long devices

The weak-inversion DIBL of the L = 10 um devices with I_ref taken at one, two and three decades below I_crit, each with the drain factor removed from the 10 mV curve. Where the barrier does not move, the three agree near zero. Like the column above, it is a comparison that the model never takes.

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
| DIBL | 4.43e-13 V/V |
