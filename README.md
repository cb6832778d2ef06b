# KUVAS

KUVAS writes aged Liberty corners for the ASAP7 standard cells. A stated
threshold-shift model gives every transistor of a cell a shift, the shift is
placed in the cell netlist as a DC source in series with the gate, and the cell
is characterised again in ngspice. The fresh corner `tt` and the aged corner
`tt_aged` are written for the flavours R, L and SL, and every number in them
comes from the project's own ngspice runs. Where the profile gives sigma
prefactors, aged cells also carry Liberty moment tables (mean shift, standard
deviation and skewness of every delay and slew) from each device's own shift
distribution, which OpenSTA reads in its `skew_normal` POCV mode. The kit's Liberty files are read for
header values, index grids, pin names and arc structure only.

## 1 Set-up and use

Two commands do all set-up on a fresh machine, from the root of a clone:

| Command     | Does                                                                          |
|-------------|-------------------------------------------------------------------------------|
| `make lib`  | builds the default library at `tt` and `tt_aged` into `build/lib/<corner>/`   |
| `make test` | installs the Python environment in `.venv` and runs the tests                 |

Both create the virtual environment on first use. Every corner of a build is
characterised in one pool of ngspice runs, one per core, and a deck starts as
soon as the decks it needs are done. `kuvas characterise` prints a line on
stderr for each finished deck: its corner, cell and sweep, the decks done and
still running or waiting, and the points and core-seconds simulated so far.
`python -m kuvas.costs build/cells` prints the figures of the last build (core
use, points and transients per written entry, cost of a transient, per cell
kind and corner, and for moment tables the sigma core-seconds and the sigma
runs per device per base point).
Other targets are
`make sample` (the CI sample only), `make map` (the row decoder mapped by Yosys
with every written library), `make path` (the decoder's worst path of every
written library, OpenSTA against a transistor-level path deck within 10%, and
the decoder shift figure, `doc/path.rst`), `make start-check` (the cases of
`starts.toml`: each begin vector held by the check itself and held to the
levels of the cell's status file, then each edge run through its history in one
transient, against the written tables, and a case with entries on both sides
against the slowest of its histories, `doc/characterisation.rst` section
1.2), `make sigma` (the default library with moment tables at `tt_aged`,
`FLAVOUR=R` and `CORNERS=tt_aged` narrow it), `make sigma-check` (the moment
tables against 1,000 draws of every device's shift at the points of
`sigma.toml`, `doc/sigma.rst`), `make shift-check` (the fresh-to-aged figure of
each flavour, at least 4), `make extract` (the device threshold study of
`doc/extraction.rst`), `make derate` (OpenSTA derate files of the aged corner,
`doc/derate.rst`), `make signoff`, `make signoff-full` and `make report`
(error histograms and misses of the last sign-off run, `doc/report.rst`), and
the three cost studies of `doc/characterisation.rst`, `make point-study` (where
the time of one transient goes), `make midpoint-study` (the midpoint screen
against every midpoint) and `make start-study` (the rule that runs a second
start off the base grid only where the base grid names it, against every start
at every point).

The flow needs the tools below, which are installed on every machine of the
project and are found through `PATH`, `$PDK_ROOT` and `$FLOW_HOME`.

| Tool          | Used for                                                          |
|---------------|-------------------------------------------------------------------|
| ngspice 45    | every simulation, with the kit's BSIM-CMG OSDI model              |
| OpenSTA (sta) | the decoder path check and the derate check of the mapped decoder |
| tclsh         | running the derate check, which starts one OpenSTA per library    |
| Yosys         | mapping `designs/decoder4to16.v` with each written library        |
| `signoff`     | sign-off of the written libraries against fresh ngspice runs      |

## 2 Sign-off

The project's sign-off is the `signoff` command:

    signoff run signoff/kuvas.toml          # the CI sample, run by CI
    signoff run signoff/kuvas_full.toml     # the whole library, before a release

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failed item stands on `signoff/pending`, the list of unmet
figures and of the parts of the specification not built yet. No release is made
while that list holds a row.

## 3 Files

| Path                 | Holds                                                        |
|----------------------|--------------------------------------------------------------|
| `library.toml`       | flavours, corners, the default library, the CI sample, study cells |
| `starts.toml`        | the fixed cases of the start check                           |
| `sigma.toml`         | the fixed points of the sigma check                          |
| `profiles/`          | stress profiles of the ageing model (`doc/ageing.rst`)       |
| `decks/`             | ngspice deck templates                                       |
| `kuvas/`             | the steps of the flow, from `kit` to `derate`                |
| `tests/faults/`      | planted faults of the ageing model, applied by `signoff`     |
| `designs/`, `synth/` | the row decoder and its Yosys mapping script                 |
| `sta/`               | OpenSTA scripts of the path and derate checks                |
| `signoff/`           | sign-off configurations, locked limits and the pending list  |
| `samples/`           | INVx1 R and XNOR2xp5 SL at `tt` and `tt_aged`, copied by `make samples`; INVx1 R aged holds moment tables |
| `doc/`               | design review and reports                                    |
