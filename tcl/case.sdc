# Constraints of a case.  Filled by urcouplingreduce/sta.py from its named constants
# (sdc_values); numbers are in the Liberty's units (OpenSTA reads SDC in the first Liberty's
# time and capacitance units), converted from SI in sta.py only.
create_clock -name $clock -period $clock_period [get_ports $clock_port]
# An ideal clock ignores set_input_transition: set_clock_transition is the slew OpenSTA uses
# at the flops' CLK (KIT_FACTS, OpenSTA).  Liberty slews are 20-80% (header thresholds).
set_clock_transition $clock_transition [get_clocks $clock]
set_input_transition $input_transition [get_ports {$data_inputs}]
set_load $output_load [get_ports {$outputs}]
