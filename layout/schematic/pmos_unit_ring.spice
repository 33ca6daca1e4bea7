* ----------------------------------------------------------------------
* pmos_unit_ring.spice  PMOS unit between end dummies in an n-tap ring
* ----------------------------------------------------------------------

.subckt pmos_unit_ring D G S B
XM1 D G S B sg13_hv_pmos w=5u l=2u ng=1
.ends
