magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nmos >>
rect -233 -100 -207 100
rect -123 -100 -97 100
rect -13 -100 13 100
rect 97 -100 123 100
rect 207 -100 233 100
<< ndiff >>
rect -261 -100 261 100
<< properties >>
string generator tests/cases/mag_cases.tcl
<< end >>
