SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/decoder_cosim.so
COSIM_PORTS := therm_a therm_b therm_c therm_d therm_e therm_f therm_g therm_h
GENERATED := spice/surestair.spice benches/staircase_codes.spice spice/unit_array.spice spice/bias.spice benches/harness.spice \
	benches/step_codes.spice benches/glitch_codes.spice benches/sine_codes.spice \
	benches/drain_sources.spice benches/decoder_cosim.spice benches/unit_replica.spice benches/modes_codes.spice

.PHONY: all netlists generated cosim layout picture crossings plots decoder flow measurements signoff test sine step clean

all: netlists cosim layout

# NETLISTS
# Every generated netlist is written again from its script. In CI the committed
# copies must equal what the scripts write.
netlists:
	tclsh spice/unit_array.tcl
	tclsh spice/bias.tcl
	tclsh spice/surestair.tcl
	tclsh benches/stimulus.tcl
	tclsh benches/modes.tcl
	tclsh benches/drain_sources.tcl
	tclsh benches/unit_replica.tcl
	tclsh benches/decoder_cosim.tcl

generated: netlists
	git diff --exit-code -- $(GENERATED)

# LAYOUT
# Every drawn block is drawn again on every call, so that a patched script or a
# new size always reaches its GDS. Magic carries on after a script error, so a
# missing GDS is what fails the build. DRAWN may name some blocks only.
MAGIC_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech
DRAWN := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
DRAWN := $(filter-out rules,$(DRAWN))

layout:
	mkdir -p build/layout
	@for cell in $(DRAWN); do \
		rm -f build/layout/$$cell.gds; \
		magic -dnull -noconsole -T $(MAGIC_TECH) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
		if ! test -s build/layout/$$cell.gds; then echo "layout/$$cell.tcl wrote no GDS (build/layout/$$cell.log)" >&2; exit 1; fi; \
		tail -n 1 build/layout/$$cell.log; \
	done

picture: layout
	@for cell in $(DRAWN); do \
		klayout -zz -r layout/picture.py -rd gds=build/layout/$$cell.gds -rd png=doc/$$cell.png || exit 1; \
	done

# DATASHEET PLOTS
# Drawn from the records of earlier runs, outside CI. PLOTS picks some of
# step, glitch, linearity and spectrum, and all four are drawn when it is empty.
PLOTS :=

plots:
	tclsh tools/plots.tcl $(PLOTS)

# LOGIC
decoder:
	tclsh benches/decoder.tcl

# The decoder through the stock flow, in build/flow.
flow:
	tclsh flow/run.tcl

# CO-SIMULATION LIBRARY
cosim: $(COSIM_LIB)

# vlnggen names its library after the first .v source, so the wrapper is
# linked in under that extension. The port check guards the order of the
# output words, which vlnggen takes from the Verilator header.
$(COSIM_LIB): benches/decoder_cosim.sv rtl/decoder.sv
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../benches/decoder_cosim.sv $(COSIM_DIR)/decoder_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module decoder_cosim --x-initial 0 \
		decoder_cosim.v ../../rtl/decoder.sv > vlnggen.log 2>&1
	test "$$(grep -o 'VL_DATA([^)]*)' $(COSIM_DIR)/decoder_cosim_obj_dir/inputs.h)" = "VL_DATA(16,inputs,11,0)"
	test "$$(grep -o 'therm_[a-h]' $(COSIM_DIR)/decoder_cosim_obj_dir/outputs.h | xargs)" = "$(COSIM_PORTS)"
	test -f $@

# CROSSINGS
# Each block's shortest bench once at every crossing of the specification's
# ranges, outside CI; the record in doc/crossings.md is committed, misses too.
crossings: all
	tclsh tools/crossings.tcl

# TESTS
measurements:
	tclsh tests/all.tcl

# The whole sign-off run of every configuration; only a last line of SIGNOFF PASS
# signs off. The configurations run side by side, each on its own share of runs,
# because signoff otherwise gives every run all the cores. surestair gets more runs
# than the machine has cores, so that its long records start at once instead of
# queueing behind short runs in row order; the bench time-outs are sized for that.
# Every configuration in signoff/ must have a share.
SHARES := surestair:14 crossings:3 unit_array:1 load:1 bias:1 dac_cell:1 clock_driver:1
CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))

signoff: all
	mkdir -p build
	@for config in $(CONFIGS); do \
		case " $(SHARES) " in *" $$config:"*) ;; *) echo "signoff/$$config.toml has no share in SHARES" >&2; exit 1;; esac; \
	done
	status=0; pids=; \
	for share in $(SHARES); do \
		config=$${share%%:*}; \
		signoff run -j $${share##*:} signoff/$$config.toml > build/$$config.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for share in $(SHARES); do echo "== signoff run signoff/$${share%%:*}.toml"; cat build/$${share%%:*}.log; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# CI also checks that every committed generated netlist equals its script's output.
ifeq ($(CI),true)
test: generated
endif
test: all measurements signoff

# WHOLE MACRO AT TYPICAL
# signoff starts the bench command in a process group of its own, where an interrupt
# from the terminal never arrives, so signoff runs in the background and the recipe's
# shell ends every process below it on an interrupt. The sine prints its progress
# once a minute until the shell ends.
SUPERVISED = $(1) & run=$$!; trap 'tclsh tools/stop.tcl $$run; exit 130' INT TERM HUP; wait $$run

sine: all
	tclsh tools/progress.tcl build/signoff/surestair.sim.sine sine $$$$ & \
	$(call SUPERVISED,signoff sim signoff/surestair.toml sine --corner tt)

step: all
	$(call SUPERVISED,signoff sim signoff/surestair.toml step --corner tt)

clean:
	rm -rf build
