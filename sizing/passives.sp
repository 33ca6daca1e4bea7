Kit resistors and capacitors at one corner
* ----------------------------------------------------------------------
* passives.sp  Kit resistors and capacitors at one corner
* ----------------------------------------------------------------------
* Run by sizing/sweep.tcl in the corner's run folder, which holds
* corner.inc and the kit's .spiceinit.

.include corner.inc

* ----------------------------------------------------------------------
* Resistors, 1 uA into each, body grounded
* ----------------------------------------------------------------------
Xrhigh_10   rhigh_10   0  0  rhigh  w=1.6u  l=10u
Xrhigh_20   rhigh_20   0  0  rhigh  w=1.6u  l=20u
Xrppd_05_10 rppd_05_10 0  0  rppd   w=0.5u  l=10u
Xrppd_05_20 rppd_05_20 0  0  rppd   w=0.5u  l=20u
Xrppd_2_10  rppd_2_10  0  0  rppd   w=2u    l=10u
Xrppd_2_20  rppd_2_20  0  0  rppd   w=2u    l=20u

Irhigh_10   0  rhigh_10    1u
Irhigh_20   0  rhigh_20    1u
Irppd_05_10 0  rppd_05_10  1u
Irppd_05_20 0  rppd_05_20  1u
Irppd_2_10  0  rppd_2_10   1u
Irppd_2_20  0  rppd_2_20   1u

* One divider segment with both ends driven, for its capacitance to
* the body, which spreads along the divider
Xrhigh_body rhigh_body rhigh_body 0 rhigh w=1.6u l=10u
Vrhigh_body rhigh_body 0  dc 0.9 ac 1

* ----------------------------------------------------------------------
* MIM capacitors, top plate driven, bottom plate grounded
* ----------------------------------------------------------------------
Xcmim_6     cmim_6     0  cap_cmim  w=6u   l=6u
Xcmim_12    cmim_12    0  cap_cmim  w=12u  l=12u

Vcmim_6     cmim_6     0  dc 0 ac 1
Vcmim_12    cmim_12    0  dc 0 ac 1

.control
set num_threads=1

* Resistances
op
let rhigh_10   = v(rhigh_10)   / 1u
let rhigh_20   = v(rhigh_20)   / 1u
let rppd_05_10 = v(rppd_05_10) / 1u
let rppd_05_20 = v(rppd_05_20) / 1u
let rppd_2_10  = v(rppd_2_10)  / 1u
let rppd_2_20  = v(rppd_2_20)  / 1u

* Sheet per drawn square, and the rest at zero length
let rhigh_16_sheet = (rhigh_20 - rhigh_10) / (10 / 1.6)
let rhigh_16_end   = rhigh_10 - rhigh_16_sheet * 10 / 1.6
let rppd_05_sheet  = (rppd_05_20 - rppd_05_10) / (10 / 0.5)
let rppd_05_end    = rppd_05_10 - rppd_05_sheet * 10 / 0.5
let rppd_2_sheet   = (rppd_2_20 - rppd_2_10) / (10 / 2)
let rppd_2_end     = rppd_2_10 - rppd_2_sheet * 10 / 2

echo "rhigh_w1.6_sheet_ohm = $&rhigh_16_sheet"
echo "rhigh_w1.6_end_ohm = $&rhigh_16_end"
echo "rhigh_segment_ohm = $&rhigh_10"
echo "rppd_w0.5_sheet_ohm = $&rppd_05_sheet"
echo "rppd_w0.5_end_ohm = $&rppd_05_end"
echo "rppd_w2_sheet_ohm = $&rppd_2_sheet"
echo "rppd_w2_end_ohm = $&rppd_2_end"
echo "rppd_segment_ohm = $&rppd_2_10"

* Capacitances at 1 MHz, where the 55 mohm in series with the kit's
* cap_cmim is far below the plate reactance
ac lin 1 1Meg 1Meg
let cmim_6  = -imag(i(Vcmim_6))  / (2 * pi * 1Meg)
let cmim_12 = -imag(i(Vcmim_12)) / (2 * pi * 1Meg)

* Area and edge terms from 36 um2 with 24 um of edge and 144 um2 with 48 um
let cmim_area = (cmim_12 - 2 * cmim_6) / 72
let cmim_edge = (cmim_6 - 36 * cmim_area) / 24

echo "cmim_area_f_um2 = $&cmim_area"
echo "cmim_edge_f_um = $&cmim_edge"
echo "cmim_unit_f = $&cmim_6"

let rhigh_body = -imag(i(Vrhigh_body)) / (2 * pi * 1Meg)
echo "rhigh_segment_body_f = $&rhigh_body"
.endc
.end
