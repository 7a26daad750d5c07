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
       feedback inverter (0.42 um) that conducts while en is high, an output
       inverter (0.84 um) that drives 2 fF on q, and an input transmission
       gate (0.42 um) that conducts while g is high

The feedback inverter of latch_node is clocked, because an always-on
feedback inverter kept a minimum inverter from writing a 1 through the gate
(the node stalled at 0.18 V, tests/cases/latch_write_probe.sp). The bench
decks/latch_write.sp writes 0 and then 1 through the open gate with the
feedback off, closes the gate, enables the feedback, moves the data input
to the other level and holds each level for 1 ns.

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
   :widths: 18 18 10 10 10 34

   * - Case
     - Cell
     - Node
     - Holds
     - Strike
     - Nominal Qcrit (fC)
   * - keeper_q1
     - keeper
     - q
     - 1
     - n
     - 7.07
   * - keeper_q0
     - keeper
     - q
     - 0
     - p
     - 15.44
   * - asym_q1
     - keeper_asym
     - q
     - 1
     - n
     - 13.93
   * - asym_qb1
     - keeper_asym
     - qb
     - 1
     - n
     - 8.06
   * - sram6t_q1
     - sram6t
     - q
     - 1
     - n
     - 9.01
   * - sram6t_q0
     - sram6t
     - q
     - 0
     - p
     - 32.38
   * - latch_n1
     - latch_node
     - n
     - 1
     - n
     - 8.51
   * - latch_n0
     - latch_node
     - n
     - 0
     - p
     - 13.17

The nominal Qcrit column is from the run of ``axmis cells`` that made
reports/cells_tt.md. The bit lines of sram6t stand at VDD and its word line
at 0. The input gate of latch_node is off, and its data input stands at the
level opposite to the node, so that the gate's leakage works against the
stored state.

The search
----------

decks/strike.sp holds every case of the corner, each with its own cell
instance, strike source, charge integral and bracket. The struck node of
case k is s\ *k* and the opposite node o\ *k*, so a case is moved to another
port only where the cell is instantiated. The state is set with .ic and an
operating point. Each transient runs every case at its own trial amplitude,
which the control section sets as the gain of the case's controlled source,
and then halves each case's bracket on its own outcome. One deck of all
eight cases loads the models once and serves all eight searches.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Rule
     - Value
   * - flip
     - the struck node lies on the far side of VDD/2, more than 0.3 V from
       it, over the whole settling window from 1.0 to 1.5 ns
   * - no flip
     - the struck node lies on its own side of VDD/2, more than 0.3 V from it,
       over the same window
   * - undecided
     - anything else, which fails the run
   * - delivered charge
     - within 0.5% (and 1e-21 C at a 0 fC bracket end) of I0 (tau_f - tau_r),
       or the run fails
   * - maximum step
     - tau_r/2, because ngspice's step control does not follow the strike's
       rise
   * - bracket
     - both ends first: a case that flips at the lower end or does not flip
       at the upper end fails the run. Then 18 halvings of 0 to 200 fC.
   * - Qcrit
     - the charge that the smallest flipping trial delivered

A node that crosses VDD/2 and comes back is not a flip. The deck prints
``qcrit_CASE_fc`` for every case and an error line that names the case for
every failed rule, so a failed case has no figure. The cells report gives a
step study of keeper_q1 at tau_r/4, tau_r/2 and tau_r, and every case again
with the run extended to 3 ns (settling window 2.5 to 3 ns), searched in a
deck of its own as a second simulation.

Commands and sign-off
---------------------

``axmis cells`` runs the deck, the two studies, the decks of one case and
the latch bench, and writes build/cells/tt.json. ``axmis report`` writes
reports/cells_tt.md from it.

The bench strike of signoff/axmis.toml runs decks/strike.sp with signoff's
own header and netlists, and the rows qcrit_CASE hold each nominal Qcrit
within 5% of the value that the stage measured when it was built. The bench
latch_write holds each written and held level within 10% of VDD of its rail.
Two planted faults must fail on a value: "struck-side pull-down length
doubled" draws the pull-down of the keeper inverter that drives q at
L = 0.3 um and must fail the row of keeper_q0, and "struck and opposite node
exchanged" instantiates asym_q1 with q and qb exchanged and must fail the
row of asym_q1.
