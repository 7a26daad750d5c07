Mismatch study
==============

The mismatch stage measures how Vth0, DIBL and r_c of each device size
spread from sample to sample, propagates that spread to the saturation
current with the first-order model of section 3.3 of the thesis, and holds
the prediction against a direct Monte Carlo of the current. On sky130 the
kit draws mismatch into one BSIM4 instance parameter, delvto, in the
subcircuits sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8. Vth0, DIBL
and r_c of a transistor therefore all move with its own delvto, and the
stage measures how each of them follows it.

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

The full form is the model. A size is in the sigma_ID model only while its
full prediction lies within 20% of the Monte Carlo at every step above
threshold. A size that misses is left out of the model and stands in
signoff/pending as ``miss:sigma_id/RESULT/SIZE``, under the result name of
its corner, with its worst error and gate voltage. The report "Mismatch
at sky130_tt_1p80v_24p85c" lists the sizes that miss, with their errors,
in its section Misses.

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

The mismatch model of a corner, build/mismatch/model_RESULT.json
(model_sky130_tt_1p80v_24p85c.json for the default study), holds every
size's mean parameters, CoVs and correlation matrix, the written laws, and
the sigma_ID model. The stage also writes its misses into signoff/pending,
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
     - runs and extracts the samples of each corner, and writes
       build/mismatch/RESULT.json, build/mismatch/model_RESULT.json and
       decks/generated/device_mc_RESULT.sp
   * - ``axmis --corner NAME predict``
     - redoes the extraction and propagation from the kept sweeps of that
       corner (the study's first corner without ``--corner``) and prints
       the figures of the predict bench
   * - ``axmis deck-time``
     - times three sample decks against the same seeds loaded with
       ``.lib sky130.lib.spice tt_mm``, one device a deck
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
     - binding rows sigma_id_error_SIZE (at most 0.2) for each size of the
       sigma_ID model and law_error_TYPE_PARAMETER_LAW (at most 0.2) for each
       written law, and stretch rows pred_SIZE_sN

The goals gap_SIZE_sN hold abs(pred / mc - 1) at most 0.2 at each checked
step of each size in the sigma_ID model. signoff's 1,000 samples keep the
sampling error of its side at about 2%, because each goal compares two
independent estimates.

Two planted faults guard the stage. "nominal Vth0 in every sample" makes the
extraction return the nominal Vth0 for every sample, and the predict row
sigma_id_error of the nfet 2/0.5 must fail, because predict redoes the
extraction from the kept sweeps. Case R1 of :doc:`design_review` gives the
figures of that check. "r_c term without its factor 2" halves the r_c
sensitivity, and the test that compares every sensitivity with a numerical
derivative of the Idsat equation must fail.
