# Devices at sky130_tt_1p80v_24p85c

Nominal characterisation of nfet_01v8 and pfet_01v8 with the sky130 models of section tt, at 1.8 V and 24.85 C. Made by `axmis devices` and `axmis report` from axmis.toml at commit 9eb379b. Pfet figures are magnitudes of a mirrored sweep.

## Thresholds

I_crit is the thesis's critical current, the current of the 10 mV curve at VG = Vth0. DIBL is the constant-current DIBL at I_crit, the gate-voltage shift between the 10 mV and VDD curves at I_crit over VDD - 10 mV, with each crossing read on a 1 mV sub-sweep. The weak-inversion DIBL compares the curves at I_ref = I_crit / (1 - exp(-q VD/kT)) / 100, with the 10 mV curve divided by the same drain factor. It is given for comparison and is used nowhere else.

| Device | Vth0 (V) | I_crit (A) | DIBL (V/V) | Vth_sat (V) | I_ref (A) | Weak-inversion DIBL (V/V) |
|---|---|---|---|---|---|---|
| nfet_w0.42_l0.15 | 0.7508 | 1.914e-07 | 0.08938 | 0.5909 | 5.935e-09 | 0.04472 |
| nfet_w0.42_l1.5 | 0.5902 | 2.027e-08 | 0.05328 | 0.4949 | 6.283e-10 | 0.01353 |
| nfet_w0.42_l15 | 0.5530 | 2.039e-09 | 0.03976 | 0.4818 | 6.321e-11 | 0.00025 |
| nfet_w10_l0.15 | 0.7146 | 5.790e-06 | 0.09266 | 0.5488 | 1.795e-07 | 0.04163 |
| nfet_w10_l1.5 | 0.5899 | 5.601e-07 | 0.04331 | 0.5123 | 1.737e-08 | 0.00575 |
| nfet_w10_l15 | 0.5524 | 5.675e-08 | 0.03905 | 0.4825 | 1.759e-09 | 0.00198 |
| nfet_w0.84_l0.15 | 0.7490 | 4.219e-07 | 0.09183 | 0.5846 | 1.308e-08 | 0.04654 |
| nfet_w2_l0.5 | 0.6507 | 3.297e-07 | 0.04777 | 0.5652 | 1.022e-08 | 0.00705 |
| pfet_w0.42_l0.15 | 0.7241 | 5.660e-08 | 0.12036 | 0.5087 | 1.755e-09 | 0.05824 |
| pfet_w0.42_l1.5 | 0.9296 | 9.730e-09 | 0.05765 | 0.8264 | 3.017e-10 | 0.00208 |
| pfet_w0.42_l15 | 0.9485 | 1.340e-09 | 0.06041 | 0.8404 | 4.156e-11 | 0.00219 |
| pfet_w10_l0.15 | 0.8134 | 1.603e-06 | 0.18862 | 0.4758 | 4.969e-08 | 0.12948 |
| pfet_w10_l1.5 | 1.0431 | 1.978e-07 | 0.05118 | 0.9515 | 6.131e-09 | 0.00047 |
| pfet_w10_l15 | 1.0635 | 2.050e-08 | 0.05251 | 0.9695 | 6.354e-10 | 0.00295 |
| pfet_w0.84_l0.15 | 0.7444 | 1.204e-07 | 0.17869 | 0.4245 | 3.733e-09 | 0.11603 |
| pfet_w2_l0.5 | 0.9588 | 1.018e-07 | 0.05874 | 0.8536 | 3.157e-09 | 0.00672 |

## Backscattering coefficient

r_c is fitted with lmfit over VG = 1.5 +- 0.2 V at VD = VDD. The column with the weak-inversion DIBL refits r_c at v_inj with that DIBL in place of the model's.

| Device | r_c at 0.8 v_inj | r_c at 1 v_inj | r_c at 1.2 v_inj | r_c with the weak-inversion DIBL | r_c(VG) range |
|---|---|---|---|---|---|
| nfet_w0.42_l0.15 | 0.3793 | 0.4706 | 0.5384 | 0.4342 | 0.437 to 0.927 |
| nfet_w0.42_l1.5 | 0.8583 | 0.8850 | 0.9033 | 0.8768 | 0.863 to 0.992 |
| nfet_w0.42_l15 | 0.9851 | 0.9881 | 0.9901 | 0.9872 | 0.985 to 0.999 |
| nfet_w10_l0.15 | 0.3253 | 0.4211 | 0.4932 | 0.3791 | 0.395 to 0.911 |
| nfet_w10_l1.5 | 0.8391 | 0.8692 | 0.8898 | 0.8603 | 0.846 to 0.989 |
| nfet_w10_l15 | 0.9816 | 0.9853 | 0.9877 | 0.9843 | 0.982 to 0.999 |
| nfet_w0.84_l0.15 | 0.3567 | 0.4499 | 0.5196 | 0.4125 | 0.413 to 0.922 |
| nfet_w2_l0.5 | 0.6514 | 0.7111 | 0.7533 | 0.6904 | 0.670 to 0.972 |
| pfet_w0.42_l0.15 | 0.6674 | 0.7247 | 0.7652 | 0.6952 | 0.676 to 0.985 |
| pfet_w0.42_l1.5 | 0.9552 | 0.9640 | 0.9699 | 0.9579 | 0.949 to 0.997 |
| pfet_w0.42_l15 | 0.9956 | 0.9965 | 0.9971 | 0.9958 | 0.995 to 1.000 |
| pfet_w10_l0.15 | 0.6532 | 0.7126 | 0.7546 | 0.6846 | 0.668 to 0.979 |
| pfet_w10_l1.5 | 0.9646 | 0.9716 | 0.9763 | 0.9661 | 0.958 to 0.997 |
| pfet_w10_l15 | 0.9966 | 0.9973 | 0.9977 | 0.9968 | 0.996 to 1.000 |
| pfet_w0.84_l0.15 | 0.6719 | 0.7286 | 0.7686 | 0.7017 | 0.684 to 0.982 |
| pfet_w2_l0.5 | 0.8908 | 0.9117 | 0.9258 | 0.8976 | 0.878 to 0.992 |

## Long devices

The weak-inversion DIBL of the L = 15 um devices with I_ref taken at one, two and three decades below I_crit, each with the drain factor removed from the 10 mV curve. Where the barrier does not move, the three agree near zero. Like the column above, it is a comparison that the model never takes.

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
| DIBL | 2.26e-12 V/V |
