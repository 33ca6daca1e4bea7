ldo dc bench
* ----------------------------------------------------------------------
* dc.sp  Output voltage, quiescent current and regulation
* ----------------------------------------------------------------------

* SENSE is tied to VOUT at the load. The load current runs through a
* zero-volt source, so that Iq is the supply current less what it reads.
Xdut      VIN   0      VREF  VOUT  VOUT  PASS  ldo
Vsupply   VIN   0      {vdd}
Vreference VREF 0      0.6
Vload     VOUT  load   0
Iload     load  0      {iload}

.control
set num_threads = 1

* Voltages that a later op needs are kept in the const plot, the plot in
* use before the first op, because each op opens a plot of its own and a
* printed copy would keep only six digits.
let vout_low_supply = 0
let vout_light      = 0

* figures at the run's load and supply
op
let vdd_run  = v(VIN)
set vdd_run  = "$&vdd_run"
let vout_v   = v(VOUT)
let iq_ua    = (-i(Vsupply) - i(Vload)) * 1e6
echo "vout_v = $&vout_v"
echo "iq_ua = $&iq_ua"

* line regulation at the run's load
alter Vsupply dc = 3.0
op
let const.vout_low_supply = v(VOUT)
alter Vsupply dc = 3.6
op
let line_reg_mv_v = abs(v(VOUT) - const.vout_low_supply) / 0.6 * 1e3
echo "line_reg_mv_v = $&line_reg_mv_v"

* load regulation at the run's supply
alter Vsupply dc = $vdd_run
alter Iload dc = 100u
op
let const.vout_light = v(VOUT)
alter Iload dc = 10m
op
let load_reg_mv_ma = abs(const.vout_light - v(VOUT)) * 1e3 / 9.9
echo "load_reg_mv_ma = $&load_reg_mv_ma"
.endc

.end
