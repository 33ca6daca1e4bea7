ldo margin dead bench
* ----------------------------------------------------------------------
* margin_dead.sp  Output impedance with the loop cut at the probe
* ----------------------------------------------------------------------

* The loop is cut where loop.sp places its probe, with the SENSE side
* held at ac ground. Lhold carries the divider's dc current from VOUT,
* so the bias is that of the closed loop, and Chold holds SENSE from a
* few millihertz up. damping.tcl pairs each row with the same row of
* margin_zout.sp, so both keep the same sweep.
Xdut       VIN    0      VREF  VOUT  SENSE  PASS  ldo
Vsupply    VIN    0      {vdd}
Vreference VREF   0      0.6
Iload      VOUT   0      {iload}
Cload      VOUT   0      30p
Itest      0      VOUT   dc 0 ac 1

* Cut at SENSE
Lhold      VOUT   SENSE  1k
Chold      SENSE  0      1

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
set numdgt = 12

ac dec 40 1k 1G
let z_ohm = abs(v(VOUT))
let z_deg = cph(v(VOUT)) * 180 / pi
wrdata margin_dead.txt z_ohm z_deg
.endc

.end
