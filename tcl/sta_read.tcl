# Read the spine case into OpenSTA with every coupling capacitor kept.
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
