PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEM := xschem --rcfile $(KIT)/libs.tech/xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
MODELS := $(KIT)/libs.tech/ngspice/models

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: all netlists headers

all: netlists headers

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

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

# main job: one conversion bench of the whole stage at the typical corner
sim: netlists
	signoff sim signoff/lonmdac.toml conv --corner tt
	@grep '^point' build/signoff/lonmdac.sim.conv/spec/conv/tt/post.log

test:
	python3 -m pytest -q -p no:cacheprovider tests

check: test netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# block testbenches at tt, outside signoff
blocks: netlists headers
	@for deck in $(BLOCK_BENCHES); do echo "== $$deck"; ngspice -b $$deck 2>&1 | grep ' = ' ; done

clean:
	rm -rf build
