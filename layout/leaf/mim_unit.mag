magic
tech ihp-sg13g2
magscale 1 2
<< metal5 >>
rect -720 -720 720 720
<< mimcap >>
rect -600 500 600 600
rect -600 -500 -500 500
rect 500 -500 600 500
rect -600 -600 600 -500
<< mimcapcontact >>
rect -500 -500 500 500
<< metal6 >>
rect -600 500 600 600
rect -600 -500 -500 500
rect 500 -500 600 500
rect -600 -600 600 -500
<< labels >>
rlabel metal6 -600 -600 600 600 0 TOP
port 1 nsew
rlabel metal5 -720 -720 -600 720 0 BOTTOM
port 2 nsew
<< end >>
