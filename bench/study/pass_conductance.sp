ldo pass device conductance
* ----------------------------------------------------------------------
* pass_conductance.sp  Output conductance of the pass device at 10 mA
* ----------------------------------------------------------------------

* The hand estimate of the 10 kHz rejection in tests/second_figures.test
* takes gds from here and the loop gain from the loop bench.
Xdut       VIN   0      VREF  VOUT  VOUT  PASS  ldo
Vsupply    VIN   0      {vdd}
Vreference VREF  0      0.6
Iload      VOUT  0      10m
Cload      VOUT  0      30p

.control
set num_threads = 1

op
let pass_gds_us = @n.xdut.xpass.nsg13_hv_pmos[gds] * 1e6
let pass_gm_us  = @n.xdut.xpass.nsg13_hv_pmos[gm] * 1e6
echo "pass_gds_us = $&pass_gds_us"
echo "pass_gm_us = $&pass_gm_us"
.endc

.end
