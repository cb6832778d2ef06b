.. ------------------------------------------------------------------------------
.. sigma.rst    Moment tables of the aged corner and their check
.. ------------------------------------------------------------------------------

==========================
KUVAS sigma tables
==========================

1 Method
========

Every device of an aged cell draws its own threshold shift. The draw follows
the defect-centric distribution of "Hot-Carrier Ageing under Use Bias",
section Statistic HCA: a Poisson number of defects, each shifting the threshold
by an exponential amount. Its mean is the device's dVth from the profile, and
its standard deviation follows the mean as a power law and the fin count as
``sqrt(nfin_ref / nfin)`` (``doc/ageing.rst`` section 4). Fresh corners carry no
moment tables, because the kit has no mismatch model and ageing is the only
spread modelled.

The delay and slew of an aged cell are far from linear in these shifts. At
every point of the kit's base index of every arc state, each device therefore
moves alone through the five nodes of a Gauss rule of its own distribution,
built from the distribution's cumulants, while every other device stays at its
mean. The rule is exact for polynomials up to degree 9 in the device's shift.
Each device's runs give the mean, variance and third central moment of its
contribution, and these add over the independent devices. A run with every
device at its mean gives the nominal value, and the mean shift is taken against
it. The step noise of that one run enters the mean shift once for every device,
which on INVx8 R put the mean shift of a slew up to 14 times the check's bound
from a run at a largest step of 1/800. Taking each device's mean shift against
its own value at its mean, read from its five runs by the polynomial through
them, removed most of that, but the polynomial misses a response that bends
hard near the mean, by 0.33 ps at ``nand2_r_last`` in cell_rise at 1/800 (run
N6), so it is not taken (finding L2 of ``doc/design_review.rst``).

Each run is one edge from explicit node levels, like every arc run
(``doc/characterisation.rst`` section 1.1). The gate source of each device is
set with ngspice's ``alter`` after every ``reset``. The mean shift of a slew is a
fraction of a percent of the slew, so the sigma decks take a largest step of
1/200 of the ramp and its window, against 1/50 for the arc decks (section 4.2).
The nominal run of a sigma deck may therefore differ a little from the nominal
table; a difference past 1% or 0.5 ps fails the cell, and the largest is kept in
its status file.

1.1 Runs of an entry
--------------------

The full rule runs 1 + 5D transients for an entry (a base point, an edge and a
start) of a cell of D devices. Three rules cut that, and the decks of an arc
state run in up to four passes, each one deck a state, so the model is loaded
once a pass. Section 4.3 gives what each rule saves and how far it moves the
moments.

1. The nominal pass runs every start that the delay or the slew table holds at
   each point and edge, with every device at its mean.
2. Where the delay and the slew hold different starts, a measure whose two
   starts' nominal runs agree within the step noise of the sigma decks, 0.15%
   or 0.02 ps, takes the other measure's start (the slew first), so that one
   start runs on (finding M2). The noise is the largest spread of a nominal run
   of the sigma sample when the largest step moved from 1/200 to 1/199 and 1/201
   of the window, 0.14% (run N2, section 4.3).
3. The outer pass runs every device alone at the first and the last node of its
   rule for each start kept.
4. The screen then decides, device by device in netlist order, which inner
   nodes run. Where the figure is monotone in one device's shift and has no
   inflection between the outer nodes, its value at an inner node lies between
   the chord through the two known points around the node (an outer run and the
   nominal run at the mean) and the other chord extended, within the range of
   those two points. The middle of that band is the estimate and half its width
   a proven bound, and the bounds of the mean, variance and third moment of the
   device's contribution follow from them (``kuvas.sigma.estimate_bounds``). A
   device is estimated where the bounds of every estimate of the entry together
   stay within a twentieth of the check's bounds: the mean shift within 0.5% or
   0.01 ps, the standard deviation within 0.5%, and the skewness within 1.5% or
   0.004, counting the skewness that a variance error moves. A device whose two
   outer runs lie on one side of the nominal by more than the step noise has no
   monotone response, and its inner nodes run.
