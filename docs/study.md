# Weight sets and settling

The capacitor DAC is a non-binary array: each group is a little more than half the group above, so
every decision leaves some redundancy that absorbs a settling error or a comparator error in an
earlier step. This guide describes how `cadris weights` derives the groups, how `cadris settle`
turns them into a settling requirement, and how the decoder and the behavioural loop use them.

## The weight set

After decision k (k < M) one group of C_k units switches on each side, and each side holds
C_T = sum(C_k) + C_0 units, where the termination C_0 never switches. One unit is one LSB of
differential input, VREF / C_T. The quantities below follow from the groups.

| quantity | definition |
|---|---|
| weight of decision k | w_k = 2 C_k (LSB) for k < M, and w_M = 1 |
| redundancy of decision k | q_k = sum(w_j for j > k) - w_k + 1 LSB, never negative |
| total redundancy | R = 2 C_T - 2^N |
| decoder | D = sum(d_k w_k) - R/2, clipped to 0 .. 2^N - 1 |
| nominal input window | +-2^N / (2 C_T) of VREF, the datasheet's full scale |

`cadris weights --bits N --split-msbs S -o FILE` derives the groups by the paper's rule (Section II
of "11-bit 160-MS/s SAR ADC with a non-binary DAC and partially monotonic switching"). The first
group is 2^(N-2) LSB. Each next group is the one above divided by 32/17, the ratio of the paper's
first two groups (64 and 34 units), and rounded to whole units, so each group is at most twice the
next one and the difference is that step's redundancy. The first S groups are split into halves and
rounded to even numbers. The groups stop at one unit. Where a unit is more than one LSB, as in the
paper, the groups below one unit halve down to one LSB, as the paper's resistor string does.
`--binary` writes the binary set of the same resolution.

The weights file is the one source of the array. The later steps read it and never restate a weight.
`cadris settle` and the behavioural loop refuse a file whose weights, redundancy or offset do not
follow from its groups, a split group that is odd, and any negative redundancy.

## The 10-bit set

Run: `cadris weights --bits 10 --split-msbs 2 -o build/w10.json` at commit 70ca13a (the figures
are exact, so any later commit with the same rule gives the same set).

| decision | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| group C_k (units) | 256 | 136 | 72 | 38 | 20 | 11 | 6 | 3 | 2 | 1 | |
| switching | split | split | mono | mono | mono | mono | mono | mono | mono | mono | |
| weight w_k (LSB) | 512 | 272 | 144 | 76 | 40 | 22 | 12 | 6 | 4 | 2 | 1 |
| redundancy q_k (LSB) | 68 | 36 | 20 | 12 | 8 | 4 | 2 | 2 | 0 | 0 | 0 |

| figure | value |
|---|---|
| termination C_0 | 1 unit |
| C_T | 546 units per side |
| total redundancy R | 68 LSB |
| decoder offset R/2 | 34 LSB |
| monotonic units | 153 of 546 |
| nominal input window | +-0.9377 VREF, +-1.688 V differential at 1.8 V |
| unit capacitor | one cap_mim_m3_1 of 2.0 um by 2.0 um, 9.245 fF and 0.22 % mismatch sigma by the PDK's model |

The plan's hand estimate of the set (552 units, 159 of them monotonic, R/2 = 40 LSB) came from a
different rounding. The derived set has 546 units and 153 monotonic ones. `cadris swing` traces the
comparator's common-mode window from it (below).

## Settling

`cadris settle FILE` gives the settling needed before each decision except the last, in time
constants, t_k = ln(w_k / (q_k + 1/2)). The settling error of a step must stay inside the
redundancy of the decision it serves, plus half an LSB. The paper's equations are not in the copy
that the project holds, so this textbook model is used. A step whose weight is at most its
redundancy plus half an LSB already lands inside that redundancy, so it needs no settling and is
given as 0 tau rather than as the negative logarithm. The synchronous total is M - 1 cycles, each
as long as the largest step. The asynchronous total is the sum of the steps. `--binary` adds the
binary array of the same resolution.

