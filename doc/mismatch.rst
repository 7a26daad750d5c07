Mismatch study
==============

The mismatch stage measures how Vth0, DIBL and r_c of each device size
spread from sample to sample, propagates that spread to the saturation
current with the first-order model of section 3.3 of the thesis, and holds
the prediction against a direct Monte Carlo of the current. On sky130
Axmis reads the kit's combined model library (libs.tech/combined, section
tt_mm), which draws mismatch into one BSIM4 instance parameter, delvto, in
the subcircuits sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8. Vth0,
DIBL and r_c of a transistor therefore all move with its own delvto, and the
stage measures how each of them follows it. The kit's libs.tech/ngspice
library draws vth0, toxe and voff of each binned model instead. Axmis does
not read it, and its split of the variance by transistor is not shown for
it.

Samples
-------

``axmis mismatch`` runs the samples of the study's [mismatch] section (200
from seed 100001 in axmis.toml). A sample is one run of decks/idvg.sp with
every device of the study, the kit section tt_mm written out as .include
lines, and ``.option seed=N`` in the netlist. The draws are dealt to the
instances in netlist order, so the devices stand in the order of the study
file. The seeds are kept clear of signoff's own seeds (1 to 1000).

Each sample's run record (deck, log and the five sweep files) is kept
compressed under build/mismatch/results/ with a checksum. A rerun reuses the
records that are complete, so a stage that was stopped resumes where it
stopped, and a failed sample stops the stage with its seed and its log in
build/failed/. The stage prints its progress every tenth of the runs.

Extraction and statistics
-------------------------

Every sample is extracted as the device stage extracts a nominal device:
Vth0, DIBL, one r_c fitted over VG_ref ±0.2 V at the injection velocity of
the study, and r_c(VG) at every gate step whose overdrive reaches 0.1 V. C_eff
comes from the device stage. For each size the stage then computes:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - CoV
     - SD over mean of Vth0, DIBL and the fitted r_c, over the samples
   * - correlation
     - the 3 x 3 sample correlation of the three parameters
   * - sigma_ID/ID
     - SD over mean of Idsat at VD = VDD at each gate step (Monte Carlo)
   * - steps above threshold
     - the steps where every sample's overdrive VG - (Vth0 - DIBL VD) is at
       least 0.1 V
   * - floor
     - the SD of each parameter of the nominal devices over four phases of
       the 10 mV gate grid (0, 1/4, 1/2 and 3/4 of a step), which is the
       spread that the extraction alone produces

A spread below its floor is reported as below the floor, because the method
cannot resolve it.

Prediction
----------

The relative sensitivities of Idsat are -Vth0/Vov, DIBL VD/Vov and
-2 r_c(VG)/(1 - r_c(VG)^2), with Vov = VG - Vth0 + DIBL VD at the means and
r_c(VG) the mean over the samples at each step. Three forms are computed at
every step above threshold.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Form
     - Definition
   * - reduced
     - equation (3.9) of the thesis, the three CoVs with zero covariance
   * - full
     - equation (3.3), the same terms with the covariance terms of the
       measured correlations
   * - area law
     - the full form with each CoV taken from its fitted area law

The per-step r_c enters only the sensitivities and the split of the
variance. A prediction that took the per-step r_c's own spread would rebuild
each sample's current and could not fail, so it is not made.

The full form is the sigma_ID model, as the users asked. A size is in the
sigma_ID model only while its full prediction lies within 20% of the Monte
Carlo at every step above threshold. A size that misses is left out of the model and stands in
signoff/pending as ``miss:sigma_id/RESULT/SIZE``, under the result name of
its corner, with its worst error and gate voltage. The report "Mismatch
at sky130_tt_1p80v_24p85c" lists the sizes that miss, with their errors,
in its section Misses.

Corrected prediction
--------------------

