* ----------------------------------------------------------------------
* defaults.spice  Bench parameters and options of every run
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
