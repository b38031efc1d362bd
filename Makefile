SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: pattern test unit signoff generated gds png plots corners crossings writetrip benchmark timing-table clean

# MAIN JOB
pattern: generated gds
	$(SIGNOFF) sim signoff/sram64x4.toml pattern --corner typical --samples 0
	@sed -n '/^cycle  word/,/^write_read_ok/p' build/signoff/sram64x4.sim.pattern/spec/pattern/typical/post.log

# TESTS
test: unit generated gds signoff

unit:
	$(PYTHON) -m pytest -q tests

generated:
	mkdir -p build
	$(PYTHON) benches/gen_pattern.py build/pattern.sp
	cmp build/pattern.sp benches/pattern.sp

# LAYOUT
gds:
	mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/wcol.py build/gds/wcol.gds

png: gds
	$(LAYOUT_PYTHON) layout/png.py build/gds/wcol.gds doc/wcol_layout.png

# DATASHEET PLOTS
# From the last sign-off run of sram64x4.toml and the last make vmin-sweep; matplotlib lives in a venv
# under build/.
PLOT_SPEC ?= build/signoff/sram64x4/spec
plots: png
	[ -x build/plotenv/bin/python ] || $(PYTHON) -m venv build/plotenv
	build/plotenv/bin/python -c "import matplotlib" 2>/dev/null || build/plotenv/bin/pip install --quiet matplotlib
	build/plotenv/bin/python doc/plots.py $(PLOT_SPEC) build/vmin_sweep.csv doc/plots

signoff: gds
	@status=0; for config in $(RUNS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# LONGER SWEEPS
corners: generated gds
	$(SIGNOFF) sim signoff/sram64x4.toml pattern --corner slow,fast,sf_cold,fs_hot --samples 0 -j 4

# The crossings of process, supply and temperature that the corners leave out, and the MIM corners
# swapped against the transistors, each run by the shortest bench of every block
CROSSINGS := ss_hot_low,125,1.08 ss_hot_high,125,1.32 ff_cold_low,-40,1.08 ff_hot_low,125,1.08 \
  sf_cold_high,-40,1.32 sf_hot_low,125,1.08 sf_hot_high,125,1.32 fs_cold_low,-40,1.08 \
  fs_cold_high,-40,1.32 fs_hot_high,125,1.32 ss_mim_wcs,-40,1.08 ff_mim_bcs,125,1.32
CROSSING_BENCHES ?= rsnm saoffset hold access nbl
crossings: generated gds
	mkdir -p build/crossings
	printf '%s\n' $(CROSSINGS) | tr ',' ' ' | xargs -P 3 -n 3 sh -c \
	  '$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$0 --at temp=$$1 --at vdd=$$2 \
	   --samples 3 -j 1 --out build/crossings/$$0 > build/crossings/$$0.log 2>&1; echo "$$0: exit $$?"'

# Write margin of the far cell against VDD at codes 0 and 7 at slow, nominal and shifted, for the
# datasheet's plot
.PHONY: vmin-sweep
vmin-sweep: gds
	$(SIGNOFF) sim sweeps/sweeps.toml vmin_sweep --corner slow --samples 0 --out build/vmin_sweep
	cp build/vmin_sweep/spec/vmin_sweep/slow/vmin_sweep.csv build/vmin_sweep.csv

# Setup and hold of every input class against the CLK edge, two runs at a time, about 20 minutes
TABLE_CORNERS ?= slow,fast,sf_cold
TABLE_EDGES ?= 100p,200p,300p
TABLE_JOBS ?= 2
timing-table: generated gds
	mkdir -p build
	-$(SIGNOFF) sim signoff/sram64x4.toml timing --corner $(TABLE_CORNERS) --at clk_edge=$(TABLE_EDGES) \
	  -j $(TABLE_JOBS) --out build/timing_table > build/timing_table.log 2>&1
	$(PYTHON) benches/timing_table.py build/timing_table/spec/values.csv $(TABLE_CORNERS) $(TABLE_EDGES) \
	  build/timing_table.md

# CPU time of each bench at typical, one thread; rsnm and wmargin have only mismatch rows, so they
# run two samples and their time is for both
BENCHES := pattern nbl access power leakage decode saoffset hold wcode
SAMPLED := rsnm wmargin
benchmark: generated gds
	mkdir -p build/benchmark
	for bench in $(BENCHES) $(SAMPLED); do \
	  samples=0; case " $(SAMPLED) " in *" $$bench "*) samples=2;; esac; \
	  /usr/bin/time -f "$$bench %U s user %S s system, $$samples samples" -a -o build/benchmark/cpu.txt \
	    $(SIGNOFF) sim signoff/sram64x4.toml $$bench --corner typical --samples $$samples -j 1 \
	    --out build/benchmark/$$bench > build/benchmark/$$bench.log 2>&1 || exit 1; \
	done
	cat build/benchmark/cpu.txt

clean:
	rm -rf build

writetrip: gds
	for corner in typical slow fast sf_cold fs_hot; do \
	  $(SIGNOFF) sim signoff/sram64x4.toml writetrip_static --corner $$corner --samples 0 || exit 1; \
	  $(SIGNOFF) sim signoff/sram64x4.toml writetrip_dynamic --corner $$corner --samples 0 || exit 1; \
	done
	for vdd in 1.08 1.32; do \
	  $(SIGNOFF) sim signoff/sram64x4.toml writetrip_static --corner sf_cold --at temp=125 --at vdd=$$vdd --samples 0 || exit 1; \
	  $(SIGNOFF) sim signoff/sram64x4.toml writetrip_dynamic --corner sf_cold --at temp=125 --at vdd=$$vdd --samples 0 || exit 1; \
	done

# The sense amplifier's offset samples at the two corners that CI leaves out
.PHONY: saoffset-corners
saoffset-corners: gds
	$(SIGNOFF) sim sweeps/sweeps.toml saoffset --corner slow --out build/saoffset_slow
	$(SIGNOFF) sim sweeps/sweeps.toml saoffset --corner sf_cold --out build/saoffset_sf_cold

# The trim at a supply between the shifted far cell's write Vmins, where code 0 fails, at slow
.PHONY: trim-low
trim-low: gds
	$(SIGNOFF) sim sweeps/sweeps.toml trim_low --corner slow --samples 0 --out build/trim_low
