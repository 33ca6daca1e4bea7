magic
tech ihp-sg13g2
magscale 1 2
<< poly >>
rect -45 860 45 874
rect -45 828 -16 860
rect 16 828 45 860
rect -45 -36 45 828
<< polycont >>
rect -16 828 16 860
<< metal1 >>
rect -30 860 30 874
rect -30 828 -16 860
rect 16 828 30 860
rect -30 814 30 828
<< labels >>
rlabel metal1 -30 814 30 874 0 G
port 1 nsew
<< end >>
