ldo supply rejection bench
* ----------------------------------------------------------------------
* psrr.sp  Supply rejection at 10 mA
* ----------------------------------------------------------------------

* The load current is fixed at 10 mA, whatever the row's iload, because
* the rows name the full load.
Xdut       VIN   0      VREF  VOUT  VOUT  PASS  ldo
Vsupply    VIN   0      dc {vdd} ac 1
Vreference VREF  0      0.6
Vdrive     drive 0      10m
Xsink      VOUT  drive  load_sink
Cload      VOUT  0      30p

.control
set num_threads = 1

ac dec 20 1k 10Meg

* regulation check at 10 mA
let vout_op = op1.v(VOUT)
if (vout_op < 1.14) or (vout_op > 1.26)
  echo "psrr: VOUT of $&vout_op V at 10 mA lies outside 1.14 to 1.26 V, so the regulator does not regulate"
  quit 1
end

let rejection_db = -db(v(VOUT))
meas ac psrr_10k_db find rejection_db at=10k
meas ac psrr_1m_db  find rejection_db at=1Meg
.endc

.end
