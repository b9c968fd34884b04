# The victim's timed path: launch clock -> victim driver CLK -> Q -> receiver pin (-> the
# receiving cell's Q), quiet (OpenSTA's own delay calculation on the kit's SPEF) and then
# with the kit's SDF of the case's crosstalk read on top.  Filled by urcouplingreduce/sta.py
# (fields are string.Template $$names); a Warning or Error line in the log fails the run.
source {$read_script}
# side inputs, the victim's generated clock where the receiver pin clocks its cell
source {$setup_script}

# Lines sta.py parses: times in seconds, each with the clock edge it is measured from.
proc clock_edges {} {
  foreach c [all_clocks] {
    puts [format "clock %s %.9e %s" [get_name $$c] [$$c period] [$$c waveform]]
  }
}
proc arc_delays {tag name from to} {
  set scene [sta::cmd_scene]
  foreach edge [get_timing_edges -from $$from -to $$to] {
    foreach arc [$$edge timing_arcs] {
      foreach mm {min max} {
        puts [format "arc %s %s %s %s %s %.9e" $$tag $$name [$$arc from_edge_name] \
                [$$arc to_edge_name] $$mm [$$edge arc_delay $$arc $$scene $$mm]]
      }
    }
  }
}
proc stage {tag} {
  arc_delays $$tag iopath {$driver_clock} {$driver_pin}
  arc_delays $$tag interconnect {$driver_pin} {$receiver_pin}
  $receiver_arc
  foreach pin {$arrival_pins} {
    puts "arrival $$tag $$pin"
    report_arrival -digits 6 $$pin
  }
  foreach pin {$slack_pins} {
    puts "slack $$tag $$pin"
    report_slack -digits 6 $$pin
  }
}
set_cmd_units -time ps
stage quiet
read_sdf {$sdf}
stage sdf
# With the kit's ABSOLUTE SDF (its own quiet delays in place of OpenSTA's), and the crosstalk
# again on top: what is left of the error when the quiet delays are ngspice's.
$absolute_stages
# after a timing update: a generated clock's waveform is known only then
clock_edges
