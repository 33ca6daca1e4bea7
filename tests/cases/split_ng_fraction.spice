* ----------------------------------------------------------------------
* split_ng_fraction.spice  Bank of two and a half fingers
* ----------------------------------------------------------------------

.subckt fraction drain gate source
Xbank      drain  gate   source source sg13_hv_nmos w=20u l=0.5u ng=2.5
.ends
