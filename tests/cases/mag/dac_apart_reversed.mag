magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
use finger xmcascode0_1
timestamp 0
transform 1 0 2000 0 1 -20
box -57 -100 57 140
use finger xmsink0_1
timestamp 0
transform 1 0 0 0 1 -20
box -57 -100 57 140
use finger xmcascode1_2
timestamp 0
transform 1 0 2100 0 -1 20
box -57 -100 57 140
use finger xmcascode1_1
timestamp 0
transform 1 0 1900 0 1 -20
box -57 -100 57 140
use finger xmsink1_2
timestamp 0
transform 1 0 100 0 -1 20
box -57 -100 57 140
use finger xmsink1_1
timestamp 0
transform 1 0 -100 0 1 -20
box -57 -100 57 140
use finger xmcascode2_2
timestamp 0
transform 1 0 2200 0 -1 20
box -57 -100 57 140
use finger xmcascode2_1
timestamp 0
transform 1 0 1392 0 1 -20
box -57 -100 57 140
use finger xmsink2_2
timestamp 0
transform 1 0 200 0 -1 20
box -57 -100 57 140
use finger xmsink2_1
timestamp 0
transform 1 0 -200 0 1 -20
box -57 -100 57 140
use finger xmcascode3_2
timestamp 0
transform 1 0 2300 0 -1 20
box -57 -100 57 140
use finger xmcascode3_1
timestamp 0
transform 1 0 1700 0 1 -20
box -57 -100 57 140
use finger xmsink3_2
timestamp 0
transform 1 0 300 0 -1 20
box -57 -100 57 140
use finger xmsink3_1
timestamp 0
transform 1 0 -300 0 1 -20
box -57 -100 57 140
use finger xmcascode4_2
timestamp 0
transform 1 0 2400 0 -1 20
box -57 -100 57 140
use finger xmcascode4_1
timestamp 0
transform 1 0 1600 0 1 -20
box -57 -100 57 140
use finger xmsink4_2
timestamp 0
transform 1 0 604 0 -1 20
box -57 -100 57 140
use finger xmsink4_1
timestamp 0
transform 1 0 -400 0 1 -20
box -57 -100 57 140
use finger xmreference_cascode_2
timestamp 0
transform 1 0 2500 0 -1 20
box -57 -100 57 140
use finger xmreference_cascode_1
timestamp 0
transform 1 0 1500 0 1 -20
box -57 -100 57 140
use finger xmreference_2
timestamp 0
transform 1 0 500 0 -1 20
box -57 -100 57 140
use finger xmreference_1
timestamp 0
transform 1 0 -500 0 1 -20
box -57 -100 57 140
<< properties >>
string generator tests/cases/mag_cases.tcl
<< end >>
