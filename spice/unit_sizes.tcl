set unit_model sg13_hv_pmos

# Sizes in um, read by the netlist and layout scripts of the array and of the bias
set source_width 2.5            ;# W*L = 10 um2 for matching, moderate overdrive
set source_length 4
set cascode_width 5             ;# wide for a low overdrive
set cascode_length 1
set reference_units 8           ;# unit sources and cascodes of the bias reference
