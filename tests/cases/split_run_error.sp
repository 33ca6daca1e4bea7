* mirror run of the bench timer tests that reads an unknown node
.lib MODELS/cornerMOShv.lib mos_tt
.lib MODELS/cornerRES.lib res_typ
.lib MODELS/cornerCAP.lib cap_typ
.include cells.spice

Xdut       supply 0      in     out    mirror
Vsupply    supply 0      3.3
Iin        supply in     20u

.control
set num_threads = 1

* enough points to read a CPU time well above the 10 ms of its grain
dc Vsupply 2.5 3.3 0.1m
let out_v = v(nowhere)[8000]
echo "out_v = $&out_v"
.endc

.end
