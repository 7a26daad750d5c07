Qcrit surrogate
===============

The surrogate answers the soft-error question: which transistor's mismatch
makes the Qcrit of a strike case spread, and by how much. It is a regression
from the Vth0, DIBL and r_c of every transistor of a cell to the case's
Qcrit, fitted on a Monte Carlo of the strike deck, and it predicts
sigma_Qcrit from the mismatch model alone.

Cell Monte Carlo
----------------

``axmis cells`` runs the corner's strike deck,
decks/generated/strike_RESULT.sp, with the kit section tt_mm and the seeds
of the study's [cells] section (200 from seed 200001). That deck carries
the corner's nominal Qcrit of each case, which the same command writes
from its nominal search. A sample searches each case over 0.7 to 1/0.7 times
its nominal Qcrit, widened to 0.5 or 2 times where a case lies past an end, and the search and its quantisation check are described
in :doc:`cells`. The deck prints the delvto of every transistor of every
case before the search. The samples and the attribution searches below are
written to build/cellmc/RESULT.json.

In the kit's combined model library (libs.tech/combined, section tt_mm),
delvto is the only mismatch parameter of nfet_01v8 and pfet_01v8, so a
transistor's Vth0, DIBL and r_c follow from its delvto. One deck of the corner holds each transistor
size of the cells (nfet and pfet at 0.42 and 0.84 um, L = 0.15 um) at 41
delvto values from -6 to +6 kit sigmas, altered before the sweeps and read
back, and extracts them as the device stage does. The tables of a corner
are written to build/tables/RESULT.json. A sample's parameters are
interpolated linearly in that table at its printed delvto. A delvto outside
the table stops the stage.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Size
     - Kit sigma of delvto
   * - nfet W x L
     - 3.356 mV um / sqrt(WL) (0.992 + 0.064/L)(0.965 + 0.245/W)
       (0.999 + 0.056/(WL))
   * - pfet W x L
     - 5.856 mV um / sqrt(WL)

The same stage runs the attribution searches on the corner's deck. Each
shifts one transistor position of every case to +2 kit sigmas of delvto in
a nominal search, so ten decks cover the 48 transistors of the eight cases,
and the readback confirms each shift.

Fit and checks
--------------

``axmis surrogate`` fits, for each case, a scikit-learn pipeline of
polynomial terms, standard scaling and ridge regression on the first 150
samples. The penalty is chosen by five-fold cross-validation on those
samples alone. The degree is 1 unless degree 1 misses the replay or the
attribution bound, and then 2. The coefficients are written to
build/surrogate/model_RESULT.json, the fit's figures to
build/surrogate/RESULT.json. ``axmis.regression.evaluate`` evaluates a
written surrogate with numpy, and ``axmis.evaluation`` evaluates it, with
its delvto tables or draw maps, on the standard library alone.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Check
     - Figure
     - Bound
   * - replay
     - abs(Q_regression - Q_ngspice) / max(0.05 Q_ngspice, 0.2 fC) on the 50
       samples that the fit never saw
     - at most 1 in every sample
   * - attribution
     - abs(surrogate change - simulated change) / max(0.2 abs(simulated
       change), 0.1 sigma_Qcrit) for each transistor at +2 kit sigmas
     - at most 1
   * - sigma_Qcrit
     - the predicted sigma_Qcrit against the project's own Monte Carlo
     - within 20%

A case carries two models that are judged apart: its regression, by the
replay and attribution checks, and its predicted sigma_Qcrit, by the
sigma_Qcrit check and by signoff's goal. The prediction can miss through the
sampling of the mismatch samples alone while the regression holds every
sample, so a passing regression is written even where its prediction misses,
and its replay and attribution rows keep failing CI when it goes wrong.

.. list-table::
   :header-rows: 1
   :widths: 22 30 24 24

   * - Replay and attribution
     - Predicted sigma_Qcrit
     - Written model
     - Row in signoff/pending
   * - pass
     - within 20% of the project's Monte Carlo, and no signoff row
     - regression and prediction
     - none
   * - pass
     - more than 20% from the project's Monte Carlo
     - regression alone
     - ``miss:sigma_qcrit/RESULT/CASE``
   * - pass
     - listed as ``miss:signoff/RESULT/CASE``
     - regression alone
     - the signoff row
   * - miss
     - any
     - nothing
     - ``miss:surrogate/RESULT/CASE``

A case whose regression is written alone carries ``sigma_written = false``
in build/surrogate/model_RESULT.json. The reason of its
``miss:sigma_qcrit`` row gives the predicted and the Monte Carlo sigma_Qcrit
and names the prediction alone. The stage replaces only the rows of its own
corner.

The predicted sigma_Qcrit is the SD of the surrogate over 20,000 draws from
the mismatch model (seed 1). In the full form each transistor draws its
three parameters with the correlations of its size, and in the reduced form
independently. On sky130 the three parameters of a transistor move together,
as the section Variance split of the report "Mismatch at
sky130_tt_1p80v_24p85c" shows, so the reduced form breaks that tie and is
reported only for comparison. The split of the variance is by transistor,
because in that library the parameters of one transistor are not separable.
The section
Largest share of the report "Surrogate at sky130_tt_1p80v_24p85c" gives a
table of the fewest transistors of each case that carry more than half of
the predicted variance, with their shares. It names each transistor by its
role, read from the cell netlist and the comment line above each group of
its transistors, for example "xpq (the pull-up of q gated by qb, in the
inverter that drives q)" in the keeper.

