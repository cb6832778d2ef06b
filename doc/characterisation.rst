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
slew / 0.8, first rising and then falling, so one transient gives both output
edges. The side inputs are held at each sensitising state found by a
truth-table run of the netlist. Delay is measured from 50% of the input to 50%
of the output, and slew from 10% to 90% of the output. The largest internal
step is 1/50 of the ramp plus the expected output window, and the ramp corners
are breakpoints of the PWL source. The output must settle within 1% of its
rail before the second edge and at the stop time, otherwise the window is
doubled in the deck, at most three times, and then the point fails.

The truth table is a DC operating point of every input vector, with the
inputs at 0 and VDD. Each output must lie within 10% of a rail. The
``function`` of each output is a minimal sum of products of that table, and
``tests/test_characterise.py::test_truth_tables_and_arcs_match_the_kit``
compares it with the kit's function over every input vector for all 27 cells.
The same operating points start every other deck of the cell (section 1.1).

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

The tables start on the kit's own index_1 and index_2 of the cell. Every
interval midpoint is then simulated, and a midpoint joins the index where
bilinear interpolation misses it by more than 2% or 0.8 ps. This repeats until
every midpoint holds, with at most 15 points on an axis.

Pin capacitance is the charge drawn from the pin's source over each edge and its
settling, divided by the swing, on a ramp at the middle slew index with the
middle load index on the output. ``rise_capacitance`` and ``fall_capacitance``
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

1.1 Operating points
--------------------

The aged BSIM-CMG netlists do not find every operating point with the plain
settings above. The first full-library build of this issue (one DC operating
point per deck and point, 1 TOhm ``rshunt`` on every node) left six cells of the
aged corner out: the operating point of AOI22xp33, OAI21xp5 and MAJIxp5 in R
with every input low, of XNOR2xp5 in R with B low, and the capacitance decks of
OAI21xp5 and XNOR2xp5 in L. ngspice reported a singular matrix on an inner or
device node, then failed gmin stepping, source stepping and its transient
operating point, with node voltages of nan. Which points failed changed with
the settings in no order: in a one-off run of one deck for every arc state and
capacitance pin of the 27 cells at both corners (342 decks, two points each),
5 decks failed with the plain settings, 9 with ``rshunt=1e12``, 3 with
``reltol=1e-3`` and 3 with ``rshunt=1e10``, and no deck failed with all four.
ngspice's own transient operating point (``optran``) with steps of 1 ps over
1 or 10 ns failed the same 5 decks as the plain settings.

So the operating point of each input vector is sought once per cell and
corner, in four truth-table decks, one per setting, in this order:

================  ==============================================
Setting           Options beyond the plain settings
================  ==============================================
``plain``         none
``rshunt 1e12``   1 TOhm from every node to ground
``reltol 1e-3``   reltol 1e-3 in place of 1e-4
``rshunt 1e10``   10 GOhm from every node to ground
================  ==============================================

The first setting that finds a vector's operating point gives its row of the
truth table and its node voltages (output pins and inner nodes, the nodes that
sources drive left out). Every arc sweep and capacitance deck starts from the
vector with its related pin low, gives ngspice that point's node voltages as
``.nodeset``, so that its own operating point starts from the solution, and
runs with the ``plain`` setting. A sweep in which ngspice could not complete
the operating point or the transient of some point (no result line, a deck
error, or an ngspice message about the operating point or the time step) runs
again, whole, with the next setting, so every table of a side state comes from
one setting. A point that ran and failed a check (a rail not settled, a
measure missing) is never run again, and a point that no setting runs fails
its cell. Each cell's status file names how many vectors each setting served,
how many arc and capacitance points ran again, and the setting of every sweep
that is not on ``plain``. A design review of this start is entered in section 5
of ``doc/design_review.rst``.

The settings other than ``plain`` change the simulated figures a little. In
the same one-off run, over the points that both settings ran, the largest
change against ``plain`` was:

================  =========  =========  ===========
Setting           Delay      Slew       Capacitance
================  =========  =========  ===========
``rshunt 1e12``   0.20%      0.12%      1.56%
``reltol 1e-3``   1.05%      2.07%      0.59%
``rshunt 1e10``   2.46%      1.72%      2.32%
================  =========  =========  ===========

with medians of at most 0.23%. The one-off scripts that ran the 342 decks are
not kept in the project.

2 Figures of the CI sample
==========================

The figures below come from run S, ``bash .ci/run`` in a fresh clone of commit
baa2115 on the 8-core machine with CI=true and an empty HOME, and from run Q,
the same for commit ba079ed held to two cores with ``taskset -c 0,1``. The two
commits differ in documents and ``signoff/pending`` only. The CI sample is
INVx1, NAND2xp33 and NOR2xp33 in R, L and SL, NAND3xp33 in R, AOI22xp33 in L,
and INVx8 and XNOR2xp5 in SL, at ``tt`` and ``tt_aged`` with
``profiles/test_eol.toml``, 35 sweeps a corner.

=================================================  ===============  ============
Figure                                             Value            Bound
=================================================  ===============  ============
signoff verdict                                    OPEN             PASS
kit median error at ``tt`` (signoff reference)     2.26%            25%
arcs items of signoff passed                       674 of 674       all
arcs items of AOI22xp33 L and XNOR2xp5 SL passed   320 of 320       all
largest arcs error, table against ngspice          -3.28%, 0.31 ps  5% or 2 ps
shift figure, R                                    8.23             at least 4
shift figure, L                                    8.12             at least 4
shift figure, SL                                   6.63             at least 4
step-halving study, largest change                 0.276%           0.5%
characterisation, core-seconds (run S)             2,705
characterisation, core-seconds (run Q)             2,408
transient points simulated                         21,128
mean cost of one transient point (run S)           125.8 ms         120 ms
mean cost of one transient point (run Q)           112.1 ms         120 ms
grid points per sweep after refinement             84
points simulated per sweep, with midpoints         311
peak memory of one ngspice process                 14 MB            200 MB
whole ``.ci/run`` on 8 cores (run S)               793 s            3,600 s
whole ``.ci/run`` on 8 cores, core-seconds         3,321            7,200
whole ``.ci/run`` on 2 cores (run Q)               1,566 s          3,600 s
whole ``.ci/run`` on 2 cores, core-seconds         2,829            7,200
=================================================  ===============  ============

