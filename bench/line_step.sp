ldo line step bench
* ----------------------------------------------------------------------
* line_step.sp  Supply step from 3.0 to 3.6 V and back at 10 mA
* ----------------------------------------------------------------------

* VIN rises in 1 us at 1 us and falls in 1 us at 6 us, whatever the
* corner's supply, because the row names the whole supply range.
Xdut       VIN   0      VREF  VOUT  VOUT  PASS  ldo
Vsupply    VIN   0      pulse(3.0 3.6 1u 1u 1u 4u 20u)
Vreference VREF  0      0.6
Vdrive     drive 0      10m
Xsink      VOUT  drive  load_sink
Cload      VOUT  0      30p

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
set numdgt = 9

tran 5n 11u 0 5n

* regulation check at 3.0 V and 10 mA
let vout_op = v(VOUT)[0]
if (vout_op < 1.14) or (vout_op > 1.26)
  echo "line_step: VOUT of $&vout_op V at 3.0 V and 10 mA lies outside 1.14 to 1.26 V, so the regulator does not regulate"
  quit 1
end

* 2200 rows over 11 us, one each 5 ns
linearize
let vout_v = v(VOUT)
let vin_v  = v(VIN)
wrdata line.txt vout_v vin_v
.endc

.end
