# hydro-ramp: make (venv and every view), make test (tests, geometry checks, signoff, pending list).
PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONDONTWRITEBYTECODE := 1
CONFIGS := $(wildcard signoff/primitives.toml signoff/sweep.toml signoff/adc_core.toml)
CASES := tests/cases
SWEEP := $(basename $(notdir $(wildcard $(CASES)/*/*.json)))

.PHONY: all venv views commit-views check-geometry pytest signoff test mc crossings studies clean

all: venv views

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --no-cache-dir -q -r requirements.txt
	$(VPY) -m pip install --no-cache-dir -q --no-deps -e .
	touch $@

# Netlists, GDS, expectations and LEF, all under build/: the catalogue's cells, and the generator's sweep
# (the record files under tests/cases) in build/sweep/. One KLayout process draws every cell.
views: venv
	$(VPY) -m hydroramp.views --cells build/cells --report build/report.json
	$(VPY) -m hydroramp.views --cases $(CASES) --cells build/sweep/cells --report build/sweep/report.json
	$(KLAYOUT) -zz -r src/hydroramp/layout/build.py -rd gds=build/gds -rd lef=build/lef \
		-rd cases=$(CASES) -rd cases_gds=build/sweep/gds -rd cases_lef=build/sweep/lef
	$(VPY) -m hydroramp.report build/report.json

# Copy the built SPICE and LEF views to the committed cells/ and lef/ (signoff's rebuilt holds them equal).
commit-views: views
	cp build/cells/*.spice cells/
	cp build/lef/*.lef lef/

check-geometry: venv
	@rc=0; \
	$(VPY) -m hydroramp.checks.geometry --gds build/gds || rc=1; \
	$(VPY) -m hydroramp.checks.geometry --gds build/sweep/gds $(SWEEP) || rc=1; \
	exit $$rc

pytest: venv
	$(VPY) -m pytest -q -p no:cacheprovider tests

signoff:
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=1; done; exit $$rc

test: views
	@rc=0; \
	$(MAKE) --no-print-directory pytest || rc=1; \
	$(MAKE) --no-print-directory check-geometry || rc=1; \
	$(MAKE) --no-print-directory signoff || rc=1; \
	echo "== signoff/pending: open items"; grep -v '^#' signoff/pending | grep -v '^\s*$$'; \
	exit $$rc

# More mismatch samples on every offset bench (fixed seeds from signoff): make mc N=300.
N ?= 300
MC_BENCHES := signoff/primitives.toml:pair_dc signoff/primitives.toml:pair_dc_n signoff/primitives.toml:pair_dc_p4
mc: views
	@rc=0; for cb in $(MC_BENCHES); do signoff sim $${cb%%:*} $${cb#*:} --samples $(N) || rc=1; done; exit $$rc

# Corner crossings of the primitive benches, outside CI: fast and slow at 125 °C on a 1.14 V supply, and the
# passives against the transistors (signoff/crossings.toml). crossings.toml holds only the locked rows, so the
# output voltages of the own mirror rows are given here.
CROSSING_BENCHES := pair_dc pair_dc_n pair_dc_p4 mirror_dc mirror_dc_p2 mirror_dc_n mirror_dc_n4
crossings: views
	@rc=0; for b in $(CROSSING_BENCHES); do \
		case $$b in mirror_dc_*) at="--at vout=0.3,0.9";; *) at="";; esac; \
		signoff sim signoff/primitives.toml $$b --corner fast_hot --at temp=125 --at vdd=1.14 || rc=1; \
		signoff sim signoff/primitives.toml $$b --corner slow_cold --at temp=125 --at vdd=1.14 || rc=1; \
		signoff sim signoff/crossings.toml $$b --corner slow_cold_passives_fast $$at || rc=1; \
		signoff sim signoff/crossings.toml $$b --corner fast_hot_passives_slow $$at || rc=1; \
	done; exit $$rc

# Studies of the mirrors, outside CI (signoff/studies.toml): the reference mirror's operating point for the hand
# calculation of its output resistance on the schematic, the cascode bias windows of the two pmos mirrors, and
# for the nmos mirror its best cascode bias, the classic cascode beside it and a sweep of twelve nmos records.
studies: views
	@rc=0; \
	signoff sim signoff/studies.toml mirror_op --schematic --corner tt --at vout=0.3,0.9 || rc=1; \
	for c in tt slow_cold fast_hot; do \
		signoff sim signoff/studies.toml mirror_vcas --corner $$c || rc=1; \
		signoff sim signoff/studies.toml mirror_vcas_p2 --corner $$c || rc=1; \
		signoff sim signoff/studies.toml mirror_vcas_n --corner $$c || rc=1; \
		signoff sim signoff/studies.toml mirror_forms_n --schematic --corner $$c || rc=1; \
		signoff sim signoff/studies.toml mirror_sweep_n --schematic --corner $$c || rc=1; \
	done; \
	for c in fast_hot slow_cold; do \
		signoff sim signoff/studies.toml mirror_vcas --corner $$c --at temp=125 --at vdd=1.14 || rc=1; \
		signoff sim signoff/studies.toml mirror_vcas_p2 --corner $$c --at temp=125 --at vdd=1.14 || rc=1; \
	done; exit $$rc

clean:
	rm -rf build
