ldo start-up bench
* ----------------------------------------------------------------------
* startup.sp  VIN ramped from 0 V in 1 us and in 1 ms
* ----------------------------------------------------------------------

* The load draws 0.1 mA at 1.20 V, the lightest load, where the core has
* the least current to start with. It is a resistor, because a current
* sink would pull VOUT tens of volts below ground while VIN is 0 V.
Xdut       VIN   0      VREF  VOUT  VOUT  PASS  ldo
Vsupply    VIN   0      pwl(0 0 1u 0 2u {vdd})
Vreference VREF  0      0.6
Rload      VOUT  0      12k
Cload      VOUT  0      30p

* The switch current is read by the device's schematic name. An
* extracted netlist renumbers its devices, so this probe must move to a
* labelled net before the bench runs on the layout.
.save v(VIN) v(VOUT) @n.xdut.xstartup_switch.nsg13_hv_nmos[ids]

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
set numdgt = 9

* fast ramp, 8000 points over 80 us
tran 10n 80u 0 10n
linearize v(VIN) v(VOUT) @n.xdut.xstartup_switch.nsg13_hv_nmos[ids]
let vout_v = v(VOUT)
let vin_v  = v(VIN)
wrdata startup_fast.txt vout_v vin_v
let branch_a            = abs(@n.xdut.xstartup_switch.nsg13_hv_nmos[ids])
let startup_peak_ua     = vecmax(branch_a) * 1e6
let startup_branch_na   = branch_a[length(branch_a) - 1] * 1e9
echo "startup_peak_ua = $&startup_peak_ua"
echo "startup_branch_na = $&startup_branch_na"

* slow ramp, 5500 points over 1.1 ms
let vdd_run = vin_v[length(vin_v) - 1]
alter @Vsupply[pwl] = [ 0 0 1u 0 1001u $&vdd_run ]
tran 200n 1.1m 0 200n
linearize v(VIN) v(VOUT) @n.xdut.xstartup_switch.nsg13_hv_nmos[ids]
let vout_v = v(VOUT)
let vin_v  = v(VIN)
wrdata startup_slow.txt vout_v vin_v
let branch_a               = abs(@n.xdut.xstartup_switch.nsg13_hv_nmos[ids])
let startup_slow_peak_ua   = vecmax(branch_a) * 1e6
let startup_slow_branch_na = branch_a[length(branch_a) - 1] * 1e9
echo "startup_slow_peak_ua = $&startup_slow_peak_ua"
echo "startup_slow_branch_na = $&startup_slow_branch_na"
.endc

.end
