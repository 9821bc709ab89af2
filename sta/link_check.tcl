# Link check of shift4

set liberty $::env(YAGELIB_LIB)
set netlist $::env(YAGELIB_NETLIST)

# Read and link
read_liberty $liberty
read_verilog $netlist
link_design shift4

# Constrain the ports
create_clock -name clk -period 2 [get_ports clk]
set_input_delay 0.2 -clock clk [get_ports {din rst_n}]

# Report every check type
puts "== check types"
report_check_types -verbose -max_count 100

# List the asynchronous checks of every flop
# report_check_types shows only the worst recovery and removal path, so each flop is counted here.
puts "== asynchronous checks"
report_checks -path_group asynchronous -path_delay min_max -group_path_count 100 -format short

# List the instances
puts "== instances"
foreach instance [get_cells *] {
    puts "instance [get_full_name $instance] [get_property $instance ref_name]"
}
puts "== end"
