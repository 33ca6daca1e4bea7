* ----------------------------------------------------------------------
* tail_banks_garbled.spice  The fixed tail with its finger count cut off
* ----------------------------------------------------------------------

Xcopy_tail            pair_source      copy_gate        VIN              VIN    sg13_hv_pmos w=20u l=2u ng=4
Xtail                 pair_source      bias_p           VIN              VIN    sg13_hv_pmos w=20u l=2u ng=
Xpair_fb              diode_fb         feedback         pair_source      VIN    sg13_hv_pmos w=40u l=5u ng=8
