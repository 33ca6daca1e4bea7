ldo load step edges apart
* ----------------------------------------------------------------------
* step_edges.sp  Each edge of the load step in a run of its own
* ----------------------------------------------------------------------

* The second figure for load_step.sp. One run has the rising edge alone
* and one the falling edge alone, and each swing is read against the
* 0.1 mA level of the operating point. The flat start of each run lies
* between the two levels, so the extreme of the whole run is the swing.
Xdut       VIN   0      VREF  VOUT  VOUT  PASS  ldo
Vsupply    VIN   0      {vdd}
Vreference VREF  0      0.6
Iload      VOUT  0      pwl(0 100u 1u 100u 2u 10m)
Cload      VOUT  0      30p

.control
set num_threads = 1

* light-load level
op
let light_v = v(VOUT)
set light   = "$&light_v"

* rising edge alone
tran 5n 6u 0 5n
let undershoot_rise_mv = ($light - vecmin(v(VOUT))) * 1e3
echo "undershoot_rise_mv = $&undershoot_rise_mv"

* falling edge alone, from the settled 10 mA level
alter @Iload[pwl] = [ 0 10m 1u 10m 2u 100u ]
tran 5n 6u 0 5n
let overshoot_fall_mv = (vecmax(v(VOUT)) - $light) * 1e3
echo "overshoot_fall_mv = $&overshoot_fall_mv"
.endc

.end
