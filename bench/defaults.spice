* ----------------------------------------------------------------------
* defaults.spice  Bench parameters, options and load of every run
* ----------------------------------------------------------------------

* signoff writes the parameters of a row after this file, so a row's own
* value wins. Rows without one, such as the regulation rows, run at the
* full load.
.param iload = 10m

* Every node gets 1 Tohm to ground, 1.2 pA at 1.2 V. Without it the
* long rhigh strings of the divider and the window ladder left some
* operating points of mismatch samples and of forced VOUT without a
* solution, even through ngspice's transient fallback.
.option rshunt = 1e12

* Each ac and noise run keeps its operating point as a plot of its own,
* op1 for the first, so that a bench can check that the regulator
* regulates before it reads a small-signal figure.
.option keepopinfo

* ----------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------

* The sink draws V(drive) amperes from its node above about 50 mV,
* less towards ground, and nothing at or below it. An ideal sink could
* hold an operating point with VOUT volts below ground and the pass
* device off, drawing its current through gate-induced drain leakage.
.subckt load_sink node drive
Bsink node 0 I = V(drive) * tanh(max(V(node), 0) / 5m)
.ends load_sink
