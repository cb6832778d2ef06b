.. ------------------------------------------------------------------------------
.. derate.rst    OpenSTA derates of the aged corner
.. ------------------------------------------------------------------------------

============================
KUVAS aged derates for STA
============================

1 Design
========

An integrator who times with the fresh library can apply end-of-life ageing
with one Tcl file per flavour. ``kuvas derate --tcl`` (``make derate``) writes
``build/derate/<flavour>.tcl`` from the fresh (``tt``) and aged (``tt_aged``)
library of the flavour, and ``build/derate/summary.csv``. Each file names the
profile with its dVth_n and dVth_p and holds ``set_timing_derate -late
-cell_delay`` lines, first for the flavour as a whole and then one per cell
(``[get_lib_cells <library>/<cell>]``).

The ratio aged / fresh is taken for every cell_rise and cell_fall entry that
both libraries hold and whose fresh delay is at least 40 ps. Below 40 ps a
ratio means little (0.35 to 15.94 ps is a ratio of 45), so those entries are
reported as an increase in ps only. A cell's line is the largest ratio of its
entries, and the flavour's line is the largest ratio of its cells, so it
bounds a cell that has no line of its own. Every factor is rounded up to four
decimals.

OpenSTA looks a cell-delay derate up by the input edge of the timing arc, so
``-rise`` scales the arcs whose input rises. The cell_rise ratio of a
negative-unate arc is therefore written under ``-fall``, that of a
positive-unate arc under ``-rise``, and that of a non-unate arc under both.
A probe of ``make derate`` on the CI sample libraries, run in the working tree
with the factors filed by output edge and not kept, read decoder margins of
24.0, 56.9 and 64.1% in R, L and SL, against 39.0, 50.7 and 52.0% in section
3. The one-cell test of section 2 fails on such a file.

Only cells that both libraries hold are used. A cell that one of them lacks
stops the step unless ``signoff/pending`` holds its ``present`` row at that
corner, and an arc that one of them lacks always stops it.

2 OpenSTA check
===============

``sta/derate_check.tcl`` times the decoder of ``designs/`` as ``make map``
mapped it on the fresh library, once on the fresh library with the derate file
and once on the aged library, each in its own OpenSTA process. Both timings use
an input transition of 20 ps and a load of 2.88 fF on every output. The
derated arrival of the worst path must be no less than the aged arrival, and
the check prints the margin. Every OpenSTA run links through ``kuvas_link`` of
``sta/kuvas.tcl``, which fails on an instance that no library holds, because
OpenSTA itself only warns and then times a cut path.

``tests/test_derate.py`` times a one-cell path of test libraries whose aged
tables are the fresh ones times 1.25 (cell_rise) and 1.10 (cell_fall). OpenSTA
with the written file gives 68.125 and 55.983 ps for the rising and falling
output, the interpolated fresh values (54.5 and 50.893 ps, worked out in the
test) times their own factor.

3 Figures
=========

The figures below come from run S, ``bash .ci/run`` in a fresh clone of commit
baa2115 with CI=true and an empty HOME on the 8-core machine, for the CI sample
and the test profile (dVth_n 120.00 mV, dVth_p 160.04 mV). The ratios of each
flavour are summarised below.

=======  =====  ======  =======  =======  ===============  ========================
Flavour  Least  Median  Largest  Entries  Entries < 40 ps  Largest increase < 40 ps
=======  =====  ======  =======  =======  ===============  ========================
R        1.424  1.746   3.083    499      315              89.36 ps
L        1.386  1.731   2.716    1,709    1,473            76.85 ps
SL       1.270  1.506   2.513    680      798              57.96 ps
=======  =====  ======  =======  =======  ===============  ========================

In every flavour the largest ratios come from the slowest input slew
(320 ps) at the smallest loads, for example 3.083 for cell_rise of NOR2xp33 in
R at 320 ps and 0.36 fF. There the delay is mostly the time the input ramp
takes to reach the shifted switching threshold. The per-cell factors therefore
lie far above the median, and the derated decoder overstates ageing. The
decoder's worst arrivals are given below.

=======  ============  =========  ==========  ======  ==========================================
Flavour  Derated (ps)  Aged (ps)  Difference  Margin  Worst path, derated and aged
=======  ============  =========  ==========  ======  ==========================================
R        272.54        195.62     76.92 ps    +39.3%  address[1] to wordline[10], both
L        194.25        128.80     65.46 ps    +50.8%  address[0], address[1] to wordline[0]
SL       148.24        97.62      50.61 ps    +51.8%  address[0] to wordline[0], both
=======  ============  =========  ==========  ======  ==========================================

The arrivals fell from those of run H (311.53 and 224.19 ps in R) because the
libraries no longer write ``rise_capacitance_range`` and
``fall_capacitance_range``, whose upper ends OpenSTA took as the load of a
late path (finding R10 of the design review), and because AOI22xp33 in L and
XNOR2xp5 in SL joined the sample libraries that Yosys maps the decoder on.
