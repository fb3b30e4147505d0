# qosc: trimmed 2 MHz quadrature sine source on SKY130
SIGNOFF ?= signoff
CONFIG := signoff/qosc.toml
export TMPDIR ?= /tmp

.PHONY: all rtl layout flow test typical signoff ccode pushing crossings linearity yield plots clean

all: rtl layout test

# logic built from source: the search, the model and the Icarus harness,
# and a synthesis of the search
rtl: build/rtl/harness.vvp build/rtl/trim_sar.stat

build/rtl/harness.vvp: rtl/trim_sar.sv model/qosc_model.sv model/trim_harness.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/trim_sar.stat: rtl/trim_sar.sv
	mkdir -p build/rtl
	yosys -q -p "read_slang $<; synth -top trim_sar; tee -o $@ stat"

# the drawn all-pass core, from the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/allpass.gds

build/layout/allpass.gds: layout/allpass.tcl layout/place.tcl layout/top.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/allpass.tcl > magic.log 2>&1
	grep -q "^allpass:" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }

# trim_sar through the kit's stock OpenROAD flow into build/flow
flow:
	sh flow/run.sh

test:
	tclsh tests/run.tcl

# the trimmed macro at typical in each mode: a trim and an enable step with
# agc low, then with agc high, at tt and 1.8 V with no mismatch samples; the
# bench's log is followed so that each simulation's start and end show
TYPICAL_LOG := build/typical/spec/typical/tt/command.log
typical:
	rm -rf build/typical
	mkdir -p build/typical
	$(SIGNOFF) sim $(CONFIG) typical --corner tt --samples 0 --out build/typical > build/typical.txt 2>&1 & \
	pid=$$!; shown=0; \
	while kill -0 $$pid 2>/dev/null; do \
		sleep 5; \
		if [ -f $(TYPICAL_LOG) ]; then lines=$$(wc -l < $(TYPICAL_LOG)); sed -n "$$((shown + 1)),$${lines}p" $(TYPICAL_LOG); shown=$$lines; fi; \
	done; \
	wait $$pid; status=$$?; \
	[ -f $(TYPICAL_LOG) ] && sed -n "$$((shown + 1)),\$$p" $(TYPICAL_LOG); \
	cat build/typical.txt; exit $$status

signoff:
	$(SIGNOFF) run $(CONFIG)

# the condition-code sweep behind doc/condition_code.rst (outside CI)
ccode:
	$(SIGNOFF) sim tools/ccode.toml ccode_sweep --corner tt,ss_cold,ff_hot

# frequency against supply at the trimmed code (outside CI, for the datasheet)
pushing:
	mkdir -p build/pushing
	$(SIGNOFF) sim tools/pushing.toml pushing --corner tt,ss_cold,ff_hot -j 2 --out build/pushing/runs > build/pushing/figures.txt; \
	status=$$?; cat build/pushing/figures.txt; exit $$status

# each block's shortest bench at the process, supply and temperature
# crossings (outside CI); CROSSINGS="ss_1v62_hot ..." runs some of them
crossings:
	tclsh tools/crossings.tcl $(CROSSINGS)

# frequency at every code at tt beside the model from the trim at tt
# (outside CI); the trim runs beside two of the code runs
CODES := $(shell seq -s, 0 31)
linearity: layout
	rm -rf build/linearity
	mkdir -p build/linearity
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --at temp=27 --at vdd=1.8 --samples 0 --out build/linearity/trim > build/linearity/trim.txt 2>&1 & \
	trim=$$!; \
	$(SIGNOFF) sim tools/records.toml code_freq --corner tt --at code=$(CODES) --samples 0 -j 2 --out build/linearity/codes > build/linearity/codes.txt 2>&1; \
	codes=$$?; wait $$trim; trim=$$?; \
	[ $$codes -eq 0 ] || echo "linearity: code runs exited $$codes (build/linearity/codes.txt)"; \
	[ $$trim -eq 0 ] || echo "linearity: trim run exited $$trim (build/linearity/trim.txt)"; \
	tclsh tools/linearity.tcl build/linearity
	tclsh tools/plots.tcl freq_code

# the search on 1,000 model parts spread as the characterisation runs at the
# corners and over 20 mismatch samples at tt (outside CI)
yield: layout
	rm -rf build/yield
	mkdir -p build/yield
	$(SIGNOFF) sim tools/records.toml characterise --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/yield/corners > build/yield/corners.txt 2>&1
	$(SIGNOFF) sim tools/records.toml characterise --corner tt --samples 20 -j 3 --out build/yield/mismatch > build/yield/mismatch.txt 2>&1
	tclsh tools/yield.tcl 1000 1

# every plot from the run folders; PLOT_ARGS="-wave DIR ..." names other ones
plots: layout
	tclsh tools/plots.tcl $(PLOT_ARGS)
	$(PYTHON_EXE) tools/layout_plot.py build/layout/allpass.gds doc/plots/allpass_layout.png

clean:
	rm -rf build
