magic
tech ihp-sg13g2
magscale 1 2
<< metal1 >>
rect 86 86 186 186
<< labels >>
rlabel metal1 86 86 186 186 0 A
port 1 nsew
<< end >>
