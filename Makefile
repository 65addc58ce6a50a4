# icereg build and checks

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

LEAVES := bias ssref stage1 stage2 erramp pass fbdiv cout
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := dcerr loop psrr dropout ldstep startup iq biasup ffratio func functt

.PHONY: all deps netlists tcltest bench test signoff clean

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

tcltest:
	tclsh tests/all.tcl

# main job: every bench at typical, figures printed
bench: deps netlists
	signoff sim signoff/icereg.toml $(BENCHES) --corner tt

# whole sign-off on every configuration, then the open list
signoff: netlists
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
	step tcltest tclsh tests/all.tcl; \
	for config in $(CONFIGS); do \
	    step "signoff run $$config" signoff run $$config; \
	done; \
	echo "== signoff/pending"; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "signoff/pending is missing"; failed=$$((failed + 1)); fi; \
	echo "$$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

clean:
	rm -rf build
