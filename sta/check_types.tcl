# Recovery, removal and clock pulse-width checks of one library on the reset-heavy design

set liberty $::env(YAGELIB_LIB)
set netlist $::env(YAGELIB_NETLIST)
set top $::env(YAGELIB_TOP)
set period $::env(YAGELIB_PERIOD)
set input_delay $::env(YAGELIB_INPUT_DELAY)
set slew $::env(YAGELIB_SLEW)

# Read and link
read_liberty $liberty
read_verilog $netlist
link_design $top

# Every input but the clock is launched by the clock, and every edge has the design's slew
create_clock -name clk -period $period [get_ports clk]
set_clock_transition $slew [get_clocks clk]
set inputs {}
foreach port [all_inputs] {
    if {[get_full_name $port] ne "clk"} {
        lappend inputs $port
    }
}
set_input_delay $input_delay -clock clk $inputs
set_input_transition $slew [all_inputs]

# report_check_types prints only the worst recovery and removal path, so every endpoint is listed
# here as well
puts "== asynchronous checks"
report_checks -path_group asynchronous -path_delay min_max -group_path_count 1000 -format end -digits 4
puts "== worst asynchronous checks"
report_check_types -recovery -removal -format end -digits 4
puts "== pulse width checks"
report_check_types -min_pulse_width -max_count 1000 -digits 4
puts "== end"
