magic
tech ihp-sg13g2
magscale 1 2
<< poly >>
rect -200 1060 200 1074
rect -200 1028 -16 1060
rect 16 1028 200 1060
rect -200 -36 200 1028
<< polycont >>
rect -16 1028 16 1060
<< metal1 >>
rect -30 1060 30 1074
rect -30 1028 -16 1060
rect 16 1028 30 1060
rect -30 1014 30 1028
<< labels >>
rlabel metal1 -30 1014 30 1074 0 G
port 1 nsew
<< end >>
