* playback $scenario: coupled net $net_name between IHP SG13G2 cells (transistor level)
* Rendered by urcouplingreduce/playback.py; fields are string.Template $$names, values SI.
* The cells come from sg13g2_stdcell.spice on the .spiceinit sourcepath (copied beside the deck),
* or from a copy with one planted fault (playback.FAULTS 'cell_l_doubled').

.lib $corner_lib $corner
.include $cells_netlist
.include $net_file
.temp $temp

VVDD vdd 0 $vdd

* sources: the victim driver's clock, data and reset (Q rises at the first CLK rising edge,
* D high, and falls at the next, D low); each aggressor driver's input
$sources

* cells: ports in the order of their .subckt lines; inputs no source drives are tied by
* pin function (urcouplingreduce/cells.py TIES), unused outputs left open
$cells

* the coupled net: driver pin then receiver pin of each net, victim first (SPEF *CONN)
Xnet $net_ports $net_name

* the DC operating point of an earlier run of this net that starts from the same source
* levels, as a starting guess (none in the first such run): the same solution, without
* ngspice's gmin stepping
$nodeset

.save $saves
* a breakpoint (a source corner) a time point lands within minbreak of is taken as reached:
* ngspice's own distance, 1e-10 of the step, is less than the round-off by which a run of
* equal steps can fall short of a corner, and the leftover step of ~1e-22 s never converges
* ("Timestep too small"; urcouplingreduce/playback.py MINBREAK)
.options minbreak=$minbreak
.tran $tstep $tstop 0 $tstep
.end
