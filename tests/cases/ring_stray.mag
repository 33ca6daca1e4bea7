magic
tech ihp-sg13g2
magscale 1 2
<< metal1 >>
rect 86 86 186 186
rect 500 86 600 186
use ring_corner_ptap  corner_0
transform 1 0 -46 0 1 -46
box -46 -46 46 46
use ring_corner_ptap  corner_1
transform 1 0 318 0 1 -46
box -46 -46 46 46
use ring_corner_ptap  corner_2
transform 1 0 318 0 1 318
box -46 -46 46 46
use ring_corner_ptap  corner_3
transform 1 0 -46 0 1 318
box -46 -46 46 46
use ring_edge_ptap  bottom_0
transform 1 0 68 0 1 -46
box -68 -46 68 46
use ring_edge_ptap  bottom_1
transform 1 0 204 0 1 -46
box -68 -46 68 46
use ring_edge_ptap  top_0
transform 1 0 68 0 1 318
box -68 -46 68 46
use ring_edge_ptap  top_1
transform 1 0 204 0 1 318
box -68 -46 68 46
use ring_edge_ptap  left_0
transform 0 1 -46 -1 0 68
box -68 -46 68 46
use ring_edge_ptap  left_1
transform 0 1 -46 -1 0 204
box -68 -46 68 46
use ring_edge_ptap  right_0
transform 0 1 318 -1 0 68
box -68 -46 68 46
use ring_edge_ptap  right_1
transform 0 1 318 -1 0 204
box -68 -46 68 46
<< labels >>
rlabel metal1 86 86 186 186 0 A
port 1 nsew
<< end >>
