* Test stand-in of the ldo, of ideal elements and never part of the product
* ----------------------------------------------------------------------
* ldo_ideal.spice  Ideal regulator for the dc bench arithmetic
* ----------------------------------------------------------------------

* VOUT is 1.2 V less 0.5 ohm times the load and rises 2 mV per volt of
* VIN above 3.3 V. Its whole load is drawn from VIN.
.subckt ldo VIN GND VREF VOUT SENSE PASS
Bregulator VIN   VOUT  I = (1.2 + 2m * (V(VIN, GND) - 3.3) - V(VOUT, GND)) / 0.5
Rquiescent VIN   GND   330k
.ends
