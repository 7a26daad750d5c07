Cells and strikes
=================

The critical charge (Qcrit) of a storage node is the least charge that a
particle strike must deposit on it to flip the cell. Axmis searches it in
ngspice for eight strike cases on four storage cells, all of whose
transistors are drawn at L = 0.15 um with the kit's sky130_fd_pr__nfet_01v8
and sky130_fd_pr__pfet_01v8.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Cell
     - Ports
     - Contents
   * - keeper
     - q qb vdd vss
     - two cross-coupled inverters, every device W = 0.42 um
   * - keeper_asym
     - q qb vdd vss
     - the keeper with the inverter that drives q at W = 0.84 um
   * - sram6t
     - q qb bl blb wl vdd vss
     - pull-downs 0.84 um, pull-ups and pass gates 0.42 um
   * - latch_node
     - d n q g gb en enb vdd vss
     - a storage node n with a forward inverter (0.42 um), a clocked
       feedback inverter (0.42 um), an output inverter (0.84 um) that
       drives 2 fF on q, and an input transmission gate (0.42 um)

In latch_node the feedback inverter conducts while en is high and enb low,
which is while the latch holds. The input gate conducts while g is high and
gb low, which is while the latch is written. The feedback inverter is
clocked, because an always-on feedback inverter kept a minimum inverter
from writing a 1 through the gate (case C2 of :doc:`design_review`). The
bench decks/latch_write.sp writes 0 and then 1 through the open gate with
the feedback off, closes the gate, enables the feedback, moves the data
input to the other level and holds each level for 1 ns.

Strike cases
------------

A strike is the current I0 [exp(-t/tau_f) - exp(-t/tau_r)] from 100 ps,
written as ngspice's EXP source with equal delays, with tau_r = 5 ps and
tau_f = 50 ps in the study file. Its nominal charge is I0 (tau_f - tau_r).
An n strike draws current out of a node that holds 1, and a p strike drives
current into a node that holds 0. The current flows through a 0 V source, and
each trial integrates it.

.. list-table::
   :header-rows: 1
   :widths: 25 25 15 15 20

   * - Case
     - Cell
     - Node
     - Holds
     - Strike
   * - keeper_q1
     - keeper
     - q
     - 1
     - n
   * - keeper_q0
     - keeper
     - q
     - 0
     - p
   * - asym_q1
     - keeper_asym
     - q
     - 1
     - n
   * - asym_qb1
     - keeper_asym
     - qb
     - 1
     - n
   * - sram6t_q1
     - sram6t
     - q
     - 1
     - n
   * - sram6t_q0
     - sram6t
     - q
     - 0
     - p
   * - latch_n1
     - latch_node
     - n
     - 1
     - n
   * - latch_n0
     - latch_node
     - n
     - 0
     - p

The bit lines of sram6t stand at VDD and its word line at 0. The input
gate of latch_node is off, and its data input stands at the level opposite
to the node, so that the gate's leakage works against the stored state.
The report "Cells at sky130_tt_1p80v_24p85c" gives the nominal Qcrit of
every case in its section Nominal Qcrit.

The strike deck
---------------

decks/strike.sp is the template of the strike deck. It holds every case,
each with its own cell instance, strike source, charge integral and
bracket, with the study's default .params and no nominal Qcrit (its table
holds zeros). ``axmis cells`` writes the deck of each corner,
decks/generated/strike_RESULT.sp, which is the template with that corner's
parameters and nominal Qcrit table and is marked as generated. The
attribution searches, the cell Monte Carlo and signoff's strike bench run
that file. You edit the template or the study, not the generated deck, and
commit the deck that a fresh build writes. ``make check`` fails when a
fresh build changes or adds a file under decks/generated.

The struck node of case k is s\ *k* and the opposite node o\ *k*, so a
case is moved to another port only where the cell is instantiated. The
state is set with .ic and an operating point. Each transient runs every
case at its own trial amplitude, which the control section sets as the
gain of the case's controlled source, and then halves each case's bracket
on its own outcome. One deck of all eight cases loads the models once and
serves all eight searches.

Time step and run length
~~~~~~~~~~~~~~~~~~~~~~~~

