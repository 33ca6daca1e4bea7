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

* ----------------------------------------------------------------------
* Divider and rppd ladder, 1 V from top to bottom
* ----------------------------------------------------------------------
.include ../../build/signoff/ldo/netlists/divider_rhigh_ring.spice
Xdivider div_top  div_mid  0        0        divider_rhigh_ring
Vdivider div_top  0        dc 1

.include ../../build/signoff/ldo/netlists/ladder_rppd_ring.spice
Xladder  lad_top  0        lad_tap1 lad_tap2 0 ladder_rppd_ring
Vladder  lad_top  0        dc 1

.control
ac lin 1 1Meg 1Meg
let cap_2p_pf = imag(-i(Vcap)) / (2 * pi * 1e6) * 1e12
echo "cap_2p_pf = $&cap_2p_pf"

op
let divider_top_kohm    = (1 - v(div_mid)) / -i(Vdivider) / 1e3
let divider_bottom_kohm = v(div_mid) / -i(Vdivider) / 1e3
let divider_ratio       = v(div_mid)
let rppd_ladder_kohm    = 1 / -i(Vladder) / 1e3
let rppd_tap1_ratio     = v(lad_tap1)
let rppd_tap2_ratio     = v(lad_tap2)
echo "divider_top_kohm = $&divider_top_kohm"
echo "divider_bottom_kohm = $&divider_bottom_kohm"
echo "divider_ratio = $&divider_ratio"
echo "rppd_ladder_kohm = $&rppd_ladder_kohm"
echo "rppd_tap1_ratio = $&rppd_tap1_ratio"
echo "rppd_tap2_ratio = $&rppd_tap2_ratio"
.endc
.end
