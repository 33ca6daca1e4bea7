* Test stand-in of the ldo, of ideal elements and never part of the product
* ----------------------------------------------------------------------
* ldo_pass_window.spice  PASS high while VIN lies in a window
* ----------------------------------------------------------------------

* VOUT follows VIN up to 1.2 V. PASS follows VIN while VIN lies between
* pass_from and pass_to and reads 0 V otherwise. The start-up switch is a
* kit NMOS held off, so that the bench finds the device it probes.
.subckt ldo VIN GND VREF VOUT SENSE PASS
Bregulator      VOUT  GND  V = min(V(VIN, GND), 1.2)
Bflag           PASS  GND  V = (V(VIN, GND) > {pass_from} && V(VIN, GND) < {pass_to}) ? V(VIN, GND) : 0
Rdivider        SENSE GND  480k
Xstartup_switch GND   GND  GND  GND  sg13_hv_nmos w=1u l=1u ng=1
.ends
