PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := preamp bias shaper_fast shaper_slow discri trackhold lvlup lvldn
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)

comma := ,
empty :=
space := $(empty) $(empty)

# Loop cuts for the stability bench, NET=INSTANCE:PIN,... each; a shaper has its amplifier's loop
# and its servo's
CUT_preamp := X=$(subst $(space),$(comma),$(foreach k,1 2 3 4 5 6 7 8,XMU$(k):1))
CUT_bias := OUT=XMREF:2
CUT_shaper_fast := SUM=XM1:2 IF=XMSA:2
CUT_shaper_slow := SUM=XM1:2 IS=XMSA:2,XMHA:2
LOOPS := preamp bias shaper_fast shaper_slow
LOOP_NETLISTS := $(LOOPS:%=build/cells/%_loop.spice)

.PHONY: all cells loops pex model model-linearity model-pileup typical test check signoff clean powerup overstress headroom codechange overload supplystep wakeup-samples readysweep datasheet-curves datasheet-table mismatch crossings layout preamp-signoff

all: cells loops logic layout pex model

include rtl/logic.mk

cells: $(CELL_NETLISTS)

# xschem exits with no netlist when HOME has no .xschem, and clashes when several start at once
# unless each keeps its undo buffer in memory.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/cells -N $*.spice $(CURDIR)/$<
	@grep -q '^.subckt $* ' $@ || (echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1)

loops: $(LOOP_NETLISTS)

build/cells/%_loop.spice: build/cells/%.spice measure/loopbreak.py
	python3 measure/loopbreak.py $< $* $(foreach c,$(CUT_$*),--cut $(c)) -o $@

# VERILOG-A MODEL
model: build/model/channel.osdi

build/model/channel.osdi: model/channel.va
	@mkdir -p build/model
	openvaf $< -o $@

# LAYOUT
# The preamplifier is drawn by a Magic script. Magic writes its rppd without EXTBlock, which
# finish.py adds. The schematic for LVS drops the estimated wire load, which extraction replaces.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/preamp.gds build/layout/preamp.spice

pex: build/layout/preamp_pex.spice

build/layout/preamp.gds: layout/preamp.tcl layout/finish.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/preamp.tcl > build/layout/magic.log 2>&1 \
		|| (tail -20 build/layout/magic.log; exit 1)
	@grep -q '^AREA' build/layout/magic.log || (grep -i error build/layout/magic.log; exit 1)
	$(PYTHON_EXE) layout/finish.py build/layout/preamp_magic.gds $@

build/layout/preamp.spice: build/cells/preamp.spice
	@mkdir -p build/layout
	grep -v -i ' cparasitic ' $< > $@

# The channel benches simulate the extraction with each group of parallel units as one instance:
# the same circuit in 107 devices instead of 316, which more than halves their time
build/layout/preamp_pex.spice: build/layout/preamp.gds build/layout/preamp.spice layout/merge.py
	signoff extract signoff/preamp.toml preamp
	python3 layout/merge.py build/extracted/preamp.spice $@

doc/preamp_layout.png: build/layout/preamp.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

preamp-signoff: cells layout
	signoff run signoff/preamp.toml

# Python packages of the measurement code, installed once per build folder
build/.setup: requirements.txt
	@mkdir -p build
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

typical: build/.setup all
	signoff sim signoff/channel.toml channel --corner tt

test:
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/preamp.toml
	signoff run signoff/channel.toml

clean:
	rm -rf build


# Tests of the measurement and build code, then the whole sign-off; the open items last.
# Both configurations run even when the first fails, so CI shows every verdict.
check: build/.setup all
	python3 -m pytest -q tests
	@status=0; \
	signoff run signoff/preamp.toml || status=$$?; \
	signoff run signoff/channel.toml || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# RECORDED RUNS
# Outside CI. Their results are kept in the README.
powerup: all
	signoff sim benches/records.toml powerup --corner tt

overstress: all
	signoff sim benches/records.toml overstress --corner fast_hot

headroom: all
	signoff sim benches/records.toml headroom --corner slow_cold
	signoff sim benches/records.toml headroom --corner fast_hot

codechange: all
	signoff sim benches/records.toml codechange --corner tt

overload: all
	signoff sim benches/records.toml overload --corner tt

supplystep: all
	signoff sim benches/records.toml supplystep --corner tt

# 200 mismatch samples at tt of the trigger and gain-code benches
mismatch: all
	signoff sim signoff/channel.toml trigger gaincode --corner tt --samples 200

# A 50 fC pulse 0 to 1 us after READY in 50 ns steps, one wake a run, at the three corners
readysweep: all
	signoff sim benches/records.toml readysweep --corner tt,slow_cold,fast_hot

# The wake-up bench in each of 8 mismatch samples at the three corners
wakeup-samples: all
	signoff sim benches/records.toml wakeup --corner tt,slow_cold,fast_hot

# Runs at tt for the datasheet's curves, then the plots into doc/
datasheet-curves: build/.setup all
	signoff sim benches/records.toml curves --corner tt
	signoff sim benches/records.toml enc --corner tt
	signoff sim signoff/channel.toml linearity --corner tt
	signoff sim signoff/channel.toml gaincode --corner tt --samples 0
	python3 -m measure.plots --runs build/signoff --out doc

# The slow path on the Verilog-A model: linearity at every gain code, and pile-up against rate
model-linearity: build/.setup all
	signoff sim benches/model_records.toml model_linearity --corner tt

model-pileup: build/.setup all
	signoff sim benches/model_records.toml model_pileup --corner tt

# The datasheet's characteristics from the values of the last whole sign-off in build/
datasheet-table:
	python3 -m measure.characteristics build/signoff/channel/spec/values.csv doc/characteristics.rst \
		--source "the whole sign-off in build/signoff/channel"

CROSSINGS := ss_hot_low ff_cold_high low_logic ss_cold_bcs ff_hot_wcs ff_hot_low
CROSSING_BENCHES := zin enc linearity stability channel trigger

# Every bench at every crossing, one after the other, each run's output in build/crossings.
# A run that fails is printed and fails the target once all have run.
crossings: all
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.txt 2>&1 \
			|| status=1; \
		grep -v '^Not a sign-off' build/crossings/$$bench.$$corner.txt; \
	done; done; exit $$status