5. Devices that the circuit treats alike, of one polarity, fin count and shift,
   with a gate, a drain and a source on the same nets apart from their
   parasitic taps (the eight n and eight p fingers of INVx8), are estimated the
   same way beside an earlier device of their class whose inner nodes ran: the
   band is that of the difference of the two devices' runs, which is small
   where their outer runs agree.
6. The inner pass runs the inner nodes of the other devices. The choice is made
   from the outer runs alone at half the bounds, with every device counted at
   its own estimate for the scale; once the inner nodes ran, the bounds are
   taken again against the least variance that the runs and the bounds leave,
   and an entry that misses them runs every inner node in a fourth pass.

A straight response is estimated exactly, since a convex or concave function
that meets its chord at an interior point is that chord. The bound holds only
where the response has no inflection between the outer nodes: a step at the
mean is missed by more than its bound, and that case is kept as a listed miss
(``tests/test_sigma_levers.py::test_estimate_of_a_step_response_within_its_bounds``).
The runs themselves carry the step noise of the sigma decks, up to about 0.1% a
run at large slews and loads (section 4.3), which the full rule takes into its
moments too. Where a device barely moves a figure, the estimate replaces that
noise by the band's middle.

The fine step over the edge alone, with the settled tail at the arc decks' step,
cannot be set in ngspice 45: a transient has one largest step, and a breakpoint
at every fine step cuts the step to a tenth and the order to one after each.
Ending each run at the first time point after the ramp where the output lies
within 1% of its final rail, with ngspice's ``stop when``, left every delay and
slew of a NAND2xp33 R deck within 1e-6 of the full run and saved 4% of its core
time (run N3), because the settled tail converges in one or two iterations a
step. It is not taken, since it would make the settling check pass by
construction.

The moments are written beside every timing group of the aged cell files as
``ocv_mean_shift_*``, ``ocv_std_dev_*`` and ``ocv_skewness_*`` of
``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition``,
with ``ocv_sigma_*`` equal to the standard deviation for tools that read sigma
only, all with ``sigma_type : early_and_late`` on the base index and its own
template. A default arc takes, at each point and for each table, the moments
of the state whose value the nominal table holds there: the slowest state, the
first of several equal ones. A cell whose sigma decks fail, at any run, is left
out of the aged library whole and named with its failure; no node or run is
dropped or replaced.

The library comment and each aged cell file say which cells carry moment
tables and from which prefactors, and say so where a cell carries none: outside
the sigma set of the build, or because the profile gives no ``s_n`` and
``s_p``.

2 Where it runs
===============

CI builds moment tables for the sigma sample of ``library.toml``, INVx1 and
NAND2xp33 in R at ``tt_aged``, in the same pool as the rest of the CI sample
(``make sample``), and runs the check (``make sigma-check``). ``make sigma``
builds the whole default library with moment tables at the aged corner, and
``make signoff-full`` runs it with the check before a release. ``kuvas
sigma`` does the same for a list of cells, and ``python -m kuvas.costs`` counts
the sigma decks apart from the arc decks.

3 Monte Carlo check
===================

``kuvas sigma --check`` holds the written tables against Monte Carlo at the
fixed points of ``sigma.toml``, each off the base index in both axes. The list
is given below.

====================  ===========  ============  =========  =========  =====================
Point                 Cell         Arc           Slew (ps)  Load (fF)  Where
====================  ===========  ============  =========  =========  =====================
``nand2_r_inside``    NAND2xp33 R  A to Y, B=1   28         2.1        inside the grid
``nand2_r_last``      NAND2xp33 R  A to Y, B=1   250        17.3       last interval of both
``inv_r_inside``      INVx1 R      A to Y        14         4.1        inside the grid
====================  ===========  ============  =========  =========  =====================

