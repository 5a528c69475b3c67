magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
use segment xrrin_lo_1
timestamp 0
transform 1 0 -640 0 1 0
box -200 -400 200 400
use segment xrrin_lo_2
timestamp 0
transform 1 0 640 0 1 0
box -200 -400 200 400
<< properties >>
string generator tests/cases/mag_cases.tcl
<< end >>
