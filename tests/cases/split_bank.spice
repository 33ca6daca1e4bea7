* ----------------------------------------------------------------------
* split_bank.spice  One NMOS bank of four fingers
* ----------------------------------------------------------------------

.subckt bank drain gate source
Xbank      drain  gate   source source sg13_hv_nmos w=20u l=0.5u ng=4
.ends