signoff's last line in both runs was ``SIGNOFF OPEN kuvas (not signed off):
6 passed; open: liberty; not applicable: spec, goals``, the open items being
the ``ss_aged`` and ``ff_aged`` corners of the pending list. The largest arcs
error is the delay of XNOR2xp5 in SL from A with B high, rising, between grid
points (9.23 against 9.54 ps). The mean cost of a point rose above the 120 ms
goal in run S, where eight decks ran at once; section 12 of the plan gives 160
to 360 ms for the new cells, and the points below cost 140 to 290 ms there.

Both runs printed 21,608 points, at 124.2 and 110.5 ms: ``kuvas costs`` still
counted the 480 operating points of the truth-table decks, whose names had
gained the setting, as transient points. The figures above were read again from
the ``costs.json`` files of the two runs with the mended ``kuvas costs`` of the
commit that adds them, whose test names such a deck. The points go as printed
by ``kuvas costs`` in run S. Every cell ran its first
round and one refinement round, except NAND2xp33, NOR2xp33 and NAND3xp33 in R
aged, which needed no refinement.

==========================  ======  ======  =======  ==========
Cell                        Corner  Sweeps  Points   Core-sec.
==========================  ======  ======  =======  ==========
AOI22xp33_ASAP7_75t_L       tt      12      3,872    545.7
AOI22xp33_ASAP7_75t_L       aged    12      3,616    618.4
XNOR2xp5_ASAP7_75t_SL       tt      4       848      194.6
XNOR2xp5_ASAP7_75t_SL       aged    4       984      285.7
NAND3xp33_ASAP7_75t_R       tt      3       1,105    133.1
NAND3xp33_ASAP7_75t_R       aged    3       507      60.1
INVx8_ASAP7_75t_SL          tt      1       323      77.8
INVx8_ASAP7_75t_SL          aged    1       391      122.0
the other 9 cells           tt      15      5,117    346.0
the other 9 cells           aged    15      4,365    321.9
==========================  ======  ======  =======  ==========

The two new cells take 1,644 of the 2,705 core-seconds. The truth-table,
operating-point and capacitance decks take the rest that the table does not
show. The shift figure is the median over the delay entries shared by the
fresh and aged libraries of (aged - fresh) / max(0.05 aged, 2 ps), from
``kuvas derate --figure``. The errors were read by ``kuvas report`` from the
``table_ps`` and ``ngspice_ps`` of the arcs items in signoff's report of run
S. The cost of a point is the CPU time of the arc decks over their points, read
by GNU time for each ngspice process. The test profile gives dVth_n =
120.00 mV and dVth_p = 160.04 mV.

3 The whole default library
===========================

Run R was ``make signoff-full`` in the working tree of commit ba079ed on six
cores of the 8-core machine (``taskset -c 2-7``), on the cache of the earlier
builds of this issue, followed by one more ``signoff run
signoff/kuvas_full.toml`` after the four cell rows had left
``signoff/pending``. It is not part of CI. The default library holds the nine
cells of the specification in R, L and SL, and all 27 were written at both
corners, 216 sweeps in all.

=======================================================  ===============  ============
Figure                                                   Value            Bound
=======================================================  ===============  ============
signoff verdict                                          OPEN             PASS
arcs items of signoff passed                             2,238 of 2,238   all
kit median error at ``tt``                               2.29%            25%
largest error, single-state arcs                         -3.17%           5% or 2 ps
largest error, ``when`` arcs                             -5.52%, 2.15 ps  5% or 2 ps
largest error, default arcs                              -3.65%           5% or 2 ps
shift figure, R (4,372 delay entries)                    8.50             at least 4
shift figure, L (6,320 delay entries)                    8.02             at least 4
shift figure, SL (6,690 delay entries)                   6.96             at least 4
operating points found with ``plain``, of 336 vectors    320              none
sweeps on a setting other than ``plain``, of 216         2                none
capacitance states on a setting other than ``plain``     16               none
=======================================================  ===============  ============

The verdict is OPEN because the only failed items are the ``ss_aged`` and
``ff_aged`` corners of ``signoff/pending``. The errors are those of
``kuvas report``, a delay against the slowest value that signoff's ngspice run
gave for the item (finding R15 of the design review). The largest lies on the
``when`` arc of MAJIxp5 in R aged from C with A low and B high, rising, between
grid points (30 ps, 0.54 fF): the table gives 36.73 ps, and signoff's ngspice
gave 36.84 to 38.88 ps for that single side state, so signoff passed the item
against its lower value. The largest on grid points is -5.42% (14.25 against
15.07 ps, 0.82 ps), the slew of OAI21xp5 in R aged from B with A1 high and A2
low. Both sweeps ran on the ``plain`` setting. The two sweeps on other settings
are AOI22xp33 in R aged from A1 with A2 high and B1 and B2 low, and OAI21xp5
in R aged from B with A1 and A2 high, both on ``rshunt 1e12``. The largest
error of each cell kind and arc type, and the histograms, are in section 3 of
``doc/report.rst``.

4 Not run
=========

The corners ``ss_aged`` and ``ff_aged`` and the steps listed on
``signoff/pending`` were not run.
