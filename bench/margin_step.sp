ldo margin step bench
* ----------------------------------------------------------------------
* margin_step.sp  Small load step for the damping of the loop
* ----------------------------------------------------------------------

* The step is 5 % of the load, so the loop stays linear, and its 1 ns
* edges are fast against a crossover of a few MHz. damping.tcl reads the
* ringing after each edge from the table that the run writes.
Xdut       VIN   0      VREF  VOUT  VOUT  PASS  ldo
Vsupply    VIN   0      {vdd}
Vreference VREF  0      0.6
Vload      VOUT  load   0
Iload      load  0      pulse({iload} {1.05 * iload} 100n 1n 1n 2u 10u)
Cload      VOUT  0      30p

* The third swing that damping.tcl reads can be a few thousandths of the
* first, a few microvolts, so the tolerances lie far below the defaults.
.options reltol=1e-6 abstol=1e-14 vntol=1e-10

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
set numdgt = 12

* 8400 points over 4.2 us, one each 0.5 ns
tran 0.5n 4.2u 0 0.5n
linearize

* deviation from the settled start, at full precision
let deviation_v = v(VOUT) - v(VOUT)[0]
let load_a      = i(Vload)
wrdata margin_step.txt deviation_v load_a
.endc

.end
