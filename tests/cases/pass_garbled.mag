magic
tech ihp-sg13g2
magscale 1 2
<< metal1 >>
rect -30 910 386 970
use end_dummy_pass  end_1
transform -1 0 -178 0 1 0
box -45 -36 45 874
use pmos_unit_pass  main_0_0
transform 1 0 0 0 1 0
box -243 -124 243 924
use pmos_unit_pass  sense_1
transform -1 0 17eight 0 1 0
box -243 -124 243 924
use pmos_unit_pass  main_0_2
transform 1 0 356 0 1 0
box -243 -124 243 924
use end_dummy_pass  end_2
transform 1 0 534 0 1 0
box -45 -36 45 874
<< end >>
