* Common-mode window of the comparator, as fractions of VDD
* Hand estimate of review finding R1, kept until cadris swing writes the traced window. It took 159
* monotonic units of 552 and so put the upper end at 0.500 + 159 / (2 x 552) = 0.644 of VDD. The
* derived 10-bit set has 153 of 546, which would give 0.640.
.param cm_low = 0.500
.param cm_high = 0.644
