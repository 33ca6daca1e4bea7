* Test stand-in of the ldo, of ideal elements and never part of the product
* ----------------------------------------------------------------------
* flag_standin.spice  Ideal regulator with known flag windows
* ----------------------------------------------------------------------

* The loop holds the divider tap at VREF, so SENSE sits at 1.20 V and
* the divider draws 10 uA on top of the load. The current windows hold
* the pass current, and sit 10 uA above the load trips of 2.30 and
* 7.90 mA. The VOUT windows trip at 1.137 and 1.262 V. The pass source
* saturates at 60 mA, about what the regulator's pass array draws into a
* hard short, so that 1 ohm leaves VOUT near 60 mV, where the bench's
* sink draws its whole 5 mA.
.subckt ldo VIN GND VREF VOUT SENSE PASS

* divider and pass source
Rtop           SENSE        feedback     60k
Rbottom        feedback     GND          60k
Vpass          VIN          pass_source  0
Bpass          pass_source  VOUT         I = 30m * (1 + tanh(1e5 * (V(VREF, GND) - V(feedback, GND))))

* The kit device carries 1/98 of the pass current, so that a run with a
* sense ratio of 100 reads a sense error of 2.24 %. It is a sense
* cascode by name only, for the probe of the flag bench.
Fsense         sense_drain  GND          Vpass        {1 / 98}
Xsense_cascode sense_drain  sense_drain  VIN          VIN          sg13_hv_pmos w=10u l=0.5u ng=1

* flag
Bflag          PASS         GND          V = V(VIN, GND) * u(i(Vpass) - 2.31m) * u(7.91m - i(Vpass))
+                                        * u(V(VOUT, GND) - 1.137) * u(1.262 - V(VOUT, GND))
.ends