ngspice's step control does not follow the strike's rise, so the step is
held by a grid of breakpoints through the strike. A PWL source on a node
of its own toggles at each grid time, and ngspice sets a breakpoint at
every corner of a PWL waveform. The spacing follows the strike's time
constants, and the grid ends 10 tau_f after the strike's start (600 ps with
the defaults).

.. list-table::
   :header-rows: 1
   :widths: 45 30 25

   * - Interval
     - Spacing
     - At 5 and 50 ps
   * - the first 5 tau_r of the strike
     - tau_r/2
     - 2.5 ps
   * - from there to 4 tau_f after the strike's start
     - max(tau_r, tau_f/20)
     - 5 ps
   * - from there to 10 tau_f after the start
     - max(3 tau_r, tau_f/3)
     - 16.7 ps
   * - before the strike, as breakpoints, and after the grid, as the
       maximum step alone
     - max(5 tau_r, tau_f/2)
     - 25 ps

After the rise the spacing follows tau_f, because a grid spaced by tau_r
alone holds hundreds of breakpoints when tau_f is long (R24 of
:doc:`design_review`). Past the strike's tail every time point of a latch
transient was set by the grid, and the maximum step alone serves there
with the same Qcrit: a latch transient takes 346 time points in place of
464 (R33 of :doc:`design_review`). The fall is spaced by tau_f/20 at most, because at
2/200 ps a spacing of tau_f/10 left asym_q1 0.15% below the reference step
of the step study.

The run ends at the later of the study's stop (strike.stop_ns, 1.5 ns) and
the strike's start plus 10 tau_f plus the settling window
(strike.window_ns, 0.5 ns). The settling window closes the run, from 1.0 to
1.5 ns with the defaults, so the strike has delivered its charge before the
node is judged, whatever tau_f the study gives. The study check refuses
time constants below 1 ps and a tau_r that is not below tau_f.

Decisions and brackets
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Rule
     - Value
   * - flip
     - the struck node lies on the far side of VDD/2, more than 0.3 V from
       it, over the whole settling window
   * - no flip
     - the struck node lies on its own side of VDD/2, more than 0.3 V from it,
       over the same window
   * - undecided
     - anything else, which fails the run
   * - delivered charge
     - within 0.5% (and 1e-21 C at a 0 fC bracket end) of I0 (tau_f - tau_r),
       or the run fails
   * - nominal search
     - both ends first, and a case that flips at the lower end or does not
       flip at the upper end fails the run. Then 18 halvings of 0 to
       200 fC.
   * - Monte Carlo search
     - 8 halvings (strike.mc_halvings) of 0.7 to 1/0.7 times the case's
       nominal Qcrit, with a bracket end run only where the halvings leave
       it in doubt, and widened to 0.5 or 2 times nominal where that end
       fails, as described below
   * - Qcrit
     - the charge that the smallest flipping trial delivered

A node that crosses VDD/2 and comes back is not a flip. The deck prints
``qcrit_CASE_fc`` for every case and an error line that names the case for
every failed rule, so a failed case has no figure.

A Monte Carlo sample runs the corner's deck with ``montecarlo = 1`` and
starts with the halvings. A bracket end is run only where they leave a case
in doubt: the lower end where every trial of the case flipped, and the
upper end where none did. The ends of every case in doubt run together in
one extra transient. A case whose narrow lower end flips has that end
moved out to strike.mc_wide_low_factor (0.5) times its nominal Qcrit, and a
case whose narrow upper end does not flip has it moved out to
strike.mc_wide_high_factor (2). Such a case is halved on until its bracket
is no wider than the others' (7 more halvings below, 8 above), and its
wide end is checked where the halvings again leave it in doubt. A case
that flips at the wide lower end, or does not flip at the wide upper end,
fails the run with a message that gives the end in fC. A sample therefore
takes 8 transients, 9 where a case is in doubt, and about 17 where a case
lies past a narrow end, and it keeps the guarantee of a search that runs
both ends first. The narrow bracket holds 4.3 sigma of keeper_q0's spread at
24.85 C but only 3.6 sigma at 125 C, so a few samples of a run take the
widening there (R37 of :doc:`design_review`).

