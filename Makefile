PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
PYTHON_EXE ?= python3
export PDK_ROOT PDK
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEM := xschem --rcfile $(KIT)/libs.tech/xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells'
MODELS := $(KIT)/libs.tech/ngspice/models

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: all netlists headers layout picture

all: netlists headers layout

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# the core netlist carries its four cells
build/cells/core.spice: $(foreach cell,ota cmfb caparray trimarray,cells/$(cell).sch cells/$(cell).sym)

# mdac core layout; Magic leaves EXTBlock off the rppd resistors, so it is added after
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/extblock.py build/cells/core.spice
	@mkdir -p build/layout; rm -f $@
	magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q '^core:' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# picture of the core layout for the docs (committed)
picture: build/layout/core.gds
	$(PYTHON_EXE) layout/core_png.py build/layout/core.gds doc/core_layout.png

# datasheet plots and results table from a finished signoff run (make plots tables RUN=...); the
# plots need matplotlib, which ci does not install
RUN ?= build/signoff/lonmdac
.PHONY: plots tables

plots:
	python3 doc/plots.py $(RUN)

tables:
	python3 doc/results.py $(RUN)
	python3 doc/results.py --markdown $(RUN)

# model sweeps outside ci, on the parameters that a model run wrote at tt (linearity over every code,
# a 65536-point spectrum, sndr against input frequency)
PARAMETERS ?= $(RUN)/spec/model/tt/parameters.json
.PHONY: model-sweeps
model-sweeps:
	@for sweep in linearity spectrum frequency; do \
	  echo "== $$sweep"; python3 -m lonmdac.sweeps $$sweep $(PARAMETERS) || exit 1; done

# model headers for block testbenches run outside signoff
headers: $(CORNERS:%=build/corner_%.spice) build/corner_tt_mismatch.spice