The thesis's forms are first order in the spread of each parameter. The
full form misses by more than 20% at 15 of the 16 sky130 sizes and 14 of
the 16 SG13G2 sizes, worst at the lowest steps above threshold (the report
"Mismatch at RESULT" gives each figure). Almost all of that miss comes
from r_c(VG), not from the curvature in Vov. A sample with a higher Vth0 is
read at a lower overdrive over the fixed fit window of VG_ref ±0.2 V, so
part of the fitted r_c's spread belongs to the window and not to the
channel, while near threshold r_c(VG) moves with the overdrive itself.

The corrected form follows the nominal curve instead of a first-order
expansion. For each size the stage draws 20,000 parameter vectors (Vth0,
DIBL, fitted r_c) from the size's means, SDs and correlation with numpy seed
2006. Each draw's threshold x = Vth0 - DIBL VD moves the nominal VD = VDD
curve along VG, and the part of the draw's r_c that the move does not
explain scales the current:

.. math::

   I_{Dsat} = I_{nom}(V_G - (x - x_{nom}))
   \frac{G(r_c) / G(\bar{r}_c)}{G(r_{shift}(x)) / G(r_{shift}(\bar{x}))},
   \qquad G(r) = \frac{1 - r}{1 + r}

Here x_nom is the nominal device's own Vth0 - DIBL VD, the bars are the
model's means, and r_shift(x) is the r_c that the stage's closed-form fit
gives for the nominal curve moved to threshold x, with Vov = VG - x over
VG_ref ±0.2 V. sigma_ID/ID is the SD of the draws' Idsat divided by their
mean, at every step above threshold. Only the model's statistics and the
nominal curve enter, so a wrong spread or correlation in the model moves
the prediction. A version that added the unexplained part to r_c instead of
scaling the current failed where mismatch is not a gate shift, and let the
planted nominal-Vth0 fault pass at 6 of 16 sizes (R26 of
:doc:`design_review`).

The draws read the nominal curve above VDD, by as much as the lowest drawn
threshold lies below x_nom. After the draws the stage therefore runs one
more nominal deck of every size, whose coarse sweeps end at the furthest
point that a draw reads plus 0.05 V, rounded up to the 10 mV grid. The
furthest point is the highest step or the fit window's top, whichever is
higher, less the lowest drawn shift. decks/idvg.sp takes the end of its
coarse sweeps as the parameter vgstop, which defaults to VDD, so every other
deck runs as before. The stage keeps the record of this run beside the
samples, and ``axmis predict`` redoes the corrected form from it. A draw
that reads the curve outside the sweep fails its size with a message that
gives the gate voltage and the sweep, because np.interp would hold the end
value and the prediction would be wrong without a word. No curve is
clamped or extrapolated.

The corrected form is a second model beside the sigma_ID model, judged by
the same rule. A size is in the corrected model only while its corrected
prediction lies within 20% of the Monte Carlo at every step above
threshold. A size that misses, or whose corrected form could not be made,
stands in signoff/pending as ``miss:sigma_id_corrected/RESULT/SIZE`` with
its worst error or the message.

The report splits the full form's miss at each size with a third form from
the same draws, the exact-overdrive form, in which Idsat = W C_eff v_inj
(VG - x) G(r_c(VG) r_c / mean r_c). This is the full form's own model
without its linearisation, because the draw's relative r_c applies at the
step's mean r_c(VG), where the full form takes its r_c sensitivity. Note that
a version with the drawn r_c held at every step is not the full form's model,
and its difference from the full form would mix the curvature with the move
from r_c(VG) to the fitted r_c.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Difference
     - What it measures
   * - exact overdrive less full
     - the curvature in Vov and in G that the first order leaves out
   * - corrected less exact overdrive
     - the part that comes from r_c(VG), the r_c of each draw following
       its own overdrive along the nominal curve

In the run of the report "Mismatch at sky130_tt_1p80v_24p85c" the
curvature moved the errors of the sizes that miss by -1.7 to -0.1 points,
r_c(VG) made 29.0 to 72.0 points of their misses, and the corrected form
held all 16 sizes within 20% (worst -18.9% at pfet 0.84/0.15, 1.80 V).

