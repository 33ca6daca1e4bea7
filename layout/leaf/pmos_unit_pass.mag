magic
tech ihp-sg13g2
magscale 1 2
<< nwell >>
rect -243 -124 243 924
<< hvpdiff >>
rect -119 0 -105 800
rect -105 756 -73 800
rect -105 0 -73 44
rect -73 0 -45 800
rect 45 0 73 800
rect 73 756 105 800
rect 73 0 105 44
rect 105 0 119 800
<< hvpdiffc >>
rect -105 44 -73 756
rect 73 44 105 756
<< hvpmos >>
rect -45 0 45 800
<< poly >>
rect -45 860 45 874
rect -45 828 -16 860
rect 16 828 45 860
rect -45 800 45 828
rect -45 -36 45 0
<< polycont >>
rect -16 828 16 860
<< metal1 >>
rect -30 860 30 874
rect -30 828 -16 860
rect 16 828 30 860
rect -30 814 30 828
rect -105 756 -73 766
rect 73 756 105 766
rect -105 34 -73 44
rect 73 34 105 44
<< labels >>
rlabel metal1 -105 34 -73 766 0 S
port 3 nsew
rlabel metal1 73 34 105 766 0 D
port 1 nsew
rlabel metal1 -30 814 30 874 0 G
port 2 nsew
<< end >>
