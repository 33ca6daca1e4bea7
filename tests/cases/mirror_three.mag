magic
tech ihp-sg13g2
magscale 1 2
use nmos_unit  end_1
transform 1 0 0 0 1 0
box -2074 -36 2074 474
use nmos_unit  b_1
transform -1 0 4088 0 1 0
box -2074 -36 2074 474
use nmos_unit  a_1
transform 1 0 8176 0 1 0
box -2074 -36 2074 474
use nmos_unit  c_1
transform -1 0 12264 0 1 0
box -2074 -36 2074 474
use nmos_unit  c_2
transform 1 0 16352 0 1 0
box -2074 -36 2074 474
use nmos_unit  a_2
transform -1 0 20440 0 1 0
box -2074 -36 2074 474
use nmos_unit  b_2
transform 1 0 24528 0 1 0
box -2074 -36 2074 474
use nmos_unit  end_2
transform -1 0 28616 0 1 0
box -2074 -36 2074 474
<< end >>
