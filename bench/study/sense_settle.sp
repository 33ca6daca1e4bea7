ldo sense loop through a load step
* ----------------------------------------------------------------------
* sense_settle.sp  Sense drain against VOUT through a load step
* ----------------------------------------------------------------------

* The load step of load_step.sp, read at the sense path. The sense
* amplifier holds the sense unit's drain at VOUT, so a poorly damped
* sense loop would ring in their difference and at the cascode gate
* after each edge. The figures are the difference and the gate swing
* over the 2 us that end each level.
Xdut       VIN   0      VREF  VOUT  VOUT  PASS  ldo
Vsupply    VIN   0      {vdd}
Vreference VREF  0      0.6
Iload      VOUT  0      pulse(100u 10m 1u 1u 1u 4u 20u)
Cload      VOUT  0      30p

.control
set num_threads = 1

* 2200 points over 11 us, one each 5 ns, so that 4 to 6 us are rows
* 800 to 1200 and 9 to 11 us rows 1800 to 2200
tran 5n 11u 0 5n
linearize v(VOUT) v(xdut.sense_drain) v(xdut.sense_gate)
let held = v(xdut.sense_drain) - v(VOUT)
let gate = v(xdut.sense_gate)

* heavy level, after the rising edge
let held_heavy_min_v = vecmin(held[800,1200])
let held_heavy_max_v = vecmax(held[800,1200])
let gate_heavy_pp_v  = vecmax(gate[800,1200]) - vecmin(gate[800,1200])
echo "held_heavy_min_v = $&held_heavy_min_v"
echo "held_heavy_max_v = $&held_heavy_max_v"
echo "gate_heavy_pp_v = $&gate_heavy_pp_v"

* light level, after the falling edge
let held_light_min_v = vecmin(held[1800,2200])
let held_light_max_v = vecmax(held[1800,2200])
let gate_light_pp_v  = vecmax(gate[1800,2200]) - vecmin(gate[1800,2200])
echo "held_light_min_v = $&held_light_min_v"
echo "held_light_max_v = $&held_light_max_v"
echo "gate_light_pp_v = $&gate_light_pp_v"
.endc

.end
