SG13G2
======

The study file axmis_sg13g2.toml runs the device and mismatch stages, the
draw maps, the nominal Qcrit of the cells and the cell Monte Carlo and
surrogate of the latch cases on the IHP SG13G2 kit. It characterises the PSP devices sg13_lv_nmos and
sg13_lv_pmos at 1.2 V and 24.85 C with the same sweeps, extraction and
propagation as on sky130, and its results, reports and generated decks carry
the result name sg13g2_tt_1p20v_24p85c.

.. code-block:: sh

   .venv/bin/python -m axmis --study axmis_sg13g2.toml run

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

DIBL is the constant-current DIBL at I_crit, as on sky130. The devices
report also gives the weak-inversion comparison of the longest devices at
one, two and three decades below I_crit, with the drain factor removed. The
10/10 nmos keeps about 0.013 V/V at every depth, which is real barrier
lowering, so the sky130 row that holds that comparison near zero on the
longest devices has no counterpart on this kit.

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
its VDD curve, and the leakage guard refuses the reading. The report names
that depth with the guard's message rather than a figure.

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

In the committed run the rest stays below 2.2% for every parameter of
every size, except the DIBL of the 10/10 pmos (13.8%), whose spread lies
below the method's floor. delvto carries 76 to 100% of the Vth0 variance,
except on the 10/0.13 nmos, where l carries 55%. DIBL follows w on the
0.15 um sizes (81 to 100%) and l on the others, except at 10/10, where it
is shared between the draws on the nmos and follows delvto on the pmos
(82%). r_c follows w on the narrow long devices (81 to 98%) and l on the
10/0.13 pmos (98%), and is shared between all four draws elsewhere. The
read-back draws have SDs of 0.88 to 1.08 times the kit's sigmas over the
200 samples.

Because the draws are independent, Vth0 and r_c are only weakly correlated
(-0.31 to +0.63 over the sizes) and the three parameters are separable.

Results of the committed run
----------------------------

The thesis's full form lies within 20% of the Monte Carlo at every step
above threshold at 2 of the 16 sizes, the 0.15/0.13 and 0.3/0.13 nmos. The
other 14 sizes miss it by +21.8 to +370.1%, worst at the lowest steps above
threshold, almost all of it from the r_c sensitivity -2 r_c/(1 - r_c^2) at
low overdrive on the long and the pmos devices, where r_c approaches 1.
These sizes stand in signoff/pending as
``miss:sigma_id/sg13g2_tt_1p20v_24p85c/SIZE``. The corrected form holds all
16 sizes, with a worst error of -11.8% (pmos 0.15/0.13). Of the 14 area laws
only the pmos Vth0 law on the SD is written (worst +8.9%), and the other
parameters stand in signoff/pending as
``miss:area_law/sg13g2_tt_1p20v_24p85c/TYPE/PARAMETER``.

Draw maps
---------

On sky130 each cell transistor's Vth0, DIBL and r_c follow its one delvto
draw through the delvto tables. Here four draws move each transistor, so
``axmis maps`` fits a draw map of each cell transistor size (nmos and pmos at
W of 0.15 and 0.3 um, L of 0.13 um), and ``axmis run`` runs it after the
mismatch study.

A map is a least-squares fit in the standardised draws
z = (draw - nominal)/(kit sigma). It holds a cubic in each draw, the six
pairwise products, z_w^2 times each other draw and a constant, and along w
a cubic hinge at each knot of -4, -2, 0, +2 and +4 sigmas. A hinge is the
distance of z_w past its knot away from the centre. The kit's PSP model
takes another branch below some drawn widths, so Vth0, DIBL and r_c each
have a kink along w there (the drain current at VG = 0.5 V and VD = 10 mV
of a 0.15/0.13 nmos rises with w up to about 0.134 um and then falls).
The map is split at each kink, and each split adds the first three powers
of its hinge and the hinge times each other draw. A map can be evaluated
from its JSON with numpy (``axmis.drawmap``) or on the standard library
alone (``axmis.evaluation``).

Each size's design holds 165 copies of the nominal device in 6 decks of at
most 28 copies, because a deck's control loops cost about the square of its
copies. The w axis is held at 49 values and every other draw's axis at 13
values from -6 to +6 kit sigmas, with the corners of the 4-cube at plus and
minus 2 and plus and minus 4 sigmas, each other draw at plus and minus 2
sigmas beside w at -6, -5, -3, -1, +1, +3, +5 and +6 sigmas, and the
centre. The draws are set with alter after the operating point and read
back, and the copies are swept and extracted as in the device stage. The
design spans 6 sigmas because signoff's 300 samples of the latch cases hold
about 24,000 draws. A draw beyond 6 kit sigmas fails with the instance,
draw and value in its message and is never extrapolated. The stage first
checks that alters stand in for the kit's draws: a nominal instance of each
size with the four draws of a mismatch sample altered in must give that
sample's currents within 1e-6.

The splits are found from the design's own w axis. They are searched for
one at a time at the axis points and midpoints, each where the residual of
the w terms is least with every parameter scaled by its range along the
axis, and each is placed to 0.01 sigma by a cubic with a hinge over the
axis within 1.5 sigmas. A split is kept only while dropping it raises that
residual at least tenfold, so a smooth axis gets none. In the committed run
the splits lie at the following places.

.. list-table::
   :header-rows: 1
   :widths: 25 30 25 20

   * - Size
     - Splits (kit sigmas)
     - Drawn W (um)
     - Residual rise without it
   * - nfet 0.15/0.13
     - -3.86
     - 0.1346
     - 1308-fold
   * - nfet 0.3/0.13
     - none
     - none
     - none
   * - pfet 0.15/0.13
     - -2.39 and -5.29
     - 0.1404 and 0.1288
     - 9414-fold and 91-fold
   * - pfet 0.3/0.13
     - -3.00
     - 0.2880
     - 174-fold

