# ------------------------------------------------------------------------------
# Makefile  Build, test and sign-off targets of Flodex
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= tt_1p20V_27C
CONFIG  := signoff/flodex.toml
RTL     := rtl/flodex_sar.sv rtl/flodex_cosim.sv
COSIM   := build/cosim/flodex_cosim.so
GDS     := build/gds/flodex_filter.gds
PNG     := doc/flodex_filter_layout.png

# KLayout's Python writes the kit's PCells and the picture.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all cosim tables layout deps convert loop-error cost test signoff clean

all: cosim tables layout

# ==============================================================================
# Logic for d_cosim
# ==============================================================================

# vlnggen names its library after the first .v file, and these are .sv, so it
# writes a hidden .so that is renamed here.
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

cosim: $(COSIM)

# ==============================================================================
# Sizing tables
# ==============================================================================

tables: build/tables/.done

build/tables/.done: scripts/gmid_tables.py scripts/comparator_table.py spice/flodex_comparator.spice signoff/flodex.limits.toml
	$(PYTHON) scripts/gmid_tables.py --out build/tables
	$(PYTHON) scripts/comparator_table.py --out build/tables
	touch $@

# ==============================================================================
# Filter core layout
# ==============================================================================

$(GDS): layout/flodex_filter.py layout/pcell.py spice/flodex_filter.spice spice/flodex_ota.spice
	PYTHON_EXE=$(KLAYOUT_PYTHON) $(PYTHON) layout/flodex_filter.py --out $@

$(PNG): $(GDS) layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py $(GDS) $@ 900

layout: $(GDS) $(PNG)

# ==============================================================================
# Runs
# ==============================================================================

# A short conversion of +0.3 FS at one corner, with codes and figures.
convert: cosim
	signoff sim $(CONFIG) power --corner $(CORNER)

# Closed-loop filter error e(n) = vf(n) - g1 Vt(n) - g2 Vt(n-1), 24 conversions
# of the adc_sine tone; its configuration stays outside signoff/, out of CI.
loop-error: cosim
	signoff sim diagnostics/loop.toml loop_error --corner $(CORNER)

# CPU time per conversion of a two-conversion deck, and the residue error
# that integration adds against a reltol 1e-5 run, at four tolerances and
# each corner, outside CI. The filter core is the extracted one.
COST_CORNERS := tt_1p20V_27C ss_1p08V_m40C ff_1p32V_85C

cost: cosim $(GDS)
	for corner in $(COST_CORNERS); do \
	  signoff sim diagnostics/cost.toml cost --corner $$corner -j 1 --out build/signoff/cost_$$corner || exit 1; \
	done

# Each block's shortest bench at the supply, temperature and RC crossings of
# diagnostics/crossings.toml, one run at a time, outside CI. Every run goes
# ahead after a miss, and the target fails at the end if any run failed.
CROSSINGS        := ss_1p08V_m40C ss_1p32V_m40C ff_1p08V_85C ss_rcbcs_1p20V_27C ff_rcwcs_1p20V_27C
CROSSING_BENCHES := comparator startup ota_loop sampling impulse leak

.PHONY: crossings
crossings:
	@mkdir -p build/signoff/crossings; \
	failed=0; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    out=build/signoff/crossings/$$bench.$$corner; \
	    samples=; [ $$bench = impulse ] && samples="--samples 0"; \
	    echo "== $$bench at $$corner"; \
	    /usr/bin/time -f "cpu_s = %U user + %S system" -o $$out.cpu \
	      signoff sim diagnostics/crossings.toml $$bench --corner $$corner -j 1 --out $$out $$samples \
	      || failed=1; \
	    cat $$out.cpu; \
	  done; \
	done; \
	exit $$failed

# adc_sine at the slow and fast corners, whole converter with the extracted
# core, outside CI; about 40 CPU-minutes a run.
SINE_CORNERS := ss_1p08V_m40C ff_1p32V_85C

.PHONY: sine-corners
sine-corners: cosim $(GDS)
	for corner in $(SINE_CORNERS); do \
	  signoff sim diagnostics/floor.toml adc_sine -D reltol=1e-4 --corner $$corner -j 1 \
	    --out build/signoff/sine_$$corner || exit 1; \
	done

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