At each point 1,000 draws of every device's shift run both edges, each draw
seeded from one base seed and the cell, arc, point and draw index, at the
sigma decks' step and the sweep's simulator setting. Each figure takes the
start whose nominal run is slower, as the tables do. A point within 1% of an
index value is refused. The interpolated
standard deviation and mean shift must lie within 10% of the sample's or
0.2 ps, whichever is larger, and the skewness within 30% of the sample's, for
delay and slew of both edges. A failed run fails the check, and so does a
missing or unreadable table.

A plain sample of 1,000 draws cannot decide these bounds. The delay of an aged
cell is steep in the shift of its pulling device, so its distribution has a long
upper tail: on NAND2xp33 R at ``nand2_r_inside``, ``cell_rise``, the plain
sample's mean shift has a standard error of 0.64 ps against a bound of 0.41 ps,
and a surrogate of that device's delay curve gave the skewness of one 1,000-draw
sample a spread of 0.34 around its value of 1.62. The sample's moments are
therefore estimated with control variates. Each device's standardised shift to
the powers 1 to 7, and the products of two devices' first and second powers,
have means known exactly from the cumulants. The raw moments of the draws are
regressed on them, and each is read at the known means, so the part of the
spread that follows one device's or one pair's shift is taken exactly and the
draws carry only the rest. On the surrogate this took the spread of the
skewness from 0.34 to 0.02 and that of the mean shift from 0.66 to 0.001 ps,
with a bias of -1.6% in the skewness.

Each estimate has its bootstrap standard error over 1,000 resamples of the
draws. A moment whose error is too large is undecided, and an undecided moment
fails the check: the standard deviation above 3.3%, the mean shift and the
skewness above a third of their bound. The plain sample's figures and its own
bootstrap error are reported beside the estimates. ``kuvas.pending`` refuses a
``sigma:check`` row, as it refuses ``decoder:path``.

``sigma_probes.toml`` holds probes, points that are run and reported like the
fixed points and do not gate, each marking a known weakness with its figures.
``make signoff-full`` runs them; CI does not.

4 Results
=========

4.1 Check of the CI sample
--------------------------

Run Q is CI (``.ci/run``) from a clean clone at commit 1d5ab4e on two cores
(``taskset -c 0,1``, an empty ``HOME``), with the levers of section 1.1. The
probe ran afterwards on run Q's build with the same command and both files of
points. Every moment of the three fixed points passed, and three of the probe's
twelve did not. The tables below give every figure of
the check beside the interpolated table. The start is the one whose nominal
run was slower; the noise is the estimate's bootstrap error, in ps for the mean
shift, in per cent for the standard deviation and bare for the skewness.

.. include:: sigma_tables.rst

The estimates with control variates lie close to the tables, within 0.49% in the
standard deviation, 0.050 ps in the mean shift and 0.043 in the skewness. The
plain samples show why they are needed: their mean shifts lie up to 12 ps and
their skewnesses up to 0.41 from the estimates at the fixed points, and their
own bootstrap errors of the standard deviation reach 3.35%, past the limit of
3.3%. The first-order figure, one +sigma step per device added in quadrature,
lies 2.0 to 5.7% above the sample's standard deviation at the fixed points for the
test profile's sigma of 8% of the mean shift, and gives no mean shift or
skewness, while the rise delay of NAND2xp33 has a skewness of 1.6. At the plan's
review, with a sigma of 20%, the same figure missed by -18 and -40%.

4.2 Findings while building
---------------------------

The design took its present form from three findings, entered in
``doc/design_review.rst`` section 8 with what covers each.

- The plain sample cannot decide the bounds (C1), so the check estimates the
  moments with control variates and an undecided moment fails.
- At the arc decks' largest step of 1/50 of the window, the mean shift of a
  slew at large slews and loads was step noise, up to 15% at a base point
  (M1). A first build added a mean term of two devices where both carried
  half of the largest spread, and it had been fitted to that noise (M5). At
  1/200 the table at ``nand2_r_last`` gives 4.013 ps of mean shift in
  ``fall_transition``, against 3.999 ps from the sample and 4.025 ps at a step
  of 1/800 in the reviewer's run, with no pair term.
