# Devices at tt

Nominal characterisation of nfet_01v8 and pfet_01v8 with the sky130 models of section tt, at 1.8 V and 24.85 C. Made by `axmis devices` and `axmis report` from axmis.toml at commit a5d2d25 with uncommitted changes. Pfet figures are magnitudes of a mirrored sweep.

| Device | Vth0 (V) | DIBL (V/V) | Vth_sat (V) | I_crit (A) | C_eff (uF/cm2) | C_eff / C_ox | r_c at 0.8 v_inj | r_c at 1 v_inj | r_c at 1.2 v_inj | r_c(VG) range |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet_w0.42_l0.15 | 0.7508 | 0.04472 | 0.6708 | 5.935e-07 | 0.7754 | 0.931 | 0.3395 | 0.4342 | 0.5052 | 0.408 to 0.764 |
| nfet_w0.42_l1.5 | 0.5902 | 0.01353 | 0.5660 | 6.283e-08 | 0.7754 | 0.931 | 0.8483 | 0.8768 | 0.8963 | 0.855 to 0.975 |
| nfet_w0.42_l15 | 0.5530 | 0.00025 | 0.5526 | 6.321e-09 | 0.7754 | 0.931 | 0.9840 | 0.9872 | 0.9893 | 0.984 to 0.997 |
| nfet_w10_l0.15 | 0.7146 | 0.04163 | 0.6401 | 1.795e-05 | 0.7754 | 0.931 | 0.2798 | 0.3791 | 0.4543 | 0.362 to 0.702 |
| nfet_w10_l1.5 | 0.5899 | 0.00575 | 0.5796 | 1.737e-06 | 0.7754 | 0.931 | 0.8284 | 0.8603 | 0.8822 | 0.838 to 0.970 |
| nfet_w10_l15 | 0.5524 | 0.00198 | 0.5488 | 1.759e-07 | 0.7754 | 0.931 | 0.9804 | 0.9843 | 0.9869 | 0.981 to 0.997 |
| nfet_w0.84_l0.15 | 0.7490 | 0.04654 | 0.6656 | 1.308e-06 | 0.7754 | 0.931 | 0.3159 | 0.4125 | 0.4852 | 0.384 to 0.761 |
| nfet_w2_l0.5 | 0.6507 | 0.00705 | 0.6381 | 1.022e-06 | 0.7754 | 0.931 | 0.6275 | 0.6904 | 0.7352 | 0.653 to 0.916 |
| pfet_w0.42_l0.15 | 0.7241 | 0.05824 | 0.6199 | 1.755e-07 | 0.7227 | 0.885 | 0.6330 | 0.6952 | 0.7394 | 0.650 to 0.939 |
| pfet_w0.42_l1.5 | 0.9296 | 0.00208 | 0.9259 | 3.017e-08 | 0.7227 | 0.885 | 0.9477 | 0.9579 | 0.9648 | 0.943 to 0.987 |
| pfet_w0.42_l15 | 0.9485 | 0.00219 | 0.9446 | 4.156e-09 | 0.7227 | 0.885 | 0.9948 | 0.9958 | 0.9965 | 0.994 to 0.998 |
| pfet_w10_l0.15 | 0.8134 | 0.12948 | 0.5817 | 4.969e-06 | 0.7227 | 0.885 | 0.6208 | 0.6846 | 0.7301 | 0.644 to 0.918 |
| pfet_w10_l1.5 | 1.0431 | 0.00047 | 1.0423 | 6.131e-07 | 0.7227 | 0.885 | 0.9578 | 0.9661 | 0.9717 | 0.953 to 0.988 |
| pfet_w10_l15 | 1.0635 | 0.00295 | 1.0582 | 6.354e-08 | 0.7227 | 0.885 | 0.9959 | 0.9968 | 0.9973 | 0.995 to 0.999 |
| pfet_w0.84_l0.15 | 0.7444 | 0.11603 | 0.5367 | 3.733e-07 | 0.7227 | 0.885 | 0.6406 | 0.7017 | 0.7451 | 0.661 to 0.928 |
| pfet_w2_l0.5 | 0.9588 | 0.00672 | 0.9467 | 3.157e-07 | 0.7227 | 0.885 | 0.8736 | 0.8976 | 0.9139 | 0.865 to 0.970 |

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
