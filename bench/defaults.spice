* ----------------------------------------------------------------------
* defaults.spice  Bench parameters of rows that name no value
* ----------------------------------------------------------------------

* signoff writes the parameters of a row after this file, so a row's own
* value wins. Rows without one, such as the regulation rows, run at the
* full load.
.param iload = 10m
