corners unknown subcircuit
* ----------------------------------------------------------------------
* corners_unknown_subckt.sp  Instance of a subcircuit nobody defines
* ----------------------------------------------------------------------

Xprobe     out   0      probe
Xmissing   out   0      absent
Iload      0     out    {iload}

.control
set num_threads = 1
op
let drop_v = v(out)
echo "drop_v = $&drop_v"
.endc

.end
