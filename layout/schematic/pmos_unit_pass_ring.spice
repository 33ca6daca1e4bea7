* ----------------------------------------------------------------------
* pmos_unit_pass_ring.spice  Pass finger between end dummies in an n-tap ring
* ----------------------------------------------------------------------

.subckt pmos_unit_pass_ring D G S B
XM1 D G S B sg13_hv_pmos w=4u l=0.45u ng=1
.ends
