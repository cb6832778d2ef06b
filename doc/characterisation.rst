.. ------------------------------------------------------------------------------
.. characterisation.rst    Method and figures of the cell characterisation
.. ------------------------------------------------------------------------------

=============================
KUVAS cell characterisation
=============================

1 Method
========

Each cell is characterised at each corner on the netlist that ``kuvas netlist``
writes for it, which is also the netlist that ``signoff`` simulates. The fresh
corner uses the converted kit netlist, and the aged corner adds one DC source
in series with every gate, +dVth_n for an n device and -dVth_p for a p device.

The related pin is driven by a straight ramp from rail to rail lasting
slew / 0.8. Each edge, rising and falling, is a transient of its own that starts
from explicit levels of every node of its starting vector (section 1.1), so no
edge depends on the edge before it. The side inputs are held at each sensitising
state found in the truth table. Delay is measured from 50% of the input to 50%
of the output, and slew from 10% to 90% of the output. The largest internal step
is 1/50 of the ramp plus the expected output window, and the ramp corners are
breakpoints of the PWL source. The first window is two ramps, 6 time constants
of the load and a rough drive resistance (12 kOhm over the drive strength of
the cell's name) and 20 ps. The output must lie within 1% of its rail when the
edge begins and within 1% of its other rail at the stop time, otherwise the
window is doubled in the deck, at most three times, and then the point fails.

The truth table is the held level of every output for every input vector
(section 1.1), with the inputs at 0 and VDD. Each output must lie within 10% of
a rail. The ``function`` of each output is a minimal sum of products of that
table, and
``tests/test_characterise.py::test_truth_tables_and_arcs_match_the_kit``
compares it with the kit's function over every input vector for all 27 cells.

The arcs are the kit's own timing groups of each cell, read by ``kuvas kit``
with their ``when`` and ``sdf_cond``; a ``when`` or ``sdf_cond`` that does not
read, names no input, or differs from the other in logic fails the kit step
and names the cell. An arc's states are the side states of its truth table
where the related pin moves the output and its ``when`` holds; its
``timing_sense`` comes from those states alone (non_unate where the pin moves
the output both ways over them). So XNOR2xp5 is positive_unate under one level
of the other pin and negative_unate under the other, each arc with its
``when`` and ``sdf_cond``, and AOI22xp33 has three ``when`` arcs and a default
arc per pin. A ``when`` arc holds its one state; a default arc holds, at each
point and for each table, the slowest of every sensitising state, on one grid
that serves all of them. The arcs that hold a state share its simulated
points, so each state is swept once per round however many arcs hold it: 12
sweeps for AOI22xp33, 6 for MAJIxp5, 5 for OAI21xp5 and 4 for XNOR2xp5.

The tables start on the kit's own index_1 and index_2 of the cell. The
candidates of a grid are the points of the grid with every interval midpoint
inserted that are not grid points themselves: the midpoints of the edges and
the centres of the cells. A screen reads the curvature of each table on its grid
and picks the candidates where bilinear interpolation may miss (section 1.3),
each with the tables it reads at the bound or above. A picked candidate runs
the edge of the related pin that gives those tables, rising or falling input,
in every state of the arc, and one that bilinear interpolation misses in a
table by more than 2% or 0.8 ps joins the index with both of its coordinates.
The points of the grown grid that have not run both edges yet are then
simulated, and the screen reads the grown grid again. This repeats until no simulated candidate
misses and the screen picks nothing new, with at most 15 points on an axis and
6 growth steps. The bound is proven only on simulated candidates; the screen
decides which candidates are simulated.

Pin capacitance is the charge drawn from the pin's source over each edge and its
settling, divided by the swing, on a ramp at the middle slew index with the
middle load index on the output. Each edge runs from the held levels of its
starting vector. ``rise_capacitance`` and ``fall_capacitance``
are the mean over the side states, and ``capacitance`` is the larger of the
two. No ``rise_capacitance_range`` or ``fall_capacitance_range`` is written,
because OpenSTA takes the upper end of a range in late analysis (finding R10 of
the design review).

The simulator settings of every deck are given below.

============  ====================================================
Setting       Value
============  ====================================================
method        gear
reltol        1e-4
chgtol        1e-18 (the default is too coarse for femtofarads)
trtol         1
itl1, itl6    1000, 500, so that stacks with floating inner nodes
              find their operating point
abstol        set for each point to the larger of 1 pA and 1e-6 of
              load x VDD / (ramp + window)
============  ====================================================

A fixed current tolerance of 1 pA made Newton take about 20 iterations a step
on heavy loads of INVx8 in L, at 0.7 to 1.8 s a point. The tolerance that
follows the point's current cut those points about threefold. A one-off
comparison of the two settings on the kit grids of INVx1 in R, NAND3xp33 in R
aged, INVx8 in L and NOR2xp33 in SL moved no entry by more than 0.35%; that
comparison script is not kept in the project.

1.1 Start of an edge
--------------------

Every edge starts from explicit levels on every node: the transient's
``.ic`` sets each node at the level of the edge's starting vector, and ngspice
solves the start with those nodes held, so the device models' internal nodes
start settled too. An edge after the opposite edge or after an operating point
that the deck finds for itself does not: an inner node that no input drives can
hold many levels, and the edge that follows depends on it (findings R17 and H1
to H5 of ``doc/design_review.rst``). The levels of every vector are found once
per cell and corner and kept in the cell's status file.

Held levels come from the operating point of the vector, sought in four
truth-table decks, one per simulator setting, in this order:

================  ==============================================
Setting           Options beyond the plain settings
================  ==============================================
``plain``         none
``rshunt 1e12``   1 TOhm from every node to ground
``reltol 1e-3``   reltol 1e-3 in place of 1e-4
``rshunt 1e10``   10 GOhm from every node to ground
================  ==============================================

A point found by ``plain`` or ``reltol 1e-3`` gives the held levels. A point
found only with a shunt never does, because the shunt pulls a floating node
toward ground (finding H2). Such a vector, or one that no setting finds, is held
in transients instead: first 1 ns with small steps from the shunted point, a
guess and nothing more, and then 1 ms and 10 ms from where that left it, each
with a largest step of 1/1000 of its length and reltol 1e-3. Every node that the
vector drives must agree between the two holds within 0.1% of VDD, or the
vector fails its cell. A floating node's level still drifts by millivolts after
10 ms (finding B3), so it takes both levels into its range, and the 10 ms level
is its held level.

A node floats in a vector when no conducting path joins it to VDD, VSS or an
input. Resistors and voltage sources conduct, and a transistor conducts where
its gate lies more than VDD/2 past its source terminal on the held levels (the
lower terminal of an n device, the higher of a p device). The netlist is read
flattened, with the node names that ngspice gives it.

The reachable range of a floating node starts at its held level. Two passes
then enter every vector by every single-input edge from its neighbours: the
first pass from each neighbour's held levels, the second from both ends of the
neighbour's range, every floating node at its lowest or every floating node at
its highest. An entry is a ramp at the cell's fastest slew index, and the levels
are read 150 ps after the ramp ends. A node that the vector drives keeps its
held level. An edge whose starting vector spans less than 20 mV on every node
runs from the held levels. Otherwise it has two starts, the lowest and the
highest end of every range, and each of the four tables holds the slower value
at every point, so the delay and the slew of one edge may come from different
starts. The refinement judges its candidates on these written values. No min
tables are written, so OpenSTA's early analysis reads the same max tables. Pin
capacitance runs from the held levels of each edge's starting vector.

Two passes are no fixed point. A third pass raised the highest level of a stack
node of NAND3xp33 R at ``tt_aged`` by 30.3 mV in the vector with A low, B high
and C low, which starts no arc, and moved no vector that starts an arc by more
than 0.03 mV (finding G4;
``tests/test_levels.py::test_third_pass_moves_no_arc_start``). In a one-off run
of up to six passes (run M3), NAND3xp33 L at ``tt`` widened a vector that starts
no arc by 121 mV in the third pass and still crept by 1.70, 1.62 and 1.53 mV in
passes 4 to 6, a vector that starts an arc by 1.63 mV at most. AOI22xp33 L and R
at ``tt_aged`` moved by 0.17 and 1.51 mV in the third pass and by no more than
0.01 mV after it. The rule keeps two passes, the start check runs a history of
three entries through the NAND3xp33 vector, and
``test_two_passes_are_a_fixed_point`` stands as a listed miss.

Each end of a range is the held level, a level of the holds, or the level 150 ps
after one entry. A vector with two floating nets, such as the two stack nodes
of NAND3xp33, starts from the ends of both at once, and a second-pass entry
from its neighbour's start, so neither need be a state that one history
reaches. Run M3 ran every edge with two starts of AOI22xp33, MAJIxp5,
XNOR2xp5, OAI21xp5, NAND3xp33, NAND2xp33 and NOR2xp33 in every flavour at ``tt``
and ``tt_aged``, on the levels of run M2 (section 3.3) and at five base points
each, from its two starts and from every distinct state that one history
leaves: the held levels and the levels after each entry of both passes, with
states that lie within 20 mV of each other on every floating node taken as
one. Over its 2,620 figures the slower start was never slower than the slowest
of those states by more than 0.05 of the bound (5% or 2 ps, whichever is
larger), and never faster by more than 0.15 of it (AOI22xp33 R at ``tt_aged``, B1 rising with A1
low and A2 and B2 high, 320 ps and 0.36 fF: a fall_transition of 53.26 ps
against 53.65 ps after B2 rose into the vector). A floating node keeps drifting
long after an entry, so run M3 also ran the edges of MAJIxp5 in every flavour
at ``tt_aged`` and in R at ``tt``, and of AOI22xp33 R at ``tt_aged``, after
every entry of both passes followed by rests of 0.15, 1, 10, 100, 300 and
1,000 ns, at four base points. In 123 of its 400 figures the slowest history
was one with a rest of 100 ns or more, and the written table was never faster
than the slowest by more than 0.15 of the bound, nor slower by more than 0.001
of it. The scripts of run M3 are not kept in the project.

Every point of the kit's base grid runs both starts of each edge that has two.
Any other point, a grid point that refinement added or a screened candidate,
runs the starts that the base grid cell holding it chooses: its corners, two
base points on a base grid line or four inside. At each corner the starts'
delays, and then their slews, either differ by no more than 0.02 ps and name no
start, or name the slower one. Where every corner names the same start, or none,
for delay and for slew, that start alone runs, the low one where none is named.
Where the corners name different starts, however little they differ, both run.
The review of the first form of the rule, which let starts within the step noise
(0.5% or 0.2 ps) tie and gave a tie to the low start, found a slew 1.6% apart
inside a cell of MAJIxp5 R whose corners differed by -0.18 and +0.18 ps
(findings T2 and T3 of ``doc/design_review.rst``). Section 1.5 measures the rule
against both starts at every point.

The levels reach a deck as words of lists in its ``.control`` block. ngspice
reads ``0.2 -0.3`` or ``0.2 -0`` in such a list as one value, 0.2 minus the
next word, which moves every later level of the list one place on, so a
negative level is written in parentheses and -0 as 0 (findings G1 and G5 of
``doc/design_review.rst``). Every deck also stops with a fatal message when
ngspice reads a list with another count of values than the deck wrote
(``decks/lists.j2``), and every point of that deck then fails.

No ``.ic`` is set on the nodes that the deck's sources drive, nor on the second
node of a voltage source inside the cell (the gate sources of the ageing
shift), because ngspice starts a pair of nodes joined by a source off their
levels when both carry an ``.ic`` (finding B2). The transient runs without
``uic``: under ``uic`` the device models' internal nodes start at 0 V and need
steps near 1e-18 s, which the largest step of a hold refuses (finding B1).

No arc deck solves an operating point any more. A sweep in which ngspice could
not complete a transient (no result line, a deck error, or an ngspice message
about the time step) still runs again, whole, with the next setting, each point
with the edges and starts it ran, so every table of a side state comes from one
setting; such a point ends its deck at once (finding D2). Each cell's status
file names how many vectors were held by an operating point and how many by a
hold, the range and the held level of every floating node, how many arc and
capacitance points ran again, the arc runs of the build, and the setting of
every sweep that is not on ``plain``.

The aged BSIM-CMG netlists do not find every operating point with the plain
settings. ngspice reports a singular matrix on an inner or device node, then
fails gmin stepping, source stepping and its transient operating point, with
node voltages of nan. Which vectors fail changes with the settings in no order
that was found. In a one-off run of the earlier decks, which started from an
operating point, over the points that both settings ran, the largest change
against ``plain`` was:

================  =========  =========  ===========
Setting           Delay      Slew       Capacitance
================  =========  =========  ===========
``rshunt 1e12``   0.20%      0.12%      1.56%
``reltol 1e-3``   1.05%      2.07%      0.59%
``rshunt 1e10``   2.46%      1.72%      2.32%
================  =========  =========  ===========

with medians of at most 0.23%. The one-off scripts that ran those 342 decks are
not kept in the project.

1.2 Start check
---------------

``signoff`` judges a delay against the slowest side state that its ``when``
allows and accepts either of the values it takes for one state, so the start of
an edge is the project's own to check. ``make start-check`` runs the fixed cases
of ``starts.toml``.

The check finds the levels of each case's begin vector itself, by the rule of
section 1.1 and not from the cell's status file: the vector's operating point
where a setting without a shunt finds it, else holds of 1 ns of small steps,
1 ms and 10 ms from the first operating point found. Its decks are those of
the characterisation, so their results come from its cache where it ran them,
and the nodes come from the cell netlist. A node that the status file calls
driven must stay within 0.1% of VDD of its held level, as the holds agree. A
floating node must stay within its range widened by 20 mV, the span below
which a range counts as one level, because a floating node has not settled
after 10 ms (finding G3). A first form of the check held every begin vector
from every node at 0 V and at VDD: MAJIxp5 R ``tt_aged`` with A and C high and
B low came 1 to 2 mV short of the operating point's 58.5 mV, and those holds
took 860 core-seconds on the CI sample, against 12 s now. A node that only one side has fails the case too. A driven node's
held level 50 mV off fails the check, where it moved the delay of
``maji_r_aged_held_delay`` by less than 1% in the review (finding T8). A
floating node's held level 50 mV off, its range left as it was, passes, and
stands as the listed miss
``tests/test_levels.py::test_held_level_of_a_floating_node_50_mV_off_fails``:
arcs start from the ends of such a range, but pin capacitance starts from the
held level. From the hold, one transient runs through a history of single-input
edges 500 ps apart to the measured edge at the case's slew and load. The
written table, read between its points as OpenSTA reads it, fails when it is
faster than the run by more than 5% or 2 ps, whichever is larger; a slower table
passes (finding H4). A case that names side inputs under ``entered`` also runs
its edge after each of them enters the vector, from the held levels of the
neighbour vector, and its table must lie within 5% or 2 ps of the slowest of
its runs on either side, because a table slower than every history that enters
the vector is as wrong as a faster one. A failed or unread run or hold fails
the check, and a case whose cell was left out passes only under that cell's
``present`` row on
``signoff/pending``. It is an accuracy gate: a miss fails CI, and
``kuvas.pending`` refuses an ``edge:start`` row. CI runs it on the CI sample
and ``make signoff-full`` on the whole library.

Two of the ten cases come from findings of the review of the start rule. In
``maji_r_aged_unsettled_begin`` every input of MAJIxp5 R at ``tt_aged`` is high,
a vector whose floating node had not settled after 10 ms (G3). A one-off run of
holds of that vector from every node at 0 V and at VDD, with a third hold of
100 ms, left that node at 0.572, 0.568 and 0.661 V after 1, 10 and 100 ms from
0 V, and at 0.661, 0.705 and 0.674 V from VDD, all inside its written range of
0.226 to 0.886 V; the 100 ms holds took about four minutes each and the script
is not kept. In ``nand3_r_aged_third_pass`` the history runs through the vector
that a third pass of entries widened (G4).

1.3 Midpoint screen
-------------------

Along one axis, the screen predicts the miss at the midpoint of an interval from
the grid points around it. The quadratic through the interval and its left
neighbour, and the quadratic through the interval and its right neighbour, each
give a value at the midpoint, and the predicted miss is the larger distance of
either value from the chord. For a candidate, the predicted miss of each axis is
the largest over the grid lines that bound it. The screen's reading is each
axis's predicted miss times that interval's margin, the two axes added, and a
candidate is simulated where the reading of any of the four tables reaches the
bound taken at the interpolated value. A default arc is screened on its written
tables, the slowest state at each point. An axis of two points gives no
prediction, so every candidate between its two points is simulated.

The margins follow from how far a quadratic under-reads a kink, two straight
pieces meeting between two grid points. The table below gives them.

====================================================  ==================================
Interval                                              Margin
====================================================  ==================================
inside the index                                      3
an end of the index, read by one quadratic            2 (1 + h_next / h_end), at least 3
where the input ramp ends at the output's 10% or 90%  10
====================================================  ==================================

Inside the index, the two quadratics read a kink in the middle of an interval
at a quarter of its miss, so the margin of 3 lets a kink through that sits near
the middle of an interval and misses by between the bound and four thirds of it.
``tests/test_refine.py::test_kink_at_the_middle_of_an_interval`` holds such a
case as a listed miss. At an end, the one quadratic reads a kink at
1 / (2 (1 + h_next / h_end)) of its miss: a sixth in the first interval of the
kit's grids, whose steps double, and a third in the last. Real tables turn where
the ramp of the input, which lasts slew / 0.8, ends just as the output crosses
10% or 90%, about half a transition from its 50% crossing, that is where
slew = 1.6 (delay +- transition / 2). The screen evaluates that condition at both
ends of every interval on every bounding line, from the delay and transition
tables of each output edge, and where it changes sign, that edge's two tables
take a margin of 10 along that axis. The
design review found such a turn in NAND3xp33 SL read at 8.6 times below its miss
(finding D1 of ``doc/design_review.rst``). A kink off the middle of an inside
interval is caught (``test_bend_between_grid_points_is_caught``), and a plane or
a bilinear table spends no point beyond its grid.

The screen was measured against the full midpoint sets of the whole default
library at ``tt`` and ``tt_aged`` before it replaced them (run Y, section 3).
Counted at every growth step of every arc, the grids had 75,215 candidates, all
simulated; 857 of them missed the bound in one table or more, and the screen
would have picked 26,670, among them every one of the 857. Each of the 1,192
tables that missed was read at or above the bound by itself; the one read least
is the rise_transition of MAJIxp5 in R at ``tt`` from B with A low and C high,
at 60 ps and 0.36 fF, read at 1.65 times the bound through the margin of its
ramp's end. Where the screen picks every miss, its grids grow exactly as the
full sets do, so the written tables are the same: the cell files of the whole
library built with the screen (run Z) are byte for byte those of the full sets
(run X). The per-cell counts are in ``doc/midpoint_tables.rst``, which ``make
midpoint-study`` writes for the CI sample and the cells of ``[study]`` in
``library.toml``.

1.4 Scheduling
--------------

Every corner of a build is characterised in one process, with one pool of
threads, one per core, each starting one ngspice at a time in its own run
folder. A cell's truth-table decks run first, ahead of every other deck that
waits, because they hold back the rest of the cell and cost little. Then its
capacitance decks and each group of arcs that share sweeps (a ``when`` arc and
the default arc of the same pin hold the same states) go on by themselves, a
group's next round starting when its last round is done. A deck starts as soon
as a thread is free, the longest first by estimate: its points times the cost
per point of the deck of the same name (corner, cell and sweep) in this build or
the last one, else of the arc decks of the same cell and corner, else of every
arc deck, else 0.1 core-seconds a point. Each corner's ``costs.json`` carries
the cost per point of every deck name from build to build, also of decks the
cache served. So a long deck starts early, and no core waits for a stage to end.
The order itself gains little (finding D3 of ``doc/design_review.rst``); the
single pool does the work. ``kuvas characterise --midpoints all`` simulates
every candidate, as before the screen, and keeps for each cell the misses the
screen would have skipped and its reading of each missed table; the midpoint
study uses it.

1.5 Start study
---------------

``make start-study`` characterises the CI sample and AOI22xp33, MAJIxp5,
OAI21xp5 and XNOR2xp5 in every flavour at ``tt`` and ``tt_aged`` with
``kuvas characterise --starts study``: every point runs both edges from every
start, its tables take the values of the starts that the rule of section 1.1
chooses, and every start's values stay beside them. ``kuvas start-study`` then
sets each written entry under the rule against the slower of every start on the
same grid, counts the transients the rule would have run, and counts the
candidates of each arc's last grid that miss with every start but hold under
the rule. Because every candidate runs both edges, it also reads each missed
table's own screen reading, which tells whether running only the edges of the
tables the screen picks loses a miss. It writes the tables below and the CSV of
every changed entry (``build/study/starts.csv``, 2,083 rows in run M5, not
committed for its size).

Run M5 was ``make start-study`` at commit 02fd4b7 on six cores of the 8-core
machine (``taskset -c 0-5``) while CI ran on two others, 23 cells at both
corners. Against every start at every point, the rule changed 2,083 of the
15,573 written entries, every one of them down, by at most 0.810 ps or 0.21%,
and none by more than the step noise of 0.5% or 0.2 ps. No candidate of an
arc's last grid that missed with every start held under the rule, and no missed
table was read below the bound, the lowest at 1.73 times it. On the CI sample
the rule runs 4.66 transients per written entry where every start at every
point runs 5.53, and 5.12 where it runs 6.38 on the other 13 cells of the
study. The figure of 3 that the plan set is not reached: the CI sample
simulates 1.88 points per written entry, and every point of a grid runs both
edges, so one start at every point would still need 3.44 (finding T1). Going
further needs fewer simulated candidates, and the screen is not loosened for
it.

.. include:: start_study_tables.rst

2 Figures of the CI sample
==========================

2.1 With the second start where it matters
------------------------------------------

Run J2 was ``bash .ci/run`` in a fresh clone of commit 5f3de7d with CI=true and
an empty HOME, held to two cores of the otherwise idle 8-core machine with
``taskset -c 0,1``. It ended green. Run W was the same at commit 8a75c1c on two
cores of a slower machine (the sigma report), the last CI run before the start
rule changed.

=================================================  ==============  ==============
Figure                                             Run W (before)  Run J2 (after)
=================================================  ==============  ==============
whole ``.ci/run`` on 2 cores                       3,167 s         2,772 s
whole ``.ci/run`` on 2 cores, core-seconds         5,779           4,981
characterisation, core-seconds                                     3,521
characterisation on 2 cores, core use                              95%
transients per written entry                       5.5             4.66
arc points simulated per written entry             1.88            1.88
transient runs, cost of one                        98.6 ms         94.1 ms
start check cases passed                           7 of 7          9 of 9
sigma check moments passed                         36 of 36        36 of 36
arcs items of signoff passed                       824 of 824      824 of 824
decoder paths within the path deck                 +5.15%          +5.18%
step-halving study, largest change                                 0.356%
=================================================  ==============  ==============

signoff's last line was ``SIGNOFF OPEN kuvas (not signed off): 6 passed; open:
liberty; not applicable: spec, goals``, the open items being the four SS and FF
corners of ``signoff/pending``, and the four committed samples equalled the
rebuilt cells. The steps took 311 s (tests, 1,091 passed, 4 listed misses and
one that passed though listed), 30 s (extraction), 1,906 s (the CI sample), 9 s
(mapping), 163 s (paths), 9 s (start check), 243 s (sigma check), 25 s (step
study), 10 and 9 s (shift figures and derate) and 41 s (signoff). The shift
figures were 10.32, 9.98 and 8.43 as before. Run W's characterisation figures
are not in its record, and the two machines differ in speed, so the saving of
the characterisation is measured on the whole library (section 3.4).

2.2 Before the cut
------------------

The figures below come from run C, ``bash .ci/run`` in a fresh clone of commit
b6d752d with CI=true and an empty HOME, held to two cores of the 8-core machine
with ``taskset -c 0,1`` while run L used the other six, and from run T, the same
for commit 3621de7, whose decks started each point from an operating point and
ran its falling edge after its rising edge. The CI sample is INVx1, NAND2xp33
and NOR2xp33 in R, L and SL, NAND3xp33 and MAJIxp5 in R, AOI22xp33 in L, and
INVx8 and XNOR2xp5 in SL, at ``tt`` and ``tt_aged`` with
``profiles/test_eol.toml`` (dVth_n = 150.03 mV, dVth_p = 199.97 mV). Run T's
sample did not hold MAJIxp5.

=================================================  ===============  ===============  ============
Figure                                             Run T (before)   Run C (after)    Bound
=================================================  ===============  ===============  ============
signoff verdict                                    OPEN             OPEN             PASS
kit median error at ``tt`` (signoff reference)     2.26%            2.32%            25%
arcs items of signoff passed                       674 of 674       824 of 824       all
largest arcs error, table against ngspice          -3.28%, 0.31 ps  +3.94%           5% or 2 ps
start check cases passed                                            7 of 7           all
shift figure, R                                    10.14            10.32            at least 4
shift figure, L                                    9.95             9.98             at least 4
shift figure, SL                                   8.43             8.43             at least 4
decoder paths within the path deck                 6 of 6, +5.15%   6 of 6, +5.15%   10%
step-halving study, largest change                 0.276%           0.230%           0.5%
vectors held by a hold, of 68 at ``tt_aged``                        8
sweeps and capacitance states run again            4 and 20         0 and 0
characterisation, core-seconds                     1,285            3,191
characterisation, core use of the 2 cores          95%              95%
arc points simulated per written entry             1.88             1.88             2
transient runs, cost of one                        118.1 ms         80.9 ms          120 ms
peak memory of one ngspice process                 14 MB            30 MB            200 MB
whole ``.ci/run`` on 2 cores                       1,142 s          2,146 s          3,600 s
whole ``.ci/run`` on 2 cores, core-seconds         1,895            3,966            7,200
=================================================  ===============  ===============  ============

Run F, the same at commit b6aa506 with the other cores idle, gave the same
libraries and checks in 1,872 s and 3,424 core-seconds, 2,712 of them in the
characterisation (1,429 s at 95% core use). Run C's times are longer because
run L used the other six cores of the machine at the same time.

signoff's last line in run C was ``SIGNOFF OPEN kuvas (not signed off): 6
passed; open: liberty; not applicable: spec, goals``, the open items being the
``ss``, ``ff``, ``ss_aged`` and ``ff_aged`` corners of the pending list. A
transient run of run T was a point with both edges, one of run C is one edge
from one start, so their costs differ in kind. The runs again of run T are
those of the whole library in run W. The largest arcs error is now positive: a
table that holds the slower start reads above signoff's own run, which starts
elsewhere.

Run C's characterisation took 3,191 core-seconds against run T's 1,285. Of the
1,906 added, 814 are MAJIxp5 R, which run T did not hold, and the rest is the
second start and the holds: AOI22xp33 L rose from 517 to 1,140 core-seconds,
XNOR2xp5 SL from 231 to 512 and NAND3xp33 R from 109 to 168, while the
inverters, which have no floating node, stayed within 15% of run T. The 338
points that AOI22xp33 L aged ran again on a later setting in run V, and the
sweeps and capacitance states of run W, are gone: no arc deck solves an
operating point. ``python -m kuvas.costs build/cells`` in run C printed the
figures below.

=========  =======  ======  =======  =================  ===========
Kind       Corner   Points  Entries  Points per entry   Core-sec.
=========  =======  ======  =======  =================  ===========
AOI22xp33  tt       2,001   1,070    1.87               582.4
AOI22xp33  aged     1,340   718      1.87               557.7
INVx1      tt       581     297      1.96               28.6
INVx1      aged     479     247      1.94               23.0
INVx8      tt       185     90       2.06               41.3
INVx8      aged     204     99       2.06               46.2
MAJIxp5    tt       1,111   567      1.96               487.9
MAJIxp5    aged     637     339      1.88               326.3
NAND2xp33  tt       1,096   576      1.90               123.9
NAND2xp33  aged     776     426      1.82               89.7
NAND3xp33  tt       572     315      1.82               110.9
NAND3xp33  aged     247     147      1.68               57.2
NOR2xp33   tt       1,014   549      1.85               109.6
NOR2xp33   aged     797     432      1.84               94.1
XNOR2xp5   tt       465     242      1.92               241.7
XNOR2xp5   aged     529     274      1.93               270.5
=========  =======  ======  =======  =================  ===========

The truth-table, hold, entry and capacitance decks take the rest of the
core-seconds that the table does not show.

3 The whole default library
===========================

3.1 Cost before and after the screen
------------------------------------

Runs X and Z built the whole default library cold, ``make lib`` in fresh clones
on the idle 8-core machine, 27 cells at ``tt`` and ``tt_aged``, 216 sweeps a
corner. Run X was commit 7d37483, with every midpoint simulated and one corner
after the other. Run Z was commit aa6f45d, with the screen, one pool for both
corners and the netlists of a corner written by one command. Run Y repeated run
X's decks from run X's cache through ``kuvas characterise --midpoints all``,
with no deck simulated, to count the written entries and the screen's choice
that run X did not record. The core use is the core-seconds of the ngspice runs
over the wall time times the 8 cores.

=================================================  ==============  ==============
Figure                                             Run X (before)  Run Z (after)
=================================================  ==============  ==============
wall time of ``make lib``                          1,775 s         614 s
wall time of the characterisation                  1,666 s         578 s
core-seconds of the characterisation               10,168          4,302
core use of the characterisation                   76%             93%
core use of the whole ``make lib``                 72%             88%
arc points simulated                               60,823          31,768
written entries                                    16,835          16,835
arc points simulated per written entry             3.61            1.89
mean cost of one arc point                         163.4 ms        128.6 ms
cell files equal to run X's, byte for byte                         54 of 54
=================================================  ==============  ==============

Run X's characterisation used 85% of the cores at ``tt`` (736 s) and 69% at
``tt_aged`` (930 s). Each of its stages (truth tables, capacitance, each round,
each retry of sweeps with a later setting) waited for its last deck, and at
``tt_aged`` the retries of round 0 ran as stages of four decks and then of one.
Outside the characterisation, run X wrote the 54 netlists one command at a time.
The mean cost of a point fell because a sweep that ngspice can't run on a
setting now ends at its first such point (finding D2 of
``doc/design_review.rst``); the review counted 1,108 core-seconds of run X at
``tt_aged`` in five such decks. The written entries are the grid points of every
sweep's tables, so a default arc and a ``when`` arc that hold one state count
that state's points once. ``python -m kuvas.costs build/cells --before <run X's
cells>`` printed the figures below for each cell kind and corner, run X's from
its own costs files and run Y's status files.

=========  =======  ===================  ===================
Kind       Corner   Points per entry     Core-seconds
                    (X, Z)               (X, Z)
=========  =======  ===================  ===================
AOI22xp33  tt       3.58, 1.89           1,638.3, 785.5
AOI22xp33  aged     3.81, 1.83           2,324.3, 664.5
INVx1      tt       3.61, 1.96           44.9, 22.6
INVx1      aged     3.57, 1.94           33.8, 20.0
INVx8      tt       3.61, 1.93           252.0, 118.3
INVx8      aged     3.57, 1.94           192.3, 107.4
MAJIxp5    tt       3.58, 1.97           1,218.1, 575.9
MAJIxp5    aged     3.54, 1.93           1,011.6, 471.5
NAND2xp33  tt       3.60, 1.90           153.7, 68.5
NAND2xp33  aged     3.54, 1.82           110.1, 51.7
NAND3xp33  tt       3.59, 1.86           350.5, 168.2
NAND3xp33  aged     3.53, 1.84           244.6, 123.9
NOR2xp33   tt       3.59, 1.85           133.3, 57.2
NOR2xp33   aged     3.55, 1.84           107.2, 51.9
OAI21xp5   tt       3.60, 1.87           605.5, 281.1
OAI21xp5   aged     3.70, 1.93           589.0, 225.0
XNOR2xp5   tt       3.52, 1.93           609.5, 277.3
XNOR2xp5   aged     3.48, 1.80           549.4, 231.2
=========  =======  ===================  ===================

``make signoff-full`` was not run on run Z. Its cell files are those of run X.

3.2 Last whole-library sign-off
-------------------------------

Run W rebuilt the aged corner of the whole library after the test profile was
resized to dVth_n = 150.03 mV and dVth_p = 199.97 mV. It was ``make lib`` in
the working tree of commit a60759d on the 8-core machine, on the cache of the
earlier builds, so the fresh corner came from the cache, and then ``make
signoff-full`` on six cores (``taskset -c 2-7``). It is not part of CI. The
default library holds the nine cells of the specification in R, L and SL, and
all 27 were written at both corners, 216 sweeps in all. The aged corner took
5,997 core-seconds for 26,981 transient points.

=======================================================  ===============  ============
Figure                                                   Value            Bound
=======================================================  ===============  ============
signoff verdict                                          OPEN             PASS
arcs items of signoff passed                             2,238 of 2,238   all
kit median error at ``tt``                               2.29%            25%
largest error, single-state arcs                         -3.17%           5% or 2 ps
largest error, ``when`` arcs                             -6.11%, 1.16 ps  5% or 2 ps
largest error, default arcs                              -3.40%           5% or 2 ps
shift figure, R (4,342 delay entries)                    10.54            at least 4
shift figure, L (5,288 delay entries)                    9.80             at least 4
shift figure, SL (6,438 delay entries)                   8.81             at least 4
operating points found with ``plain``, of 336 vectors    314              none
sweeps on a setting other than ``plain``, of 216         4                none
capacitance states on a setting other than ``plain``     20               none
=======================================================  ===============  ============

The verdict is OPEN because the only failed items are the ``ss_aged`` and
``ff_aged`` corners of ``signoff/pending``. The errors are those of
``kuvas report``, a delay against the slowest value that signoff's ngspice run
gave for the item (finding R15 of the design review). The largest is the slew
of the ``when`` arc of OAI21xp5 in R aged from B with A1 high and A2 low,
rising, at 10 ps and 0.36 fF on grid points: the table gives 17.72 ps against
18.88 ps. The largest delay error is again on the ``when`` arc of MAJIxp5 in R
aged from C with A low and B high, -5.50% between grid points (45.09 ps
against 45.27 to 47.71 ps), and -4.67% on grid points (54.08 against
56.74 ps, 2.66 ps). The four sweeps on other settings are AOI22xp33 in L aged
from A1 and from A2 with the other input of the pair high (``rshunt 1e12``),
AOI22xp33 in R aged from B1 with B2 high (``reltol 1e-3``) and OAI21xp5 in R
aged from B with A1 and A2 high (``rshunt 1e12``). Which vectors need another
setting changed with the profile (finding O2 of the design review). The
largest error of each cell kind and arc type, and the histograms, are in
section 3 of ``doc/report.rst``.

The figures of run R, the same build with the first test profile (120.00 and
160.04 mV), were 2,238 of 2,238 arcs items, a kit median of 2.29%, a largest
``when`` error of -5.52% (2.15 ps) and shift figures of 8.50, 8.02 and 6.96.

3.3 Starts of the whole library
-------------------------------

Run M2 built the whole default library at ``tt`` and ``tt_aged`` with every
edge from explicit levels: ``make lib`` at commit 7161941 in a build folder
of its own with an empty cache, on six cores of the 8-core machine
(``taskset -c 0-5``). ``make start-check SET=library`` and ``make
start-figures`` then ran on its cell files. All 27 cells were written at both
corners.

.. include:: start_tables.rst

A vector is held by a hold where ngspice found its operating point only with a
shunt or not at all: 19 of the 168 vectors of the aged corner, none at ``tt``.
Every written range lies between -0.32 and 1.03 V, because an edge couples a
floating node past the rails and nothing restores it within 150 ps. The
inverters have no floating node. Cells with a stack run most of their states
from two starts, and 15 to 61% of their edges take delay and slew from
different starts. The largest difference between starts is in NAND3xp33 (15.7%
at ``tt_aged``, 11.9% at ``tt``) and MAJIxp5 (13.0% and 8.3%), at light loads.
No sweep and no capacitance state of run M2 ran again on a later setting,
against 4 sweeps and 20 capacitance states in run W, whose decks still found
their own operating points.

The cost of run L against run Z, the last whole-library build with the start
from an operating point, is given below. Both started from an empty cache.

=================================================  ==============  ==============
Figure                                             Run Z           Run L
=================================================  ==============  ==============
cores                                              8               6
characterisation, wall time                        614 s           1,821 s
characterisation, core-seconds                     4,302           10,181
core use of the pool                               93%             93%
arc points simulated per written entry             1.89            1.89
transient runs, cost of one                        each a point    100,030, 92.6 ms
=================================================  ==============  ==============

The points per written entry do not change, because the refinement is the same.
A point now runs each edge as a transient of its own and, where the starting
vector's nodes span 20 mV or more, from two starts, so the core-seconds grow by
2.4 times. The holds of the aged corner took 394 core-seconds of run L, and the
two passes of entries 154 at ``tt`` and 145 at ``tt_aged``.

3.4 Second start where it matters
---------------------------------

Runs A and E built the whole default library cold, ``make lib`` in fresh clones
with empty caches on the otherwise idle 8-core machine, 27 cells at ``tt`` and
``tt_aged``. Run A was commit 75c44e6, with every start at every point and
both edges at every candidate; run E was commit 930dd77, with the second start off
the base grid only where the base grid names it (section 1.1), candidates on
the edges the screen picks, and a first window of 6 time constants. All 27
cells were written at both corners in both runs.

=================================================  ==============  ==============
Figure                                             Run A (before)  Run E (after)
=================================================  ==============  ==============
wall time of ``make lib``                          not timed       1,510 s
wall time of the characterisation                  1,710 s         1,415 s
core-seconds of the characterisation               12,376          10,243
core use of the pool                               90%             91%
arc points simulated per written entry             1.89            1.89
transients per written entry                       5.93            4.87
transient runs, cost of one                        100,030,        82,259,
                                                   112.8 ms        110.8 ms
=================================================  ==============  ==============

``python -m kuvas.costs build/cells --before`` with run A's cells printed the
figures below; run A's status files counted no transients.

=========  =======  ===============  ===================
Kind       Corner   Transients per   Core-seconds
                    entry (E)        (A, E)
=========  =======  ===============  ===================
AOI22xp33  tt       5.18             2,116.9, 1,739.6
AOI22xp33  aged     5.11             1,943.8, 1,716.8
INVx1      tt       3.67             42.8, 38.4
INVx1      aged     3.45             37.0, 29.3
INVx8      tt       3.63             206.4, 198.2
INVx8      aged     3.49             171.2, 163.8
MAJIxp5    tt       5.11             1,686.2, 1,324.9
MAJIxp5    aged     5.05             1,571.3, 1,267.0
NAND2xp33  tt       4.15             170.4, 150.1
NAND2xp33  aged     3.99             121.0, 112.7
NAND3xp33  tt       4.36             377.2, 333.0
NAND3xp33  aged     4.39             286.4, 262.4
NOR2xp33   tt       4.22             151.9, 141.1
NOR2xp33   aged     3.96             127.2, 111.4
OAI21xp5   tt       4.69             725.0, 594.1
OAI21xp5   aged     5.04             722.3, 624.9
XNOR2xp5   tt       5.98             963.2, 656.2
XNOR2xp5   aged     6.04             955.4, 779.4
=========  =======  ===============  ===================

The cut is 18% of the transients and 17% of the core-seconds. The inverters
have one start and gain only from the candidates' edges and the shorter
window. ``make signoff-full`` was not run on run E.

4 Cost of a transient
=====================

Run K, ``make point-study`` at commit 930dd77 on one core of the otherwise idle
8-core machine (``taskset -c 3``), measured one deck of INVx1 in R, NAND3xp33 in
R and AOI22xp33 in L at each corner: the first state of the cell's first arc on
the kit grid, 49 points, each run of an edge from one start a transient of its
own, so the columns of the second edge stay empty. Every deck ran alone, first
with the present settings and then under each other setting, and every entry
was compared with a reference run at ``reltol=1e-5`` and 200 divisions of the
largest step. ``window 10 RC`` is the first window before this change, the cost
per transient before it.

.. include:: point_tables.rst

A run takes 178 to 228 time steps and 566 to 764 Newton iterations. The first
window of 6 time constants cut the iterations of a run by 1.9 to 4.4% against
10 (569 against 580 for INVx1 R at ``tt``, 598 against 621 for NAND3xp33 R, 764
against 784 for AOI22xp33 L; 576 against 593, 570 against 596 and 757 against
784 at ``tt_aged``), with no window doubled on these decks and every entry
within 0.31% of the first window of 10. The CPU time of one deck varied by as
much as 30% between decks of equal iterations on this machine (AOI22xp33 L at
``tt_aged``: 109.6 ms a run at 757 iterations against 68.1 ms at 586), so the
iterations, which ngspice counts, are the cost per transient given here. A
largest step of 1/25 would cut 1.6 to 5.6% more, and it is not taken, because
it moved the slew of INVx8 R at ``tt_aged`` by 0.654% against a halved step
(finding T5). The settings that cut 13 to 23% of the iterations (``trtol=3``,
``chgtol=5e-18``, ``method=trap``) move entries further from the reference than
the present setting in every deck, by up to 0.58 percentage points.

Run P, the same study at commit 3621de7, measured the deck that ran both edges
of a point in one transient from an operating point: 370 to 460 time steps and
1,100 to 1,550 Newton iterations a point, of which the steps before the first
edge were 4%.

5 Not run
=========

The corners ``ss``, ``ff``, ``ss_aged`` and ``ff_aged`` and the steps listed on
``signoff/pending`` were not run. The decoder path check and the derate files
were not run on the libraries of runs L and E, and ``make signoff-full`` and
``make start-check SET=library`` not on run E. ``make midpoint-study``, whose
full midpoint sets now run after the grid and are judged table by table, was
not run again; the screen's evidence for the candidates' edges comes from run
D (section 1.5). The path deck still starts every inner node of the mapped
decoder at 0 V and settles for 300 ps; it does not yet start them at the held
levels of each instance's input vector.
