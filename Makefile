COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/decoder_cosim.so
COSIM_PORTS := therm_a therm_b therm_c therm_d therm_e therm_f therm_g therm_h

.PHONY: cosim decoder

# LOGIC
decoder:
	tclsh benches/decoder.tcl

# CO-SIMULATION LIBRARY
cosim: $(COSIM_LIB) benches/decoder_cosim.spice

benches/decoder_cosim.spice: benches/decoder_cosim.tcl
	tclsh benches/decoder_cosim.tcl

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
