# ROUTED BLOCK
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

proc worst_arrival { from to } {
  set worst ""
  foreach path_end [find_timing_paths -from $from -to $to -path_delay max -corner slow \
                      -group_path_count 100 -endpoint_path_count 1] {
    set arrival [get_property [lindex [get_property $path_end points] end] arrival]
    if { $worst eq "" || $arrival > $worst } {
      set worst $arrival
    }
  }
  if { $worst eq "" } {
    error "no timed path to [llength $to] outputs"
  }
  return $worst
}

# SLACK WITH DERATE
foreach corner {slow fast} {
  puts [format "slack %s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts [format "slack %s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}

# SLOW CORNER DELAYS WITHOUT DERATE
# therm is moved to the clock edge, so its arrival at sel is the delay through the block.
unset_timing_derate
set_input_delay 0 -clock p1e [get_ports {therm[*]}]
puts [format "delay therm_sel %.4f" \
        [worst_arrival [get_ports {therm[*]}] [get_ports {sel[*]}]]]
puts [format "delay p1e_output %.4f" \
        [worst_arrival [all_registers -clock_pins] [get_ports {sel[*] dout[*]}]]]
