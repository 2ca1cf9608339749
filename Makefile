# hydro-ramp: make (venv and every view), make test (tests, geometry checks, signoff, pending list).
PYTHON ?= python3
VENV ?= .venv
VPY := $(VENV)/bin/python
BUILD ?= build
export KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONDONTWRITEBYTECODE := 1
CONFIGS := $(wildcard signoff/primitives.toml signoff/sweep.toml signoff/adc_core.toml)
CASES := tests/cases
SWEEP := $(basename $(notdir $(wildcard $(CASES)/*/*.json)))

.PHONY: all venv views commit-views check-geometry pytest signoff test mc crossings studies gmid pictures clean distclean

all: venv views

# The venv: required packages, then Hdl21 as a step of its own; where Hdl21 does not install, the netlists
# take the plain path. Remade when PYTHON changes or an install did not finish.
venv:
	@tools/venv.sh $(PYTHON) $(VENV)

# Netlists, GDS, expectations and LEF of the catalogue under $(BUILD)/, and of the generator's sweep (the record
# files under tests/cases) under $(BUILD)/sweep/, each with its report.json. Views are moved into place only
# when every view of every cell is made.
views: venv
	$(VPY) -m hydroramp.views --out $(BUILD)
	$(VPY) -m hydroramp.views --cases $(CASES) --out $(BUILD)/sweep

# Copy the built SPICE and LEF views to the committed cells/ and lef/ (signoff's rebuilt holds them equal).
commit-views: views
	cp build/cells/*.spice cells/
	cp build/lef/*.lef lef/

check-geometry: venv
	@rc=0; \
	$(VPY) -m hydroramp.checks.geometry --gds $(BUILD)/gds || rc=1; \
	$(VPY) -m hydroramp.checks.geometry --gds $(BUILD)/sweep/gds --cases $(CASES) $(SWEEP) || rc=1; \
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
	@rc=0; for cb in $(MC_BENCHES); do signoff sim $${cb%%:*} $${cb#*:} --samples $(N) || rc=1; done; \
	signoff sim signoff/adc_core.toml ota_ac --corner tt --at vout=0.28 --samples $(N) || rc=1; \
	exit $$rc

# Corner crossings outside CI: the primitive, OTA and pedestal benches fast and slow at 125 °C on a 1.14 V supply, and the
# passives against the transistors (signoff/crossings.toml, signoff/crossings_core.toml), all extracted.
# crossings.toml holds only the locked rows, so the output voltages of the own mirror rows are given here.
CROSSING_BENCHES := pair_dc pair_dc_n pair_dc_p4 mirror_dc mirror_dc_p2 mirror_dc_n mirror_dc_n4
crossings: views
	@rc=0; for b in $(CROSSING_BENCHES); do \
		case $$b in mirror_dc_*) at="--at vout=0.3,0.9";; *) at="";; esac; \
		signoff sim signoff/primitives.toml $$b --corner fast_hot --at temp=125 --at vdd=1.14 || rc=1; \
		signoff sim signoff/primitives.toml $$b --corner slow_cold --at temp=125 --at vdd=1.14 || rc=1; \
		signoff sim signoff/crossings.toml $$b --corner slow_cold_passives_fast $$at || rc=1; \
		signoff sim signoff/crossings.toml $$b --corner fast_hot_passives_slow $$at || rc=1; \
	done; \
	for c in fast_hot slow_cold; do \
		signoff sim signoff/adc_core.toml ota_ac --corner $$c --at temp=125 --at vdd=1.14 --at vout=0.3,0.9 || rc=1; \
		signoff sim signoff/adc_core.toml ota_loop --corner $$c --at temp=125 --at vdd=1.14 || rc=1; \
		signoff sim signoff/adc_core.toml pedestal --corner $$c --at temp=125 --at vdd=1.14 || rc=1; \
	done; \
	for c in slow_cold_passives_fast fast_hot_passives_slow; do \
		signoff sim signoff/crossings_core.toml ota_ac --corner $$c --at vout=0.3,0.9 || rc=1; \
		signoff sim signoff/crossings_core.toml ota_loop --corner $$c || rc=1; \
		signoff sim signoff/crossings_core.toml pedestal --corner $$c || rc=1; \
	done; \
	exit $$rc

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

# The gm/ID tables of sg13_lv_nmos and sg13_lv_pmos under data/gmid, from ngspice sweeps at tt, slow_cold and
# fast_hot (doc/gmid.md). Committed, and not part of make test.
gmid:
	python3 design/gmid_tables.py

# The OTA's layout as a small picture for its datasheet, doc/ota_layout.png, in the kit's layer colours
# (tools/layout_png.py). Committed, and not part of make test.
pictures: views
	$(KLAYOUT) -zz -r tools/layout_png.py -rd gds=$(BUILD)/gds/ota.gds -rd png=doc/ota_layout.png -rd width=1200

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV)