Sampling intervals
------------------

Each case carries a 95% interval, the 2.5 and 97.5 percentiles over
resamples drawn with replacement from numpy seed 1, for both of its
sigma_Qcrit figures.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Interval
     - Resamples
     - Each resample
   * - predicted sigma_Qcrit
     - 200
     - the mismatch samples of the run that wrote the mismatch model, from
       the per-sample parameters of build/mismatch/RESULT.json. The means,
       CoVs and correlation of each transistor size are recomputed, 4,000
       parameter sets are drawn from seed 1, and the written coefficients
       are evaluated.
   * - Monte Carlo sigma_Qcrit
     - 1,000
     - the samples of the cell Monte Carlo

The stage stores both as cases.CASE.intervals in build/surrogate/RESULT.json,
with the counts and the mismatch run under resampling, and stops where the
mismatch result and model come from different runs. The interval of the
prediction gives its sampling error given the project's own mismatch
samples, not its error against the kit. Signoff's Monte Carlo of 300
samples is the independent check. Each resample also carries the draw
error of 4,000 draws, about 1.1% of sigma_Qcrit.

Sign-off of the surrogate
-------------------------

The strike bench of signoff runs
decks/generated/strike_sky130_tt_1p80v_24p85c.sp at ``montecarlo = 1`` over
300 of signoff's own samples. After each run the post script
``python -m axmis.replay sky130`` forms the result name from the kit and
signoff's process, VDD and temperature, reads
build/surrogate/model_RESULT.json and build/tables/RESULT.json of that
corner, looks up the parameters at the printed delvto, evaluates the
written surrogates and prints the replay ratio of each case. The rows
replay_CASE hold it at most 1 in every sample. The post script refuses a
model that holds no case, a Qcrit of 0 or below, and a number that does not
parse, and names the line of the log. It exits with 1 and a line that
begins with ``replay:`` on every such error, and with 2 when it is not given
one kit. The predict bench prints each case's
predicted sigma_Qcrit and worst attribution ratio (rows attribution_CASE,
at most 1), and the goals gap_qcrit_CASE hold abs(predicted / signoff's
sigma_Qcrit - 1) at most 0.2. For a case written without its prediction
the bench prints the attribution ratio alone and says so on stderr. The
bench fails and names the file where the surrogate model is missing, or
where a case of it does not say whether its prediction is written.

signoff starts the post script once a sample, about 600 times a CI run,
and it must take at most 0.15 s a sample, as the median of 20 runs on one
core.
Starting Python and importing numpy alone take 0.18 to 0.30 s here, so the
post script imports the standard library and the stdlib modules
axmis.evaluation, axmis.names, axmis.kit and axmis.store alone, and
tests/test_replay_load.py fails where it loads numpy, scipy, lmfit,
scikit-learn or matplotlib. tests/test_replay_cases.py holds its ratios on
three stored samples of each kit against the numpy modules of the stages
to 1e-9, and its printed lines against those of commit 24fd2f6, which the
generator tests/cases/make_replay_cases.py recorded.

``axmis replay-time`` measures the post script. It runs
``python -m axmis.replay KIT`` as signoff does, a fresh process each run,
with signoff's variables and a run folder that holds the stored strike log
of one cell Monte Carlo sample, by default the first sample that the
surrogate did not train on. It prints the wall time of every run and the
median, and fails where a run fails or prints other figures than the first.
Pin it to one core, for example:

.. code-block:: sh

   taskset -c 3 .venv/bin/python -m axmis --study axmis_sg13g2.toml replay-time --runs 20

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Option
     - Meaning
   * - ``--runs N``
     - runs to time (default 20)
   * - ``--seed N``
     - cell Monte Carlo seed of the sample (default the first unseen)

signoff's Monte Carlo runs after the stage, so a case whose prediction
misses its goal there comes back through signoff/pending. A row
``miss:signoff/RESULT/CASE`` gives the measured gap and the CI run, and the
surrogate stage then writes the case's regression without its prediction.
The row sigma_qcrit_CASE and the goal gap_qcrit_CASE leave the
specification, the rows replay_CASE and attribution_CASE stay and bind,
and the Monte Carlo row mcq_CASE stays as a stretch row. When the row is
removed, the prediction returns to the model, and its row and goal return
to the specification with it. A row that names no case of the strike deck
stops the stage. A case whose regression misses replay or attribution is
left out whole whether or not signoff lists it.

The surrogate stage stores the checksum of the cell Monte Carlo that it was
fitted on. The predict bench and ``axmis report`` take a surrogate result
or model only beside the cell Monte Carlo of that checksum, so a cell
Monte Carlo of other samples, made by the same command at the same commit,
stops them with a message to run ``axmis surrogate`` again.

The report "Surrogate at RESULT" gives each case's predicted sigma_Qcrit
with its sampling interval beside the Monte Carlo sigma_Qcrit and its own
interval. A case that meets signoff's goal only narrowly (sram6t_q1 in the
first release) can so be read against the sampling error of the 200
mismatch samples, which its prediction inherits. More samples would narrow
that error, but the study already takes 200, where the users' range of 50
to 200 samples ends, so such a case is not on the pending list.
