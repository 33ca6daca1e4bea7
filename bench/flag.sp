ldo flag bench
* ----------------------------------------------------------------------
* flag.sp  Self-test flag at the sort cases, and its trips
* ----------------------------------------------------------------------

* Eforce sits between VOUT and SENSE. At a gain of 0 it ties SENSE to
* VOUT. At a gain of 1 its value is V(level) less V(SENSE), so VOUT sits
* at the level whatever point the loop regulates SENSE to. A linear
* source is used because a product of two node voltages left operating
* points at -40 C without convergence.
Xdut       VIN    0      VREF   VOUT   SENSE  PASS  ldo
Vsupply    VIN    0      {vdd}
Vreference VREF   0      0.6
Vload      VOUT   load   0
Iload      load   0      5m
Rshort     VOUT   0      1G
Vlevel     level  0      1.2
Eforce     VOUT   SENSE  level  SENSE  0

* The design sense ratio, which the sizing script writes as a parameter,
* reaches the control script as the voltage of this source.
Vratio     ratio  0      {sense_ratio}

* The sense current is read from the sense cascode by its schematic
* name, so this probe works on the schematic netlist only. An extracted
* netlist renumbers its devices, and the current must be read at a
* labelled net before the bench runs on the layout.
.save all @n.xdut.xsense_cascode.nsg13_hv_pmos[ids]

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
set numdgt = 7

* Each sweep point starts from the solution of the one before, which
* costs a few iterations where an operating point from scratch costs
* gmin stepping. The cases are therefore read at points of the sweeps,
* and the trips are the crossings of PASS through VIN/2 in both
* directions, which flag.tcl interpolates from the tables.

* ----------------------------------------------------------------------
* Load current, 0.5 to 12 mA in steps of 20 uA
* ----------------------------------------------------------------------

dc Iload 0.5m 12m 20u
let load_a  = i(Vload)
let pass_v  = v(PASS)
let vin_v   = v(VIN)
let vout_v  = v(VOUT)
let sense_a = abs(@n.xdut.xsense_cascode.nsg13_hv_pmos[ids])
wrdata flag_current_up.txt load_a pass_v vin_v

* cases at the sweep's points, index = (load - 0.5 mA) / 20 uA
echo "condition drive vin_v pass_v vout_v" > flag_cases.txt
set case_name  = ( healthy short_load load_1m6 load_3m4 load_5m4 load_9m6 )
set case_index = ( 225     475        55       145      245      455      )
foreach position 1 2 3 4 5 6
  set name  = $case_name[$position]
  let index = $case_index[$position]
  let drive = load_a[index]
  let vin   = vin_v[index]
  let pass  = pass_v[index]
  let vout  = vout_v[index]
  echo "$name $&drive $&vin $&pass $&vout" >> flag_cases.txt
end

* sense current at the sort condition
* The vectors are named apart from the nodes SENSE and ratio, because
* a name that fails to be set falls back on the node's vector.
let sort_sense = sense_a[225]
let sort_load  = load_a[225]
let sort_ratio = v(ratio)[0]
echo "quantity value" > flag_sense.txt
echo "sense_a $&sort_sense" >> flag_sense.txt
echo "load_a $&sort_load" >> flag_sense.txt
echo "sense_ratio $&sort_ratio" >> flag_sense.txt

dc Iload 12m 0.5m -20u
let load_a  = i(Vload)
let pass_v  = v(PASS)
let vin_v   = v(VIN)
wrdata flag_current_down.txt load_a pass_v vin_v

* ----------------------------------------------------------------------
* Hard short of VOUT through 1 ohm, load at 5 mA
* ----------------------------------------------------------------------

alter Iload dc = 5m
alter Rshort = 1
op
let drive = i(Vload)
let vin   = v(VIN)
let pass  = v(PASS)
let vout  = v(VOUT)
echo "hard_short $&drive $&vin $&pass $&vout" >> flag_cases.txt
alter Rshort = 1G

* ----------------------------------------------------------------------
* VOUT forced from 1.08 to 1.32 V in steps of 0.5 mV, load at 5 mA
* ----------------------------------------------------------------------

alter @Eforce[gain] = 1
dc Vlevel 1.08 1.32 0.5m
let vout_v = v(VOUT)
let pass_v = v(PASS)
let vin_v  = v(VIN)
wrdata flag_vout_up.txt vout_v pass_v vin_v

* cases at the sweep's points, index = (VOUT - 1.08 V) / 0.5 mV
set case_name  = ( vout_1v12 vout_1v16 vout_1v24 vout_1v28 )
set case_index = ( 80        160       320       400       )
foreach position 1 2 3 4
  set name  = $case_name[$position]
  let index = $case_index[$position]
  let drive = vout_v[index]
  let vin   = vin_v[index]
  let pass  = pass_v[index]
  let vout  = vout_v[index]
  echo "$name $&drive $&vin $&pass $&vout" >> flag_cases.txt
end

dc Vlevel 1.32 1.08 -0.5m
let vout_v = v(VOUT)
let pass_v = v(PASS)
let vin_v  = v(VIN)
wrdata flag_vout_down.txt vout_v pass_v vin_v
.endc

.end
