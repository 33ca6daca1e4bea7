ldo start-up bench
* ----------------------------------------------------------------------
* startup.sp  VIN ramped from 0 V in 1 us and in 1 ms
* ----------------------------------------------------------------------

* The load draws 0.1 mA, the lightest load, where the core has the least
* current to start with.
Xdut       VIN   0      VREF  VOUT  VOUT  PASS  ldo
Vsupply    VIN   0      pwl(0 0 1u 0 2u {vdd})
Vreference VREF  0      0.6
Vdrive     drive 0      100u
Xsink      VOUT  drive  load_sink
Cload      VOUT  0      30p

* The switch current is read by the device's schematic name. An
* extracted netlist renumbers its devices, so this probe must move to a
* labelled net before the bench runs on the layout.
.save v(VIN) v(VOUT) v(PASS) @n.xdut.xstartup_switch.nsg13_hv_nmos[ids]

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
set numdgt = 9

* fast ramp, 6000 rows over 60 us, past the 50 us of the startup row.
* The solver's step may grow to 50 ns where nothing moves, which read the
* same start-up time to 10 ns as a fixed 10 ns step at tt, ss_cold and
* ff_hot.
tran 10n 60u 0 50n
linearize v(VIN) v(VOUT) v(PASS) @n.xdut.xstartup_switch.nsg13_hv_nmos[ids]
let vout_v = v(VOUT)
let vin_v  = v(VIN)
wrdata startup_fast.txt vout_v vin_v
let branch_a            = abs(@n.xdut.xstartup_switch.nsg13_hv_nmos[ids])
let startup_peak_ua     = vecmax(branch_a) * 1e6
let startup_branch_na   = branch_a[length(branch_a) - 1] * 1e9
echo "startup_peak_ua = $&startup_peak_ua"
echo "startup_branch_na = $&startup_branch_na"

* PASS at 0.1 mA, where the flag must read FAIL. A part in dropout can
* read PASS while the supply ramps, so the time PASS spends above half
* of VIN is printed for each ramp. It is counted from VIN of 1 V up,
* because below that no device of the driver conducts and PASS sits at
* the ratio of its leakages.
let pass_high         = (v(PASS) gt (v(VIN) / 2)) * (v(VIN) ge 1)
let startup_pass_us   = mean(pass_high) * length(pass_high) * 10n * 1e6
echo "startup_pass_us = $&startup_pass_us"

* slow ramp, 1100 rows over 1.1 ms, quasi-static at a 1 us step
let vdd_run = vin_v[length(vin_v) - 1]
alter @Vsupply[pwl] = [ 0 0 1u 0 1001u $&vdd_run ]
tran 1u 1.1m 0 1u
linearize v(VIN) v(VOUT) v(PASS) @n.xdut.xstartup_switch.nsg13_hv_nmos[ids]
let vout_v = v(VOUT)
let vin_v  = v(VIN)
wrdata startup_slow.txt vout_v vin_v
let branch_a               = abs(@n.xdut.xstartup_switch.nsg13_hv_nmos[ids])
let startup_slow_peak_ua   = vecmax(branch_a) * 1e6
let startup_slow_branch_na = branch_a[length(branch_a) - 1] * 1e9
echo "startup_slow_peak_ua = $&startup_slow_peak_ua"
echo "startup_slow_branch_na = $&startup_slow_branch_na"
let pass_high             = (v(PASS) gt (v(VIN) / 2)) * (v(VIN) ge 1)
let startup_slow_pass_us  = mean(pass_high) * length(pass_high) * 1u * 1e6
echo "startup_slow_pass_us = $&startup_slow_pass_us"
.endc

.end
