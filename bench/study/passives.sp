Passive test instances against their hand values
* ----------------------------------------------------------------------
* passives.sp  Passive test instances against their hand values
* ----------------------------------------------------------------------
* Reads the netlists that signoff extracts into build/signoff/ldo, so a
* sign-off run must come first. Run by make study-passives.

.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27

* ----------------------------------------------------------------------
* Cap array, top plate driven, bottom plate and ring grounded
* ----------------------------------------------------------------------
.include ../../build/signoff/ldo/netlists/cap_2p_ring.spice
Xcap     cap_top  0        0        cap_2p_ring
Vcap     cap_top  0        dc 0 ac 1

.control
ac lin 1 1Meg 1Meg
let cap_2p_pf = imag(-i(Vcap)) / (2 * pi * 1e6) * 1e12
echo "cap_2p_pf = $&cap_2p_pf"
.endc
.end
