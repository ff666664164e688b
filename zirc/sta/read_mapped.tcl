#!/usr/bin/env -S sta -no_init -no_splash -threads 1 -exit

# design
read_liberty $::env(ZIRC_LIBERTY)
read_verilog $::env(ZIRC_NETLIST)
link_design $::env(ZIRC_TOP)

# no clock, so every path is unconstrained; the report updates the timing
report_checks -unconstrained

# arrival at each output
foreach port [all_outputs] {
  foreach end [find_timing_paths -unconstrained -to $port] {
    set last [lindex [get_property $end points] end]
    puts "zirc arrival [get_full_name [get_property $end endpoint]] [get_property $last arrival]"
  }
}
