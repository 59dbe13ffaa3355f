# run as: sta -no_init -no_splash -exit tools/sequencer_sdf.tcl, with LIBERTY, NETLIST, SDF and EDGES set

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design sequencer

# loads in pF: a phase driver's input, a weight-unit select line with its wire, and the bench's valid load
set_load 0.0127 [get_ports {ld_a* ld_b* rd_a rd_b eq}]
set_load 0.028 [get_ports sel*]
set_load 0.2 [get_ports valid]

# the clock arrives through 100 ohm with 0.2 ns edges
set_input_transition 0.2 [all_inputs]

write_sdf -divider . -include_typ -no_timestamp -digits 4 $::env(SDF)

# output edges, 20 to 80 percent in ns, as the Liberty gives them at these loads
set edges [open $::env(EDGES) w]
puts $edges "port rise_ns fall_ns"
foreach port [all_outputs] {
  puts $edges "[get_full_name $port] [get_property $port slew_max_rise] [get_property $port slew_max_fall]"
}
close $edges
