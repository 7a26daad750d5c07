Axmis
=====

Axmis tells a soft-error team which device parameter makes the critical
charge (Qcrit) of a storage node spread from die to die. A blind Monte Carlo
run on a latch gives the sigma of Qcrit but cannot say whether the threshold
voltage, the drain-induced barrier lowering or the carrier transport of a
transistor caused it. Axmis characterises the sky130 transistors nfet_01v8
and pfet_01v8, and the IHP SG13G2 transistors sg13_lv_nmos and sg13_lv_pmos
(:doc:`sg13g2`), in ngspice 45 with the backscattering view of the saturated
MOSFET, in which the saturation current is

.. math::

   I_{Dsat} = W C_{eff} \left[ V_G - (V_{th0} - DIBL \cdot V_D) \right]
   v_{inj} \frac{1 - r_c}{1 + r_c}

Axmis measures the mismatch of Vth0, DIBL and the backscattering
coefficient r_c, propagates it to the drain current and to the Qcrit of
the storage cells, and holds every prediction against
direct Monte Carlo. The method follows the thesis "A Physical MOSFET
Saturation Current Mismatch Model Based on Backscattering Theory" (National
Chiao Tung University, 2006), chapters 2 and 3. In this release the device
stage, the mismatch study (:doc:`mismatch`), the nominal Qcrit of the
storage cells (:doc:`cells`) and the Qcrit surrogate (:doc:`surrogate`) are
built for every corner of the study, with their reports. The default study
has one corner, tt at 1.8 V and 24.85 C. The SG13G2 study, axmis_sg13g2.toml,
has the corner tt at 1.2 V and 24.85 C, where the device stage, the mismatch
study, the draw maps, the nominal Qcrit of the cells and the cell Monte
Carlo and surrogate of the two latch cases are built.

Setting up
----------

ngspice 45, the sky130 PDK and the IHP SG13G2 PDK must be installed under
$PDK_ROOT. Two commands cover the normal work:

.. code-block:: sh

   make study
   make check

``make study`` creates the virtual environment .venv with Python 3.11,
numpy, scipy, lmfit, matplotlib, scikit-learn and pytest, and runs the
package from the checkout on the default study and then on
axmis_sg13g2.toml. ``make check`` installs the same, runs the tests,
builds the models of both studies afresh, prints signoff/pending
and then runs ``signoff run`` on every signoff configuration in turn,
signoff/axmis.toml first (see `Corners and kits`_). Each configuration runs
whole, and ``make check`` fails unless every one of them ends with SIGNOFF
PASS. Only a run whose last line reads SIGNOFF PASS is signed off, and that
line is the verdict of the last configuration. SIGNOFF OPEN means that
every failure is on the pending list, and such a build is not signed off.

The study file
--------------

