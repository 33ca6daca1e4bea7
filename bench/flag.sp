ldo flag bench
* ----------------------------------------------------------------------
* flag.sp  Self-test flag at the sort cases, and its trips
* ----------------------------------------------------------------------

* Eforce sits between VOUT and SENSE. At a gain of 0 it ties SENSE to
* VOUT. At a gain of 1 its value is V(level) less V(SENSE), so VOUT sits
* at the level whatever point the loop regulates SENSE to. A linear
* source is used because a product of two node voltages left operating
* points at -40 C without convergence. Vload reads the load that Xsink
* draws, V(drive) amperes.
Xdut        VIN    0             VREF   VOUT   SENSE  PASS  ldo
Vsupply     VIN    0             {vdd}
Vreference  VREF   0             0.6
Vload       VOUT   load          0
Vdrive      drive  0             5m
Xsink       load   drive         load_sink
Rshort      VOUT   0             1G
Vlevel      level  window_level  1.2
Eforce      VOUT   SENSE         level  SENSE  0

* The design sense ratio, which the sizing script writes as a parameter,
* reaches the control script as the voltage of this source.
Vratio      ratio  0             {sense_ratio}

* The sense current is read from the sense cascode by its schematic
* name, so this probe works on the schematic netlist only. An extracted
* netlist renumbers its devices, and the current must be read at a
* labelled net before the bench runs on the layout.
.save all @n.xdut.xsense_cascode.nsg13_hv_pmos[ids]

* ----------------------------------------------------------------------
* Sweep steps
* ----------------------------------------------------------------------

* A fine window spans 29 fine steps, one coarse step and two fine steps
* either side, so each coarse step is 25 fine steps.
.param current_coarse_step = 50u
.param current_fine_step   = 2u
.param vout_coarse_step    = 5m
.param vout_fine_step      = 0.2m
.csparam current_coarse_step = {current_coarse_step}
.csparam current_fine_step   = {current_fine_step}
.csparam vout_coarse_step    = {vout_coarse_step}
.csparam vout_fine_step      = {vout_fine_step}

* ----------------------------------------------------------------------
* Fine windows
* ----------------------------------------------------------------------

* The fine run sweeps one index from 1 to 262 with VOUT forced. Index 1
* to 127 resolves the load current trips, 128 to 135 move to the sort
* load, and 136 to 262 resolve the VOUT trips. Within each part, index
* 1 to 30 runs up through the window at the high trip and 31 to 59 back
* down, 60 to 68 move to the top of the window at the low trip with
* PASS high, 69 to 98 run down through it and 99 to 127 back up.
* leg_number labels the rows 1 for the low window up, 2 for it down, 3
* for the high window up, 4 for it down and 0 for the moves. At index 0,
* the value of the index source outside the run, the windows add
* nothing to the circuit. ngspice takes only literal points in pwl, so
* the index counts are written out.
*
* Every break of these functions lies on a whole index, and pwl takes
* the slope above a break, which predicts the next point exactly. A
* clamp with max() takes the slope below its break there, and where the
* predicted value lay within the convergence limit ngspice kept it, so
* that a leg read the same drive twice.
.func high_weight(k) = {pwl(k, 0, 0, 1, 1, 59, 1, 69, 0, 1e6, 0)}
.func low_weight(k)  = {pwl(k, 0, 0, 59, 0, 69, 1, 1e6, 1)}
.func leg_offset(k)  = {pwl(k, 0, 0, 1, 0, 30, 29, 59, 0, 69, 29, 98, 0, 127, 29, 1e6, 29)}
.func leg_number(k)  = {pwl(k, 0, 3, 30.4, 3, 30.6, 4, 59.4, 4, 59.6, 0, 68.4, 0, 68.6, 2,
+                           98.4, 2, 98.6, 1, 1e6, 1)}
.func current_part(k) = {pwl(k, 0, 0, 1, 1, 127, 1, 136, 0, 1e6, 0)}
.func vout_part(k)    = {pwl(k, 0, 0, 127, 0, 136, 1, 1e6, 1)}
.func vout_index(k)   = {pwl(k, 0, 1, 136, 1, 1e6, 999865)}

Vwindow_index   window_index   0  0

* lower ends of the windows, set from the coarse sweeps
Vcurrent_low    current_low    0  0
Vcurrent_high   current_high   0  0
Vvout_low       vout_low       0  0
Vvout_high      vout_high      0  0

