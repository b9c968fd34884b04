# A case's victim path set up for timing, sourced after read.tcl by tcl/sta_path.tcl and by
# tcl/report_case.tcl.  Filled by urcouplingreduce/sta.py (fields are string.Template $$names).
# The receiving cell's side inputs at the levels the decks tie them to (cells.TIES), where a
# check depends on them (a scan flop's SCD is checked with SCE high).
$case_analysis
# A receiver pin that clocks its cell (a flop's CLK, a latch's GATE_N): the victim net is a
# clock of its own, generated at the victim driver pin, so that the path goes on through the
# receiving cell to its Q (a data path into a clock pin ends there).
$clock_lines
# The path's pins: launched at the victim driver's clock pin, through its Q and the receiver
# pin, to the receiving cell's Q where the path goes on through it.
set driver_clock {$driver_clock}
set driver_pin {$driver_pin}
set receiver_pin {$receiver_pin}
set path_end {$path_end}