The default study is axmis.toml at the top of the repository. Another
study file is named with ``axmis --study FILE`` ahead of the command.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Section
     - Contents
   * - [kit]
     - the kit, sky130 or ihp-sg13g2
   * - [[corner]]
     - one table a corner: name, process (the kit's section), vdd in V
       and temp in C. The default study has tt at 1.8 V and 24.85 C.
   * - [devices]
     - 16 sizes in deck order, and the unseen points
   * - [sweep]
     - VG in 10 mV steps, a 1 mV sub-sweep within 50 mV of each coarse
       crossing, VD of 10 mV and VDD, and the decades from I_crit to I_ref
       of the weak-inversion comparison
   * - [ceff]
     - the width and the two lengths of the C_eff devices
   * - [fit]
     - VG_ref 1.5 V with a fit window of ±0.2 V, the overdrive floor and
       the factors on v_inj
   * - [inject.nfet], [inject.pfet]
     - v_inj of each type, given under `Device method`_
   * - [mismatch], [cells]
     - seed bases and sample counts of the Monte Carlo stages
   * - [strike]
     - the strike's time constants tau_rise_ps and tau_fall_ps and its
       start start_ps, the earliest end of the run stop_ns, the settling window
       window_ns, the margin margin_v about VDD/2, q_high_fc and halvings
       of the nominal search, mc_low_factor, mc_high_factor, mc_halvings,
       mc_wide_low_factor and mc_wide_high_factor of the Monte Carlo search,
       and the further time constants step_study_taus_ps of the step study,
       all described in :doc:`cells`

Both device types are characterised at W of 0.42 and 10 um against L of
0.15, 1.5 and 15 um, which is the area-law set and spans the kit's W and L
bins. The sizes 0.84/0.15 and 2/0.5 are unseen points for the later area
laws (0.84/0.15 is also used in the cells). The devices are placed in every
deck in the order of the study file.

Commands
--------

You run the commands from the top of the repository with the interpreter
of the virtual environment, as ``.venv/bin/python -m axmis devices``. The
table writes them as ``axmis devices``. Every stage runs every corner of
the study in turn. ``axmis --corner NAME devices`` runs the corner of that
name alone, and ``axmis predict``, ``axmis deck-time`` and
``axmis replay-time`` take the first corner unless one is named. In the table, RESULT stands for the corner's
result name (see `Corners and kits`_).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Command
     - Result
   * - ``axmis devices``
     - Characterises every device at each corner and writes
       build/devices/RESULT.json
   * - ``axmis mismatch``
     - Runs the Monte Carlo samples and writes the mismatch model (see
       :doc:`mismatch`)
   * - ``axmis cells``
     - Searches the nominal Qcrit of every strike case, runs the step
       study and the latch write, writes the corner's strike deck, and runs
       the delvto tables, the attribution searches and the cell Monte Carlo
       (see :doc:`cells` and :doc:`surrogate`)
   * - ``axmis maps``
     - Fits the draw maps of the cell transistor sizes of a kit that draws
       four values an instance, holds them against direct kit draws and
       writes build/maps/RESULT.json and reports/maps_RESULT.md (see
       :doc:`sg13g2`). ``axmis run`` runs it after the mismatch study on
       such a kit.
   * - ``axmis surrogate``
     - Fits each case's surrogate and predicts sigma_Qcrit
   * - ``axmis report``
     - Writes the reports of each corner under reports/ and their plots in
       build/reports/. A stage that has not run gets no report, and where
       an earlier report of it stands in reports/, the command fails and
       names the stage to run rather than leave it beside fresh reports.
   * - ``axmis run``
     - Runs every stage and the report on the study

Reports under reports/ and the decks under decks/generated are committed.
A report names the run that made it, and a generated deck the stage that
wrote it. Nothing under build/ is committed.

Corners and kits
----------------

A study names one kit and lists its corners, each as a [[corner]] table
with a name, the kit's process section, VDD and a temperature. To add a
corner, you append a table to the study file:

.. code-block:: toml

   [[corner]]
   name = "hot"
   process = "tt"
   vdd = 1.8
   temp = 125.0

Every file that a stage writes for a corner is named by the corner's
result name, which joins the kit, the process, VDD and the temperature, so
a second corner never overwrites the first. In the name a decimal point is
written p and a minus sign m.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Corner
     - Result name
   * - sky130 tt, 1.8 V, 24.85 C
     - sky130_tt_1p80v_24p85c
   * - sky130 tt, 1.8 V, 125 C
     - sky130_tt_1p80v_125c
   * - sky130 tt, 1.8 V, -40 C
     - sky130_tt_1p80v_m40c
   * - ihp-sg13g2 tt, 1.2 V, 24.85 C
     - sg13g2_tt_1p20v_24p85c

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Stage
     - Files named by the result name RESULT
   * - devices
     - build/devices/RESULT.json, reports/devices_RESULT.md, and the plots
       build/reports/devices_RESULT_idvg.png and devices_RESULT_rc.png
   * - mismatch
     - build/mismatch/RESULT.json, the mismatch model
       build/mismatch/model_RESULT.json, decks/generated/device_mc_RESULT.sp,
       reports/mismatch_RESULT.md and build/reports/mismatch_RESULT_sigma_id.png
   * - cells
     - build/cells/RESULT.json (nominal searches, step study and latch
       write), decks/generated/strike_RESULT.sp, build/tables/RESULT.json
       (delvto tables), build/cellmc/RESULT.json (attribution searches and
       cell Monte Carlo) and reports/cells_RESULT.md
   * - surrogate
     - build/surrogate/RESULT.json, the written surrogates
       build/surrogate/model_RESULT.json and reports/surrogate_RESULT.md

Stored runs under build/STAGE/results/ and failed runs under build/failed/
carry the result name in their labels. The misses that a stage writes into
signoff/pending carry it in their keys (``miss:sigma_id/RESULT/SIZE``,
``miss:area_law/RESULT/TYPE/PARAMETER`` and ``miss:surrogate/RESULT/CASE``),
and a stage replaces only the rows of its own corner, so the misses of one
corner never erase another's.

signoff/axmis.toml is the configuration of the default corner. Each
further corner or kit gets its own configuration, signoff/axmis_NAME.toml,
with its own limits file. Its benches run that corner's decks under
decks/generated, and its predict bench names the corner with
``--corner NAME``. The corner of a configuration must have the process,
VDD and temperature of the study's corner, because the replay post script
finds its corner's results by them. ``make check`` runs every
configuration, as given under `Setting up`_.

Device method
-------------

Each device is swept on the gate grid of the study at both drain biases,
with source and body at 0. Pfets are swept mirrored, with gate and drain
negative, and are reported in magnitudes. The crossings are refined on the
1 mV sub-sweeps, because at long L the 10 mV grid would set the spread of
DIBL. The extraction follows section 2.2 of the thesis.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Parameter
     - Definition
   * - Vth0
     - The maximum-gm tangent of Id-VG at VD = 10 mV, extrapolated to zero
       current. gm is taken by central differences on the 10 mV grid, at
       interior points only.
   * - I_crit
     - The thesis's critical current, the current of the 10 mV curve at
       VG = Vth0 (log interpolation on the 1 mV sub-sweep)
   * - V_crit
     - The gate voltage at which the VD = VDD curve carries I_crit (log
       interpolation on a 1 mV sub-sweep)
   * - DIBL
     - The constant-current DIBL at I_crit, (Vth0 - V_crit) / (VDD - 10 mV),
       in V/V. The 10 mV curve carries I_crit at Vth0 by definition.
   * - Vth_sat
     - Vth0 - DIBL (VDD - 10 mV), which is V_crit
   * - C_eff
     - -(csg + cdg) of W = 2 um devices of L = 2 and 4 um at VD = 0,
       differenced over the two lengths and divided by the added area,
       averaged over VG_ref ±0.2 V
   * - r_c(VG)
     - The solution of the Idsat equation above at VD = VDD, at each 10 mV
       step where the overdrive VG - (Vth0 - DIBL VD) is at least 0.1 V
   * - r_c
     - The least-squares fit of that equation with one r_c over
       VG_ref ±0.2 V, also at 0.8 and 1.2 times v_inj

The device stage fits r_c with lmfit. Idsat is linear in
(1 - r_c)/(1 + r_c), so the same least squares also has a closed form,
which the mismatch samples and the delvto tables use because it is faster.
A test holds the device stage's r_c against the closed form within 1e-6
of its value on an ngspice sweep of the nfet and the pfet 0.42/0.15, and
another holds the lmfit fit to an r_c set by hand.

Differencing C_eff over two lengths removes the overlap and fringe
capacitance. The capacitances are used rather than the terminal charges
because the charges are not available in every model family. On sky130
the result is compared once with the slope of -(qs + qd) over the same
window. The tests hold C_eff between 0.8 and 1.0 of the oxide capacitance
from toxe, and within 3% of the charge method. The report "Devices at
sky130_tt_1p80v_24p85c" gives both figures in its section Effective
capacitance.

v_inj is an input of the study, never fitted. Its default is the
non-degenerate thermal velocity sqrt(2kT/(pi m*)) at 298 K, which is
1.2e7 cm/s for electrons with m* = 0.19 m0 and about 1.0e7 cm/s for holes
with m* = 0.29 m0.

A gate step with no solution in 0 < r_c < 1 stops the stage with the device
and VG in the message. A bad C_eff or v_inj shows there first, so the fit is
not run past it.

Weak-inversion comparison
~~~~~~~~~~~~~~~~~~~~~~~~~

At L = 15 um the constant-current DIBL also reads the drain factor of the
10 mV curve, which carries only 1 - exp(-10/25.7) = 0.32 of the saturated
weak-inversion current. The devices report therefore gives a weak-inversion
DIBL beside the model's. It compares the curves at
I_ref = I_crit / (1 - exp(-q VD / kT)) / 100, two decades below I_crit,
with the 10 mV curve divided by that drain factor. On the nfet 0.42/15 the
report "Devices at sky130_tt_1p80v_24p85c" gives 0.03976 V/V for the model
and 0.00025 V/V for the comparison, where the barrier does not move. Its
section Long devices gives the comparison at one, two and three decades
below I_crit, and its section Backscattering coefficient gives the r_c
that it would give. The model never takes this figure. A floor of the VD = VDD curve within 10
times I_ref leaves it not read, while a floor within 10 times I_crit stops
the stage with the device in the message.

Runner
------

The kit section of the corner is written out as its .include lines in full
in front of each deck, as signoff does, because loading the library section
by name is much slower with the same results. The runner writes each deck
into the run folder of its worker (build/runs/STAGE/WORKER) and starts
``ngspice -b`` there. It runs as many workers as the process may use cores.
The .spiceinit of every run folder sets num_threads=1, ngbehavior=hsa and
ng_nomodcheck, and where the deck's models come from SG13G2 it also loads
the kit's psp103 OSDI modules, as the kit's own .spiceinit does.

Any error line in the log, a missing output file or a non-zero exit fails
the run. The message quotes the first error line of the log, with the lines
that explain it, and names the device where the line names an instance
(``could not find a valid modelname (device nfet_w0.42_l0.1)``). ngspice
runs with its output line-buffered, so the log keeps the order in which the
errors happened. A failed run is never given a default. Its deck, log, seed
(or ``nominal``) and reason are kept in build/failed/STAGE-LABEL, and the
stage stops with the seed and the path. A later good run of the same label
removes that entry.

Stored results
~~~~~~~~~~~~~~

Each run is stored under build/STAGE/results/, keyed by the text of the deck
and the contents of every file that the deck includes, followed through the
kit's own includes. An edit to cells/devices.sp or to a model file therefore
runs the deck again. Include lines enter the key by file name and contents,
not by path, so a checkout or a kit in another folder keeps its keys. The
record holds the deck, the log, the output files and a checksum of all of
them, and it is written through a temporary file. A rerun prints a line for
each result that it reuses. A stored result that is empty, cut short, not
JSON or whose checksum fails is named in a line and run again, never read.

A stage removes its own result (build/devices/RESULT.json) before it starts
and writes the new one, with a checksum, only when every device is done. A
failed stage therefore leaves nothing that ``axmis report`` could take for
its own, and the report stops with a line that names the file and says
which command makes it again.

The study check
~~~~~~~~~~~~~~~

Every command reads and checks the study file before it writes anything. A
wrong key, type or value stops the command with one line that names the key
and the value
(``corner[0].name: must be a plain name of letters, digits and underscore, not '../escape'``).
The check holds the supply and the sweep steps to finite positive values
below VDD, the temperature above -273.15 C, the corner and process names to
letters, digits and underscores, every factor on v_inj to a positive
number, the seeds and sample counts to positive integers, and every unseen
size to one that the study lists for both types. It refuses two corners of
the same name and two corners of the same result name, strike time
constants below 1 ps, and a tau_r that is not below tau_f. A file that is
not UTF-8 is refused in the same way.

The check also holds the study to what the method needs.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Setting
     - Limit and reason
   * - seed_base and samples of [mismatch] and [cells]
     - the last seed at most 2147483647, because ngspice skips a larger
       seed with only a warning and draws the sample at random
   * - mismatch.samples
     - at least 3, for the spreads and correlations
   * - cells.training
     - at least 10, for the five-fold cross-validation of the surrogate,
       and below cells.samples
   * - stop_ns, start_ps, tau_fall_ps and window_ns
     - a run of at most 20 ns
   * - q_high_fc and halvings
     - a nominal search that resolves 0.001 fC (0.1% of a 1 fC Qcrit, the
       step study's tolerance), in at most 40 halvings
   * - mc_wide_low_factor and mc_wide_high_factor
     - a widened bracket that holds 6 sigma either side of the largest
       sigma_Qcrit/Qcrit of a review run at 398 K (8.3%), so the low factor
       is at most 0.502 and the high factor from 1.498 to 4
   * - mc_low_factor and mc_high_factor
     - a narrow bracket inside the wide one, the low factor between the wide
       low factor and 1 and the high factor between 1 and the wide high
       factor
   * - mc_halvings
     - a quantisation SD of the narrow bracket within 10% of a 2% spread,
       and at most 40 halvings
   * - step_study_taus_ps
     - pairs of tau_rise_ps and tau_fall_ps, each held to the same limits as
       the study's own time constants

Every other error of a stage, and an interrupt, also ends with one line
and a non-zero exit. A stage checks its inputs, the kit among them, before
it removes its stored results, so a failed check keeps the last good
results and the reports that name them. A run whose log says that ngspice
could not take its seed fails.

Sign-off of the device stage
----------------------------

The device_check bench of signoff runs ``python -m axmis device-check``. It runs
decks/idvg.sp with every device of the study at signoff's corner, and the
deck extracts Vth0 and DIBL from its own sweeps in ngspice's control
commands. Binding rows of the specification hold the package's Vth0 within
2 mV of the deck's for every device, and the model's DIBL within 0.005 V/V
of the deck's constant-current DIBL at I_crit, a row for each size. The row
dibl_long holds the weak-inversion comparison of every L = 15 um device at
or below 0.005 V/V. It does not hold the model's DIBL.

The planted fault "maximum gm taken at VD = VDD" feeds the saturated curve
to the Vth0 extraction, and the faults check of ``make check`` must see it
fail the Vth0 row.

.. toctree::
   :maxdepth: 1

   mismatch
   cells
   surrogate
   sg13g2
   design_review
