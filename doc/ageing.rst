.. ------------------------------------------------------------------------------
.. ageing.rst    Ageing model, stress profiles and planted faults
.. ------------------------------------------------------------------------------

======================
KUVAS ageing model
======================

1 Model
=======

Every transistor of an aged cell receives a threshold shift dVth_n or dVth_p
from a stress profile. The shift is written into the cell netlist as a DC
source in series with the gate, so the internal gate of an n device sits
dVth_n below the cell's gate net and that of a p device sits dVth_p above it.
A positive shift weakens both polarities.

A profile holds segments i of t_i seconds at supply V_i, temperature T_i and
duty factor DF_i. The shift of polarity p is

.. code-block:: text

   dVth_p = ( sum_i  DF_i * t_i * (A_p(T_i) * V_i^m)^(1/n) )^n

   A_p(T) = A_p * exp( -Ea/k * (1/T - 1/T_ref) ),   T and T_ref in kelvin

Each term is the stress time that gives the segment's shift under unit
prefactor and supply, and the sum is the equivalent-time conversion of
"Hot-Carrier Ageing under Use Bias", section Methodology D. The duty factor
scales the time only, as found in section Methodology C of the same paper.
For one segment the sum gives exactly ``A (DF t)^n V^m``. A year is 365.25
days and k is 8.617333262e-5 eV/K.

``kuvas.ageing.shift`` sums the terms as logarithms, because
``(A V^m)^(1/n)`` falls below the range of a double for small prefactors.

2 Profile file
==============

A profile is a TOML file under ``profiles/``. Its keys are listed below.

==============  =========  ==========================================  ======================
Key             Unit       Meaning                                     Default
==============  =========  ==========================================  ======================
name                       profile name, written to every aged file    required
A_n, A_p        V          prefactors of the n and p devices at T_ref  required
n                          time exponent, above 0                      0.29
m                          voltage exponent                            9
Ea              eV         activation energy of the prefactors         0
T_ref           C          temperature at which A_n and A_p hold       required if Ea > 0
mobility                   U0MULT of every aged device, above 0, <= 1  1 (not written)
s_n, s_p        V^0.45     sigma prefactors of the n and p devices,    none (no sigma tables)
                           above 0
sigma_exponent             exponent of sigma against the mean shift    0.55
nfin_ref                   fin count at which s_n and s_p hold,        3
                           above 0
years           year       segment length, above 0                     required
vdd             V          segment supply, above 0                     required
temp            C          segment temperature, above -273.15          required
duty                       segment duty factor, 0 to 1                 required
==============  =========  ==========================================  ======================

The last four keys belong to each ``[[segment]]`` table. A profile is
rejected, and no netlist, cell file or library is written, when a key is
missing or unknown, a value is negative, not a number or out of its range, a
shift exceeds VDD/2 at any corner of ``library.toml``, or the tail of section 4
reaches VDD/2 of an aged corner. Every message names the file, the key (with
its segment) and the value. ``tests/test_ageing.py`` holds a case just inside
and just past each limit.

A mobility ratio below 1 is written as ``u0mult`` on every device of the aged
netlist and named in the netlist header and the library comment. A ratio of
exactly 1 leaves the netlist text as it was, so the cache still holds.

3 Test profile
==============

``profiles/test_eol.toml`` is one segment of 10 years at 0.7 V, 25 C and duty
factor 0.5, with A_n = 0.01559 V and A_p = 0.02078 V and the default
exponents. The table below gives its shifts from the hand calculation in
``tests/test_ageing.py`` (decimal arithmetic at 30 digits) and from
``kuvas.ageing``, as asserted by
``tests/test_ageing.py::test_test_profile_shift_against_hand_calculation`` to
a relative 1e-9.

=========  =====================  ================
Shift      Hand calculation (V)   Written (mV)
=========  =====================  ================
dVth_n     0.150027173416526      150.03
dVth_p     0.199972075920167      199.97
=========  =====================  ================

The aged library comment states the profile, the first twelve digits of its
SHA-256 and both shifts, for example
``profile test_eol sha256 <first twelve digits> dVth_n 150.03 mV dVth_p 199.97 mV``.

