SG13G2 devices and mismatch
===========================

The study file axmis_sg13g2.toml runs the device and mismatch stages on the
IHP SG13G2 kit. It characterises the PSP devices sg13_lv_nmos and
sg13_lv_pmos at 1.2 V and 24.85 C with the same sweeps, extraction and
propagation as on sky130, and its results, reports and generated decks carry
the result name sg13g2_tt_1p20v_24p85c.

.. code-block:: sh

   .venv/bin/python -m axmis --study axmis_sg13g2.toml devices
   .venv/bin/python -m axmis --study axmis_sg13g2.toml mismatch
   .venv/bin/python -m axmis --study axmis_sg13g2.toml report

Models
------

The kit's section mos_tt of libs.tech/ngspice/models/cornerMOSlv.lib is
written out as its .param and .include lines, and mismatch samples use
mos_tt_mismatch in the same way. The psp103 OSDI modules are loaded by the
.spiceinit of every run folder. The device handles sg13_nmos and sg13_pmos in
cells/sg13g2/devices.sp take W and L in um and hold the kit's subcircuit as
instance X0. A test sweeps sg13_nmos 0.15/0.13 at 10 mV and 1.2 V once with
the written-out section and once with
``.lib cornerMOSlv.lib mos_tt``, which is how signoff loads the kit, and
holds every current within 1e-9 of the other. They agree exactly.

The study keeps sky130's pattern of sizes, with W of 0.15 and 10 um against
L of 0.13, 1.3 and 10 um, and 0.3/0.13 and 1/0.5 as the unseen points.
VG_ref is 1.0 V.

Effective capacitance
---------------------

PSP gives no terminal charges and defines its cross capacitances as
-dQx/dVy, so decks/ceff_sg13g2.sp takes C_eff as +(csg + cdg), where the
BSIM4 deck of sky130 takes -(csg + cdg). There is no charge method on this
kit, and the devices report says so in place of its figures. A test holds
C_eff of both kits against a second simulation, an AC run at 1 MHz with the
gate at VG_ref, in which the gate capacitance of each length is the
imaginary part of the drain and source currents over omega. The two agree to
better than 1e-6 for both types on both kits.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Type
     - C_eff (uF/cm2)
     - toxo (nm)
     - C_ox (uF/cm2)
     - C_eff / C_ox
   * - nmos
     - 1.2300
     - 2.240
     - 1.5413
     - 0.798
   * - pmos
     - 1.1745
     - 1.970
     - 1.7525
     - 0.670

The ratio lies below the 0.8 to 1.0 that the sky130 test holds, so that
band is not applied here, and the report gives the ratio instead.

DIBL of the long devices
------------------------

DIBL is taken two decades below I_crit with the drain factor removed, as on
sky130. The devices report also gives the DIBL of the longest devices at one,
two and three decades below I_crit. The 10/10 nmos keeps about 0.013 V/V at
every depth, which is real barrier lowering, so the sky130 row that holds
the longest devices near zero has no counterpart on this kit.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Device
     - 1 decade (V/V)
     - 2 decades (V/V)
     - 3 decades (V/V)
   * - nfet 0.15/10
     - 0.00533
     - 0.00388
     - 0.00440
   * - nfet 10/10
     - 0.01458
     - 0.01294
     - 0.01307
   * - pfet 0.15/10
     - 0.00055
     - -0.00001
     - 0.00140
   * - pfet 10/10
     - 0.00074
     - 0.00012
     - not read

At three decades I_ref of the 10/10 pmos lies within 10 times the floor of
its VDD curve, and the stage's leakage guard refuses the reading. The report
names that depth with the guard's message rather than a figure.

Draws of the kit
----------------

The mismatch section draws four independent values for every instance: w,
l, delvto and factuo. Each sample deck prints all four of every instance as
ngspice holds them (``@n.xK.x0.nsg13_lv_nmos[w]`` and so on, as
draw_NAME_K), and the stage keeps them beside the sample's Vth0, DIBL and
r_c under per_sample in build/mismatch/RESULT.json. Printing them does not
change the draws, and the samples give the same figures with and without
the lines.

The section Draws of the mismatch report gives, at every size, the share of
the variance of Vth0, DIBL and r_c that each draw explains. Each parameter
is fitted by least squares on the four draws, standardised by the kit's
sigmas at the size, and a constant. The share of draw j is
beta_j cov(z_j, y) / var(y), so the four shares sum to R^2, and the rest,
1 - R^2, is the variance that the fit leaves. A test checks this against a
hand calculation on eight samples with orthogonal draws.

In the committed run the rest stays below 1.1% for every parameter of
every size. delvto carries 76 to 100% of the Vth0 variance, except on the
10/0.13 nmos, where l carries 55%. DIBL follows l on most sizes and w on
the narrow long ones, and the near-zero DIBL of the 10/10 pmos follows
factuo. r_c follows w on the narrow long devices (82 to 98%) and l on most
wide short ones, and is shared between all four draws elsewhere. The
read-back draws have SDs of 0.88 to 1.08 times the kit's sigmas over the
200 samples.

Because the draws are independent, Vth0 and r_c are only weakly correlated
(-0.32 to +0.52 over the sizes) and the three parameters are separable.

Results of the committed run
----------------------------

The thesis's full form lies within 20% of the Monte Carlo at every step
above threshold at 5 of the 16 sizes. These are the three short nmos sizes,
the 1/0.5 nmos and the 0.15/0.13 pmos. The other 11 sizes miss it by +20.6 to
+178.7%, almost all of it from the r_c sensitivity
-2 r_c/(1 - r_c^2) at low overdrive on the long and the pmos devices, where
r_c approaches 1. These sizes stand in signoff/pending as
``miss:sigma_id/sg13g2_tt_1p20v_24p85c/SIZE``. The corrected form holds all
16 sizes, with a worst error of -8.5% (pmos 0.15/0.13). Of the 14 area laws
only the pmos Vth0 law on the SD is written (worst +8.9%), and the other
parameters stand in signoff/pending as
``miss:area_law/sg13g2_tt_1p20v_24p85c/TYPE/PARAMETER``.

Sign-off
--------

signoff/axmis_sg13g2.toml runs the kit's benches, and its rows mirror the
default corner's.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Bench
     - Rows and goals
   * - device_check
     - ``python -m axmis --study axmis_sg13g2.toml device-check`` with
       signoff's header, which loads the kit with .lib. Vth0 within 2 mV and
       DIBL within 0.005 V/V of the deck's own extraction for every size.
   * - device_mc
     - decks/generated/device_mc_sg13g2_tt_1p20v_24p85c.sp with
       1,000 samples and the statistic sigma/mean, for every size at its
       three checked steps. Goals hold the full prediction of each size of
       the sigma_ID model and the corrected prediction of each size of the
       corrected model within 20%.
   * - predict
     - ``python -m axmis --study axmis_sg13g2.toml --corner tt predict``.
       The worst sigma_ID error of each size of the sigma_ID model, the
       worst corrected error of each size of the corrected model and the
       worst error of each written law, each at most 20%.

The surrogate stage of this kit is not built, so its predict bench prints the
sigma_ID and area-law figures alone, and says so on its error stream. On
sky130 a missing surrogate model still fails the bench.
