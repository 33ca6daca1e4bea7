Inner Cc loop against the divider-loop probe
* ----------------------------------------------------------------------
* cc_loop.sp  Inner Cc loop against the divider-loop probe
* ----------------------------------------------------------------------
* Small-signal loop of ideal elements with assumed values. It uses no
* kit model and stands for no signed-off block.

* ----------------------------------------------------------------------
* Assumed values
* ----------------------------------------------------------------------
.param gm_ota         = 100u
.param r_ota          = 10Meg
.param gm_casc        = 100u
.param c_comp         = 2p
.param c_gate         = 1p
.param c_load         = 30p
.param r_top          = 240k
.param r_bottom       = 240k
.param c_fb           = 0.2p
.param c_ff           = 0.2p

* pass device and load at 10 mA
.param gm_pass_full   = 15m
.param r_pass_full    = 2k
.param r_load_full    = 120

* The pass device is in weak inversion at 0.1 mA, so its gm is taken as
* Id/(n UT) with n = 1.3. Both output resistances assume 20 V of Early
* voltage.
.param gm_pass_light  = 3m
.param r_pass_light   = 200k
.param r_load_light   = 12k

* ----------------------------------------------------------------------
* Regulator loop
* ----------------------------------------------------------------------
.subckt regulator out sense cc_top
+ gm_pass={gm_pass_full} r_pass={r_pass_full} r_load={r_load_full}

* divider with feed-forward
Rtop    sense   fb       {r_top}
Cff     sense   fb       {c_ff}
Rbottom fb      0        {r_bottom}
Cfb     fb      0        {c_fb}

* OTA onto the pass gate
Gota    0       gate     fb  0         {gm_ota}
Rota    gate    0        {r_ota}
Cgate   gate    0        {c_gate}

* The cascode hands the current that Cc injects at its source on to
* the pass gate, and its source sits at 1/gm_casc to ground.
Gcasc   gate    cascode  0   cascode   {gm_casc}
Ccomp   cc_top  cascode  {c_comp}

* pass device and load
Gpass   out     0        gate  0       {gm_pass}
Rpass   out     0        {r_pass}
Cload   out     0        {c_load}
Rload   out     0        {r_load}
.ends

* ----------------------------------------------------------------------
* (a) Probe between VOUT and SENSE, Cc from VOUT
* ----------------------------------------------------------------------
Xa_full         out_a_full   sense_a_full  out_a_full    regulator
+ gm_pass={gm_pass_full}  r_pass={r_pass_full}  r_load={r_load_full}
Vprobe_a_full   out_a_full   sense_a_full  dc 0 ac 0
Iprobe_a_full   0            out_a_full    dc 0 ac 0

Xa_light        out_a_light  sense_a_light out_a_light   regulator
+ gm_pass={gm_pass_light} r_pass={r_pass_light} r_load={r_load_light}
Vprobe_a_light  out_a_light  sense_a_light dc 0 ac 0
Iprobe_a_light  0            out_a_light   dc 0 ac 0

* ----------------------------------------------------------------------
* (b) Probe at the VOUT terminal of Cc, divider path open
* ----------------------------------------------------------------------
* SENSE at ground opens the divider path. The 480 kohm it no longer
* puts on VOUT is negligible beside the load.
Xb_full         out_b_full   0             cc_b_full     regulator
+ gm_pass={gm_pass_full}  r_pass={r_pass_full}  r_load={r_load_full}
Vprobe_b_full   out_b_full   cc_b_full     dc 0 ac 0
Iprobe_b_full   0            out_b_full    dc 0 ac 0

Xb_light        out_b_light  0             cc_b_light    regulator
+ gm_pass={gm_pass_light} r_pass={r_pass_light} r_load={r_load_light}
Vprobe_b_light  out_b_light  cc_b_light    dc 0 ac 0
Iprobe_b_light  0            out_b_light   dc 0 ac 0

* ----------------------------------------------------------------------
* (c) Probe between VOUT and SENSE, Cc from SENSE
* ----------------------------------------------------------------------
Xc_full         out_c_full   sense_c_full  sense_c_full  regulator
+ gm_pass={gm_pass_full}  r_pass={r_pass_full}  r_load={r_load_full}
Vprobe_c_full   out_c_full   sense_c_full  dc 0 ac 0
Iprobe_c_full   0            out_c_full    dc 0 ac 0

Xc_light        out_c_light  sense_c_light sense_c_light regulator
+ gm_pass={gm_pass_light} r_pass={r_pass_light} r_load={r_load_light}
Vprobe_c_light  out_c_light  sense_c_light dc 0 ac 0
Iprobe_c_light  0            out_c_light   dc 0 ac 0

* ----------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------
.control
set num_threads = 1
set cases = ( a_full b_full c_full a_light b_light c_light )

* voltage injection
foreach case $cases
  alter @vprobe_{$case}[acmag] = 1
end
ac dec 200 1k 1G

* current injection
foreach case $cases
  alter @vprobe_{$case}[acmag] = 0
  alter @iprobe_{$case}[acmag] = 1
end
ac dec 200 1k 1G

* Tian loop gain
foreach case $cases
  let v_by_voltage = ac1.v(out_{$case})
  let i_by_voltage = ac1.i(vprobe_{$case})
  let v_by_current = ac2.v(out_{$case})
  let i_by_current = ac2.i(vprobe_{$case})
  let t_{$case}      = -1/(1 - 1/(2*(i_by_voltage*v_by_current - v_by_voltage*i_by_current) + v_by_voltage + i_by_current))
  let gain_{$case}   = db(t_{$case})
  let margin_{$case} = 180 + 180/pi*cph(t_{$case})
end

* Probe (a) can cross 0 dB again near the inner resonance, so its first
* and last crossings are both printed.
foreach case $cases
  meas ac {$case}_ugf_hz when gain_{$case}=0 fall=1
  let crossing = {$case}_ugf_hz
  meas ac {$case}_pm_deg find margin_{$case} at=$&crossing
end

* closed inner loop and second crossings
foreach load full light
  meas ac a_{$load}_gain_10k_db find gain_a_{$load} at=10k
  meas ac a_{$load}_last_ugf_hz when gain_a_{$load}=0 fall=last
  let crossing = a_{$load}_last_ugf_hz
  meas ac a_{$load}_last_pm_deg find margin_a_{$load} at=$&crossing
  let closed_b_{$load} = db(t_b_{$load}/(1 + t_b_{$load}))
  meas ac b_{$load}_peak_db max closed_b_{$load}
  meas ac b_{$load}_open_db find gain_b_{$load} at=1Meg
  meas ac b_{$load}_band_db find closed_b_{$load} at=1Meg
end
.endc

.end
