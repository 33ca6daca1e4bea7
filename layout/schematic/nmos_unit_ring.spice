* ----------------------------------------------------------------------
* nmos_unit_ring.spice  NMOS unit between end dummies in a p-tap ring
* ----------------------------------------------------------------------

.subckt nmos_unit_ring D G S B
XM1 D G S B sg13_hv_nmos w=2u l=20u ng=1
.ends
