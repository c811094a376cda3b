# Read one lipole net in OpenSTA

# Take the inputs from the environment
foreach name {LIPOLE_LIBERTY LIPOLE_VERILOG LIPOLE_SPEF LIPOLE_TOP LIPOLE_NET LIPOLE_SINKS
        LIPOLE_CALCULATOR LIPOLE_SLEW} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        puts "Error: lipole read_net needs $name in the environment"
        exit 1
    }
}

# Read the kit Liberty, the netlist and the net's parasitics
foreach library $::env(LIPOLE_LIBERTY) { read_liberty $library }
read_verilog $::env(LIPOLE_VERILOG)
link_design $::env(LIPOLE_TOP)
read_spef $::env(LIPOLE_SPEF)
set_delay_calculator $::env(LIPOLE_CALCULATOR)

# Constrain the one path from the driver's input to every receiver's output
create_clock -name virtual -period 10000
set_input_delay 0 -clock virtual [get_ports in]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $::env(LIPOLE_SLEW) [get_ports in]

# Report the net and a path through every sink
puts "lipole-net $::env(LIPOLE_NET)"
report_net -digits 4 $::env(LIPOLE_NET)
foreach sink $::env(LIPOLE_SINKS) {
    puts "lipole-sink $sink"
    report_checks -through [get_pins $sink] -path_delay max -fields {input_pins} -digits 4
}
puts "lipole-done"
