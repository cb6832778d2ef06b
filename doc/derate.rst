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
24.0, 56.9 and 64.1% in R, L and SL, against 39.0, 50.7 and 52.0% with the
factors filed by input edge, both with the first test profile. The one-cell
test of section 2 fails on such a file.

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

The figures below come from run V, ``bash .ci/run`` in a fresh clone of commit
a60759d with CI=true and an empty HOME on two cores of the 8-core machine, for
the CI sample and the resized test profile (dVth_n 150.03 mV, dVth_p
199.97 mV). The ratios of each flavour are summarised below.

=======  =====  ======  =======  =======  ===============  ========================
Flavour  Least  Median  Largest  Entries  Entries < 40 ps  Largest increase < 40 ps
=======  =====  ======  =======  =======  ===============  ========================
R        1.575  2.082   3.710    479      305              114.70 ps
L        1.520  2.047   3.312    1,368    1,248            97.04 ps
SL       1.381  1.734   3.091    632      792              81.29 ps
=======  =====  ======  =======  =======  ===============  ========================

In every flavour the largest ratios come from the slowest input slew
(320 ps) at light loads, for example 3.710 for cell_rise of NOR2xp33 in R from
B at 320 ps and 0.36 fF (40.99 to 152.07 ps). There the delay is mostly the
time the input ramp takes to reach the shifted switching threshold. The
per-cell factors therefore lie far above the median, and the derated decoder
overstates ageing. The decoder's worst arrivals are given below.

=======  ============  =========  ==========  ======  ==========================================
Flavour  Derated (ps)  Aged (ps)  Difference  Margin  Worst path, derated and aged
=======  ============  =========  ==========  ======  ==========================================
R        325.70        255.67     70.04 ps    +27.4%  address[1] to wordline[10], both
L        226.77        156.88     69.89 ps    +44.6%  address[0], address[1] to wordline[0]
SL       175.78        113.93     61.84 ps    +54.3%  address[0], address[1] to wordline[0]
=======  ============  =========  ==========  ======  ==========================================

The aged arrival of R (255.67 ps) is that of the decoder mapped on the fresh
library, which the derate check times, and differs from the 253.26 ps of the
decoder mapped on the aged library in ``doc/path.rst``. With the first test
profile (120.00 and 160.04 mV) run S read margins of +39.3, +50.8 and +51.8%,
for aged arrivals of 195.62, 128.80 and 97.62 ps.

Before the ``_range`` attributes were dropped (finding R10 of the design
review), run H read 311.53 ps derated and 224.19 ps aged in R with the first
test profile, because OpenSTA took the upper end of each range as the load of
a late path.
