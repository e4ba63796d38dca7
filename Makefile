# kosa-pulse build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIG := signoff/channel.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LEAVES := csa shaper core latch tbuf bias
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
DRAWN := core csa shaper
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
PICTURES := $(DRAWN:%=doc/%.png)
COSIM := build/cosim/kosa_count_cosim.vvp
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := ss_cold_low_wcs,ff_hot_low_bcs,ss_cold_low_bcs,ff_hot_high_wcs
CROSSING_BENCHES := csa_op csa_wake shaper_step shaper_offset tbuf_step tbuf_dc latch_edge core_step core_dc \
  csa_loop shaper_loop tbuf_loop fe55
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlists venv layout layout-png test clean-netlists pytest trim-model signoff crossings noise-terms logic logic-reset flow clean

# build the netlists and the drawn blocks, then run the main job at typical
all: netlists venv layout
	signoff sim $(CONFIG) fe55 --corner tt

netlists: $(NETLISTS) build/netlist/kosa_channel_loops.spice $(COSIM)

# compile the counter for d_cosim in the count bench
$(COSIM): benches/kosa_count_cosim.sv rtl/kosa_count.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s kosa_count_cosim -o $@ $^

# open the channel's feedback loops for the loop benches
build/netlist/kosa_channel_loops.spice: spice/kosa_channel.spice kosa_pulse/looptop.py $(NETLISTS)
	python3 -m kosa_pulse.looptop spice/kosa_channel.spice build/netlist > $@.tmp
	mv $@.tmp $@

# netlist one leaf from xschem
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem $(@D)
	cd xschem && $(XSCHEM) -o $(abspath $(@D)) -N $(@F) $*.sch
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "netlist of $* is incomplete"; rm -f $@; exit 1; }

build/netlist/core.spice: xschem/disc.sch xschem/disc.sym xschem/tdac.sch xschem/tdac.sym

# draw every drawn block from its Magic script
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "layout of $* was not written"; exit 1; }

# The shaper's rppd unit comes from the kit's KLayout PCell.
build/gds/shaper.gds: build/gds/shaper_rppd.gds

build/gds/shaper_rppd.gds: layout/shaper_rppd.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) $< $@

# pictures of the drawn blocks for the documents
layout-png: $(PICTURES)

doc/%.png: build/gds/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

.PHONY: area

# estimate the leaves' area from their devices, scaled by the drawn core
area: netlists
	python3 -m kosa_pulse.area build/netlist build/signoff/core/report.json

.PHONY: plots

# datasheet plots from bench runs at three corners, outside CI
plots: netlists venv layout
	python3 -m kosa_pulse.plots

# install the Python package and its test tools
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test,plots]'
	touch $@

# build everything, run the Python tests, then sign off every configuration
test: clean-netlists netlists venv layout pytest trim-model signoff

clean-netlists:
	rm -rf build/netlist

pytest: venv
	python3 -m pytest -v tests

# trim 1000 model channels from their s-curves
trim-model: venv
	python3 -m kosa_pulse.trim_model

signoff: netlists venv layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# run each block's shortest bench at the crossings of its ranges, outside CI
crossings: netlists venv
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 4 --out build/crossings

# the channel's noise on the schematics of every leaf, where the noise post can still name M1, M2 and
# Mf apart, for the ENC term table of the CSA's datasheet; outside CI
noise-terms: netlists venv layout
	signoff sim $(CONFIG) noise --schematic --corner tt,slow_cold,fast_hot -j 3 --out build/noise_terms

# run the counter's testbench, reset test and flow by hand
logic:
	tests/logic/run.sh logic

logic-reset:
	tests/logic/run.sh logic_reset

flow:
	flow/run.sh

clean:
	rm -rf build
