.. ------------------------------------------------------------------------------
.. report.rst    Error histograms and misses of the sign-off runs
.. ------------------------------------------------------------------------------

===========================
KUVAS sign-off error report
===========================

1 Method
========

``kuvas report`` (``make report``, and the last step of ``make
signoff-full``) reads what a sign-off run left in ``build/signoff/<name>/``
and simulates nothing. It reads two populations.

=================  ==============================================================
Population         Source and error
=================  ==============================================================
library/ngspice    delay and slew items of the arcs check, on and between grid
                   points, from ``table_ps`` and ``ngspice_ps``
library/kit        rows of ``models/reference.tt.csv``, (own - kit) / kit
=================  ==============================================================

``ngspice_ps`` holds the fastest and slowest value over the side states that
signoff ran. A delay table must hold the slowest state, so a delay's error is
taken against the slowest value. An item of a ``when`` arc, which holds one side
state, can carry two values as well: in run W (section 3), the ``when`` arc of
MAJIxp5 in R aged from C with A low and B high read 45.27 and 47.71 ps between
grid points. What signoff varies there is not known here, and the error is
still taken against the larger value. A slew's error is its distance outside that
range, and 0 inside it. Errors are signed, in percent of the ngspice or kit
value, and counted in 1% bins from -10 to +10% with one open bin at each end.
A bin holds its lower edge.

The arc type of an item is read from the written libraries named in
``report.json``. A pin pair with one timing group and no ``when`` is
single-state. signoff names a ``when`` item with its condition after the pins,
as in ``AOI22xp33_ASAP7_75t_L/tt/delay/A1-Y@(A2&B1&!B2)/fall``. Such an item
counts as ``when`` when its condition equals, over every input vector, the
``when`` of one of the pair's timing groups, and fails the report otherwise.
An item without a condition counts as default where the pair has ``when``
groups, and fails the report where the pair has no group without one.

The misses list every arcs item that failed, every cell whose status record
says it was left out of its library, and every ``present`` item of the liberty
check that failed, grouped by cell and arc, with the key of
``signoff/pending`` that covers it. An empty list is printed as "no misses"
with the number of items read. The pictures are written as
``build/report/<name>/<population>_<flavour>_<corner>.png``.

The reading of the reference rows was compared once with signoff's own
figure. Over the 7,272 rows of run I (a fresh clone of commit ad1f8ed), the
median of the absolute error as ``kuvas.report.read_reference`` reads it is
2.430449696659064%, and signoff printed ``kit_median_error_tt_plain_pct``
2.4304496966590694%.

2 CI sample
===========

The tables below were written by ``make report`` in run F (a fresh clone of
commit b6aa506 on two cores, ``SIGNOFF OPEN``, arcs 824 of 824, kit median
2.32%) and copied from ``build/report/kuvas/tables.rst`` of that run. The CI
sample now holds MAJIxp5 in R, and every edge runs from explicit levels.

.. include:: report_sample_tables.rst

3 Whole library
===============

Run M2 (``doc/characterisation.rst`` section 3.3) built the nine cells of the
default library in R, L and SL at both corners with every edge from explicit
levels, at commit 7161941 in a build folder of its own. ``signoff run
signoff/kuvas_full.toml`` on its libraries, on six cores, ended with ``SIGNOFF
OPEN kuvas_full (not signed off): 4 passed; open: liberty``. Its arcs check
passed 2,238 of 2,238 items, and the kit median error at ``tt`` was 2.31%. The
open liberty items are the ``ss``, ``ff``, ``ss_aged`` and ``ff_aged`` corners
of ``signoff/pending``. The tables below were written from that output by
``make report NAME=kuvas_full`` and copied from
``build/report/kuvas_full/tables.rst``. The largest errors against ngspice are
positive, +5.65% for NAND3xp33 in SL at ``tt`` and +5.31% for a ``when`` arc of
MAJIxp5 in L at ``tt_aged``, both within 2 ps, as signoff passed them, because
a table holds the slower of two starts and signoff runs from its own start.
Run W's figures, from decks that started at an operating point, were a kit
median of 2.29% and errors that were mostly negative.

.. include:: report_full_tables.rst
