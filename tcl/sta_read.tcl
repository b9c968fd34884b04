# Read a case into OpenSTA with every coupling capacitor kept.
# Filled by urcouplingreduce/sta.py; a Warning or Error line in the log fails the run.
read_liberty {$liberty}
read_verilog {$verilog}
link_design $top
read_sdc {$sdc}
# The calculator must be chosen before read_spef (KIT_FACTS, OpenSTA).
set_delay_calculator $delay_calculator
# Coupling caps stay in the parasitics; the delay calculators ground them times
# -coupling_reduction_factor (default 1): OpenSTA 3.1 has no crosstalk analysis.
read_spef -keep_capacitive_coupling {$spef}
# Lists every unannotated driver by name; sta.py checks the coupled nets' drivers are not among them.
report_parasitic_annotation -report_unannotated
# The constraints as OpenSTA holds them, in seconds and farads, so that a unit slip between
# sta.py's SI constants and the SDC's Liberty units shows in the log (tests read these lines).
set clock [get_clocks $clock]
puts [format "sdc clock_period %s %.9e" $clock_port [$$clock period]]
foreach rf {rise fall} {
  puts [format "sdc clock_transition %s %s %.9e" $clock_port $$rf [$$clock slew $$rf max]]
}
foreach port {$data_inputs} {
  set vertex [lindex [[sta::find_pin $$port] vertices] 0]
  foreach rf {rise fall} {
    puts [format "sdc input_transition %s %s %.9e" $$port $$rf [$$vertex slew $$rf max]]
  }
}
foreach port {$outputs} {
  puts [format "sdc output_load %s %.9e" $$port [sta::port_ext_pin_cap [get_ports $$port] max]]
}
