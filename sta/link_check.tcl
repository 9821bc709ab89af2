# Link check of a storage cell design

set liberty $::env(YAGELIB_LIB)
set netlist $::env(YAGELIB_NETLIST)
set top shift4
if {[info exists ::env(YAGELIB_TOP)]} {
    set top $::env(YAGELIB_TOP)
}
set clock_port clk
if {[info exists ::env(YAGELIB_CLOCK)]} {
    set clock_port $::env(YAGELIB_CLOCK)
}

# Read and link
read_liberty $liberty
read_verilog $netlist
link_design $top

# Constrain the ports
create_clock -name clk -period 2 [get_ports $clock_port]
set inputs {}
foreach port [all_inputs] {
    if {[get_full_name $port] ne $clock_port} {
        lappend inputs $port
    }
}
set_input_delay 0.2 -clock clk $inputs

# List every recovery and removal endpoint
# report_check_types shows only the worst recovery and removal path, so every pin is listed here.
puts "== asynchronous checks"
report_checks -path_group asynchronous -path_delay min_max -group_path_count 100 -format end

# List every pulse width check
puts "== pulse width checks"
report_check_types -min_pulse_width -max_count 100

# List the instances
puts "== instances"
foreach instance [get_cells *] {
    puts "instance [get_full_name $instance] [get_property $instance ref_name]"
}
puts "== end"
