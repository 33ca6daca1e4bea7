ldo output noise bench
* ----------------------------------------------------------------------
* noise.sp  Output noise from 10 Hz to 1 MHz at 10 mA
* ----------------------------------------------------------------------

* VREF comes from an ideal source here, so the figure holds the noise of
* the regulator alone. The reference of the next release adds its own.
* The ac value on VIN only names the input that ngspice refers the noise
* to, and the figure read is the output noise. The load sink, a
* behavioural source, adds no noise of its own.
Xdut       VIN   0      VREF  VOUT  VOUT  PASS  ldo
Vsupply    VIN   0      dc {vdd} ac 1
Vreference VREF  0      0.6
Vdrive     drive 0      10m
Xsink      VOUT  drive  load_sink
Cload      VOUT  0      30p

.control
set num_threads = 1

noise v(VOUT) Vsupply dec 20 10 1Meg 1

* regulation check at 10 mA
let vout_op = op1.v(VOUT)
if (vout_op < 1.14) or (vout_op > 1.26)
  echo "noise: VOUT of $&vout_op V at 10 mA lies outside 1.14 to 1.26 V, so the regulator does not regulate"
  quit 1
end

* ngspice integrates the spectrum to an rms value unless sqrnoise is set
let vn_uvrms = onoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
.endc

.end
