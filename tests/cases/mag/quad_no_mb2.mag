magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
use finger xma1_1
timestamp 0
transform 1 0 -300 0 1 -20
box -57 -100 57 140
use finger xma1_2
timestamp 0
transform 1 0 300 0 1 -20
box -57 -100 57 140
use finger xma2_1
timestamp 0
transform 1 0 -200 0 1 -20
box -57 -100 57 140
use finger xma2_2
timestamp 0
transform 1 0 200 0 1 -20
box -57 -100 57 140
use finger xmb1_1
timestamp 0
transform 1 0 -100 0 1 -20
box -57 -100 57 140
use finger xmb1_2
timestamp 0
transform 1 0 100 0 1 -20
box -57 -100 57 140
use finger xmg1_1
timestamp 0
transform 1 0 -1100 0 1 -20
box -57 -100 57 140
use finger xmg2_1
timestamp 0
transform 1 0 -1000 0 1 -20
box -57 -100 57 140
use finger xmg2_2
timestamp 0
transform 1 0 1000 0 1 -20
box -57 -100 57 140
use finger xmg1_2
timestamp 0
transform 1 0 1100 0 1 -20
box -57 -100 57 140
<< properties >>
string generator tests/cases/mag_cases.tcl
<< end >>
