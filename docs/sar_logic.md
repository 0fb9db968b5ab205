# SAR logic

The SAR logic runs sar_core through its conversions. It raises SAMPLE for two clock periods, then
takes one decision from the comparator in each of the next 11 periods and switches the group of
bottom-plate drivers that the decision sets. It is a small synthesizable Verilog module,
`rtl/sar_logic.v`, which ngspice runs beside the extracted sar_core through d_cosim with Icarus. The
module is generated from the weights file, so the 8-bit and 12-bit sets of the next release get their
own logic from the same template.

The logic steps its sequence on the falling edge of CLK. The decisions themselves are not clocked by
CLK. Each comparator output, gated with CLK, clocks a register of its own, so a decision switches its
group as soon as it is valid and the drivers get the rest of the period to settle. A decision that has
not come by the falling edge is taken as 0 there, and its group switches all the same.

## Generating the module

You write the module from a weights file with

    cadris logic --weights build/w10.json

which writes `rtl/sar_logic.v` (`-o` names another file). Its first two lines name the command and
the weights file. The number of decisions M, the split and monotonic groups, the driver controls and
every register width come from the weights file, so you get the logic of another set by giving its
weights file. A missing, unreadable or inconsistent weights file stops the command with one line that
names the file and the key at fault, and nothing is written.

`make build/rtl/sar_logic.v` writes the same module into build/, and `make test` does so in its first
step. Sign-off's rebuilt check compares that copy with the committed one. After a change of the
template (`cadris/core/templates/sar_logic.v.j2`) or of the weights, run `cadris logic` and commit
`rtl/sar_logic.v`.

## Ports

The widths are those of the 10-bit set (M = 11).

| port | direction | width | function |
|---|---|---|---|
| CLK | input | 1 | SAR clock, 16 ns, the same clock as the comparator's |
| RST | input | 1 | asynchronous reset, active high |
| OUTP, OUTN | input | 1 each | comparator outputs, both high in reset |
| SAMPLE | output | 1 | high for the first two periods of every conversion |
| DPA1, DPB1, DNA1, DNB1, DPA2 ... DNB2 | output | 1 each | controls of the split groups' drivers |
| DP3, DN3 ... DP10, DN10 | output | 1 each | controls of the monotonic groups' drivers |
| DPT, DNT | output | 1 each | controls of the termination drivers, held high |
| D | output | 11 | decisions of the last conversion, D[10] is d_1 and D[0] is d_11 |
| DONE | output | 1 | high for one period after every conversion |
| DEFAULTS | output | 4 | number of decisions of the last conversion that were taken by default |

The controls have the names and order of sar_core's ports, so you connect them by name. A control low
puts VREF on its plate and a control high puts VSS on it, while SAMPLE is low. D and DEFAULTS change
at the rising edge of DONE and hold until the next one. The code is the decoder's
D = sum(d_k w_k) - R/2 of the decisions in D.

## Decisions and switching

TOPP is joined to the comparator's INP and TOPN to INN. The comparator pulls OUTN low when INP is above
INN, so it pulls OUTP low when TOPN is above TOPP. That is the positive decision of the behavioural
loop (`convert.decisions()`), d_k = 1, after which the threshold rises by C_k. The logic therefore
latches d_k = 1 on OUTP low with OUTN high, and d_k = 0 on OUTN low with OUTP high, both while CLK is
high. Both outputs high (reset) or both low latch nothing.

After sampling, half A of each split group and every monotonic group start at VREF, and half B and the
termination at VSS. Decision k (k < M) then switches group k, and the last decision switches nothing.

| group | control | start | after d_k = 1 | after d_k = 0 |
|---|---|---|---|---|
| split group k | DPAk | 0 (VREF) | 0 | 1 (VSS) |
| | DPBk | 1 (VSS) | 0 (VREF) | 1 |
| | DNAk | 0 | 1 | 0 |
| | DNBk | 1 | 1 | 0 |
| monotonic group k | DPk | 0 | 0 | 1 |
| | DNk | 0 | 1 | 0 |
| termination | DPT, DNT | 1 | 1 | 1 |

A positive decision thus lifts P's half B to VREF and drops N's half A to VSS, or drops N's monotonic
group. A negative decision drops P's half A and lifts N's half B, or drops P's monotonic group.

## Sequence

A counter runs through M + 2 states, one per clock period, and moves on at every falling edge of CLK.

| state | period | SAMPLE | controls |
|---|---|---|---|
| 0 | first sampling period | high | those of the last conversion (the drivers are off), DONE high |
| 1 | second sampling period | high | start levels |
| k + 1, k = 1 to M | decision k | low | groups 1 to k - 1 switched, then group k after its decision |

| register | width | clocked by | function |
|---|---|---|---|
| count | 4 | falling CLK | state, 0 to M + 1 |
| clear | 1 | falling CLK | high in state 1, clears up and down |
| step | 11 | falling CLK | one bit per decision, high in its period |
| up | 11 | CLK and OUTP low and OUTN high | decisions latched as 1 |
| down | 11 | CLK and OUTN low and OUTP high | decisions latched as 0 |
| skip | 11 | falling CLK | decisions taken as 0 by default |
| defaults | 4 | falling CLK | defaults of the conversion so far |

