# ------------------------------------------------------------------------------
# Makefile    KUVAS flow from kit files to signed-off libraries
# ------------------------------------------------------------------------------

SET      ?= library
FLAVOUR  ?=
LIBRARY  ?= library.toml
CORNERS  := tt tt_aged
PROFILE  ?= $(shell sed -n 's/^profile *= *"\(.*\)"/\1/p' $(LIBRARY))
VENV     := .venv
PYTHON   := $(VENV)/bin/python
KUVAS    := $(PYTHON) -m kuvas.cli
BUILD    ?= build

# ---- environment -------------------------------------------------------------

$(PYTHON): pyproject.toml
	python3.11 -m venv $(VENV) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# Cell lists need the package, so they are read only once it is installed.
# Moment tables at the aged corners: the sigma sample of library.toml in the CI
# sample, none in make lib, every cell in make sigma.
SIGMA_SET ?= $(if $(filter sample,$(SET)),sigma)

ifneq ($(wildcard $(PYTHON)),)
CELLS    := $(shell $(KUVAS) cells --set $(SET) --library $(LIBRARY) $(if $(FLAVOUR),--flavour $(FLAVOUR)))
FLAVOURS := $(shell $(KUVAS) cells --set $(SET) --library $(LIBRARY) --flavours $(if $(FLAVOUR),--flavour $(FLAVOUR)))
SIGMA_CELLS := $(if $(SIGMA_SET),$(filter $(CELLS),$(shell $(KUVAS) cells --set $(SIGMA_SET) --library $(LIBRARY))))
endif
DONE     := $(BUILD)/cells/$(SET)$(if $(SIGMA_SET),-$(SIGMA_SET))$(if $(FLAVOUR),-$(FLAVOUR)).done

.PHONY: libraries lib sample sigma sigma-check samples test signoff signoff-full map path start-check start-figures step-study point-study midpoint-study start-study shift-check extract derate report clean FORCE
.DELETE_ON_ERROR:

lib: $(PYTHON)
	$(MAKE) libraries SET=library

sample: $(PYTHON)
	$(MAKE) libraries SET=sample

# The whole library with moment tables at the aged corners; FLAVOUR=R and
# CORNERS=tt_aged narrow it.
sigma: $(PYTHON)
	$(MAKE) libraries SET=library SIGMA_SET=library

test: $(PYTHON)
	$(PYTHON) -m pytest -q -rxX

# ---- kit facts ---------------------------------------------------------------

$(BUILD)/kit/facts.json: $(LIBRARY) kuvas/kit.py $(PYTHON)
	$(KUVAS) kit --library $(LIBRARY) --out $@

# ---- netlists ----------------------------------------------------------------

# The stamp is rewritten only when the selected profile's content changes, so
# choosing another profile always rebuilds the aged corner.
$(BUILD)/netlist/profile.stamp: FORCE $(PYTHON)
	$(KUVAS) netlist --stamp $@ --library $(LIBRARY) --profile $(PROFILE)

# The cells of the set are written by one command per corner, because each
# command spends a second or two reading the kit; other cells one at a time.
NETLIST_TT   = $(KUVAS) netlist --corner tt --library $(LIBRARY) --out $(BUILD)/netlist --cells
NETLIST_AGED = $(KUVAS) netlist --corner tt_aged --library $(LIBRARY) --profile $(PROFILE) --out $(BUILD)/netlist --cells

ifneq ($(CELLS),)
$(foreach cell,$(CELLS),$(BUILD)/netlist/tt/$(cell).sp) &: kuvas/netlist.py $(PYTHON)
	$(NETLIST_TT) $(CELLS)

$(foreach cell,$(CELLS),$(BUILD)/netlist/tt_aged/$(cell).sp) &: $(BUILD)/netlist/profile.stamp kuvas/netlist.py kuvas/ageing.py
	$(NETLIST_AGED) $(CELLS)
endif

$(BUILD)/netlist/tt/%.sp: kuvas/netlist.py $(PYTHON)
	$(NETLIST_TT) $*

$(BUILD)/netlist/tt_aged/%.sp: $(BUILD)/netlist/profile.stamp kuvas/netlist.py kuvas/ageing.py
	$(NETLIST_AGED) $*

# ---- characterisation and merge ----------------------------------------------