Run: `cadris settle build/w10.json --binary` at commit 70ca13a.

| set | decisions | largest step | synchronous total | asynchronous total |
|---|---|---|---|---|
| 10-bit non-binary | 11 | 2.08 tau (decision 9) | 20.8 tau | 16.8 tau |
| 10-bit binary | 10 | 6.93 tau (decision 1) | 62.4 tau | 37.4 tau |

The non-binary set needs a third of the binary set's synchronous settling time. Its largest step
moves to decision 9, the first step with no redundancy left below it.

## The design's settling rule

The rule above is the paper's, kept for the comparison with its published figures. It is about twice
too generous for this switching (review E1). The move after decision k, C_k = w_k/2 LSB on the
differential threshold, is seen first by decision k+1, and a threshold error there is corrected by
the later decisions only up to q(k+1)/2. The design's rule is therefore C_k e^(-t/tau) at most
q(k+1)/2 less 0.5 LSB, which is kept for the comparator's noise and dynamic offset, and at most
0.1 LSB where that leaves less. On the 10-bit set the floor applies where q(k+1) is 0 (steps 8 to
10). Where q(k+1) is 2, the allowance is 0.5 LSB, above the floor. The drivers get t = 11 ns of a
16 ns clock, so the largest time constant of a group is tau_max = 11 ns / n_tau. `cadris settle FILE`
prints this table below the paper's. `cadris/study/settle.py` gives it to the driver sizing as
`driver_rule(data, available_ns=11.0, period_ns=16.0)` and checks chosen or measured time constants
with `check_taus(data, tau_ns, available_ns=11.0, period_ns=16.0)`.

Run: `cadris weights --bits 10 --split-msbs 2 -o build/w10.json` and `cadris settle build/w10.json
--demo` at commit bde3124.

| step k | C_k (LSB) | seen by decision | tolerance q(k+1)/2 (LSB) | allowance (LSB) | n_tau = t/tau | tau_max at 11 ns | older moves (LSB) |
|---|---|---|---|---|---|---|---|
| 1 | 256 | 2 | 18 | 17.5 | 2.68 | 4.10 ns | 0.00 |
| 2 | 136 | 3 | 10 | 9.5 | 2.66 | 4.13 ns | 0.35 |
| 3 | 72 | 4 | 6 | 5.5 | 2.57 | 4.28 ns | 0.21 |
| 4 | 38 | 5 | 4 | 3.5 | 2.38 | 4.61 ns | 0.13 |
| 5 | 20 | 6 | 2 | 1.5 | 2.59 | 4.25 ns | 0.11 |
| 6 | 11 | 7 | 1 | 0.5 | 3.09 | 3.56 ns | 0.04 |
| 7 | 6 | 8 | 1 | 0.5 | 2.48 | 4.43 ns | 0.01 |
| 8 | 3 | 9 | 0 | 0.1 (floor) | 3.40 | 3.23 ns | 0.01 |
| 9 | 2 | 10 | 0 | 0.1 (floor) | 3.00 | 3.67 ns | 0.00 |
| 10 | 1 | 11 | 0 | 0.1 (floor) | 2.30 | 4.78 ns | 0.00 |

The large groups need 2.57 to 2.68 tau and step 8 needs the most, 3.40 tau (tau_max 3.23 ns), where
the paper's rule asks 2.08 tau at most. A single time constant of 3.3 ns for every group misses only
step 8, by 2 %. The last column is what the earlier moves still leave at the same decision, taken
all of one sign, with every group exactly at its own limit and the decisions 16 ns apart. It comes
out of the 0.5 LSB kept for the comparator: 0.35 LSB at decision 3 (the rest of step 1, 256
e^-(2.68 (1 + 16/11))) leaves 0.15 LSB there. The drivers should therefore not sit exactly at every
limit, or `check_taus` should be held to the whole tolerance.

