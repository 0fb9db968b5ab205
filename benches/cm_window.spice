* Common-mode window of the comparator, as fractions of VDD
* Hand estimate of review finding R1: the monotonic groups (159 of 552 units) raise the top plates
* by VREF x 159 / (2 x 552) after sampling, so the window is 0.500 to 0.644 of VDD.
* cadris swing replaces this file with the traced window.
.param cm_low = 0.500
.param cm_high = 0.644
