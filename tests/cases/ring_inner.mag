magic
tech ihp-sg13g2
magscale 1 2
<< metal1 >>
rect 0 0 80 100
rect 120 0 200 100
<< labels >>
flabel metal1 20 20 60 80 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
rlabel metal1 140 20 180 80 0 Z
port 2 nsew
rlabel metal1 10 40 20 60 0 note
<< end >>