The prefactors were first sized for 120 mV and 160 mV, four tolerances on the
median delay entry. The decoder shift figure of section 5 then read 3.72 in
SL (finding R12 of the design review), so both prefactors were scaled by
1.25. A probe build of the aged CI sample at 150.00 mV and 200.04 mV, with the
decoder mapped on it and timed by ``kuvas path`` against the whole-library
fresh build, read figures of 6.34 in R, 5.37 in L and 4.71 in SL. A second
probe at 180 mV and 240 mV read 7.35, 6.30 and 5.59. The smaller pair was
taken, and both shifts stay well below VDD/2 = 350 mV. The whole prefactor is
the shift divided by ``(0.5 t)^0.29 * 0.7^9`` = 238.474228 * 0.040353607 =
9.62329528, so 0.150 V needs A_n = 0.01559 V (0.150027 V) and 0.200 V needs
A_p = 0.02078 V (0.199972 V).

Three further profiles in ``tests/cases/`` are checked against hand
calculations in the same way. Each one covers a part of the model that the
test profile leaves at its default.

==========================  ==========================================  =====================
Case                        Covers                                      dVth_n, dVth_p (V)
==========================  ==========================================  =====================
profile_two_segments.toml   sum of two segments at 0.7 V and 0.77 V      0.176095, 0.235421
profile_arrhenius.toml      Ea = 0.1 eV, 100 C against T_ref = 25 C     0.196735, 0.263015
profile_mission.toml        four segments, Ea, own n and m, mobility,   0.141082, 0.183407
                            one segment at duty 0
==========================  ==========================================  =====================

4 Shift distribution
====================

A profile that gives s_n and s_p lets every device of an aged cell draw its
own threshold shift from the defect-centric distribution of "Hot-Carrier
Ageing under Use Bias", section Statistic HCA. The number of defects is
Poisson with mean N, and each defect shifts the threshold by an exponentially
distributed amount with mean eta. The shift then has the mean N eta and the
variance 2 N eta^2. The mean is the shift dVth of the device's polarity from
section 1, and the standard deviation follows it as a power law that falls
with the square root of the fin count.

.. code-block:: text

   sigma_i = s_pol * dVth_pol^sigma_exponent * sqrt(nfin_ref / nfin_i)

   eta_i   = sigma_i^2 / (2 dVth_pol)
   N_i     = 2 dVth_pol^2 / sigma_i^2

``kuvas.defects`` draws shifts from seeds that follow from one base seed and
the cell, arc, point and draw index, so a draw repeats from run to run. It
also builds the Gauss rule of a device's own distribution from its cumulants
``N k! eta^k`` (Golub and Welsch, at least five nodes), which integrates
polynomials of the shift up to degree 2 * nodes - 1 exactly.

A profile without s_n and s_p gives every device exactly dVth, and the aged
library then carries no sigma tables, which its comment states. One of s_n
and s_p without the other is refused, and so are sigma_exponent and nfin_ref
without the pair, since they would have no effect.

The draws must stay clear of half the supply, as the mean shift must. A
profile is refused when the 99.9th percentile of a one-fin device of either
polarity reaches half the lowest VDD among the aged corners of
``library.toml``, whether or not the corner is listed for building. The
one-fin device has the widest distribution, so it sets the limit, which is
0.315 V for ``ss_aged`` at 0.63 V. The percentile is the exact quantile of
the Poisson mixture of gamma distributions, found by bisection to 1e-12 V.

The test profile sets s_n = 0.0341 and s_p = 0.0388 V^0.45, which is
0.08 dVth^0.45 rounded to three figures, so a three-fin device has a sigma of
8% of its mean shift. The table below gives its devices from the hand
calculation at the top of ``tests/test_defects.py``, and the percentiles from
``kuvas.defects.percentile``.

======  ====  ===========  =======  ==========  ==========================
Device  nfin  sigma (mV)   N        eta (mV)    99.9th percentile (V)
======  ====  ===========  =======  ==========  ==========================
n       1     20.807       103.98   1.4428      0.22042
n       3     12.013       311.94   0.48095     0.18919
p       1     27.728       104.02   1.9224      0.29378
p       3     16.009       312.06   0.64081     0.25216
======  ====  ===========  =======  ==========  ==========================