### The rule in the behavioural loop

The loop (`cadris/study/convert.py`) takes two options for this, both off by default. `errors={k: e}`
adds e LSB to what the comparator sees at decision k (positive favours a positive decision).
`n_tau` (one figure, or one per group) makes each bottom plate follow its move as a first-order RC:
e^(-n_tau) of the move is still missing at the next decision, and the rest decays by
e^(-period n_tau) per later decision, where `period` is the decision period in units of t (16/11
below; the default of 1 is the pessimistic reading). The plates are settled before decision 1. Same
run as the table, ideal capacitances of the 10-bit set.

A fixed threshold error at decision 2 (tolerance q(2)/2 = 18 LSB):

| error (LSB) | code edges moved | largest DNL (LSB) | missing codes |
|---|---|---|---|
| +17.75 and -17.75 | 0 | 0.000 | 0 |
| +18.25 and -18.25 | 2 | 0.250 | 0 |
| +19.00 and -19.00 | 2 | 1.000 | 2 |

Inside the tolerance no code changes. Past it, the excess comes out as DNL, and a whole LSB of excess
as missing codes. tests/test_settling_rule.py checks this at decisions 2 and 5, with both signs,
0.05 LSB inside and 0.05 LSB and 1 LSB past.

First-order settling, 11 ns from a move to the next decision and decisions 16 ns apart:

| settling | largest DNL (LSB) | largest INL (LSB) | missing codes |
|---|---|---|---|
| paper's rule, 2.08 tau for every group | 14.142 | 13.940 | 76 |
| design rule, 3.40 tau for every group | 0.134 | 0.135 | 0 |
| design rule, every group at its own n_tau | 0.215 | 0.213 | 0 |
| the same, rest decaying by only e^(-n_tau) per decision | 0.802 | 0.618 | 0 |

At 2.08 tau the move of group 1 leaves 256 e^-2.08 = 32 LSB at decision 2, which tolerates 18, and
the loop gives review E1's 14 LSB of DNL. The design rule keeps the DNL below 0.5 LSB, with every
group at 3.40 tau or at its own limit. The last row shows the limit of the per-step rule. If the
older moves decay by only e^(-n_tau) per decision, they add about 1.2 LSB at decision 3 and the DNL
reaches 0.8 LSB. The loop's cases come from `settle.demo(data)`.

## The paper's set rebuilt

`cadris weights --paper` rebuilds the paper's 11-bit set with units of 8 LSB and the same rule. It
prints each rebuilt figure beside the published one and exits non-zero if one differs. Run:
`cadris weights --paper -o build/paper.json` and `cadris settle build/paper.json --binary` at commit
70ca13a.

| figure | rebuilt | published |
|---|---|---|
| first group | 64 units | 64 units |
| second group | 34 units | 34 units |
| redundancy between them | 4 units | 4 units |
| redundancy at the MSB | 160 LSB | 160 LSB |
| largest settling step, non-binary | 4.16 tau | 4.16 tau |
| synchronous total, non-binary | 45.75 tau | 45.8 tau |
| largest settling step, binary | 7.62 tau | 7.62 tau |
| synchronous total, binary | 76.25 tau | 76.2 tau |

The rebuilt groups are 64, 34, 18, 10, 5, 3, 2 and 1 units, then 0.5, 0.25 and 0.125 units on the
resistor string, with a termination of 0.125 units (one LSB), so C_T = 138 units and the decoder
subtracts 80, as Section III.2 states. The settling figures are compared, not pass marks. The
totals differ by 0.05 tau because the paper multiplies the rounded largest step by the cycle count
(4.16 x 11 and 7.62 x 10).

## The decoder and the behavioural loop

