magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nmos >>
rect -13 -100 13 100
<< ndiff >>
rect -57 -100 -13 100
rect 13 -100 57 100
<< poly >>
rect -20 100 20 140
<< properties >>
string generator tests/cases/mag_cases.tcl
<< end >>