- On the base index alone, bilinear interpolation misses the moments where
  they change fastest, at large slews into small loads (M3). The probe
  ``nand2_r_small_load`` of ``sigma_probes.toml`` holds that miss as a listed
  case: the skewness of ``fall_transition`` by -36% and the mean shifts of
  ``cell_rise`` and ``rise_transition`` by 0.22 and -0.25 ps. The requirement
  fixes the tables to the base index, so the miss stays until it changes.

4.3 Levers against the full rule
--------------------------------

Runs N2 to N6 are probes made on this machine by scripts outside the
repository; each is named where its figures are used. Run N is the full rule on
AOI22xp33 L and INVx8 SL at ``tt_aged`` (``kuvas characterise --sigma`` at commit
e16da15 on two cores, 10,595 core-s of sigma decks in 6,929 s).

Each lever was first replayed on the full rule's own runs, the R flavour at
``tt_aged`` of run B and AOI22xp33 L and INVx8 SL at ``tt_aged`` of run N, with
the functions of ``kuvas.sigma`` that the flow calls (a replay by a script
outside the repository, which simulates nothing). It gives the runs each lever
keeps and the change it makes to every moment at every base point, against the
full rule.
Changes are in units of the check's bound at that point (10% or 0.2 ps for the
mean shift and the standard deviation, 30% of the skewness), as the largest over
every figure of every state and the count of figures moved past a tenth of it.
The R flavour's figures are given below.

=================  ========  ========  =======  ==========  ========  ========  ==================
Lever              Runs      Kept      Saving   Mean shift  Std dev   Skewness  Past a tenth
=================  ========  ========  =======  ==========  ========  ========  ==================
tie rule           182,461   154,254   15.5%    7.37        0.38      27.81     358, 5, 24
screen             182,461   121,174   33.6%    1.34        0.03      4.40      479, 0, 7
screen and alike   182,461   120,148   34.2%    3.94        0.12      5.61      490, 2, 65
all three          182,461   102,909   43.6%    7.24        0.38      27.81     721, 7, 87
=================  ========  ========  =======  ==========  ========  ========  ==================

The sets that the requirement names are given below with every lever taken.

=======================================  ========  ========  =======  ==========  ========  ========
Cells                                    Runs      Kept      Saving   Mean shift  Std dev   Skewness
=======================================  ========  ========  =======  ==========  ========  ========
sigma sample, INVx1 and NAND2xp33 R      5,887     3,919     33.4%    1.34        0.07      0.13
MAJIxp5 R                                37,536    20,760    44.7%    4.42        0.38      4.40
AOI22xp33 L                              64,657    37,216    42.4%    3.95        0.17      17.06
INVx8 SL                                 7,938     6,393     19.5%    2.69        0.13      8.09
=======================================  ========  ========  =======  ==========  ========  ========

The alike rule serves INVx8 alone, where it takes the saving from 7.4% with
the screen alone to 19.5% on INVx8 SL. Every skewness that moves by more than
the bound lies within 0.06 of 0, where a bound of 30% of it is at most 0.017
(seven figures of the R flavour, the largest OAI21xp5 R B->Y at 320 ps and 0.36
fF, rise_transition: -0.0575 against -0.0023, and four of AOI22xp33 L and INVx8
SL); where the skewness is 0.1 or more, the largest move is 0.26 of the
bound on the R flavour and 0.65 on AOI22xp33 L and INVx8 SL (INVx8 SL at 80 ps
and 46.08 fF, fall_transition: 0.163 against 0.131). The mean shift moves most
under the tie rule and the alike rule, both of which take one device's or one
start's runs in place of another's, where the full rule itself is far from
converged, as below.

