magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
use m1cell xm1_1
timestamp 0
transform 1 0 -1000 0 1 0
box -261 -100 261 100
use m1cell xm1_2
timestamp 0
transform 1 0 1000 0 1 0
box -261 -100 261 100
use finger xminput_p1
timestamp 0
transform 1 0 -300 0 1 -20
box -57 -100 57 140
use absent xminput_n1
timestamp 0
transform 1 0 300 0 1 -20
box -57 -100 57 140
<< properties >>
string generator tests/cases/mag_cases.tcl
<< end >>
