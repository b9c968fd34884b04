* $title
* Port admittance by ngspice AC: every port held by a voltage source, one source at a
* time given AC magnitude 1; Y[:, k] = -I(V*) of that run.  R, C, F, B elements only.
.include $subckt
X1 $port_nodes $subckt_name
$sources
.control
set filetype=binary
set appendwrite
$runs
* quit here: at a normal batch exit ngspice replaces the file named by -r with an empty one.
quit
.endc
.end