The full rule at 1/200 is no fixed reference at this resolution. Its runs
carry the step noise of the sigma decks: moving the largest step from 1/200 to
1/199 and 1/201 of the window spread the nominal runs of the sigma sample's 654
figures by 0.004% at the median, 0.11% at the 99th percentile and 0.14% (0.35
ps) at most (run N2). Run N4 ran the full rule at a largest step of 1/800 for
the 20 figures that the tie rule moves most on the R flavour and the 20 that the
screen moves most, 1,351 core-s on six cores. Against it, the full rule at 1/200
missed 26 of the 40 mean shifts by more than the check's bound, up to 14.3 times
on INVx8 R, and the levers miss 20, up to 14.4 times; 25 of the 40 figures lie
nearer the 1/800 run with the levers than with the full rule. The misses are
the step's, not the levers' (finding L9), and stand on ``signoff/pending`` as
``sigma:step``. At 1/800 the tied starts agree within 0.28 of the bound in the
mean shift and 0.04 in the standard deviation, so the tie rule's moves at 1/200
are step noise; their skewness differs by more than the bound only where it
lies near 0 (0.006 for OAI21xp5 R, B->Y at 320 ps and 0.72 fF), where a
relative bound shrinks to nothing (finding P3).

The fine step over the edge alone is not taken, as section 1.1 gives: ending
each run at its settling kept every figure of a NAND2xp33 R deck within 1e-6
and saved 4% of its 194 core-s (run N3).

OpenSTA 3.1 puts the skewness term on the early side with the wrong sign
(finding M4), so early delays from these tables can go negative. The path
spread check of the next item reads its path figures with that in view, and
``sigma:path`` stands on ``signoff/pending`` until it is built.

5 Cost
======

The cost of run Q is given below, beside run S of the full rule at commit
e86e4bd, whose two cores shared the machine with run U.

=========================================  ==========  ==========  ==========
Part                                       Runs        Core-s      ms a run
=========================================  ==========  ==========  ==========
sigma decks of run S                       5,971       374         62.7
sigma decks of run Q                       3,939       262         66.5
characterisation of run Q                  \-          3,692       \-
whole CI run S, 3,392 s on two cores       \-          5,987       \-
whole CI run Q, 3,232 s on two cores       \-          5,575       \-
=========================================  ==========  ==========  ==========

The sigma decks of run Q ran in 9 decks, and one peaked at 12 MB, against a
budget of 200 MB. The Monte Carlo check took 356 s of wall time on the two
cores. The whole CI run stays below the budget of 7,200 core-seconds and 60
minutes on two cores. The other six cores of the machine ran the replays and
tests of this section during run Q.

Run U is ``make sigma FLAVOUR=R CORNERS=tt_aged`` at commit e86e4bd on six
cores, from an empty cache, beside run S for its first hour: the nine cells
of the R flavour at ``tt_aged`` with moment tables. Every cell was written, and
the merged library reads in OpenSTA and Yosys. Its figures per cell kind are
given below.

=========  =======  ======  ========  ================  =============  =========
Kind       Devices  States  Runs      Sigma core-s      Arc core-s     Drift (%)
=========  =======  ======  ========  ================  =============  =========
AOI22xp33  8        12      62,771    8,109             500            0.25
INVx1      2        1       1,078     46                8              0.37
INVx8      16       1       7,938     1,828             29             0.72
MAJIxp5    10       6       37,791    7,528             409            0.19
NAND2xp33  4        2       4,893     354               24             0.33
NAND3xp33  6        3       11,284    1,146             74             0.35
NOR2xp33   4        2       4,746     351               27             0.32
OAI21xp5   6        5       19,685    2,078             276            0.18
XNOR2xp5   10       4       32,028    6,525             378            0.33
=========  =======  ======  ========  ================  =============  =========

The sigma decks took 27,963 core-seconds for 182,214 runs, 153.5 ms a run, and
one deck peaked at 14 MB. The whole run took 5,558 s of wall time and 29,687
core-seconds at 89% core use, 2.8 times the plan's estimate of about 10,000
core-seconds for a flavour.

