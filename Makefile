# icereg build and checks

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

LEAVES := bias ssref stage1 stage2 erramp pass bleed ilimit fbdiv cout clamp
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# every [[bench]] of the configuration, in its order
BENCHES := $(shell awk '/^\[\[bench\]\]/{b=1;next} b&&/^name *=/{gsub(/.*= *"|"/,"");print;b=0}' signoff/icereg.toml)

.PHONY: all deps netlists layout kitrules tcltest bench test signoff crossings plots records clean

all: netlists

deps:
	@bash .ci/install

netlists: $(NETLISTS)

# xschem leaves the top .subckt commented out; open it so that signoff can include the cell
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(@D) $< > $(@D)/$*.xschem.log 2>&1
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@

# erramp layout, drawn by its Magic script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/erramp.gds

build/layout/erramp.gds: layout/erramp.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/erramp.log 2>&1
	@test -s $@ || { tail $(@D)/erramp.log; exit 1; }

# our own measure of LU.b and the wide-metal spacing rules on the drawn erramp
kitrules: build/layout/erramp.gds
	tclsh measure/kitrules.tcl $< -cell erramp

doc/erramp_layout.png: build/layout/erramp.gds layout/picture.py
	$${PYTHON_EXE:-python3} layout/picture.py $< $@

tcltest:
	tclsh tests/all.tcl

# main job: every bench at typical, figures printed
bench: deps netlists layout
	signoff sim signoff/icereg.toml $(BENCHES) --corner tt

# whole sign-off on every configuration, then the open list
signoff: netlists layout
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# the test command: build, Tcl tests, sign-off; the last line counts the steps
test: deps
	@passed=0; failed=0; \
	step() { name=$$1; shift; echo "== $$name"; \
	    if "$$@"; then passed=$$((passed + 1)); echo "== $$name: passed"; \
	    else failed=$$((failed + 1)); echo "== $$name: FAILED"; fi; }; \
	step netlists $(MAKE) --no-print-directory netlists; \
	step layout $(MAKE) --no-print-directory layout; \
	step kitrules $(MAKE) --no-print-directory kitrules; \
	step tcltest tclsh tests/all.tcl; \
	for config in $(CONFIGS); do \
	    step "signoff run $$config" signoff run $$config; \
	done; \
	echo "== signoff/pending"; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "signoff/pending is missing"; failed=$$((failed + 1)); fi; \
	echo "$$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

# each block's shortest bench at the crossings, outside CI; the record is doc/crossings.rst
crossings: netlists layout
	bash crossings/run.sh

# datasheet plots from typical runs, outside CI; each bench runs into its own folder under build/plots
# A missed row also makes signoff sim exit 1, and open rows must not stop the plots, so a bench's
# status only warns here. The plot script fails on any data file that a run did not write.
PLOTS_SIM := signoff sim signoff/icereg.toml
PLOTS_WARN = || echo "plots: signoff sim $(1) exited non-zero, a row was missed or a run failed (see above)"

plots: netlists layout
	@command -v gnuplot >/dev/null || { echo "plots: gnuplot is not installed, run apt-get install gnuplot-nox" >&2; exit 1; }
	rm -rf $(addprefix build/plots/,loop psrr ldstep startup dropout gnuplot)
	$(PLOTS_SIM) loop --corner tt --at iload=1e-4,5e-3 --at cdom=0,1e-9 --out build/plots/loop $(call PLOTS_WARN,loop)
	$(PLOTS_SIM) psrr --corner tt --at iload=1e-4,5e-3 --at cdom=0,1e-9 --out build/plots/psrr $(call PLOTS_WARN,psrr)
	$(PLOTS_SIM) ldstep --corner tt --at cdom=0,1e-9 --out build/plots/ldstep $(call PLOTS_WARN,ldstep)
	$(PLOTS_SIM) startup --corner tt --at iload=1e-4,5e-3 --at cdom=1e-9 --out build/plots/startup $(call PLOTS_WARN,startup)
	$(PLOTS_SIM) dropout --corner tt --at iload=5e-3 --out build/plots/dropout $(call PLOTS_WARN,dropout)
	tclsh doc/plots/plots.tcl build/plots doc

# long rejection sweeps and load profiles on the model, outside CI; the record is doc/records.rst
records: netlists layout
	tclsh records/run.tcl

clean:
	rm -rf build
