magic
tech ihp-sg13g2
magscale 1 2
<< nwell >>
rect -216 -216 488 488
<< metal1 >>
rect 86 86 186 186
use ring_corner_ntap  corner_0
transform 1 0 -46 0 1 -46
box -170 -170 170 170
use ring_corner_ntap  corner_1
transform 1 0 318 0 1 -46
box -170 -170 170 170
use ring_corner_ntap  corner_2
transform 1 0 318 0 1 318
box -170 -170 170 170
use ring_corner_ntap  corner_3
transform 1 0 -46 0 1 318
box -170 -170 170 170
use ring_edge_ntap  bottom_0
transform 1 0 68 0 1 -46
box -192 -170 192 170
use ring_edge_ntap  bottom_1
transform 1 0 204 0 1 -46
box -192 -170 192 170
use ring_edge_ntap  top_0
transform 1 0 68 0 1 318
box -192 -170 192 170
use ring_edge_ntap  top_1
transform 1 0 204 0 1 318
box -192 -170 192 170
use ring_edge_ntap  left_0
transform 0 1 -46 -1 0 68
box -192 -170 192 170
use ring_edge_ntap  left_1
transform 0 1 -46 -1 0 204
box -192 -170 192 170
use ring_edge_ntap  right_0
transform 0 1 318 -1 0 68
box -192 -170 192 170
use ring_edge_ntap  right_1
transform 0 1 318 -1 0 204
box -192 -170 192 170
<< labels >>
rlabel metal1 86 86 186 186 0 A
port 1 nsew
<< end >>
