* ----------------------------------------------------------------------
* corners_probe.spice  One ideal resistor for the corner runner tests
* ----------------------------------------------------------------------

.subckt probe top bottom
Rprobe top bottom 1k
.ends
