corners control error
* ----------------------------------------------------------------------
* corners_control_error.sp  Vector of a node the circuit lacks
* ----------------------------------------------------------------------

* ngspice ends this run with status 0 and prints its errors.
Xprobe     out   0      probe
Iload      0     out    {iload}

.control
set num_threads = 1
op
let drop_v = v(nowhere)
echo "drop_v = $&drop_v"
.endc

.end