# Decks and code are prerequisites too, so that a changed method is run again;
# the cache keeps the cost of that to the decks whose text changed.
METHOD   := $(wildcard decks/*.j2) $(wildcard kuvas/*.py) $(LIBRARY)

# Every corner is characterised in one pool, so no core waits at the end of a corner.
$(DONE): $(BUILD)/kit/facts.json $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(BUILD)/netlist/$(corner)/$(cell).sp)) $(METHOD)
	$(KUVAS) characterise --corners $(CORNERS) --cells $(CELLS) --library $(LIBRARY) --profile $(PROFILE) \
	    --facts $(BUILD)/kit/facts.json --netlists $(BUILD)/netlist --out $(BUILD)/cells \
	    --cache $(BUILD)/cache --run $(BUILD)/run --sigma $(SIGMA_CELLS)
	touch $@

define corner_rules
$(foreach flavour,$(FLAVOURS),$(BUILD)/lib/$(1)/asap7_kuvas_$(flavour)_$(1).lib) &: $(DONE)
	$$(foreach flavour,$(FLAVOURS),$(KUVAS) merge --corner $(1) --flavour $$(flavour) \
	    --cells $$(filter $$(shell $(KUVAS) cells --set $(SET) --library $(LIBRARY) --flavour $$(flavour)),$(CELLS)) \
	    --from $(BUILD)/cells --out $(BUILD)/lib \
	    $(if $(filter tt_aged,$(1)),--stamp $(BUILD)/netlist/profile.stamp) &&) true
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

# The profile, the kit files and the cells are checked before anything is
# simulated, so a bad input stops the build with nothing written to build/lib.
libraries: $(BUILD)/netlist/profile.stamp $(BUILD)/kit/facts.json \
    $(foreach corner,$(CORNERS),$(foreach flavour,$(FLAVOURS),$(BUILD)/lib/$(corner)/asap7_kuvas_$(flavour)_$(corner).lib))

# ---- checks ------------------------------------------------------------------

map: $(PYTHON)
	sh synth/map.sh $(wildcard $(BUILD)/lib/*/*.lib)

# The worst path of each written library, timed by OpenSTA on the decoder that
# make map wrote, against a path deck of the same mapped design.
path: $(PYTHON)
	$(KUVAS) path --flavours $(FLAVOURS) --corners $(CORNERS) --lib $(BUILD)/lib --map $(BUILD)/map \
	    --library $(LIBRARY) --facts $(BUILD)/kit/facts.json --netlists $(BUILD)/netlist \
	    --cache $(BUILD)/cache/path --run $(BUILD)/run --out $(BUILD)/path

# Edges from explicit starts, each run through its history in one transient,
# against the cell files of this set.
start-check: $(PYTHON)
	$(KUVAS) start-check --cases starts.toml --cells $(CELLS) --corners $(CORNERS) --library $(LIBRARY) \
	    --from $(BUILD)/cells --facts $(BUILD)/kit/facts.json --netlists $(BUILD)/netlist \
	    --cache $(BUILD)/cache/starts --cells-cache $(BUILD)/cache --run $(BUILD)/run --out $(BUILD)/starts/$(SET)

# Moment tables against 1,000 draws of every device's shift at the fixed points
# of sigma.toml that lie in this set; the whole library's check adds the probes.
PROBES   ?= $(if $(filter library,$(SET)),sigma_probes.toml)
sigma-check: $(PYTHON)
	$(KUVAS) sigma --check --points sigma.toml $(PROBES) --cells $(CELLS) --corners $(filter %_aged,$(CORNERS)) \
	    --library $(LIBRARY) --from $(BUILD)/cells --facts $(BUILD)/kit/facts.json --netlists $(BUILD)/netlist \
	    --cache $(BUILD)/cache --check-cache $(BUILD)/cache/montecarlo --run $(BUILD)/run --out $(BUILD)/sigma/$(SET) \
	    --tables $(BUILD)/sigma/$(SET)/tables.rst --run-name "$(RUN)"

# Tables of the starts of this set's build for doc/characterisation.rst, named by RUN.
start-figures: $(PYTHON)
	$(KUVAS) start-figures --cells $(BUILD)/cells --check "$(SET)=$(BUILD)/starts/$(SET)/report.json" \
	    --run "$(RUN)" --out $(BUILD)/starts/$(SET)/tables.rst

step-study: $(PYTHON) $(BUILD)/kit/facts.json $(BUILD)/netlist/tt_aged/INVx8_ASAP7_75t_R.sp
	$(KUVAS) step-study --library $(LIBRARY) --facts $(BUILD)/kit/facts.json --netlists $(BUILD)/netlist \
	    --out $(BUILD)/study/step.csv --cache $(BUILD)/cache/study --run $(BUILD)/run

POINTS   := INVx1_ASAP7_75t_R NAND3xp33_ASAP7_75t_R AOI22xp33_ASAP7_75t_L
point-study: $(PYTHON) $(BUILD)/kit/facts.json $(foreach corner,$(CORNERS),$(foreach cell,$(POINTS),$(BUILD)/netlist/$(corner)/$(cell).sp))
	$(KUVAS) point-study --library $(LIBRARY) --facts $(BUILD)/kit/facts.json --netlists $(BUILD)/netlist \
	    --out $(BUILD)/study/points.rst --cache $(BUILD)/cache/study --run $(BUILD)/run

