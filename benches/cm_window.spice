* Common-mode window of the comparator, as fractions of VDD
* Written by `cadris swing build/w10.json` from the traced top-plate common mode. Do not edit.
* cm_low and cm_high bound the window; cm_level(k) is the k-th distinct level of the worst path.
.param cm_low = 0.499174
.param cm_high = 0.625556
.param cm_levels = 9
.func cm_level(k) {k < 1.5 ? 0.625556 : k < 2.5 ? 0.566082 : k < 3.5 ? 0.534693 : k < 4.5 ? 0.518173 : k < 5.5 ? 0.509086 : k < 6.5 ? 0.504130 : k < 7.5 ? 0.501652 : k < 8.5 ? 0.500000 : 0.499174}
