* ----------------------------------------------------------------------
* split_w_odd.spice  Bank of 10 um in three fingers
* ----------------------------------------------------------------------

.subckt odd drain gate source
Xbank      drain  gate   source source sg13_hv_pmos w=10u l=0.5u ng=3
.ends
