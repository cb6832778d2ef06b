.. ------------------------------------------------------------------------------
.. path.rst    Decoder path check against a transistor-level run
.. ------------------------------------------------------------------------------

===============================
KUVAS decoder path check
===============================

1 Design
========

The row decoder ``designs/decoder4to16.v`` is the part of the SRAM periphery
that the written libraries time. ``kuvas path`` (``make path``) takes the
decoder as ``make map`` mapped it on each written library, times its worst path
with OpenSTA and simulates the same path in ngspice on the mapped design. The
delay between the start pin and the end pin must lie within 10% of the
transistor-level delay, in either direction, for every flavour at ``tt`` and
``tt_aged``. A miss fails the step and CI, and the check never stands on
``signoff/pending``.

The steps for one flavour and corner are listed below.

=====================  ============================================================
Step                   Does
=====================  ============================================================
Map                    ``make map`` writes ``build/map/<library>.v`` with Yosys
                       and ``synth/map.tcl``. A mapped cell that the library does
                       not hold fails the check.
Time                   ``sta/path.tcl`` reads the library and the mapped decoder,
                       links it through ``kuvas_link`` (an unlinked instance or a
                       black box fails), sets 20 ps of input transition and
                       2.88 fF on every output, and reports the worst path with
                       ``report_checks -fields {input_pins slew cap}``.
Sensitise              The other inputs are held at the first set of levels, in
                       counting order, under which the start edge moves every net
                       of the path the way OpenSTA timed it. The levels come from
                       the cells' ``function`` attributes.
Simulate               ``decks/path.sp.j2`` holds the whole mapped decoder with the
                       corner's cell netlists, 2.88 fF on every output, the held
                       inputs and a ramp on the start pin.
Compare                Path delay and each stage's delay and slew, OpenSTA against
                       the deck.
Cross-check            One single-cell deck per stage, at the stage's input slew
                       from OpenSTA and its load, gives a sum of stage delays
                       that must also lie within 10% of the path deck.
=====================  ============================================================

2 Path deck
===========

Every mapped net gets an ``.ic`` at its logic level before the edge, the
transient starts with ``uic``, and the start pin's ramp begins after 300 ps.
A ``.nodeset`` alone is not used, because it left an aged mapped design of 21
cells in R without an operating point (finding R11 of the design review). The
ramp runs rail to rail over 25 ps, which is 20 ps between 10% and 90%, as
OpenSTA's input transition. The largest time step is 0.5 ps, and the run
ends 700 ps after the ramp.

The deck's one point fails, as every point of the project does, on an ngspice
error, a missing or unset value or a time step too small. Its pass flag is
also cleared when any mapped net lies more than 1% of VDD from its logic
level at the start of the edge or at the stop time. Warnings printed while
ngspice steps gmin are not failures.

Delays are taken between 50% crossings after the edge begins, and slews between
10% and 90%, as the library's thresholds state.

The step and the settling time were checked once on the aged R and SL paths of
run W (section 6). Halving the largest step to 0.25 ps moved the path delays by
0.003 and 0.004 ps (250.054 and 113.517 ps), and doubling the settling time to
600 ps moved them by +0.185 and +0.007 ps (+0.07% and +0.01%). The script of
that check was not kept.

3 Shift figure
==============

The decoder must move with ageing by at least four times its own tolerance.
The aged library's worst path is timed again on the fresh library, through the
same pins and edges (``KUVAS_PATH`` of ``sta/path.tcl``), and the figure is
``(aged - fresh) / (0.1 * aged)``. It must be at least 4 in every flavour, and
a miss fails the step. Taking one path on both libraries matters, because the
worst path of the fresh library can be another one (finding R12).

4 Tests
=======

``tests/test_path.py`` holds the cases below. None of them simulates the
decoder, which ``make path`` does in CI.

==========================================  ==================================================
Case                                        Holds
==========================================  ==================================================
path and shift bounds                       10% just inside and just past with OpenSTA above
                                            and below ngspice, and the shift figure at 4.0
                                            and 3.999
report reading                              a path line that does not parse, and a report
                                            without its path table, start point or arrival,
                                            each fail
sensitisation                               a NAND2 stage that needs its side input high and
                                            a NOR2 stage that needs it low; either level
                                            swapped fails, naming the stage
mapped netlist                              the committed R decoder evaluates to the decoder
                                            for all 32 input vectors; a mapped cell that the
                                            library lacks fails
path deck                                   every net gets its ``.ic``, the run starts with
                                            ``uic``, each path net has its crossing and slew;
                                            a deck without a value, with its pass flag
                                            cleared or without its point line fails
OpenSTA load                                the load that OpenSTA times on a net driving
                                            three input pins equals the sum of their written
                                            rise or fall capacitances (finding R10)
OpenSTA link                                a netlist with a cell no library holds fails
==========================================  ==================================================

The path figure is compared in every run with a second simulation of another
kind: one single-cell deck per stage (``decks/arc.sp.j2``), driven at the
stage's input slew from OpenSTA and loaded with the stage's load from OpenSTA,
gives a sum of stage delays that must lie within 10% of the path deck. A
swapped edge or a delay taken at twice its value moves that sum by far more.

5 Figures of the CI sample
==========================

Run V was ``bash .ci/run`` in a fresh clone of commit a60759d with CI=true and
an empty HOME, held to two cores of the 8-core machine with ``taskset -c 0,1``
(exit 0, 2,202 s, 3,853 core-seconds). Its ``make path`` step checked the
decoder on the CI sample libraries, where only R holds NAND3xp33. Every path
lies within 5.2% of the path deck, and OpenSTA is above ngspice on all six.
The largest error is +5.15% on the fresh SL path (66.49 against 63.23 ps).
The stage decks lie within 5.2% of the path deck as well. The shift figures
are 6.34 in R, 5.37 in L and 4.71 in SL.

The fresh paths of L and SL run through NOR2xp33, NAND2xp33, INVx1, NAND2xp33
and NOR2xp33 to a falling wordline. On them the first four stages of the deck
are faster than OpenSTA by 0.1 to 1.8 ps, most in the first two, while the
single-cell stage decks at OpenSTA's slews and loads agree with OpenSTA within
0.1 ps. The difference therefore lies between a cell driving the input pins of
its fanout in the mapped design and the same cell driving a lumped capacitance
at a ramp, not in the tables. The tables
below were written by that run's ``kuvas path`` and copied from
``build/path/tables.rst``.

.. include:: path_sample_tables.rst

6 Figures of the whole library
==============================

Run W was ``make lib``, ``make map`` and ``make path`` in the working tree of
commit a60759d, ``make lib`` on the 8 cores of the machine and the rest on six
of them (``taskset -c 2-7``). The libraries hold the nine cells of the default
library, so NAND3xp33 is in every flavour and the decoder maps to 44 cells in
each. Every path lies within 2.3% of the path deck, and the stage decks
within 1.7%. OpenSTA is above ngspice on all six paths. The shift figures
are 6.34 in R, 5.62 in L and 4.90 in SL. The tables below were written by
that run's ``kuvas path`` and copied from ``build/path/tables.rst``.

.. include:: path_full_tables.rst