`cadris/study/decoder.py` turns a conversion's decisions into the binary code. `cadris/study/convert.py` is the
behavioural loop. It takes the capacitance of each group on each side (split groups as their two
halves), the termination and the top-plate parasitic, samples a differential input on the bottom
plates around VREF/2, switches the array after each decision as the array does, and decodes. It
finds every code edge by bisection inside the nominal input window, with a fixed count of steps
(N + 24). A code with no width inside the window is missing and counts as DNL = -1 LSB. INL uses
the endpoint fit. With ideal capacitances of the 10-bit set, DNL and INL are below 1e-7 LSB.

The decoder fault of the specification (tests/faults/decoder_offset.patch) drops the offset R/2.
A unit test applies it to a copy of the package, and the loop then reports codes 0 to 33 missing
on the 10-bit set. Its sign-off entry, held to spec:dnl, comes with the linearity bench.

## The common-mode trace

The array is sampled on its bottom plates with the top plates at VCM = VDD/2. After sampling, the
split groups put one half on VREF and the other on VSS, the monotonic groups go to VREF and the
termination goes to VSS. The monotonic groups therefore lift both top plates, and each monotonic
step lowers the common mode again by half its threshold step. A split step moves one half up on one
side and one half down on the other, so it leaves the common mode in place. The comparator sees the
common mode before every decision, so its offset and decision time are held over that window.

`cadris swing FILE` traces the common mode of both top plates before every decision of every
decision path, from the level after sampling, with a top-plate parasitic on each side. Where a set
has more than 12 decisions, it takes the paths of a 4096-point input ramp across the nominal window
instead. Each path is evaluated at the input its decisions encode, which matters only when the two
sides have different parasitics. The default parasitic of each side is the extracted array's
top-plate capacitance to everything but its own bottom plates (from `data/cdac_caps.json`, which
`make caps` writes), plus the comparator's input gate (its gate area times the oxide capacitance of
the 1.8 V devices, 8.32 fF/um2) and a routing allowance of 20 fF. That default applies only to the
weight set the array was compiled from, with the same unit capacitance and the same unit count on
every bottom-plate port. Any other set, such as the paper's, gets no parasitic, and the report says
so on the line below the parasitic with the reason. A missing or garbled capacitance file stops the
command, because the window must come from the drawn array. `--parasitic` and `--parasitic-n` give
other values.

The command writes FILE.swing.json, and with `--window` the common-mode window that every comparator
testbench includes. `make window` writes it to build/benches/cm_window.spice, and sign-off's
`rebuilt` check fails when benches/cm_window.spice differs from it. After a change of the weights,
the sizes or the trace, run `make window-update` and commit the file.

Run: `cadris swing build/w10.json` at commit ed0e9ea.

| figure | 10-bit set, 2 split groups |
|---|---|
| top-plate parasitic | 548.3 fF a side (369 fF and 371 fF of array, 158 fF of comparator gate, 20 fF of routing) |
| decision paths | 2048, every path |
| common mode after sampling | 0.6256 of VDD (1.126 V at 1.8 V) |
| excursion | 0.1256 of VDD (226.0 mV at 1.8 V), at decision 1 of every path |
| window | 0.4992 to 0.6256 of VDD |
| paper's claim, excursion below VREF/16 | does not hold; holds from 4 split groups |

Every path has the same trace when both sides carry the same parasitic, because each monotonic step
lowers the common mode by the same amount whichever side switches. The levels below are those of
the first path (code 0) and of every other path.

| decision | 1 to 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|---|
| common mode (of VDD) | 0.6256 | 0.5661 | 0.5347 | 0.5182 | 0.5091 | 0.5041 | 0.5017 | 0.5000 | 0.4992 |

The last level lies below VCM, by 1/(2 (C_T + C_p)) of VDD, because the termination went to VSS
after sampling. The nine distinct levels are written to the window file as `cm_level(k)` for the
dynamic-offset testbench, and the ends as `cm_low` and `cm_high` for the offset, decision-time and
energy testbenches.

### Beside the paper's claim