* VOUT that the loop regulates to at each load window, a line through
* the two coarse points around its trip
Vlow_level      low_level      0  0
Vlow_slope      low_slope      0  0
Vhigh_level     high_level     0  0
Vhigh_slope     high_slope     0  0

* A second sink carries the load of the fine run, so that the sort
* condition keeps its plain 5 mA drive.
Bcurrent_window current_window 0  V = current_part(V(window_index))
+                                   * (V(current_low) * low_weight(V(window_index))
+                                      + V(current_high) * high_weight(V(window_index))
+                                      + {current_fine_step} * leg_offset(V(window_index)))
+                                   + 5m * vout_part(V(window_index))
Xwindow_sink    load           current_window  load_sink

* The window level adds to Vlevel, which the fine run sets to 0. Over
* the load windows VOUT is forced to the VOUT that the loop regulates to
* at that load, so that SENSE settles on VOUT and every
* row is the point that a tie of SENSE to VOUT would give. Switching
* Eforce between tie and force inside one run would take the product of
* two node voltages that the linear source avoids.
Bwindow_level   window_level   0  V = current_part(V(window_index))
+                                   * (high_weight(V(window_index))
+                                      * (V(high_level) + V(high_slope) * V(current_window))
+                                      + low_weight(V(window_index))
+                                      * (V(low_level) + V(low_slope) * V(current_window)))
+                                   + vout_part(V(window_index))
+                                   * (V(vout_low) * low_weight(vout_index(V(window_index)))
+                                      + V(vout_high) * high_weight(vout_index(V(window_index)))
+                                      + {vout_fine_step} * leg_offset(vout_index(V(window_index))))

Bcurrent_leg    current_leg    0  V = V(window_index) < 127.5 ? leg_number(V(window_index)) : 0
Bvout_leg       vout_leg       0  V = V(window_index) > 135.5 ? leg_number(V(window_index) - 135) : 0

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
set numdgt = 7

* Every dc run starts from an operating point of its own, some hundreds
* of iterations of gmin stepping, where a sweep point costs a few. The
* cases are therefore read at points of two coarse sweeps, and one more
* run crosses each trip both ways in fine steps.

* The direct Newton attempt before gmin stepping is skipped, because it
* fails at the operating points of this bench and costs 100 iterations
* each time. A sweep point may take 100 iterations, not 50, because a
* point within a microvolt of a trip can need more, and a point that
* fails starts an operating point from scratch, which there can fail
* altogether.
option noopiter
option itl2 = 100

* The window search runs in the const plot, the plot in use before the
* first run, because a vector is found by name in a plot that holds
* every node of the netlist only after a long look-up. Its vectors are
* made here, so that later runs can copy into them.
let window_drive  = 0
let window_excess = 0
let window_vout   = 0

* ----------------------------------------------------------------------
* Load current, 0.5 to 12 mA in coarse steps
* ----------------------------------------------------------------------

dc Vdrive 0.5m 12m $&current_coarse_step
let load_a  = i(Vload)
let pass_v  = v(PASS)
let vin_v   = v(VIN)
let vout_v  = v(VOUT)
let sense_a = abs(@n.xdut.xsense_cascode.nsg13_hv_pmos[ids])
wrdata flag_current_coarse.txt load_a pass_v vin_v

* cases at the sweep's points, index = (load - 0.5 mA) / 50 uA
echo "condition drive vin_v pass_v vout_v" > flag_cases.txt
set case_name  = ( healthy short_load load_1m6 load_3m4 load_5m4 load_9m6 )
set case_index = ( 90      190        22       58       98       182      )
foreach position 1 2 3 4 5 6
  set name  = $case_name[$position]
  let index = $case_index[$position]
  let case_drive = load_a[index]
  let case_vin   = vin_v[index]
  let case_pass  = pass_v[index]
  let case_vout  = vout_v[index]
  echo "$name $&case_drive $&case_vin $&case_pass $&case_vout" >> flag_cases.txt
end

* sense current at the sort condition
* Vectors are named apart from the nodes, because a node's voltage is a
* vector of the node's name, which a vector set under that name hides.
let sort_sense = sense_a[90]
let sort_load  = load_a[90]
let sort_ratio = v(ratio)[0]
echo "quantity value" > flag_sense.txt
echo "sense_a $&sort_sense" >> flag_sense.txt
echo "load_a $&sort_load" >> flag_sense.txt
echo "sense_ratio $&sort_ratio" >> flag_sense.txt