build/corner_tt.spice: CORNER = mos_tt res_typ cap_typ 27 1.2
build/corner_ss_hot.spice: CORNER = mos_ss res_wcs cap_wcs 125 1.14
build/corner_ss_cold.spice: CORNER = mos_ss res_wcs cap_wcs -40 1.14
build/corner_ff_cold.spice: CORNER = mos_ff res_bcs cap_bcs -40 1.26
build/corner_tt_mismatch.spice: CORNER = mos_tt_mismatch res_typ cap_typ 27 1.2
build/corner_%.spice: Makefile
	@mkdir -p build
	@set -- $(CORNER); { \
	  echo "* $* model header"; \
	  echo ".lib $(MODELS)/cornerMOSlv.lib $$1"; \
	  echo ".lib $(MODELS)/cornerRES.lib $$2"; \
	  echo ".lib $(MODELS)/cornerCAP.lib $$3"; \
	  echo ".temp $$4"; \
	  echo ".param vdd=$$5"; } > $@

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BLOCK_BENCHES := $(wildcard benches/cells/*_tb.sp)

.PHONY: sim test check blocks clean

# main job: conversions of the whole stage at the typical corner, the first test point alone unless
# POINTS is given (18 is the whole conv testbench, about 8 minutes)
POINTS ?= 1
SIM_OUT := build/signoff/lonmdac.sim.conv
sim: netlists layout
	@rm -rf $(SIM_OUT)
	signoff sim signoff/lonmdac.toml conv --corner tt --at points=$(POINTS)
	@grep -h '^point' $(SIM_OUT)/spec/conv/*/post.log

test:
	python3 -m pytest -q -p no:cacheprovider tests

check: test netlists layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# block testbenches at tt, outside signoff
blocks: netlists headers
	@for deck in $(BLOCK_BENCHES); do echo "== $$deck"; ngspice -b $$deck 2>&1 | grep ' = ' ; done

clean:
	rm -rf build

# recorded sweeps, outside ci: make -k -j8 crossed sweeps, then read build/*/*.log
CROSSED := sf_hot fs_hot sf_cold fs_cold ss_bcs ff_wcs
CROSSED_BENCHES := start offset pd loop settle conv stress thresholds
PHASES := 0 40 80 92 96 99 120 160
.PHONY: crossed sweeps

crossed: netlists $(foreach bench,$(CROSSED_BENCHES),$(CROSSED:%=build/crossed/$(bench).%.log))

build/crossed/%.log:
	@mkdir -p build/crossed
	signoff sim benches/crossed/crossed.toml $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 \
	  --out build/crossed/$* > $@ 2>&1

sweeps: netlists headers $(PHASES:%=build/sweeps/phase.%.log) build/sweeps/ramp.log

build/sweeps/phase.%.log:
	@mkdir -p build/sweeps
	signoff sim benches/crossed/crossed.toml wakephase --corner tt --at phase=$* --out build/sweeps/phase.$* > $@ 2>&1

# the 100 us supply ramp on the bias cell alone, at every corner
build/sweeps/ramp.log: headers
	@mkdir -p build/sweeps
	@for corner in $(CORNERS); do echo "== $$corner"; \
	  sed "s|build/corner.spice|build/corner_$$corner.spice|" benches/cells/bias_ramp_tb.sp > build/sweeps/ramp_$$corner.sp; \
	  ngspice -b build/sweeps/ramp_$$corner.sp 2>&1 | grep ' = '; done > $@

# settling against phase margin: the miller capacitors at 0.45 and 0.7 of their area, at ss_hot, on
# the schematic core
DR6 := 0.45 0.7
sweeps: $(DR6:%=build/sweeps/margin.%.log)

build/sweeps/margin.%.log: netlists
	@mkdir -p build/sweeps build/margin/$*
	cp build/cells/*.spice build/margin/$*/
	side=$$(python3 -c "print('%.2f' % (14.8 * $* ** 0.5))"); \
	  sed -i "s/cap_cmim w=14.8u l=14.8u/cap_cmim w=$${side}u l=$${side}u/" build/margin/$*/core.spice
	signoff sim signoff/lonmdac.toml loop settle --corner ss_hot --schematic -D netlists=build/margin/$* \
	  --out build/sweeps/margin.$* > $@ 2>&1

# the next stage's sampling edge moved 0.3 ns early and late against this stage's clocks
SKEWS := -0.3 0 0.3
sweeps: $(SKEWS:%=build/sweeps/skew.%.log)

build/skew/testbed.spice: benches/testbed.spice
	@mkdir -p build/skew
	sed -e 's|^xdelay2 ph2late ph2 |xdelay2 ph2late ph2next |' \
	  -e 's|^xtopgate nexttop ph1 ph2 |xtopgate nexttop ph1 ph2next |' \
	  -e 's|^\.ends testbed|vclocknext clocknext vss pulse(0 {vdd} 97.5n 0.2n 0.2n {amplify - 0.2n + skew * 1n} {period})\nxbuffernext ph2next clocknext bench vss sg13g2_buf_4\n.ends testbed|' $< > $@

build/sweeps/skew.%.log: build/skew/testbed.spice netlists headers
	@mkdir -p build/sweeps build/skew/$*
	{ echo "settle with the next stage's sampling edge skewed by $* ns"; \
	  echo ".include build/corner_tt.spice"; \
	  echo ".include $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; \
	  for cell in $(filter-out ota cmfb caparray trimarray,$(CELLS)); do echo ".include build/cells/$$cell.spice"; done; \
	  tail -n +2 benches/settle.sp | sed -e 's|benches/testbed.spice|build/skew/testbed.spice|' \
	    -e 's|^\.param amplify=95n|.param skew=$* amplify=95n|'; } > build/skew/$*/run.sp
	ngspice -b build/skew/$*/run.sp > build/skew/$*/run.log 2>&1
	SIGNOFF_DIR=build/skew/$* python3 -m lonmdac.measure settle > $@
