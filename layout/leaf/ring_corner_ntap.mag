magic
tech ihp-sg13g2
magscale 1 2
<< nwell >>
rect -170 -170 170 170
<< hvntapdiff >>
rect -46 16 46 46
rect -46 -16 -16 16
rect 16 -16 46 16
rect -46 -46 46 -16
<< hvntapdiffcont >>
rect -16 -16 16 16
<< metal1 >>
rect -46 16 46 46
rect -46 -16 -16 16
rect 16 -16 46 16
rect -46 -46 46 -16
<< end >>