* windows from two fine steps below the coarse rows under each trip
* A trip that the coarse sweep does not cross leaves its window at the
* bottom of the sweep, where the fine legs must not cross either.
let const.window_drive  = v(drive)
let const.window_excess = pass_v - vin_v / 2
let const.window_vout   = vout_v
setplot const
let low_row  = 0
let high_row = 0
let row      = 1
while row < length(window_excess)
  if (window_excess[row - 1] <= 0) and (window_excess[row] > 0)
    let low_row = row - 1
  end
  if (window_excess[row - 1] > 0) and (window_excess[row] <= 0)
    let high_row = row - 1
  end
  let row = row + 1
end
let low_start  = window_drive[low_row] - 2 * current_fine_step
let high_start = window_drive[high_row] - 2 * current_fine_step
let low_slope  = (window_vout[low_row + 1] - window_vout[low_row]) / current_coarse_step
let high_slope = (window_vout[high_row + 1] - window_vout[high_row]) / current_coarse_step
let low_level  = window_vout[low_row] - low_slope * window_drive[low_row]
let high_level = window_vout[high_row] - high_slope * window_drive[high_row]
alter Vcurrent_low  dc = low_start
alter Vcurrent_high dc = high_start
alter Vlow_slope    dc = low_slope
alter Vhigh_slope   dc = high_slope
alter Vlow_level    dc = low_level
alter Vhigh_level   dc = high_level

* ----------------------------------------------------------------------
* Hard short of VOUT through 1 ohm, load at 5 mA
* ----------------------------------------------------------------------

alter Rshort = 1
op
let case_drive = i(Vload)
let case_vin   = v(VIN)
let case_pass  = v(PASS)
let case_vout  = v(VOUT)
echo "hard_short $&case_drive $&case_vin $&case_pass $&case_vout" >> flag_cases.txt
alter Rshort = 1G

* ----------------------------------------------------------------------
* VOUT forced from 1.08 to 1.32 V in coarse steps, load at 5 mA
* ----------------------------------------------------------------------

alter @Eforce[gain] = 1
dc Vlevel 1.08 1.32 $&vout_coarse_step
let vout_v = v(VOUT)
let pass_v = v(PASS)
let vin_v  = v(VIN)
wrdata flag_vout_coarse.txt vout_v pass_v vin_v

* cases at the sweep's points, index = (VOUT - 1.08 V) / 5 mV
set case_name  = ( vout_1v12 vout_1v16 vout_1v24 vout_1v28 )
set case_index = ( 8         16        32        40        )
foreach position 1 2 3 4
  set name  = $case_name[$position]
  let index = $case_index[$position]
  let case_drive = vout_v[index]
  let case_vin   = vin_v[index]
  let case_pass  = pass_v[index]
  let case_vout  = vout_v[index]
  echo "$name $&case_drive $&case_vin $&case_pass $&case_vout" >> flag_cases.txt
end

* windows as for the load current
let const.window_drive  = v(level)
let const.window_excess = pass_v - vin_v / 2
setplot const
let low_row  = 0
let high_row = 0
let row      = 1
while row < length(window_excess)
  if (window_excess[row - 1] <= 0) and (window_excess[row] > 0)
    let low_row = row - 1
  end
  if (window_excess[row - 1] > 0) and (window_excess[row] <= 0)
    let high_row = row - 1
  end
  let row = row + 1
end
let low_start  = window_drive[low_row] - 2 * vout_fine_step
let high_start = window_drive[high_row] - 2 * vout_fine_step
alter Vvout_low  dc = low_start
alter Vvout_high dc = high_start

* ----------------------------------------------------------------------
* Fine legs, VOUT forced
* ----------------------------------------------------------------------

alter Vdrive dc = 0
alter Vlevel dc = 0
dc Vwindow_index 1 262 1
let leg         = v(current_leg)
let load_a      = i(Vload)
let pass_v      = v(PASS)
let vin_v       = v(VIN)
let tie_error_v = v(VOUT) - v(SENSE)
wrdata flag_current_fine.txt leg load_a pass_v vin_v tie_error_v
let leg    = v(vout_leg)
let vout_v = v(VOUT)
wrdata flag_vout_fine.txt leg vout_v pass_v vin_v
.endc

.end