Each map is held against 20 direct kit draws of its size that the design
never held, from seeds of its own. A size whose worst error there exceeds 5%
of its parameter's Monte Carlo sigma (the SD of the mismatch stage's 200
samples) is left out of build/maps/RESULT.json and stands in signoff/pending
as ``miss:maps/RESULT/SIZE`` with its errors. In the committed run
(reports/maps_sg13g2_tt_1p20v_24p85c.md) every map lies within 1.5% of the
sigma (pmos 0.15/0.13 r_c), and no size is left out. The 6 map decks of a
size took 7.7 to 9.4 s on 2 cores, against 5.4 to 6.4 s for the earlier
81-copy deck.

Note that the maps are least sure where a draw of 3 sigmas in l, delvto or
factuo meets a w draw near a split. Probe decks outside the stage held w at
31 values within 1.5 sigmas of the first split of each 0.15 um size, with l
at plus and minus 3, delvto at +3 or factuo at plus and minus 3 sigmas.
There the pmos map was off by up to 6.4% (Vth0), 13.9% (DIBL) and 15.7%
(r_c) of the sigma, and the nmos map by up to 5.4% (DIBL). Such a pair of
draws is rare, and no map test draw lay there.

Latch cases
-----------

The cell Monte Carlo and the surrogate cover latch_n1 and latch_n0 on
decks/generated/strike_latch_sg13g2_tt_1p20v_24p85c.sp. ``axmis cells``
runs them after the nominal part, and ``axmis run`` runs the surrogate after
the maps and the cells.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Step
     - What it does
   * - Cell Monte Carlo
     - 150 samples from seed 400001 with the section mos_tt_mismatch. The
       first 100 train each surrogate and the other 50 are never used in
       training. Every transistor's w, l, delvto and factuo are read from
       the deck's readback (w_CASE_INSTANCE and so on), and the quantisation
       check is that of sky130.
   * - Features
     - Vth0, DIBL and r_c of every transistor from the written draw map of
       its size at its four draws (``axmis.mapfeatures``, numpy alone).
   * - Attribution
     - 20 nominal searches. Each sets delvto, and then factuo, of one
       transistor position of both cases to +2 kit sigmas of its size
       (``kit.draw_sigmas``), and the readback confirms the value.
   * - Surrogate
     - The regression, degree rule, checks and predicted sigma_Qcrit (full
       and reduced, with sampling intervals) of sky130. The attribution
       ratio is taken over the 20 shifts of each case.

The results go to build/cellmc/RESULT.json and build/surrogate/, and the
written model stores the checksum of the maps that it was fitted through.
The surrogate report splits each case's predicted variance by transistor
and by parameter and names the fewest parameters that carry more than half
of it.

A transistor whose size has no written map fails its case with a message
that names every such transistor. The case then has no surrogate, stands in
signoff/pending as ``miss:surrogate/RESULT/CASE``, and its rows and goals
stay out of the specification. Where no case can be mapped, the cells stage
runs no Monte Carlo sample and no attribution search, because no surrogate
could use them.

In the committed run (reports/surrogate_sg13g2_tt_1p20v_24p85c.md) latch_n0
is written at degree 1. Its full prediction is 0.2470 fC against 0.2236 fC
of the project's 150 samples (+10.5%), its worst replay ratio is 0.300 and
its worst attribution ratio over the 20 shifts is 0.593. latch_n1 misses
the attribution bound at its chosen degree 2. With delvto of xfn at +2 kit
sigmas the nominal search moves its Qcrit by -0.0664 fC and the surrogate by
-0.0809 fC (ratio 1.095), so it stands in signoff/pending as
``miss:surrogate/sg13g2_tt_1p20v_24p85c/latch_n1`` and its replay,
attribution and predicted sigma_Qcrit stay out of the specification. This
is the kit where the question "which parameter" has an answer beyond the
threshold: Vth0 carries 83.3% of the predicted variance of latch_n0, r_c
15.1% and DIBL 1.6%, and the forward inverter's pull-down (xfn, Vth0) leads
it.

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
       signoff's header, which loads the kit with .lib. Vth0 within 2 mV of
       the deck's own extraction for every size, and the model's DIBL within
       0.005 V/V of the deck's constant-current DIBL at I_crit, a row for
       each size.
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

The predict bench also prints sigma_qcrit_CASE and attribution_CASE for
every case of the written surrogate model, and fails where the model is
missing. The bench strike_latch runs the latch deck with the post script
``python -m axmis.replay ihp-sg13g2``, which reads each sample's four draws
of every transistor, evaluates the written maps and the written surrogate
on the standard library alone, and prints replay_CASE. A case of the written model gets
the rows mcq_CASE (300 samples, statistic sigma), replay_CASE (at most 1 in
every sample), sigma_qcrit_CASE and attribution_CASE (at most 1) and the
goal gap_qcrit_CASE (at most 0.2), as on sky130.

The planted patch tests/faults/sg13g2_drop_factuo.patch evaluates the maps
with every factuo at its nominal value. The fault drop_factuo runs the map
test of the features, which holds Vth0, DIBL and r_c of the 0.3 um nmos
through the maps against a direct sweep with factuo at +2 kit sigmas and
delvto at -1, within 5% of the Monte Carlo SD. Unpatched the worst
parameter is DIBL at 0.47% of its SD. With the patch r_c is off by 133% of
its SD, DIBL by 74% and Vth0 by 10.9%, and the test fails.
