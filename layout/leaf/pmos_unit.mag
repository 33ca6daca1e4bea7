magic
tech ihp-sg13g2
magscale 1 2
<< nwell >>
rect -398 -124 398 1124
<< hvpdiff >>
rect -274 0 -260 1000
rect -260 958 -228 1000
rect -260 0 -228 42
rect -228 0 -200 1000
rect 200 0 228 1000
rect 228 958 260 1000
rect 228 0 260 42
rect 260 0 274 1000
<< hvpdiffc >>
rect -260 42 -228 958
rect 228 42 260 958
<< hvpmos >>
rect -200 0 200 1000
<< poly >>
rect -200 1060 200 1074
rect -200 1028 -16 1060
rect 16 1028 200 1060
rect -200 1000 200 1028
rect -200 -36 200 0
<< polycont >>
rect -16 1028 16 1060
<< metal1 >>
rect -30 1060 30 1074
rect -30 1028 -16 1060
rect 16 1028 30 1060
rect -30 1014 30 1028
rect -260 958 -228 968
rect 228 958 260 968
rect -260 32 -228 42
rect 228 32 260 42
<< labels >>
rlabel metal1 -260 32 -228 968 0 S
port 3 nsew
rlabel metal1 228 32 260 968 0 D
port 1 nsew
rlabel metal1 -30 1014 30 1074 0 G
port 2 nsew
<< end >>
