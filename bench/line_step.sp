ldo line step bench
* ----------------------------------------------------------------------
* line_step.sp  Supply step from 3.0 to 3.6 V and back at 10 mA
* ----------------------------------------------------------------------

* VIN rises in 1 us at 1 us and falls in 1 us at 6 us, whatever the
* corner's supply, because the row names the whole supply range.
Xdut       VIN   0      VREF  VOUT  VOUT  PASS  ldo
Vsupply    VIN   0      pulse(3.0 3.6 1u 1u 1u 4u 20u)
Vreference VREF  0      0.6
Iload      VOUT  0      10m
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
let vin_v  = v(VIN)
wrdata line.txt vout_v vin_v
.endc

.end
