magic
tech ihp-sg13g2
magscale 1 2
<< poly >>
rect -160 2000 160 2086
rect -160 -86 160 0
rect 440 2000 840 2086
rect 440 -86 840 0
<< xpolyres >>
rect -160 0 160 2000
<< ppolyres >>
rect 440 0 840 2000
<< end >>
