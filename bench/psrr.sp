ldo supply rejection bench
* ----------------------------------------------------------------------
* psrr.sp  Supply rejection at 10 mA
* ----------------------------------------------------------------------

* The load current is fixed at 10 mA, whatever the row's iload, because
* the rows name the full load.
Xdut       VIN   0      VREF  VOUT  VOUT  PASS  ldo
Vsupply    VIN   0      dc {vdd} ac 1
Vreference VREF  0      0.6
Iload      VOUT  0      10m
Cload      VOUT  0      30p

.control
set num_threads = 1

ac dec 20 1k 10Meg
let rejection_db = -db(v(VOUT))
meas ac psrr_10k_db find rejection_db at=10k
meas ac psrr_1m_db  find rejection_db at=1Meg
.endc

.end
