ldo load step bench
* ----------------------------------------------------------------------
* load_step.sp  Load step from 0.1 to 10 mA and back
* ----------------------------------------------------------------------

* The load rises in 1 us at 1 us and falls in 1 us at 6 us. The run
* starts from the operating point at 0.1 mA, whose VOUT is the level
* that step_response.tcl measures both swings against.
Xdut       VIN   0      VREF  VOUT  VOUT  PASS  ldo
Vsupply    VIN   0      {vdd}
Vreference VREF  0      0.6
Vload      VOUT  load   0
Iload      load  0      pulse(100u 10m 1u 1u 1u 4u 20u)
Cload      VOUT  0      30p

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
set numdgt = 9

* 2200 points over 11 us, one each 5 ns
tran 5n 11u 0 5n
linearize

let vout_v = v(VOUT)
let load_a = i(Vload)
wrdata step.txt vout_v load_a
.endc

.end