Runs B and G are the same command on six cores of this machine from an empty
cache, run B at commit e16da15 with the full rule and run G at commit ddc3d22
with the levers of section 1.1, each beside two cores of other work. Their figures per cell kind
are given below, with the sigma runs per device per base point that ``kuvas
costs`` prints.

=========  =======  ======  ================  ===============  ==================  =========
Kind       Devices  States  Runs B, G         Sigma core-s     Runs a device and   Peak (MB)
                                              B, G             base point B, G     B, G
=========  =======  ======  ================  ===============  ==================  =========
AOI22xp33  8        12      62,607, 35,579    8,843, 5,257     13.31, 7.56         13, 14
INVx1      2        1       1,078, 904        48, 43           11.00, 9.22         13, 12
INVx8      16       1       7,938, 6,123      1,913, 1,552     10.12, 7.81         14, 15
MAJIxp5    10       6       37,536, 20,844    8,095, 4,590     12.77, 7.09         14, 14
NAND2xp33  4        2       4,809, 3,035      378, 260         12.27, 7.74         13, 13
NAND3xp33  6        3       11,098, 6,934     1,204, 798       12.58, 7.86         13, 13
NOR2xp33   4        2       4,725, 3,116      358, 268         12.05, 7.95         13, 13
OAI21xp5   6        5       20,336, 11,471    2,219, 1,350     13.83, 7.80         13, 13
XNOR2xp5   10       4       32,334, 15,580    6,705, 3,175     16.50, 7.95         14, 15
=========  =======  ======  ================  ===============  ==================  =========

The sigma decks of run G took 17,294 core-s for 103,586 runs, against 29,763
core-s for 182,461 runs in run B, 41.9% less, in 108 decks against 36; a run
cost 166.9 ms against 163.1 ms, and one deck peaked at 15 MB. The whole run
took 18,980 core-s in 3,493 s of wall time, against 31,326 core-s in 5,880 s.
Every cell was written, and the merged library reads in OpenSTA and Yosys. No
entry missed its bounds after the inner pass, and only INVx8 took estimates
beside another device (391 of its 605). The target of 10,000 core-s is not
reached: at 7.1 to 9.2 sigma runs per device per base point, against the 5
of the plan, the kept runs stay 1.7 times the target, and ``sigma:cost`` stands
on ``signoff/pending``.

Every moment of the sigma check stays within a tenth of its bound between the
tables of runs B and G. The largest move is 0.086 of the bound, the mean shift of
fall_transition at ``nand2_r_last``, from 3.916 to 3.949 ps, toward 3.999 ps
from the Monte Carlo sample of run S and 4.025 ps from the reviewer's run at
1/800; the next is 0.076 at ``nand2_r_inside`` in the same table. Run G's
tables are those of its own runs, written again from its cache by the code of
the final commit, which takes the mean shift against the nominal run as run B
did (finding L2).

6 Not run
=========

``make sigma`` has run for the R flavour only (runs U, B and G); the L and SL
flavours have no moment tables yet, and ``make signoff-full`` has not run with
moment tables. The probes ran once on run G's tables (run N5): the probe
``inv8_r_large_load`` of finding L9 could not be judged, because the check's
control variates need at least 2,965 draws for the 593 terms of a cell of 16
devices, so no INVx8 point can be checked at 1,000 draws; ``nand2_r_small_load``
still misses the skewness of fall_transition (0.782 against 1.209) and the mean
shift of rise_transition (1.509 against 1.738 ps), as finding M3 gives. The levers were measured on AOI22xp33 L and INVx8 SL by the
replay of section 4.3 only, not by a build with them. No cell with a default arc lies in the sigma sample, so the rule by
which a default arc takes the moments of its holder state is held by tests
only, not by Monte Carlo. The path spread check (``sigma:path``) is not built.
