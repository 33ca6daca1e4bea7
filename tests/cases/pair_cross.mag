magic
tech ihp-sg13g2
magscale 1 2
use pmos_unit  end_1
transform 1 0 0 0 1 0
box -398 -124 398 1124
use pmos_unit  a_1
transform -1 0 488 0 1 0
box -398 -124 398 1124
use pmos_unit  b_1
transform 1 0 976 0 1 0
box -398 -124 398 1124
use pmos_unit  end_2
transform -1 0 1464 0 1 0
box -398 -124 398 1124
use pmos_unit  end_3
transform 1 0 0 0 1 1248
box -398 -124 398 1124
use pmos_unit  b_2
transform -1 0 488 0 1 1248
box -398 -124 398 1124
use pmos_unit  a_2
transform 1 0 976 0 1 1248
box -398 -124 398 1124
use pmos_unit  end_4
transform -1 0 1464 0 1 1248
box -398 -124 398 1124
<< end >>
