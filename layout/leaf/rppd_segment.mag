magic
tech ihp-sg13g2
magscale 1 2
<< poly >>
rect -200 2072 200 2086
rect -200 2040 -186 2072
rect -154 2040 -118 2072
rect -86 2040 -50 2072
rect -18 2040 18 2072
rect 50 2040 86 2072
rect 118 2040 154 2072
rect 186 2040 200 2072
rect -200 2000 200 2040
rect -200 -40 200 0
rect -200 -72 -186 -40
rect -154 -72 -118 -40
rect -86 -72 -50 -40
rect -18 -72 18 -40
rect 50 -72 86 -40
rect 118 -72 154 -40
rect 186 -72 200 -40
rect -200 -86 200 -72
<< polycont >>
rect -186 2040 -154 2072
rect -118 2040 -86 2072
rect -50 2040 -18 2072
rect 18 2040 50 2072
rect 86 2040 118 2072
rect 154 2040 186 2072
rect -186 -72 -154 -40
rect -118 -72 -86 -40
rect -50 -72 -18 -40
rect 18 -72 50 -40
rect 86 -72 118 -40
rect 154 -72 186 -40
<< ppolyres >>
rect -200 0 200 2000
<< metal1 >>
rect -196 2072 196 2082
rect -196 2040 -186 2072
rect -154 2040 -118 2072
rect -86 2040 -50 2072
rect -18 2040 18 2072
rect 50 2040 86 2072
rect 118 2040 154 2072
rect 186 2040 196 2072
rect -196 2030 196 2040
rect -196 -40 196 -30
rect -196 -72 -186 -40
rect -154 -72 -118 -40
rect -86 -72 -50 -40
rect -18 -72 18 -40
rect 50 -72 86 -40
rect 118 -72 154 -40
rect 186 -72 196 -40
rect -196 -82 196 -72
<< labels >>
rlabel metal1 -196 -82 196 -30 0 A
port 1 nsew
rlabel metal1 -196 2030 196 2082 0 Z
port 2 nsew
<< end >>
