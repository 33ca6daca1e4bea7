ldo supply rejection in the time domain
* ----------------------------------------------------------------------
* psrr_tran.sp  Rejection of a 10 kHz ripple on VIN at 10 mA
* ----------------------------------------------------------------------

* The second figure for psrr.sp. A 10 mV ripple keeps the loop linear,
* and the amplitude of VOUT is read over the third of three periods,
* after the start has died away.
Xdut       VIN   0      VREF  VOUT  VOUT  PASS  ldo
Vsupply    VIN   0      sin({vdd} 10m 10k)
Vreference VREF  0      0.6
Iload      VOUT  0      10m
Cload      VOUT  0      30p

.options reltol=1e-6 abstol=1e-14 vntol=1e-10

.control
set num_threads = 1

* 6000 points over three periods, the last period from point 4000 on
tran 50n 300u 0 50n
linearize v(VOUT)
let last_period      = v(VOUT)[4000, 6000]
let psrr_tran_10k_db = db(20m / (vecmax(last_period) - vecmin(last_period)))
echo "psrr_tran_10k_db = $&psrr_tran_10k_db"
.endc

.end
