magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ppolyres >>
rect -200 -360 200 360
<< poly >>
rect -200 -400 200 -360
rect -200 360 200 400
<< properties >>
string generator tests/cases/mag_cases.tcl
<< end >>
