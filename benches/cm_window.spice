* Common-mode window of the comparator, as fractions of VDD
* Written by `cadris swing build/w10.json` from the traced top-plate common mode. Do not edit.
* cm_low and cm_high bound the window; cm_level(k) is the k-th distinct level of the worst path.
.param cm_low = 0.499170
.param cm_high = 0.626119
.param cm_levels = 9
.func cm_level(k) {k < 1.5 ? 0.626119 : k < 2.5 ? 0.566378 : k < 3.5 ? 0.534849 : k < 4.5 ? 0.518254 : k < 5.5 ? 0.509127 : k < 6.5 ? 0.504149 : k < 7.5 ? 0.501659 : k < 8.5 ? 0.500000 : 0.499170}
