ldo loop bench
* ----------------------------------------------------------------------
* loop.sp  Loop gain on a Tian probe between VOUT and SENSE
* ----------------------------------------------------------------------

* Cc returns from SENSE, so the probe cuts the divider path and the Cc
* path together. The pass device's gate-drain capacitance stays a path
* that no probe at SENSE can cut, which is why every unity crossing is
* read and not only the first.
Xdut       VIN   0      VREF  VOUT  SENSE  PASS  ldo
Vsupply    VIN   0      {vdd}
Vreference VREF  0      0.6
Vdrive     drive 0      {iload}
Xsink      VOUT  drive  load_sink
Cload      VOUT  0      30p

* Tian probe. The sweep runs to 10 GHz, because at heavy loads the
* phase reaches -180 degrees only past 1 GHz, and the gain margin is
* read there.
Vprobe     VOUT  SENSE  dc 0 ac 0
Iprobe     0     VOUT   dc 0 ac 0

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

* The first run's probe values are kept in the const plot, the plot in
* use before the first analysis, because each ac run opens its own.
let probe_voltage = 0
let probe_current = 0

* voltage injection
alter @vprobe[acmag] = 1
ac dec 40 100 10G
let const.probe_voltage = v(VOUT)
let const.probe_current = i(Vprobe)

* regulation check at the run's load
let vout_op = op1.v(VOUT)
if (vout_op < 1.14) or (vout_op > 1.26)
  echo "loop: VOUT of $&vout_op V at the run's load lies outside 1.14 to 1.26 V, so the regulator does not regulate"
  quit 1
end

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 10G

* loop gain by Tian's formula
let a = const.probe_voltage
let b = const.probe_current
let c = v(VOUT)
let d = i(Vprobe)
let loop_gain = -1 / (1 - 1 / (2 * (b * c - a * d) + a + d))
let gain_db   = db(loop_gain)
let phase_deg = cph(loop_gain) * 180 / pi
wrdata loop_gain.txt gain_db phase_deg
.endc

.end