# The screen against every midpoint, on the CI sample and the cells of [study] in
# library.toml: the old full midpoint sets, with the screen's choice kept beside them.
STUDY    = $(if $(wildcard $(PYTHON)),$(shell $(KUVAS) cells --set midpoints --library $(LIBRARY)))
midpoint-study: $(PYTHON) $(BUILD)/kit/facts.json $(foreach corner,$(CORNERS),$(foreach cell,$(STUDY),$(BUILD)/netlist/$(corner)/$(cell).sp))
	$(KUVAS) characterise --midpoints all --corners $(CORNERS) --cells $(STUDY) --library $(LIBRARY) \
	    --profile $(PROFILE) --facts $(BUILD)/kit/facts.json --netlists $(BUILD)/netlist \
	    --out $(BUILD)/study/midpoints --cache $(BUILD)/cache/midpoints --run $(BUILD)/run
	$(KUVAS) midpoint-study --cells $(BUILD)/study/midpoints --out $(BUILD)/study/midpoints.rst --run "$(RUN)"

# The start rule against every start of both edges at every point, on the CI
# sample and the cells of [starts] in library.toml: the tables come from the
# rule's starts, and every start's values stand beside them.
STARTERS = $(if $(wildcard $(PYTHON)),$(shell $(KUVAS) cells --set starts --library $(LIBRARY)))
start-study: $(PYTHON) $(BUILD)/kit/facts.json $(foreach corner,$(CORNERS),$(foreach cell,$(STARTERS),$(BUILD)/netlist/$(corner)/$(cell).sp))
	$(KUVAS) characterise --starts study --corners $(CORNERS) --cells $(STARTERS) --library $(LIBRARY) \
	    --profile $(PROFILE) --facts $(BUILD)/kit/facts.json --netlists $(BUILD)/netlist \
	    --out $(BUILD)/study/starts --cache $(BUILD)/cache/starts-study --run $(BUILD)/run
	$(KUVAS) start-study --cells $(BUILD)/study/starts --out $(BUILD)/study/starts.rst --run "$(RUN)"

extract: $(PYTHON)
	$(KUVAS) extract --library $(LIBRARY) --profile $(PROFILE) --out $(BUILD)/extract \
	    --cache $(BUILD)/cache/extract --run $(BUILD)/run/extract --tables $(BUILD)/extract/tables.rst

# Each flavour's derate file is checked by OpenSTA on the decoder that make map
# wrote for the fresh library.
derate: $(PYTHON)
	$(KUVAS) derate --tcl $(BUILD)/derate --lib $(BUILD)/lib --flavours $(FLAVOURS)
	@status=0; for flavour in $(FLAVOURS); do \
	    FLAVOUR=$$flavour DERATE_TCL=$(BUILD)/derate/$$flavour.tcl \
	    FRESH_LIB=$(BUILD)/lib/tt/asap7_kuvas_$${flavour}_tt.lib \
	    AGED_LIB=$(BUILD)/lib/tt_aged/asap7_kuvas_$${flavour}_tt_aged.lib \
	    NETLIST=$(BUILD)/map/asap7_kuvas_$${flavour}_tt.v \
	    tclsh sta/derate_check.tcl || status=1; \
	done; exit $$status

shift-check: $(PYTHON)
	$(KUVAS) derate --check --lib $(BUILD)/lib --flavours $(FLAVOURS)

# The committed samples are copies of built cell files; signoff's rebuilt check
# holds them to each new build.
samples:
	for corner in $(CORNERS); do \
	    cp $(BUILD)/cells/$$corner/INVx1_ASAP7_75t_R.lib $(BUILD)/cells/$$corner/XNOR2xp5_ASAP7_75t_SL.lib samples/$$corner/ || exit 1; \
	done

signoff: sample
	signoff run signoff/kuvas.toml

# The report runs after a failed sign-off too, to list its misses.
signoff-full: sigma
	status=0; $(MAKE) start-check SET=library || status=1; \
	$(MAKE) sigma-check SET=library || status=1; \
	signoff run signoff/kuvas_full.toml || status=$$?; \
	$(MAKE) report NAME=kuvas_full && exit $$status

# Histograms and misses of the last sign-off run of signoff/$(NAME).toml
NAME     ?= kuvas
report: $(PYTHON)
	$(KUVAS) report --signoff build/signoff/$(NAME) --pending signoff/pending --cells $(BUILD)/cells \
	    --out $(BUILD)/report/$(NAME) --tables $(BUILD)/report/$(NAME)/tables.rst

clean:
	rm -rf $(BUILD)

FORCE:
