* ----------------------------------------------------------------------
* split_garbled.spice  Bank line with three nets
* ----------------------------------------------------------------------

.subckt garbled drain gate source
Xbank      drain  gate   source        sg13_hv_nmos w=20u l=0.5u ng=4
.ends
