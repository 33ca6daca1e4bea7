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
Vdrive     drive 0      pulse(100u 10m 1u 1u 1u 4u 20u)
Xsink      load  drive  load_sink
Cload      VOUT  0      30p

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
set numdgt = 9

* A fixed 5 ns step, because a 10 ns step read the undershoot 1.4 mV
* high at tt and 20 ns 3.9 mV high at ff_hot_low.
tran 5n 11u 0 5n

* regulation check at 0.1 mA
let vout_op = v(VOUT)[0]
if (vout_op < 1.14) or (vout_op > 1.26)
  echo "load_step: VOUT of $&vout_op V at 0.1 mA lies outside 1.14 to 1.26 V, so the regulator does not regulate"
  quit 1
end

* 2200 rows over 11 us, one each 5 ns
linearize
let vout_v = v(VOUT)
let load_a = i(Vload)
wrdata step.txt vout_v load_a
.endc

.end