The one-fin p device stays 21 mV below the limit of 0.315 V. A Cornish-Fisher
estimate to the fourth cumulant gives 0.293774 V for it in
``tests/test_ageing.py``, within 0.01 mV of the exact quantile. The tests
hold the limit with s_p = 0.0467, which passes at 0.31484 V, and s_p = 0.0468,
which is refused at 0.31511 V. A three-fin p device at s_p = 0.0468 reaches
only 0.26360 V, so the one-fin device is the one that is refused.

The library comment gives the distribution in one phrase, for example
``s_n 0.0341 s_p 0.0388 V^0.45, exponent 0.55, nfin_ref 3``.

5 Shift figure
==============

The shift must stand well clear of the arc tolerance, so that a library built
without ageing cannot pass for an aged one. For every delay entry that the
fresh and aged libraries of a flavour share, the figure is
``(aged - fresh) / max(0.05 aged, 2 ps)``, and its median must be at least 4.
``kuvas derate --check`` (``make shift-check``) prints the median of each
flavour and fails when one lies below 4. CI runs it on the CI sample.

The decoder must move by four of its own tolerances as well. ``kuvas path``
(``make path``, ``doc/path.rst``) times the aged library's worst path on both
libraries through the same pins and edges and takes
``(aged - fresh) / (0.1 aged)``, which must be at least 4 in every flavour.

6 Planted faults
================

A patched netlist and the Liberty built from it agree with each other, so the
arcs check of ``signoff`` cannot see a fault of the ageing model. Each fault
below is a patch in ``tests/faults/`` and a ``[[fault]]`` entry of
``signoff/kuvas.toml``. ``signoff`` applies the patch to a copy of the
project and runs two tests there. The first compares dVth of the test profile
with the hand-calculated literals, and the second writes aged netlists of
INVx1 and NAND2xp33 in R and reads the value and sign of every gate source
back. No fault rebuilds a library.

================  ==========================================  =====================================
Fault             Patch                                       Caught on
================  ==========================================  =====================================
p_sign_flipped    p-device source takes the n-device sign     source +0.199972 V against -0.199972 V
n_m_exchanged     time and voltage exponents exchanged        dVth_n 8.52296e+71 V against 0.150027 V
duty_on_shift     duty factor scales the prefactor            dVth_n 0.0917146 V against 0.150027 V
================  ==========================================  =====================================

The duty factor of 0.5 makes the third fault visible, since it gives
0.5 / 0.5^0.29 = 0.61 of the right shift.

7 Figures
=========

The figures below come from run V, ``bash .ci/run`` in a fresh clone of
commit a60759d with CI=true and an empty HOME on two cores of the 8-core
machine (exit 0, 2,202 s of wall time, 3,853 core-seconds).

The faults check of ``signoff run signoff/kuvas.toml`` passed 3 of 3 items.
Each patched copy made the test command exit with 1 and print the text below.

================  ==============================================================================
Fault             Printed by the test
================  ==============================================================================
p_sign_flipped    (p device): gate source +0.199972 V, hand calculation -0.199972 V
n_m_exchanged     dVth_n of profiles/test_eol.toml is 8.52296e+71 V, the hand calculation gives 0.150027 V
duty_on_shift     dVth_n of profiles/test_eol.toml is 0.0917146 V, the hand calculation gives 0.150027 V
================  ==============================================================================

The shift figures of the CI sample are given per flavour below, the median
over the delay entries from ``make shift-check`` and the decoder's aged worst
path from ``make path``.

=======  =============  ==============  ===============  ======================
Flavour  Median figure  Delay entries   Decoder figure   Decoder, fresh to aged
=======  =============  ==============  ===============  ======================
R        10.14          784             6.34             92.65 to 253.26 ps
L        9.95           2,616           5.37             72.65 to 156.88 ps
SL       8.43           1,424           4.71             60.27 to 113.93 ps
=======  =============  ==============  ===============  ======================

With the first test profile (120.00 and 160.04 mV) run S read medians of
8.23, 8.12 and 6.63. The run ended with ``SIGNOFF OPEN kuvas (not signed
off): 6 passed; open: liberty; not applicable: spec, goals``, where the open
items are the ``ss_aged`` and ``ff_aged`` corners of the pending list.
