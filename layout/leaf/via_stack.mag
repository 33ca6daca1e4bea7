magic
tech ihp-sg13g2
magscale 1 2
<< metal1 >>
rect -72 61 72 72
rect -72 -61 -61 61
rect 61 -61 72 61
rect -72 -72 72 -61
<< via1 >>
rect -61 -61 61 61
<< metal2 >>
rect -72 61 72 72
rect -72 -61 -61 61
rect 61 -61 72 61
rect -72 -72 72 -61
<< via2 >>
rect -61 -61 61 61
<< metal3 >>
rect -72 61 72 72
rect -72 -61 -61 61
rect 61 -61 72 61
rect -72 -72 72 -61
<< via3 >>
rect -61 -61 61 61
<< metal4 >>
rect -72 61 72 72
rect -72 -61 -61 61
rect 61 -61 72 61
rect -72 -72 72 -61
<< via4 >>
rect -61 -61 61 61
<< metal5 >>
rect -72 61 72 72
rect -72 -61 -61 61
rect 61 -61 72 61
rect -72 -72 72 -61
<< labels >>
rlabel metal1 -72 -72 72 72 0 A
port 1 nsew
rlabel metal5 -72 -72 72 72 0 A
port 1 nsew
<< end >>
