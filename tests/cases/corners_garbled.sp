corners garbled bench
* ----------------------------------------------------------------------
* corners_garbled.sp  Figure printed with its unit after the number
* ----------------------------------------------------------------------

Xprobe     out   0      probe
Iload      0     out    {iload}

.control
set num_threads = 1
op
let drop_v = v(out)
echo "drop_v = $&drop_v V"
.endc

.end
