ldo margin zout bench
* ----------------------------------------------------------------------
* margin_zout.sp  Closed-loop output impedance for Blackman's formula
* ----------------------------------------------------------------------

* SENSE is tied to VOUT at the load. damping.tcl pairs each row with the
* same row of margin_dead.sp, so both keep the same sweep.
Xdut       VIN   0      VREF  VOUT  VOUT  PASS  ldo
Vsupply    VIN   0      {vdd}
Vreference VREF  0      0.6
Iload      VOUT  0      {iload}
Cload      VOUT  0      30p
Itest      0     VOUT   dc 0 ac 1

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
set numdgt = 12

ac dec 40 1k 1G
let z_ohm = abs(v(VOUT))
let z_deg = cph(v(VOUT)) * 180 / pi
wrdata margin_zout.txt z_ohm z_deg
.endc

.end
