magic
tech ihp-sg13g2
<< metal1 >>
rect 43 43 93 93
use ring_corner_ptap  corner_0
transform 1 0 -23 0 1 -23
box -23 -23 23 23
use ring_corner_ptap  corner_1
transform 1 0 159 0 1 -23
box -23 -23 23 23
use ring_corner_ptap  corner_2
transform 1 0 159 0 1 159
box -23 -23 23 23
use ring_corner_ptap  corner_3
transform 1 0 -23 0 1 159
box -23 -23 23 23
use ring_edge_ptap  bottom
array 0 1 68 0 0 0
transform 1 0 34 0 1 -23
box -34 -23 34 23
use ring_edge_ptap  top
array 0 1 68 0 0 0
transform 1 0 34 0 1 159
box -34 -23 34 23
use ring_edge_ptap  left
array 0 1 68 0 0 0
transform 0 1 -23 -1 0 102
box -34 -23 34 23
use ring_edge_ptap  right
array 0 1 68 0 0 0
transform 0 1 159 -1 0 102
box -34 -23 34 23
<< labels >>
rlabel metal1 43 43 93 93 0 A
port 1 nsew
<< end >>
