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
