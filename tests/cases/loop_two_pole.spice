* Test stand-in of the ldo, of ideal elements and never part of the product
* ----------------------------------------------------------------------
* loop_two_pole.spice  Ideal two-pole loop for the margin reader
* ----------------------------------------------------------------------

* A gain of 100 with its pole at 995 Hz drives a gain of 10 whose pole
* at 2.12 MHz is Rout with the bench's 30 pF. The buffer and its 199 MHz
* pole only carry the phase past -180 degrees inside the sweep, which
* two poles alone never do. SENSE is held at twice VREF, so that VOUT
* sits at 1.2 V, inside the band where the bench reads a loop.
.subckt ldo VIN GND VREF VOUT SENSE PASS

* target
Etarget    target  GND     VREF    GND     2

* first pole
Gerror     first   GND     SENSE   target  100u
Rfirst     first   GND     1Meg
Cfirst     first   GND     160p

* far pole
Ebuffer    buffer  GND     first   GND     1
Rfar       buffer  far     1k
Cfar       far     GND     0.8p

* second pole
Gpass      GND     VOUT    far     GND     4m
Rout       VOUT    GND     2.5k
.ends
