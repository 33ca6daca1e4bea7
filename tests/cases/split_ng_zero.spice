* ----------------------------------------------------------------------
* split_ng_zero.spice  Bank of zero fingers
* ----------------------------------------------------------------------

.subckt zero drain gate source
Xbank      drain  gate   source source sg13_hv_nmos w=20u l=0.5u ng=0
.ends