Section III.4 of the paper states that partially monotonic switching with two split groups keeps the
common-mode change below VREF/16. The trace does not reproduce that. Run: `cadris weights --paper
-o build/paper.json` and `cadris swing build/paper.json --parasitic 0` at commit bdcad74. Since
commit 29a9a27 a plain `cadris swing build/paper.json` gives the same 0.1440 VREF, because the drawn
10-bit array's parasitic no longer applies to the paper's set.

| array | split groups | traced excursion | claim |
|---|---|---|---|
| paper's 11-bit set | 2 | 0.1440 VREF | below 0.0625 VREF |
| 11-bit binary, 1024 units a side | 2 | 0.1240 VREF | below 0.0625 VREF |
| project's 10-bit set | 2 | 0.1392 VREF (no parasitic) | below 0.0625 VREF |
| project's 10-bit set | 4 | 0.0385 VREF (no parasitic) | below 0.0625 VREF |

The excursion is half the monotonic groups' share of the array. Two split groups of a binary array
leave a quarter of it monotonic, which gives VREF/8, and the paper's non-binary set leaves 29 %. An
excursion below VREF/16 needs the monotonic groups to hold less than an eighth of the array, which
three split groups give on a binary array and four on the project's set. The paper's own figure of
an 87.5 % reduction from the monotonic scheme's VREF/2 also corresponds to an eighth, so the claim
fits three split groups rather than two. The 10-bit set keeps two split groups, and the comparator
is held over the traced window instead.

## Switching energy

`cadris swing` also gives the average energy drawn from VREF per conversion for split, monotonic and
partially monotonic switching of the same array, in C_u VREF^2 (C_u is the unit capacitor). The
copy of the paper lacks its equation (3), so the model below is used. In every switching event each
side draws from VREF the charge that flows into the bottom plates that are on VREF after the event,
including the charge that the move of the top plate pulls through them. A plate that leaves VREF
draws nothing, and charge returned to VREF counts as negative. The set-up after sampling, which moves
the bottom plates from the input to their start levels, is counted apart from the decisions. The
average is taken over a uniform grid of 16 inputs per LSB across the nominal window, which reaches
every decision path that an input can produce and weights each by its share of the inputs. The
decisions come from the behavioural loop, and they are the same for every scheme because every
scheme moves the difference of the top plates alike.

Run: `cadris swing build/w10.json` at commit bdcad74.

| 11-bit binary array, 1024 units a side | set-up | decisions | total | Table 1 |
|---|---|---|---|---|
| split | 512.0 | 340.8 | 852.8 | 682 |
| monotonic | 2.0 | 510.5 | 512.5 | 512 |
| partially monotonic, 2 split groups | 480.5 | 351.3 | 831.7 | 400 |

The monotonic figure matches Table 1. Table 1's split scheme uses an array of 2^N units a side, twice
this one, and its 682 matches twice the decision energy here (681.7). Table 1 therefore appears to
count the decisions only, as a top-plate-sampled array would, where the bottom plates are set before
sampling. The partially monotonic figure (351.3 for the decisions) lies 12 % below Table 1's 400. The
paper's equation (3) adds a third term for the change from split to monotonic switching, which this
model does not single out, and that term is the likely difference. The split and partially monotonic
schemes also draw a large set-up energy here, because bottom-plate sampling moves their VSS halves
and VREF halves apart after sampling, while the monotonic groups move together with their top plate.

| project's 10-bit set, 546 units a side, 548 fF parasitic (commit ed0e9ea) | set-up | decisions | total |
|---|---|---|---|
| split | 273.0 | 198.7 | 471.7 |
| monotonic | 55.2 | 256.6 | 311.8 |
| partially monotonic, 2 split groups | 261.4 | 197.8 | 459.2 |

`tests/cases/w4_swing_hand.md` works a 4-bit array with one split group through the same model on
paper (levels, excursion and all three energies), and `tests/test_swing.py` holds the command to it
within 1 %.
