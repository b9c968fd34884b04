# Quiet wire delay driver pin -> load pin, from the timing-edge API (report_dcalc prints
# nothing for a wire edge in OpenSTA 3.1).  Filled by urcouplingreduce/sta.py.
source {$read_script}
set scene [sta::cmd_scene]
set edges [get_timing_edges -from $from_pin -to $to_pin]
if {[llength $$edges] != 1} {
  error "expected one wire edge $from_pin -> $to_pin, found [llength $$edges]"
}
set edge [lindex $$edges 0]
# Seconds, printed with 10 significant digits; sta.py parses these lines only.
foreach arc [$$edge timing_arcs] {
  puts [format "wire_delay %s %s %.9e" [$$arc to_edge_name] max [$$edge arc_delay $$arc $$scene max]]
  puts [format "wire_delay %s %s %.9e" [$$arc to_edge_name] min [$$edge arc_delay $$arc $$scene min]]
}
set vertex [lindex [[get_pins $to_pin] vertices] 0]
foreach rf {rise fall} {
  puts [format "load_slew %s max %.9e" $$rf [$$vertex slew $$rf max]]
}
# The same edge as OpenSTA reports it (min:max, ps), for the test that reads both ways.
set_cmd_units -time ps
report_edges -from $from_pin -to $to_pin -digits 3