The search leaves each Monte Carlo Qcrit quantised to its last bracket
width, (1/0.7 - 0.7) times the nominal Qcrit over 2^8 (0.28% of the
nominal), and a widened case to a finer width. The quantisation SD is that
width over sqrt(12). The cell Monte Carlo fails
the stage where a case's quantisation SD exceeds 10% of its Monte Carlo
sigma_Qcrit, and the message asks for more halvings in strike.mc_halvings.

Step and run-length studies
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``axmis cells`` searches every case again with a plain maximum step
everywhere and no grid, at the reference step min(1.25 ps, tau_r/4), at
the study's own time constants and at each further pair of
strike.step_study_taus_ps (2/200 ps and 20/100 ps by default), where it also
runs the grid's own search. At the study's time constants each case is also
searched at the first release's plain step of tau_r/2. The stage fails
unless the grid's Qcrit lies within 0.1% of the reference in every case at
every pair. The cells report gives each case's Qcrit at each step, the
difference from the reference, the time points of a transient and the time
of each search.

Every case is also searched in a deck of its own, and again with the
study's stop doubled to 3 ns and the settling window at the last 0.5 ns of
that run, as second simulations of the shared deck.

Commands and sign-off
---------------------

``axmis cells`` runs the nominal deck, the step and run-length studies,
the decks of one case and the latch bench for each corner, writes
build/cells/RESULT.json and decks/generated/strike_RESULT.sp, and then runs
the delvto tables, the attribution searches and the cell Monte Carlo
(:doc:`surrogate`). ``axmis report`` writes
reports/cells_RESULT.md from it, reports/cells_sky130_tt_1p80v_24p85c.md
for the default study.

The bench strike of signoff/axmis.toml runs
decks/generated/strike_sky130_tt_1p80v_24p85c.sp with signoff's own header
and netlists, and the rows qcrit_CASE hold each nominal Qcrit within 5% of
the value that the stage measured when it was built. The bench latch_write
holds each written and held level within 10% of VDD of its rail. Two
planted faults must fail on a value: "struck-side pull-down length
doubled" draws the pull-down of the keeper inverter that drives q at
L = 0.3 um and must fail the row of keeper_q0, and "struck and opposite
node exchanged" instantiates asym_q1 with q and qb exchanged and must fail
the row of asym_q1.

At SG13G2
---------

The study axmis_sg13g2.toml runs the same cases on the kit's sg13_lv_nmos
and sg13_lv_pmos at 1.2 V. The cells under cells/sg13g2 keep the
topologies above under the subcircuit names sg13_keeper, sg13_keeper_asym,
sg13_sram6t and sg13_latch_node. Every transistor is drawn at L = 0.13 um,
with W = 0.15 um where the sky130 cell has 0.42 um and W = 0.3 um where it
has 0.84 um, and W and L are given in metres (w=0.15u l=0.13u) as the kit's
subcircuits take them.

decks/strike_sg13g2.sp is the kit's strike template. Its cases, strike,
grid, search and flip checks are those of decks/strike.sp, and its readback
prints the kit's four mismatch draws of every transistor as w_CASE_INSTANCE,
l_CASE_INSTANCE, delvto_CASE_INSTANCE and factuo_CASE_INSTANCE, in metres,
volts and as a factor. ``axmis cells`` writes two generated decks for each
corner of the kit: decks/generated/strike_RESULT.sp with every case, which
signoff's strike bench runs, and decks/generated/strike_latch_RESULT.sp with
latch_n1 and latch_n0 alone, for the cell Monte Carlo of the latch cases.
decks/latch_write_sg13g2.sp is the kit's write bench, with the kit's devices
as the data driver.

After the nominal part the stage runs the cell Monte Carlo and the
attribution searches of the latch cases through the draw maps, as
:doc:`sg13g2` describes. The signoff configuration
signoff/axmis_sg13g2.toml holds the nominal row of each case within 5% of
the value that the stage measured when it was built, the four latch write
rows, and the planted fault that draws the keeper's q pull-down at
L = 0.26 um, which must fail the row of keeper_q0.
