#!/usr/bin/env -S sta -no_init -no_splash -threads 1 -exit

# design
read_liberty $::env(ZIRC_LIBERTY)
read_verilog $::env(ZIRC_NETLIST)
link_design wire_top

# parasitics
read_spef $::env(ZIRC_SPEF)

# reduced pi models
set_delay_calculator dmp_ceff_elmore
sta::find_delays

# wire capacitance
set net [get_nets wire]
set scene [sta::cmd_scene]
foreach min_max {min max} {
  set farads [$net wire_capacitance $scene $min_max]
  puts [format "zirc wire_capacitance_%s_ff %.9f" $min_max [expr {$farads * 1e15}]]
}

# pins of the wire
set drivers [sta::net_driver_pins $net]
set loads [sta::net_load_pins $net]
puts "zirc driver_count [llength $drivers]"
puts "zirc load_count [llength $loads]"

# annotated driver
foreach driver $drivers {
  set carried 1
  foreach min_max {min max} {
    foreach rise_fall {rise fall} {
      if {[llength [sta::find_pi_elmore $driver $rise_fall $min_max]] != 3} {
        set carried 0
      }
    }
  }
  puts "zirc annotated [get_full_name $driver] $carried"
}

# annotated load
foreach load $loads {
  set carried [expr {[llength $drivers] > 0}]
  foreach driver $drivers {
    foreach min_max {min max} {
      foreach rise_fall {rise fall} {
        if {!([sta::find_elmore $driver $load $rise_fall $min_max] > 0)} {
          set carried 0
        }
      }
    }
  }
  puts "zirc annotated [get_full_name $load] $carried"
}
