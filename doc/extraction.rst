.. ------------------------------------------------------------------------------
.. extraction.rst    Device threshold extraction study
.. ------------------------------------------------------------------------------

==================================
KUVAS device threshold extraction
==================================

1 Method
========

``kuvas extract`` sweeps each of the six ASAP7 device models (``nmos_rvt``,
``nmos_lvt``, ``nmos_slvt``, ``pmos_rvt``, ``pmos_lvt`` and ``pmos_slvt``) as a
single device with nfin = 3 and L = 20 nm, loaded through ``bsimcmg.osdi``
with the kit's ``7nm_TT.pm`` at 25 C and VDD = 0.7 V. The methods follow
"Evaluation of Advanced MOSFET Threshold Voltage Drift Measurement
Techniques", sections II and III. That paper measures p devices, and every
figure here is taken on magnitudes, so the n device is its mirror. An aged
device is the fresh one with the gate-series source and ``u0mult`` that
``kuvas netlist`` writes into aged cells (``kuvas.netlist.device_netlist``).

The study runs on the simulation engine of the cells, in three rounds of
decks from ``decks/``.

==================  ============================================================
Deck                Does
==================  ============================================================
``idvg.sp.j2``      ID-VG sweeps at abs(VD) = 0.1 V and at VDD, VG from -150 mV
                    to VDD in steps of 1 mV
``idpoint.sp.j2``   drain current at stated gate voltages, abs(VD) = 0.1 V
``idcc.sp.j2``      gate voltage at which an amplifier holds a stated drain
                    current at abs(VD) = 0.1 V
==================  ============================================================

A p device is swept in mirror, from +150 mV to -VDD. The sweeps start below
VG = 0 because the sub-threshold current of a profile state can lie below the
fresh current at VG = 0. Under the test profile that holds for pmos_slvt,
whose aged current at its recovery gate voltage (Vth0 - 35 mV = 166 mV) is
the fresh current near -34 mV.

The figures are defined as follows.

==============  ================================================================
Figure          Definition
==============  ================================================================
Vth0            ELR: the tangent of the linear-region curve at maximum gm
                (central differences) meets ID = 0 on the gate axis; the
                intercept is reported without a VD/2 correction
SS              inverse of the steepest log10 ID slope from 150 to 50 mV below
                Vth0, in mV/dec
gm_max          largest gm of the linear-region curve
ID_lin, ID_sat  drain current at abs(VG) = VDD, at abs(VD) = 0.1 V and VDD
VG_cv           Vth0 - 35 mV (sub) and Vth0 + 130 mV (above), per device
dVth_cv         VG_cv less the fresh gate voltage that carries the aged current
                at VG_cv, interpolated linearly in ln ID
ID_cc           fresh drain current at VG_cv, from the point deck
dVth_cc         aged less fresh gate voltage of the constant-current deck
delta           (dVth_cc - dVth_cv) / dVth_cc, undefined at zero shift
==============  ================================================================

The amplifier of the constant-current deck has a gain of 1e6 and swings
VDD/2 about the gate voltage expected for its point, and a point fails when
the drain sits more than 10 uV off 0.1 V. An unlimited amplifier settled on
spurious roots at -2.4 V and +3.1 V of gate voltage. The SS window follows
Vth0, because nearer VG = 0 the drain current passes through its leakage floor
and the log slope of a shifted curve read as steep as 40 mV/dec. The absolute
current tolerance stays at the default 1 pA. Below it the model's current
noise stopped Newton at every sweep step.

A log-ID inversion outside the fresh curve, a curve that crosses the current
more than once, a missing or garbled sweep point and a drain current of the
wrong sign each stop the study with a message that names the device, the state
and the sweep point or region.

2 Round trip
============

Each device is aged by a pure parallel shift of 10, 30, 50 and 100 mV. Each
method must return the applied shift within 2 mV, and abs(delta) must be at
most 1%, in both regions. ``tests/test_extract.py::test_round_trip_gate``
holds the bound and fails CI on a miss, and ``kuvas extract`` fails as well.
Two further states are reported and not gated: a 50 mV shift with U0MULT 0.9,
and the test profile ``profiles/test_eol.toml`` (dVth_n 150.03 mV, dVth_p
199.97 mV).

3 Figures
=========

The figures below come from run V, ``bash .ci/run`` in a fresh clone of commit
a60759d with CI=true and an empty HOME on two cores of the 8-core machine
(exit 0). Its ``make extract`` step wrote ``build/extract/devices.csv``,
``build/extract/roundtrip.csv`` and the tables of section 4. The gated rows and
the mobility case read as they did in run H (commit 419f39f), before the
sweeps started below VG = 0 and before the test profile was resized.

The summary of the study is given below.

==========================================  ==================================
Figure                                      Value
==========================================  ==================================
largest round-trip error, 48 results        0.0016 mV (nmos_slvt, 50 mV, above)
largest abs(delta) of the round trip        0.0110% (pmos_rvt, 10 mV, above)
mobility case, delta sub                    +0.59 to +1.27%
mobility case, delta above                  +3.71 to +5.19%
decks and cost of the study                 126 decks, 29.1 core-seconds
==========================================  ==================================

The fresh threshold voltage of each device is given below.

==========  ===========
Device      Vth0 (mV)
==========  ===========
nmos_rvt    331.29
nmos_lvt    263.57
nmos_slvt   201.35
pmos_rvt    321.43
pmos_lvt    261.84
pmos_slvt   200.74
==========  ===========

With U0MULT 0.9 both methods read more than the 50 mV applied, and the
constant-current method reads more than the constant-voltage one. The
difference is small below threshold, where mobility barely enters the
current, and several percent above it, as the paper finds for a change of
gm_max. A pure shift moves Vth0 by the shift and leaves SS and gm_max as
they were (``tests/test_extract.py::test_elr_moves_by_the_shift``).

4 Tables
========

The tables below were written by ``kuvas extract --tables`` in run V.

.. include:: extraction_tables.rst
