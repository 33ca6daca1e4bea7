* ----------------------------------------------------------------------
* tail_banks_added.spice  A fourth bank beside the three as sized
* ----------------------------------------------------------------------

Xcopy_tail            pair_source      copy_gate        VIN              VIN    sg13_hv_pmos w=20u l=2u ng=4
Xtail                 pair_source      bias_p           VIN              VIN    sg13_hv_pmos w=10u l=2u ng=2
Xtail_extra           pair_source      bias_p           VIN              VIN    sg13_hv_pmos w=10u l=2u ng=2
Xpair_fb              diode_fb         feedback         pair_source      VIN    sg13_hv_pmos w=40u l=5u ng=8
