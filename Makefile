# Class-E PA on IHP SG13G2

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps sizing typical pytest signoff test clean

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

# whole circuit at the typical corner
typical: sizing
	$(SIGNOFF) sim signoff/pa.toml pa_tran --corner tt --at vdrain=0.8,0.9

pytest: deps
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration, then the open items
signoff:
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
