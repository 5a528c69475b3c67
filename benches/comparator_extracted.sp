Comparator input-referred offset by a slow ramp, extracted
* ----------------------------------------------------------------------------
* comparator_extracted.sp Comparator offset across 60 strobes, extracted
* ----------------------------------------------------------------------------

Xdut     out_p ref_p out_n ref_n clk cal_en icmp cmp vdd 0 comparator

.include comparator_ramp.inc
.end
