magic
tech ihp-sg13g2
magscale 1 2
<< hvptapdiff >>
rect -46 16 46 46
rect -46 -16 -16 16
rect 16 -16 46 16
rect -46 -46 46 -16
<< hvptapdiffcont >>
rect -16 -16 16 16
<< metal1 >>
rect -46 16 46 46
rect -46 -16 -16 16
rect 16 -16 46 16
rect -46 -46 46 -16
<< end >>
