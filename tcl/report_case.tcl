# Time one case's victim path in OpenSTA, quiet and then with the kit's crosstalk SDF, as the
# main job does: the shipped Liberty, the case's Verilog, SDC and SPEF (coupling kept), the
# receiving cell's side inputs and the victim's generated clock, then reports/CASE.sdf.
# A script to run by hand (not a template).  After the main job has played the case, from the
# repository:
#
#     CASE=spine_rc sta -no_init -no_splash -exit tcl/report_case.tcl
#
# RUN names the folder holding the job's read.tcl and setup.tcl (default
# build/main/CASE/sta_path/path) and SDF the crosstalk SDF (default reports/CASE.sdf).
proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  return $default
}
set case [setting CASE spine_rc]
set run [setting RUN build/main/$case/sta_path/path]
set sdf [setting SDF reports/$case.sdf]
foreach f [list $run/read.tcl $run/setup.tcl $sdf] {
  if {![file readable $f]} {
    puts "Error: $f: no such file (play the case first: python -m urcouplingreduce $case)"
    exit 1
  }
}
source $run/read.tcl
source $run/setup.tcl

proc report_path {title} {
  global driver_clock receiver_pin path_end
  puts "\n== $title =="
  if {$path_end eq $receiver_pin} {
    # the path ends at the receiving cell's check (the receiver pin need not be a timing
    # endpoint: -unconstrained reports the arrival there)
    report_checks -path_delay min_max -from [get_pins $driver_clock] \
      -through [get_pins $receiver_pin] -unconstrained -fields {slew cap input_pins} \
      -digits 4
  } else {
    # the receiver pin clocks its cell: the path runs on the generated clock from the victim
    # driver pin (its source latency is the victim's CLK->Q) through the receiving cell's Q
    report_checks -path_delay min_max -through [get_pins $path_end] -unconstrained \
      -fields {slew cap input_pins} -digits 4
  }
}
# Quiet first: OpenSTA adds an SDF INCREMENT to the delays annotated when it reads the file,
# and before a timing update there are none (each increment would become its arc's delay).
report_path "$case: quiet (OpenSTA's delay calculation, coupling grounded)"
read_sdf $sdf
report_path "$case: with the kit's crosstalk SDF (min: worst same-direction, max: worst opposite-direction)"
