# ==================================================================
# Makefile: build, simulate and sign off wakiq-polyphase
# ==================================================================

override PDK := ihp-sg13g2
PDK_ROOT   ?= /opt/pdk
export PDK PDK_ROOT

XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS      := ppf_bias ppf_buffer ppf_rcpf ppf_outstage
NETLISTS   := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist
.DELETE_ON_ERROR:
all: netlist

# ------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem can exit 1 without a netlist when HOME has no .xschem folder,
# so every run gets its own HOME under build/.
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) build/home/.xschem
	@rm -f $@
	cd $(@D) && HOME=$(CURDIR)/build/home xschem -n -s -q -x \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    --rcfile $(XSCHEMRC) -o . -N $(@F) -r $(CURDIR)/$< >$(@F).log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "error: xschem wrote no .subckt $* (see $@.log)"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "error: $< uses a symbol that xschem can't find"; exit 1; }

# ------------------------------------------------------------------
# Drawn RCPF core: Magic, then EXTBlock over the rppd bodies
# ------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT     := build/layout/ppf_rcpf.gds

.PHONY: layout layout-plot

layout: $(LAYOUT)

# Magic can end without the GDS and still exit 0, so the file is
# removed first and checked after.
$(LAYOUT): layout/ppf_rcpf.tcl layout/add_extblock.py | setup
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ppf_rcpf.tcl </dev/null >$(@D)/magic.log 2>&1
	@test -s $@ || { echo "error: Magic wrote no $@ (see $(@D)/magic.log)"; exit 1; }
	$(PYTHON) layout/add_extblock.py $@

layout-plot: doc/ppf_rcpf_layout.png

doc/ppf_rcpf_layout.png: $(LAYOUT) doc/plot_layout.py
	$(PYTHON) doc/plot_layout.py $(LAYOUT) $@

# ------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------

VENV       := build/venv
PYTHON     := $(VENV)/bin/python
BENCHES    := ac noise thd startup function powerdown ac2 noise2 thd2 function2
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup results test lock-copy crossings

setup: $(VENV)/setup.done

# pip refuses to install into the distribution's own Python (PEP 668),
# so the packages go into a virtual environment, and every Python step
# runs from it. Debian keeps ensurepip, which venv needs, in python3-venv.
$(VENV)/setup.done: requirements.txt
	@python3 -c 'import ensurepip' 2>/dev/null || { \
	    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-venv; }
	python3 -m venv --clear $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# The locked limits are copied once from the shared lock and committed,
# never edited; signoff compares the copy on every run.
lock-copy:
	rsync -rl --exclude pending ../shared/lock/ .

# ------------------------------------------------------------------
# Main job: the whole filter at typical
# ------------------------------------------------------------------

# Each bench's run folder is removed first, so no earlier figure can
# reach the table. A bench that leaves no run reads not run there, and
# still fails the target.
results: setup netlist layout
	@status=0; runs=; for bench in $(BENCHES); do \
	    run=build/signoff/polyphase.sim.$$bench/spec; \
	    rm -rf $$run; \
	    signoff sim signoff/polyphase.toml $$bench --corner tt || status=1; \
	    if [ -f $$run/values.csv ]; then runs="$$runs $$run"; fi; \
	done; \
	echo "== results at tt"; \
	$(PYTHON) doc/results_table.py $$runs || status=1; \
	exit $$status

# ------------------------------------------------------------------
# Tests: measurement code, then sign-off of every configuration
# ------------------------------------------------------------------

test: setup netlist layout
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------
# Crossings, outside CI; results are recorded in doc/operating_points.rst
# ------------------------------------------------------------------

crossings: setup netlist layout
	@for bench in ac thd startup; do \
	    signoff sim sweeps/crossings.toml $$bench; \
	done

# ------------------------------------------------------------------
# Datasheet tables and plots from an existing sign-off run
# ------------------------------------------------------------------

SIGNOFF_RUN   ?= build/signoff/polyphase/spec
CORE_RUN      ?= build/signoff/ppf_rcpf/spec
RCPF_MC_RUN   ?= build/signoff/rcpf_mismatch.sim.rcpf/spec
SPLIT_RUN     := build/signoff/mismatch_split.sim.split/spec
SPLIT_SAMPLES ?= 200
UNITS_RUN     ?= build/units
KIT_SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit

.PHONY: datasheet readme-table rcpf-mismatch mismatch-split unit-mismatch

# The sign-off run must exist, and signoff is never started from here.
# The core run, the RCPF mismatch sweep and the unit check are optional
# and read "not run" in the tables when absent.
datasheet: setup
	@test -f $(SIGNOFF_RUN)/values.csv || { echo "error: no sign-off run in $(SIGNOFF_RUN)"; exit 1; }
	$(PYTHON) doc/datasheet_tables.py $(SIGNOFF_RUN) \
	    $(if $(wildcard $(CORE_RUN)/values.csv),--core-run $(CORE_RUN)) \
	    $(if $(wildcard $(RCPF_MC_RUN)/values.csv),--rcpf-mismatch-run $(RCPF_MC_RUN)) \
	    $(if $(wildcard $(UNITS_RUN)/units_r1.dat),--units $(UNITS_RUN))
	$(PYTHON) doc/plot_datasheet.py $(SIGNOFF_RUN) \
	    $(if $(wildcard $(RCPF_MC_RUN)/values.csv),--rcpf-mismatch-run $(RCPF_MC_RUN))

# The README's first results table, between its markers
readme-table: setup
	@test -f $(SIGNOFF_RUN)/values.csv || { echo "error: no sign-off run in $(SIGNOFF_RUN)"; exit 1; }
	$(PYTHON) doc/results_table.py --readme README.md $(SIGNOFF_RUN)

# Outside CI: 300 mismatch samples of the RCPF schematic alone at tt
rcpf-mismatch: setup netlist
	signoff sim sweeps/rcpf_mismatch.toml rcpf --corner tt -j 2

# Outside CI: 200 mismatch samples of the whole filter at tt, with the
# mismatch on in every block, in one block at a time and in none
mismatch-split: setup netlist layout
	signoff sim sweeps/mismatch_split.toml split --corner tt --samples $(SPLIT_SAMPLES) -j 2
	$(PYTHON) measure/mismatch_summary.py $(SPLIT_RUN) --samples $(SPLIT_SAMPLES)

# Outside CI: 200 seeded units of every stage's rppd and cap_cmim
unit-mismatch: setup
	@mkdir -p $(UNITS_RUN)
	$(PYTHON) measure/nodal_montecarlo.py --write-units-deck $(UNITS_RUN)
	{ echo 'set num_threads=1'; cat $(KIT_SPICEINIT); } >$(UNITS_RUN)/.spiceinit
	cd $(UNITS_RUN) && ngspice -b units.sp >units.log 2>&1
	$(PYTHON) measure/nodal_montecarlo.py --units $(UNITS_RUN)
