* Test stand-in of the ldo, of ideal elements and never part of the product
* ----------------------------------------------------------------------
* ldo_level.spice  Regulator held at the level vout_level
* ----------------------------------------------------------------------

* VOUT sits at vout_level behind 1 ohm and rises 1 mV per volt of VIN
* above 3.3 V, so the psrr bench reads about 60 dB.
.subckt ldo VIN GND VREF VOUT SENSE PASS
Bregulator out   GND    V = {vout_level} + 1m * (V(VIN, GND) - 3.3)
Routput    out   VOUT   1
Rdivider   SENSE GND    480k
Rquiescent VIN   GND    330k
.ends
