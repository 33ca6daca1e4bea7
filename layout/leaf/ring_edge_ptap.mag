magic
tech ihp-sg13g2
magscale 1 2
<< hvptapdiff >>
rect -68 16 68 46
rect -68 -16 -50 16
rect 50 -16 68 16
rect -68 -46 68 -16
<< hvptapdiffcont >>
rect -50 -16 50 16
<< metal1 >>
rect -68 16 68 46
rect -68 -16 -50 16
rect 50 -16 68 16
rect -68 -46 68 -16
<< end >>
