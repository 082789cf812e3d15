# Class-E PA on IHP SG13G2

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYER_PROPS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
REDUCED := $(patsubst layout/%.tcl,build/reduced/%.spice,$(wildcard layout/*.tcl))
PYTHON_EXE ?= python3
RECORD_CORNERS := tt slow_cold slow_hot fast_cold
RECORD_JOBS ?= 4
RECORD_FITS := $(patsubst %,build/records/%/fitted,$(RECORD_CORNERS))
MISMATCH_PHASES := 0,45,90,135,180,225,270,315

.PHONY: all deps sizing typical pytest layout extract model model-records mismatch hp-records hp-crossings stop-crossings cosim layout-png flow signoff test clean FORCE

all: test

# install the Python packages the scripts import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# size the switch and load network
sizing: deps
	@mkdir -p build
	$(PYTHON) -m becsynth.classe design --frequency 1.95e9 --vdc 0.8 --load 35 \
	    --r-on 1.30 --c-oss 1.17e-12 --l-gnd 0.2e-9 --q-ind 15 --loaded-q 1.2 \
	    --feed-ratio 0.75 --isat 0.123 --json build/sizing.json

# whole circuit at the typical corner, with the drawn blocks extracted
typical: sizing layout extract
	$(SIGNOFF) sim signoff/pa.toml pa_tran --corner tt --at vdrain=0.8,0.9 --at drive_dbm=0 --at vswr=1 --at load_deg=0

# drawn blocks, one Magic script a block
layout: $(LAYOUTS)

# Magic exits 0 after a Tcl error, so the old GDS goes first and a script that
# stops early leaves no file behind.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written" >&2; exit 1; }

# extracted blocks with their drawn fingers merged into the schematic's devices
# The kit's MOS models hold per-device terms (gate resistance, fringe) that a
# netlist of single fingers would count once a finger.
extract: $(REDUCED)

build/reduced/%.spice: build/layout/%.gds circuits/%.spice signoff/extract/blocks.toml layout/reduce.py
	@mkdir -p build/reduced
	$(SIGNOFF) extract signoff/extract/blocks.toml $*
	$(PYTHON) layout/reduce.py build/extracted/$*.spice circuits/$*.spice $@

# Verilog-A model
model: build/models/pa_model.osdi

build/models/pa_model.osdi: models/pa_model.va
	@mkdir -p build/models
	openvaf $< -o $@

# Long records on the model, too long for CI: model_cmp fits the model on the
# extracted core at each corner, then the model runs against the drain supply
# and the load (doc/model_records.md, doc/plot_model_records.png)
model-records: layout extract model deps
	$(MAKE) --no-print-directory -j $(RECORD_JOBS) $(RECORD_FITS)
	$(PYTHON) -m becsynth.modelrecords --runs build/records --corners $(RECORD_CORNERS) --jobs $(RECORD_JOBS) \
	    --work build/records/model --out doc/model_records.md --plot doc/plot_model_records.png

build/records/%/fitted: FORCE
	@mkdir -p build/records
	$(SIGNOFF) sim signoff/pa.toml model_cmp --corner $* --out build/records/$* > build/records/$*.log 2>&1 || { tail -20 build/records/$*.log; exit 1; }
	touch $@

FORCE:

# 3:1 load at eight phases and every corner, too long for CI; signoff/pa.toml
# holds three of the phases at fast_cold (doc/mismatch.md). signoff sim exits
# 1 when a base row misses into the mismatched load, so its status is only
# reported, and becsynth.mismatch fails on any figure that a run did not give.
mismatch: layout extract deps
	@mkdir -p build/mismatch
	for corner in $(RECORD_CORNERS); do \
	    echo "mismatch: $$corner"; \
	    $(SIGNOFF) sim signoff/pa.toml pa_tran --corner $$corner --at vdrain=0.9 --at drive_dbm=0 --at vswr=3 \
	        --at load_deg=$(MISMATCH_PHASES) --out build/mismatch/$$corner > build/mismatch/$$corner.log 2>&1 \
	        || echo "mismatch: $$corner has rows over their limits or runs that failed (build/mismatch/$$corner.log)"; \
	done
	$(PYTHON) -m becsynth.mismatch --runs build/mismatch --corners $(RECORD_CORNERS) --out doc/mismatch.md

# high-power mode's long records, too long for CI: the detector with 10
# mismatch samples and 3:1 at eight phases, at every corner
HP_CROSSINGS := ss_bcs_hot ss_bcs_cold ff_wcs_cold ff_wcs_hot ff_hot_low ff_hot_high

hp-records: layout extract deps
	@mkdir -p build/hp_records/detector build/hp_records/mismatch
	for corner in $(RECORD_CORNERS); do \
	    echo "hp-records: detector at $$corner"; \
	    $(SIGNOFF) sim signoff/records/pa_hp_records.toml det_acc_hp --corner $$corner \
	        --out build/hp_records/detector/$$corner > build/hp_records/detector/$$corner.log 2>&1 \
	        || echo "hp-records: $$corner has detector runs over the limit or that failed (build/hp_records/detector/$$corner.log)"; \
	    echo "hp-records: 3:1 at $$corner"; \
	    $(SIGNOFF) sim signoff/pa_hp.toml pa_tran_hp --corner $$corner --at vdrain=1.6 --at drive_dbm=0 --at vswr=3 \
	        --at load_deg=$(MISMATCH_PHASES) --out build/hp_records/mismatch/$$corner > build/hp_records/mismatch/$$corner.log 2>&1 \
	        || echo "hp-records: $$corner has rows over their limits or runs that failed (build/hp_records/mismatch/$$corner.log)"; \
	done
	$(PYTHON) -m becsynth.mismatch --mode hp --runs build/hp_records/mismatch --corners $(RECORD_CORNERS) --out doc/mismatch_hp.md
	$(PYTHON) -m becsynth.hprecords --runs build/hp_records/detector --corners $(RECORD_CORNERS) --out doc/detector_hp.md

# a carrier that stops or fades with pa_en high, both tops at the crossings, run once
stop-crossings: layout extract deps
	@mkdir -p build/stop_crossings
	for corner in $(HP_CROSSINGS); do \
	    echo "stop-crossings: $$corner"; \
	    $(SIGNOFF) sim signoff/crossings/hp.toml carrier_stop --corner $$corner --at vdrain=0.9 --at fade_ns=0,20 \
	        --out build/stop_crossings/$$corner > build/stop_crossings/$$corner.log 2>&1 \
	        || echo "stop-crossings: $$corner failed (build/stop_crossings/$$corner.log)"; \
	    $(SIGNOFF) sim signoff/crossings/hp.toml carrier_stop_hp --corner $$corner --at vdrain=1.6 --at fade_ns=0,20 \
	        --out build/stop_crossings/$${corner}_hp > build/stop_crossings/$${corner}_hp.log 2>&1 \
	        || echo "stop-crossings: $$corner high-power mode failed (build/stop_crossings/$${corner}_hp.log)"; \
	done

# high-power mode at the crossings of passive and transistor corners, run once
hp-crossings: layout extract deps
	@mkdir -p build/hp_crossings
	for corner in $(HP_CROSSINGS); do \
	    echo "hp-crossings: $$corner"; \
	    $(SIGNOFF) sim signoff/crossings/hp.toml pa_tran_hp no_drive_hp --corner $$corner --at vdrain=1.4,1.5,1.6 \
	        --out build/hp_crossings/$$corner > build/hp_crossings/$$corner.log 2>&1 \
	        || echo "hp-crossings: $$corner failed (build/hp_crossings/$$corner.log)"; \
	done

# controller compiled for the ctrl_cosim bench
cosim: build/cosim/pa_ctrl_cosim.vvp

build/cosim/pa_ctrl_cosim.vvp: tb/pa_ctrl_cosim.sv rtl/pa_ctrl.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ tb/pa_ctrl_cosim.sv rtl/pa_ctrl.sv

# pictures of the drawn blocks for the docs
layout-png: $(LAYOUTS)
	for gds in $(LAYOUTS); do \
	    $(PYTHON_EXE) layout/render.py $$gds $(LAYER_PROPS) doc/layout_$$(basename $$gds .gds).png || exit 1; \
	done

# controller through the stock OpenROAD flow
flow:
	$(PYTHON) flow/run_flow.py

pytest: deps
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration, then the open items
signoff: layout extract model cosim
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
