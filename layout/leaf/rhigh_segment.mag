magic
tech ihp-sg13g2
magscale 1 2
<< poly >>
rect -160 2072 160 2086
rect -160 2040 -118 2072
rect -86 2040 -50 2072
rect -18 2040 18 2072
rect 50 2040 86 2072
rect 118 2040 160 2072
rect -160 2000 160 2040
rect -160 -40 160 0
rect -160 -72 -118 -40
rect -86 -72 -50 -40
rect -18 -72 18 -40
rect 50 -72 86 -40
rect 118 -72 160 -40
rect -160 -86 160 -72
<< polycont >>
rect -118 2040 -86 2072
rect -50 2040 -18 2072
rect 18 2040 50 2072
rect 86 2040 118 2072
rect -118 -72 -86 -40
rect -50 -72 -18 -40
rect 18 -72 50 -40
rect 86 -72 118 -40
<< xpolyres >>
rect -160 0 160 2000
<< metal1 >>
rect -130 2072 130 2082
rect -130 2040 -118 2072
rect -86 2040 -50 2072
rect -18 2040 18 2072
rect 50 2040 86 2072
rect 118 2040 130 2072
rect -130 2030 130 2040
rect -130 -40 130 -30
rect -130 -72 -118 -40
rect -86 -72 -50 -40
rect -18 -72 18 -40
rect 50 -72 86 -40
rect 118 -72 130 -40
rect -130 -82 130 -72
<< labels >>
rlabel metal1 -130 -82 130 -30 0 A
port 1 nsew
rlabel metal1 -130 2030 130 2082 0 Z
port 2 nsew
<< end >>
