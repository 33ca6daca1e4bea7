corners silent bench
* ----------------------------------------------------------------------
* corners_silent.sp  Operating point that prints no figure
* ----------------------------------------------------------------------

Xprobe     out   0      probe
Iload      0     out    {iload}

.control
set num_threads = 1
op
.endc

.end
