* ----------------------------------------------------------------------
* split_mixed.spice  Current mirror of banks, a single finger and passives
* ----------------------------------------------------------------------

.subckt mirror VIN GND IN OUT

* diode and its copy of twice the width
Xdiode     IN     IN     GND    GND    sg13_hv_nmos w=10u l=2u ng=2
Xcopy      OUT    IN     GND    GND    sg13_hv_nmos w=20u l=2u ng=4

* load of the copy
Xpullup    top    top    VIN    VIN    sg13_hv_pmos w=5u l=2u ng=1
Xload      top    OUT    GND           rppd w=0.5u l=20u
Xfilter    OUT    GND                  cap_cmim w=6u l=6u

.ends
