* ----------------------------------------------------------------------
* split_name_taken.spice  Bank whose finger name is already in use
* ----------------------------------------------------------------------

.subckt taken drain gate source
Xcopy_finger1 drain gate source source sg13_hv_nmos w=5u l=0.5u ng=1
Xcopy      drain  gate   source source sg13_hv_nmos w=10u l=0.5u ng=2
.ends
