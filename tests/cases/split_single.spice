* ----------------------------------------------------------------------
* split_single.spice  Single-finger PMOS, resistors and a capacitor
* ----------------------------------------------------------------------

.subckt single top bottom
Xsingle    top    bottom bottom top    sg13_hv_pmos w=5u l=2u ng=1
Xupper     top    middle bottom        rppd w=0.5u l=20u
Xlower     middle bottom bottom        rhigh w=1.6u l=10u
Xfilter    middle bottom               cap_cmim w=6u l=6u
.ends
