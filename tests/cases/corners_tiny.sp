corners tiny bench
* ----------------------------------------------------------------------
* corners_tiny.sp  Load parameter read back across 1 kohm
* ----------------------------------------------------------------------

Xprobe     out   0      probe
Iload      0     out    {iload}

.control
set num_threads = 1
op
let drop_v = v(out)
echo "drop_v = $&drop_v"
.endc

.end
