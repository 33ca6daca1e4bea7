magic
tech ihp-sg13g2
magscale 1 2
<< hvndiff >>
rect -2074 0 -2060 400
rect -2060 376 -2028 400
rect -2060 0 -2028 24
rect -2028 0 -2000 400
rect 2000 0 2028 400
rect 2028 376 2060 400
rect 2028 0 2060 24
rect 2060 0 2074 400
<< hvndiffc >>
rect -2060 24 -2028 376
rect 2028 24 2060 376
<< hvnmos >>
rect -2000 0 2000 400
<< poly >>
rect -2000 460 2000 474
rect -2000 428 -16 460
rect 16 428 2000 460
rect -2000 400 2000 428
rect -2000 -36 2000 0
<< polycont >>
rect -16 428 16 460
<< metal1 >>
rect -30 460 30 474
rect -30 428 -16 460
rect 16 428 30 460
rect -30 414 30 428
rect -2060 376 -2028 386
rect 2028 376 2060 386
rect -2060 14 -2028 24
rect 2028 14 2060 24
<< labels >>
rlabel metal1 -2060 14 -2028 386 0 S
port 3 nsew
rlabel metal1 2028 14 2060 386 0 D
port 1 nsew
rlabel metal1 -30 414 30 474 0 G
port 2 nsew
<< end >>
