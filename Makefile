SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: pattern test unit signoff generated corners writetrip benchmark clean

# MAIN JOB
pattern: generated
	$(SIGNOFF) sim signoff/sram64x4.toml pattern --corner typical --samples 0
	@sed -n '/^cycle  word/,/^write_read_ok/p' build/signoff/sram64x4.sim.pattern/spec/pattern/typical/post.log

# TESTS
test: unit generated signoff

unit:
	$(PYTHON) -m pytest -q tests

generated:
	mkdir -p build
	$(PYTHON) benches/gen_pattern.py build/pattern.sp
	cmp build/pattern.sp benches/pattern.sp

signoff:
	@status=0; for config in $(RUNS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# LONGER SWEEPS
corners: generated
	$(SIGNOFF) sim signoff/sram64x4.toml pattern --corner slow,fast,sf_cold,fs_hot --samples 0 -j 4

# CPU time of each bench at typical, one thread; rsnm and wmargin have only mismatch rows, so they
# run two samples and their time is for both
BENCHES := pattern nbl access power leakage decode saoffset
SAMPLED := rsnm wmargin
benchmark: generated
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

writetrip:
	for corner in typical slow fast sf_cold fs_hot; do \
	  $(SIGNOFF) sim signoff/sram64x4.toml writetrip_static --corner $$corner --samples 0 || exit 1; \
	  $(SIGNOFF) sim signoff/sram64x4.toml writetrip_dynamic --corner $$corner --samples 0 || exit 1; \
	done
	for vdd in 1.08 1.32; do \
	  $(SIGNOFF) sim signoff/sram64x4.toml writetrip_static --corner sf_cold --at temp=125 --at vdd=$$vdd --samples 0 || exit 1; \
	  $(SIGNOFF) sim signoff/sram64x4.toml writetrip_dynamic --corner sf_cold --at temp=125 --at vdd=$$vdd --samples 0 || exit 1; \
	done
