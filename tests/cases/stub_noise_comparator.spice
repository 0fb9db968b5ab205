* Behavioural stand-in comparator with set noise and gains
.param stub_edge = 0.51n
.param stub_clk_level = 0.9
.param stub_floor = 0
.param stub_tint = 1n
.param stub_gain = 10
.param stub_static_gain = 5
.param stub_r_first = 10k
.param stub_r_latch = 100k
.param stub_latch_gain = 2
.param stub_latch_level = 0.5
.param stub_latch_split = 0

.subckt comparator INP INN CLK CLKB OUTP OUTN VDD VSS
* Sense each input through a resistor that carries no current
* Its whole thermal noise appears at the sense node, so it is the input-referred noise.
Rfirst INP sense {stub_r_first}
Rlatch fp gate_sense {stub_r_latch}

* Weigh the static case by CLKB, 1 while the latch tail is held off
Bheld held VSS V = min(max(v(clkb) / v(vdd), 0), 1)

* Static common mode of fp and fn, through VDD/2 at stub_clk_level and never below stub_floor
Bstatic static VSS V = v(vdd) * max(1 - v(clk) / (2 * {stub_clk_level}), {stub_floor})

* Decision from the clock edge, through VDD/2 and the set gain after stub_tint
Bramp ramp VSS V = v(vdd) * max(1 - max(time - {stub_edge}, 0) / (2 * {stub_tint}), 0)
Bgain gain VSS V = v(held) * {stub_static_gain} + (1 - v(held)) * {stub_gain} * max(time - {stub_edge}, 0) / {stub_tint}

* Drive fp and fn through resistors that a bench source can overcome
Bcommon common VSS V = v(held) * v(static) + (1 - v(held)) * v(ramp)
Bfp fp_drive VSS V = v(common) - v(gain) * (v(sense) - v(inn)) / 2
Bfn fn_drive VSS V = v(common) + v(gain) * (v(sense) - v(inn)) / 2
Rfp fp_drive fp 1meg noisy=0
Rfn fn_drive fn 1meg noisy=0

* Latch nodes from the mid-stage gates
Blatn latn VSS V = {stub_latch_level} + {stub_latch_split} / 2 + {stub_latch_gain} * (v(gate_sense) - v(fn)) / 2
Blatp latp VSS V = {stub_latch_level} - {stub_latch_split} / 2 - {stub_latch_gain} * (v(gate_sense) - v(fn)) / 2

* Hold both outputs high
Routp OUTP VDD 1k noisy=0
Routn OUTN VDD 1k noisy=0
.ends