Sampling intervals
------------------

Each prediction and each Monte Carlo sigma_ID/ID at the three checked steps
of a size carries a 95% interval, the 2.5 and 97.5 percentiles over 1,000
resamples of the samples. A resample draws as many samples as the study
holds, with replacement, from numpy seed 1. For the full prediction it
recomputes the spreads, CoVs and correlation and the sensitivities at its
own means, as the stage does for the whole set. For Monte Carlo it
recomputes sigma_ID/ID from the Idsat of the same resampled samples.

Note that the interval of the prediction resamples the project's own
mismatch samples. It gives the prediction's sampling error given those
samples, not its error against the kit, and signoff's Monte Carlo of 1,000
samples remains the independent check. The report marks the steps where the
two intervals do not overlap, because there the gap between prediction and
Monte Carlo is larger than the sampling of these samples explains.
``axmis predict`` does not redo the intervals, so the figures that it
prints are those of the stage.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Key
     - File
     - Contents
   * - per_sample
     - build/mismatch/RESULT.json
     - Vth0, DIBL and fitted r_c of every size in every sample, which the
       surrogate stage resamples
   * - sizes.SIZE.intervals
     - build/mismatch/RESULT.json
     - vg, full and monte_carlo at the three checked steps, each interval
       as [2.5%, 97.5%]
   * - resampling
     - build/mismatch/RESULT.json
     - the count of resamples and the seed
   * - sigma_id_intervals
     - build/mismatch/model_RESULT.json
     - the same intervals of every size beside the sigma_ID model, with the
       count and the seed

The corrected form has no sampling interval yet, because 1,000 resamples of
20,000 draws at every size would cost far more than the stage itself.

Area laws
---------

The laws of equation (3.10) are fitted over the six area-law sizes of each
type (W of 0.42 and 10 um against L of 0.15, 1.5 and 15 um) with lmfit, by
least squares on the relative error. The thesis fits the CoV. The kit draws
delvto with an absolute sigma, and the mean Vth0 differs from size to size,
so the Vth0 and DIBL laws are also fitted on the SD. The nfet's kit sigma
carries the factors (0.992 + 0.064/L)(0.965 + 0.245/W)(0.999 + 0.056/(WL)), so
its laws are also fitted in the geometry form
A/sqrt(WL) (1 + B/W)(1 + C/L)(1 + D/(WL)).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Parameter
     - nfet
     - pfet
   * - Vth0
     - A/sqrt(WL) and the geometry form, on CoV and SD
     - A/sqrt(WL), on CoV and SD
   * - DIBL
     - A/sqrt(WL) and the geometry form, on CoV and SD
     - A/sqrt(WL), on CoV and SD
   * - r_c
     - A/L on CoV
     - A/L on CoV

A law is written to the model only where it lies within 20% of the Monte
Carlo at every fitted size and at both unseen sizes, 0.84/0.15 and 2/0.5. A
parameter with no written law stands in signoff/pending as
``miss:area_law/RESULT/TYPE/PARAMETER`` with the worst error of each law.

The section Area laws of the report "Mismatch at sky130_tt_1p80v_24p85c"
gives every law with its parameters, their standard errors, its residuals
and errors, and whether it is written. The standard error is lmfit's,
from the covariance of the fit scaled by the reduced chi-square of the
residuals. Where lmfit cannot estimate it, the report says not estimated
and gives no number. A test holds the lmfit fit of every law against
scipy's least_squares on made-up sizes whose CoVs leave the law by unequal
errors, within 1e-7 of each parameter and 1e-6 of each standard error.

