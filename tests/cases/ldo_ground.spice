* Test stand-in of the ldo, of ideal elements and never part of the product
* ----------------------------------------------------------------------
* ldo_ground.spice  Ideal regulator that draws its load from ground
* ----------------------------------------------------------------------

* The same regulator as ldo_ideal.spice, with the load current taken
* from GND instead of VIN.
.subckt ldo VIN GND VREF VOUT SENSE PASS
Bregulator GND   VOUT  I = (1.2 + 2m * (V(VIN, GND) - 3.3) - V(VOUT, GND)) / 0.5
Rquiescent VIN   GND   330k
.ends
