* Test stand-in of the ldo, of ideal elements and never part of the product
* ----------------------------------------------------------------------
* ldo_latched.spice  Regulator whose pass device stays off
* ----------------------------------------------------------------------

* The pass device leaks 1 Gohm from VIN, as a latched regulator leaves
* it. An ideal load sink would pull VOUT volts below ground here.
.subckt ldo VIN GND VREF VOUT SENSE PASS
Rleak      VIN   VOUT   1G
Rdivider   SENSE GND    480k
Rquiescent VIN   GND    330k
.ends