Model and commands
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Key
     - File
     - Contents
   * - sigma_id
     - build/mismatch/model_RESULT.json
     - vg, sigma_id, worst_error and at of every size in the sigma_ID
       model
   * - sigma_id_corrected
     - build/mismatch/model_RESULT.json
     - the same figures of every size in the corrected model
   * - corrected
     - build/mismatch/model_RESULT.json and build/mismatch/RESULT.json
     - draws, seed, margin and sweep_stop of the corrected form
   * - nominal
     - build/mismatch/RESULT.json
     - the kept record of the extended nominal sweep, relative to build/
   * - sizes.SIZE.predicted
     - build/mismatch/RESULT.json
     - reduced, full, area_law, exact and corrected sigma_ID/ID at every
       step above threshold
   * - sizes.SIZE.failed
     - build/mismatch/RESULT.json
     - the message of a form that could not be made at that size

The mismatch model of a corner, build/mismatch/model_RESULT.json
(model_sky130_tt_1p80v_24p85c.json for the default study), holds every
size's mean parameters, CoVs and correlation matrix, the written laws, the
sigma_ID model and the corrected model. The stage also writes its misses into signoff/pending,
replacing only the rows of its own corner, and writes
decks/generated/device_mc_RESULT.sp, which measures Idsat of every size at
its three checked gate steps. ``make check`` fails when a fresh build
changes signoff/pending or changes or adds a file under decks/generated, so
that the committed list and decks are the ones that the run produced.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Command
     - Result
   * - ``axmis mismatch``
     - runs and extracts the samples of each corner, runs the extended
       nominal sweep, and writes build/mismatch/RESULT.json,
       build/mismatch/model_RESULT.json and
       decks/generated/device_mc_RESULT.sp
   * - ``axmis --corner NAME predict``
     - redoes the extraction and propagation from the kept sweeps of that
       corner (the study's first corner without ``--corner``) and prints
       the figures of the predict bench
   * - ``axmis deck-time``
     - times the sample decks of the first 20 seeds (``--samples``) and
       gives their median, and runs the first seed
       (``--library-samples``) again with ``.lib sky130.lib.spice tt_mm``,
       one device a deck. Pin it to one quiet core with ``taskset``,
       because the median is the figure that the budget holds.
   * - ``axmis report``
     - writes reports/mismatch_RESULT.md beside the devices report

Sign-off of the mismatch study
------------------------------

Two benches of signoff/axmis.toml hold the stage.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Bench
     - What it runs
     - Rows and goals
   * - device_mc
     - decks/generated/device_mc_sky130_tt_1p80v_24p85c.sp, Idsat of every
       size at its lowest step above threshold, at VG_ref and at VDD, over
       1,000 of signoff's samples
     - stretch rows mc_SIZE_sN of sigma/mean
   * - predict
     - ``python -m axmis --corner tt predict``, which simulates nothing
     - binding rows sigma_id_error_SIZE and corrected_error_SIZE (each at
       most 0.2) for each size of the sigma_ID and the corrected model, and
       law_error_TYPE_PARAMETER_LAW (at most 0.2) for each written law.
       Stretch rows pred_SIZE_sN and cpred_SIZE_sN

The goals gap_SIZE_sN hold abs(pred / mc - 1) at most 0.2 at each checked
step of each size in the sigma_ID model, and the goals
gap_corrected_SIZE_sN hold abs(cpred / mc - 1) the same way for each size
in the corrected model. signoff's 1,000 samples keep the
sampling error of its side at about 2%, because each goal compares two
independent estimates.

Two planted faults guard the stage. "nominal Vth0 in every sample" makes the
extraction return the nominal Vth0 for every sample, and the predict row
sigma_id_error of the nfet 2/0.5 must fail, because predict redoes the
extraction from the kept sweeps. Case R1 of :doc:`design_review` gives the
figures of that check. The same fault reaches the corrected form, which
predict redoes from the same sweeps, and moves corrected_error of every size
past 0.2 (R26 of :doc:`design_review`). "r_c term without its factor 2" halves the r_c
sensitivity, and the test that compares every sensitivity with a numerical
derivative of the Idsat equation must fail.
