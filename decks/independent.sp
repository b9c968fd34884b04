* independent check: $title
* Rendered by urcouplingreduce/independent.py (a simulation path written apart from playback.py);
* fields are string.Template $$names, values SI.  The whole coupled net comes straight from
* the case's SPEF as R and C elements; the cells from sg13g2_stdcell.spice on the .spiceinit
* sourcepath (the .spiceinit copy beside this deck also asks for an ASCII raw file).

.lib $corner_lib $corner
.include sg13g2_stdcell.spice
.temp $temp

Vsupply vdd 0 $vdd

* stimulus: linear ramps, each crossing the Liberty input threshold at its named time
$sources

* cells, ports in the order of their .subckt lines; idle inputs tied, spare outputs open
$cells

* the coupled net (SPEF *RES, *CAP; each coupling cap once)
$wire

.save $saves
* a source corner a time point lands within minbreak of is taken as reached (ngspice's own
* distance, 1e-10 of the step, is less than the round-off of a run of equal steps)
.options minbreak=$minbreak
.tran $tstep $tstop 0 $tmax
.end
