magic
tech ihp-sg13g2
magscale 1 2
<< poly >>
rect -2000 460 2000 474
rect -2000 428 -16 460
rect 16 428 2000 460
rect -2000 -36 2000 428
<< polycont >>
rect -16 428 16 460
<< metal1 >>
rect -30 460 30 474
rect -30 428 -16 460
rect 16 428 30 460
rect -30 414 30 428
<< labels >>
rlabel metal1 -30 414 30 474 0 G
port 1 nsew
<< end >>