A bit of up or down is set only in its own period and only while the other is clear. The first
decision of a period therefore holds, even if the comparator flips afterwards (review E3).

## Timing

The times are those of sar_core's guide, from the rising edge of SAMPLE, at the 16 ns clock.

| time (ns) | CLK | SAMPLE | event |
|---|---|---|---|
| 0 | falls | rises | decision 11 ends, D and DEFAULTS are loaded, DONE rises, the controls hold |
| 16 | falls | high | the controls return to their start levels, DONE falls |
| 32 | falls | falls | the period of decision 1 starts |
| 40 + 16 (k - 1) | rises | low | the comparator starts decision k |
| when OUTP or OUTN falls | high | low | d_k is latched and group k's controls change |
| 48 + 16 (k - 1) | falls | low | without a decision, d_k = 0, group k's controls change and the default is counted |
| 208 | falls | rises | time 0 of the next conversion |

A latched decision moves its controls through the strobe's gate, one register and one gate, with no
clock edge in the path. A comparator that decides within the 4 ns of row 4 thus leaves its group at
least 12 ns to settle before the next rising edge. A defaulted group gets 8 ns. The controls return to
their start levels one period before SAMPLE falls, while the drivers are still off. Every control
follows one register or two that are never set together, so it changes at most once each way in a
conversion.

## Special cases

A comparator that stalls close to its trip point (review E4, at ss, 1.62 V and -40 C) leaves both
outputs high. At the falling edge the logic takes d_k = 0, switches group k as for a 0 and counts the
default, so the conversion keeps its 13 periods and the redundancy of the later decisions absorbs the
error. A conversion with every decision stalled ends on time with D = 0 and DEFAULTS = 11. Both outputs
low are treated as a stall.

A decision that arrives as CLK falls races the edge. It can be missed and taken as a default, or it
can set both up and skip. In that case the group switches as the 1 that D holds, and the default is
still counted. A decision that races the edge at the end of decision 11 may miss D, which is loaded at
that edge, and is then counted as a default.

RST puts the logic in state 0 with SAMPLE high, the controls at their start levels and D, DONE and
DEFAULTS low. SAMPLE falls at the second falling edge of CLK after RST is released.

## Under ngspice

You compile the module for d_cosim with `iverilog -o sar_logic rtl/sar_logic.v` and load it with
`.model logic d_cosim simulation="ivlng" sim_args=["sar_logic"]`. The instance takes the inputs in
the module's order (CLK, RST, OUTP, OUTN) and then the outputs (SAMPLE, the 26 controls, D[10] to
D[0], DONE, DEFAULTS[3] to DEFAULTS[0]). Every input and output goes through a bridge, for example
`adc_bridge` at VDD/2 for the comparator's outputs and `dac_bridge` from 0 to VREF for the controls.

## Verification

`tests/test_sar_logic.py` runs the module under Icarus with a testbench
(`tests/cases/sar_logic_tb.v.j2`) whose comparator either computes the residue from the logic's own
controls or follows a code for each decision. The expected decisions come from the behavioural loop
(`convert.decisions` on `convert.ideal`), and the expected controls from the loop's switching rules.
For every conversion the test compares D and DEFAULTS, every change of the controls and its time to
the picosecond, and the length of SAMPLE and of the conversion.

| test | inputs | checks |
|---|---|---|
| closed loop, hand-worked 4-bit set | 256 fixed-seed inputs | decisions, controls and timing against the loop |
| closed loop, 10-bit set (the committed module) | 256 fixed-seed inputs | the same, and every decision takes both values |
| closed loop, 8-bit and 12-bit sets from `cadris weights` | 64 inputs each | the same, on modules written by `cadris logic` |
| stalled comparator | 17 conversions | a stall at each decision, all stalled, alternate stalls, then normal conversions |
| both outputs low | 12 conversions | no latch, a default instead |
| flipping and late comparator | 4 conversions | the first decision holds, a decision 0.5 ns before the falling edge is latched |
| decisions at and racing the falling edge | 2 conversions | the plates follow D |
| hand case | x = +3.7 LSB of the 4-bit set | every decision, residue and control against `tests/cases/sar_logic_hand.md` |
| bad weights files | missing, not JSON, inconsistent, no groups | one line, non-zero exit, no output, an older output kept |
| synthesis | the committed module | yosys without errors or latches |

The inputs lie a little beyond the nominal window, on a 1/64 LSB grid that avoids every threshold. At
commit c07f137, `build/venv/bin/python -m pytest -q tests/test_sar_logic.py` passed all 19 tests. On the
same commit, `yosys -p "read_verilog rtl/sar_logic.v; synth -top sar_logic"` gave 223 cells with 69
flip-flops and no latch. The skip register of the last decision drives nothing and is removed.
