magic
tech ihp-sg13g2
magscale 1 2
<< nwell >>
rect -192 -170 192 170
<< hvntapdiff >>
rect -68 16 68 46
rect -68 -16 -50 16
rect 50 -16 68 16
rect -68 -46 68 -16
<< hvntapdiffcont >>
rect -50 -16 50 16
<< metal1 >>
rect -68 16 68 46
rect -68 -16 -50 16
rect 50 -16 68 16
rect -68 -46 68 -16
<< end >>
