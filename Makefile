# icereg build and checks

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

LEAVES := bias ssref stage1 stage2 erramp pass fbdiv cout
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists test signoff bench clean

all: netlists

netlists: $(NETLISTS)

# xschem leaves the top .subckt commented out; open it so that signoff can include the cell
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(@D) $< > $(@D)/$*.xschem.log 2>&1
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@

clean:
	rm -rf build
