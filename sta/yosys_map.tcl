# Flop mapping of shift4

yosys -import

# Read inputs from the environment
set liberty $::env(YAGELIB_LIB)
set netlist $::env(YAGELIB_OUT)
if {[info exists ::env(YAGELIB_DESIGN)]} {
    set design $::env(YAGELIB_DESIGN)
} else {
    set design designs/shift4.v
}
set excluded {}
if {[info exists ::env(YAGELIB_DONT_USE)]} {
    set excluded $::env(YAGELIB_DONT_USE)
}
set stem [file rootname $netlist]

# Synthesise to generic cells
read_verilog $design
synth -top shift4 -flatten
tee -q -o ${stem}_generic.json stat -json

# Map the flops
# No abc -liberty follows, because the library holds no combinational cells.
# The design has no logic outside its flops, so nothing generic should be left.
# Cells named in YAGELIB_DONT_USE are kept out, so that the caller can force one flop cell at a time.
set options {}
foreach cell $excluded {
    lappend options -dont_use $cell
}
log "dfflibmap options: $options"
dfflibmap -liberty $liberty {*}$options
opt_clean -purge
tee -q -o ${stem}_mapped.json stat -json

# Write the mapped netlist
write_verilog -noattr -noexpr -nohex -nodec $netlist
