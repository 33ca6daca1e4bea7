ldo dc bench
* ----------------------------------------------------------------------
* dc.sp  Output voltage, quiescent current and regulation
* ----------------------------------------------------------------------

* SENSE is tied to VOUT at the load. The load current runs through a
* zero-volt source, so that Iq is the supply current less what it reads.
Xdut       VIN    0      VREF   VOUT   VOUT   PASS  ldo
Vsupply    VIN    supply {vdd}
Vreference VREF   0      0.6
Vload      VOUT   load   0
Xsink      load   drive  load_sink

* One dc sweep of a point index walks through every operating point the
* figures need, so that only its first point is solved from scratch and
* each later one starts from the point before. The walk starts at the
* lightest load, because a regulator solved from scratch at 10 mA can
* settle in a state that a sweep up from 0.1 mA does not reach.
*
*   point   supply    load
*   0       {vdd}     100 uA
*   1       {vdd}     10 mA
*   2       {vdd}     {iload}
*   3       3.0 V     {iload}
*   4       3.6 V     {iload}
*
* The corner's supply is an independent source and the walk only adds
* to it, because source stepping, the last resort of the first point,
* ramps independent sources and leaves behavioural ones where they are.
Vpoint     point  0      0
Bsupply    supply 0      V = pwl(V(point), 0, 0, 2, 0, 3, {3.0 - vdd}, 4, {3.6 - vdd})
Bdrive     drive  0      V = pwl(V(point), 0, 100u, 1, 10m, 2, {iload}, 4, {iload})

* The first point starts from VOUT at its target. Without it the
* whole-tail fault at sf_cold found no operating point from scratch by
* any of ngspice's methods.
.nodeset V(VOUT)=1.2

.control
set num_threads = 1

dc Vpoint 0 4 1
let vout = v(VOUT)
let load = i(Vload)
let iq   = -i(Vsupply) - load

* figures at the run's load and supply
let vout_v         = vout[2]
let iq_ua          = iq[2] * 1e6
let load_reg_mv_ma = abs(vout[0] - vout[1]) * 1e3 / 9.9
let line_reg_mv_v  = abs(vout[4] - vout[3]) / 0.6 * 1e3
echo "vout_v = $&vout_v"
echo "iq_ua = $&iq_ua"
echo "line_reg_mv_v = $&line_reg_mv_v"
echo "load_reg_mv_ma = $&load_reg_mv_ma"
.endc

.end
