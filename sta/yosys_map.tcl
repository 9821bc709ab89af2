# Storage cell mapping

yosys -import

# Read inputs from the environment
set liberty $::env(YAGELIB_LIB)
set netlist $::env(YAGELIB_OUT)
set design designs/shift4.v
if {[info exists ::env(YAGELIB_DESIGN)]} {
    set design $::env(YAGELIB_DESIGN)
}
set top shift4
if {[info exists ::env(YAGELIB_TOP)]} {
    set top $::env(YAGELIB_TOP)
}
set excluded {}
if {[info exists ::env(YAGELIB_DONT_USE)]} {
    set excluded $::env(YAGELIB_DONT_USE)
}
set stem [file rootname $netlist]

# Synthesise to generic cells
# The latch designs instantiate Yosys's own latch cells, because an inferred latch draws a
# warning. Reading with -icells makes those names the internal cell types.
read_verilog -icells $design
synth -top $top -flatten
tee -q -o ${stem}_generic.json stat -json

# Map the flops and latches
# No abc -liberty follows, because the library holds no combinational cells.
# The design has no logic outside its storage cells, so nothing generic should be left.
# Cells named in YAGELIB_DONT_USE are kept out, so that the caller can force one cell at a time.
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
