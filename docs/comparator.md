# Double-tail comparator

The comparator is the double-tail dynamic comparator of the paper's Section III.3 ("11-bit 160-MS/s
SAR ADC with a non-binary DAC and partially monotonic switching"), with an output inverter on each
latch node. It decides once per rising edge of CLK and resets while CLK is low.

## Circuit

The first stage is an NMOS input pair (Min1, Min2) whose tail (Mtail) is switched by CLK. While CLK
is low, the precharge devices (Mpre1, Mpre2) hold the integration nodes fp and fn at VDD. When CLK
rises, the pair discharges fp and fn at rates set by INP and INN, so a positive input makes fp fall
first.

The integration nodes drive the NMOS intermediate stage (Mmid1, Mmid2), which holds the latch nodes
latn and latp at VSS during reset. The cross-coupled latch (Mlatn1, Mlatn2, Mlatp1, Mlatp2) has a
PMOS tail (Mltail) switched by CLKB. As fp falls, Mmid1 releases latn first, latn regenerates to VDD
and latp to VSS. Each latch node drives an output inverter, so both outputs reset high and a decision
pulls one of them low.

| input | OUTP | OUTN |
|---|---|---|
| reset (CLK low) | high | high |
| INP > INN after CLK rises | high | low |
| INP < INN after CLK rises | low | high |

A decision is valid when OUTP NAND OUTN is high. CLKB must be the complement of CLK in normal use.
It is a port so that the noise testbench can hold the latch tail off.

## Ports

| port | direction | function |
|---|---|---|
| INP, INN | input | differential input, common mode from 0.4992 to 0.6256 of VDD (the traced window) |
| CLK | input | rising edge starts a decision, low resets |
| CLKB | input | complement of CLK, switches the latch tail |
| OUTP, OUTN | output | decision, both high in reset |
| VDD, VSS | supply | 1.8 V supply and ground |

## Sizes

The sizes are in `cells/comparator.sizes.json`, which both the schematic and the layout script read.
`make size` writes it with `cadris size comparator --sigma-os 4m --noise 0.6m --shift 1m` and then
rewrites the schematic. The file also holds the tool's options, its predictions, the transient noise
source and every candidate it tried.

| device | role | W (um) | L (um) | fingers | hand sizing W (um) |
|---|---|---|---|---|---|
| Min1, Min2 | input pair | 38 | 0.5 | 4 | 24 |
| Mtail | first-stage tail | 3 | 1.0 | 1 | 2.5 |
| Mpre1, Mpre2 | precharge | 3 | 0.15 | 1 | 6 |
| Mmid1, Mmid2 | intermediate stage | 6 | 0.5 | 2 | 6 |
| Mlatn1, Mlatn2 | latch NMOS | 1 | 0.15 | 1 | 1 |
| Mlatp1, Mlatp2 | latch PMOS | 8 | 0.5 | 2 | 4 |
| Mltail | latch tail | 3 | 0.15 | 1 | 3 |
| Minvn1, Minvn2 | output inverter NMOS | 0.5 | 0.15 | 1 | 0.5 |
| Minvp1, Minvp2 | output inverter PMOS | 1 | 0.15 | 1 | 1 |

W is the total width of all fingers. The hand sizing, which the first comparator was signed off with,
is kept as a column of comparison.

### How the tool sizes

`cadris gmid` writes the gm/ID tables of both 1.8 V devices at the five corners (gm/ID, ID/W, gm/gds,
fT and gate capacitance per width against VGS at three VDS points and seven lengths from 0.15 um to
1.0 um) and the Pelgrom coefficients of the PDK to `data/gmid/`. The tables are committed, and CI
reads them. Run: `cadris gmid` at commit 800eebd (31 s on six cores).

The PDK draws threshold mismatch only. Its constant is 3.356 mV um for one nfet_01v8 and 5.856 mV um
for one pfet_01v8 (a pair is sqrt(2) larger), and the nfet's term is scaled by a size factor of the
finger's W and L. The oxide term that would give beta mismatch is commented out in the PDK's models,
so there is none. `cadris gmid` checks each device at two sizes against 400 diode-connected
instances in one deck with a fixed seed, and fails beyond 15 %.

| device | W x L (um) | sigma x sqrt(WL), 400 instances | PDK | difference |
|---|---|---|---|---|
| nfet_01v8 | 1 x 0.5 | 5.30 mV um | 5.05 mV um | +4.9 % |
| nfet_01v8 | 4 x 1 | 3.54 mV um | 3.68 mV um | -4.0 % |
| pfet_01v8 | 1 x 0.5 | 6.20 mV um | 5.86 mV um | +5.9 % |
| pfet_01v8 | 4 x 1 | 5.68 mV um | 5.86 mV um | -3.0 % |

Note that the PDK's sf corner makes the nfet fast and the pfet slow, and fs the reverse, although
the model library calls sf "slow N, fast P". The corners still cover both skews.

`cadris size comparator` keeps the topology and searches a fixed grid of 24 points: the tail width
(2.5, 3.0 and 3.5 um at L = 1 um), the input pair's gm/ID (14 and 15.5), the latch PMOS width (4 and
8 um) and the latch tail width (3 and 2 um). For each point it reads the tail current from the tail's
table at VGS = VDD and VDS = 0.3 V, and makes the pair wide enough to run at its gm/ID with half that
current. It then predicts every figure on the candidate's schematic with the wiring capacitance of
the extracted layout added (`data/comparator_wiring.spice`, written by `tools/wiring_caps.py` from
the hand layout's extraction):

| figure | method |
|---|---|
| offset sigma | Pelgrom's law for every matched device, each referred to the input by the trip-point shift that a 10 mV threshold step on that device causes, at the lower end of the window |
| rms shift across the window | the same terms with the difference of each device's referral between the two ends of the window |
| largest shift over 40 and 100 samples | the rms shift times 2.24 and 2.51, the expected largest of that many normal draws |
| noise | the noise testbench's static case on the schematic, with its latch term |
| clocked noise (for information) | kT/C of the integration node over the first stage's gain |
| decision time at ss_hot, energy at tt | the tdec and energy testbenches on the schematic |

A candidate meets the margins when its sigma is at most 3 mV (0.75 of the 4 mV limit, because a
40-sample sigma scatters by about 11 %), its largest shift over 100 samples at most 0.72 mV (0.8 of
the limit, with a further 10 % kept in hand because the predicted rms shift has come out 7 % to 19 %
low against sign-off runs) and its noise at most 0.48 mV. Among those within the aim of 3.4 ns at ss_hot, the tool keeps the lowest
energy. It then sizes a trnoise source whose density equals the first stage's input-referred density
and checks it against `.noise` on the static case (output variance within 10 %).

Run: `cadris size comparator --sigma-os 4m --noise 0.6m --shift 1m` at commit 9fb2a60, on the window
traced with the drawn array (about 10 minutes on six cores). The sizes file it wrote is committed as
8db0f86.

| # | tail W (um) | tail I (uA) | pair W (um) | pair gm/ID | latch P W (um) | latch tail W (um) | sigma (mV) | rms shift (mV) | largest of 100 (mV) | noise (mV) | tdec ss_hot (ns) | energy tt (fJ) | margins |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 2.5 | 167 | 22 | 14 | 4 | 3 | 1.71 | 0.314 | 0.79 | 0.344 | 3.70 | 1078 | missed |
| 2 | 2.5 | 167 | 22 | 14 | 4 | 2 | 1.72 | 0.408 | 1.02 | 0.345 | 3.86 | 998 | missed |
| 3 | 2.5 | 167 | 22 | 14 | 8 | 3 | 1.71 | 0.269 | 0.68 | 0.342 | 3.46 | 1223 | met |
| 4 | 2.5 | 167 | 22 | 14 | 8 | 2 | 1.72 | 0.362 | 0.91 | 0.344 | 3.66 | 1104 | missed |
| 5 | 2.5 | 167 | 32 | 15.5 | 4 | 3 | 1.40 | 0.239 | 0.60 | 0.307 | 3.82 | 1196 | met |
| 6 | 2.5 | 167 | 32 | 15.5 | 4 | 2 | 1.41 | 0.311 | 0.78 | 0.308 | 3.98 | 1112 | missed |
| 7 | 2.5 | 167 | 32 | 15.5 | 8 | 3 | 1.40 | 0.206 | 0.52 | 0.306 | 3.58 | 1347 | met |
| 8 | 2.5 | 167 | 32 | 15.5 | 8 | 2 | 1.41 | 0.274 | 0.69 | 0.307 | 3.78 | 1222 | met |
| 9 | 3 | 201 | 26 | 14 | 4 | 3 | 1.57 | 0.371 | 0.93 | 0.335 | 3.47 | 1076 | missed |
| 10 | 3 | 201 | 26 | 14 | 4 | 2 | 1.60 | 0.484 | 1.21 | 0.337 | 3.63 | 1006 | missed |
| 11 | 3 | 201 | 26 | 14 | 8 | 3 | 1.57 | 0.315 | 0.79 | 0.334 | 3.23 | 1209 | missed |
| 12 | 3 | 201 | 26 | 14 | 8 | 2 | 1.59 | 0.430 | 1.08 | 0.336 | 3.43 | 1104 | missed |
| 13 | 3 | 201 | 38 | 15.5 | 4 | 3 | 1.30 | 0.279 | 0.70 | 0.299 | 3.60 | 1218 | met |
| 14 | 3 | 201 | 38 | 15.5 | 4 | 2 | 1.32 | 0.362 | 0.91 | 0.300 | 3.76 | 1169 | missed |
| 15 | 3 | 201 | 38 | 15.5 | 8 | 3 | 1.29 | 0.237 | 0.59 | 0.298 | 3.37 | 1357 | met |
| 16 | 3 | 201 | 38 | 15.5 | 8 | 2 | 1.31 | 0.323 | 0.81 | 0.299 | 3.57 | 1250 | missed |
| 17 | 3.5 | 234 | 32 | 14 | 4 | 3 | 1.43 | 0.408 | 1.02 | 0.323 | 3.31 | 1110 | missed |
| 18 | 3.5 | 234 | 32 | 14 | 4 | 2 | 1.46 | 0.545 | 1.37 | 0.324 | 3.47 | 1068 | missed |
| 19 | 3.5 | 234 | 32 | 14 | 8 | 3 | 1.43 | 0.347 | 0.87 | 0.322 | 3.08 | 1235 | missed |
| 20 | 3.5 | 234 | 32 | 14 | 8 | 2 | 1.45 | 0.483 | 1.21 | 0.323 | 3.28 | 1143 | missed |
| 21 | 3.5 | 234 | 44 | 15.5 | 4 | 3 | 1.22 | 0.318 | 0.80 | 0.292 | 3.44 | 1282 | missed |
| 22 | 3.5 | 234 | 44 | 15.5 | 4 | 2 | 1.25 | 0.418 | 1.05 | 0.293 | 3.60 | 1236 | missed |
| 23 | 3.5 | 234 | 44 | 15.5 | 8 | 3 | 1.22 | 0.271 | 0.68 | 0.291 | 3.21 | 1383 | met |
| 24 | 3.5 | 234 | 44 | 15.5 | 8 | 2 | 1.24 | 0.371 | 0.93 | 0.292 | 3.41 | 1315 | missed |

Candidate 15 is chosen. Every candidate that reaches 3.4 ns with a small enough shift needs the wide
latch PMOS (8 um) and the strong latch tail (3 um), and those draw more energy. The shift comes from
the latch PMOS mismatch, whose referral to the input grows at the upper end of the window and with
the tail current, so a narrower latch tail or a smaller pair lowers the energy only by raising the
shift beyond its margin. The transient noise source is `trnoise(1.2192m 50p 0 0)`, written also as
`trrandom(2 50p 0 1.2192m 0)` for gating testbenches, and its output variance on the static case
lies 3.5 % from `.noise`'s (seed 1).

## Layout

`layout/comparator.tcl` places the PDK's device generators in five rows, mirrored about a vertical
axis, with path 1 (INP, fp, latn, OUTN) on the left. The NMOS rows sit inside a substrate tap ring
and the PMOS rows inside an n-well with its own tap ring. The input pair is four two-finger units in
the common-centroid order A B B A, with a dummy at each end. Each row's source and drain strips run
down on metal1 to horizontal metal2 tracks, gates run up, and metal3 risers join the tracks.

The integration nodes fp and fn each run between a tail track and a grounded shield track, the drains
of Min1 are extended to the same depth as those of Min2, and fp's riser is extended over fn's track,
so that both nodes see the same wiring. The extracted wiring of the two halves then differs by less
than 0.1 fF on every node (see Decision time below). The hand layout's extraction, at commit
965b487, is kept in `data/comparator_wiring.spice` as the sizing tool's wiring estimate.

| port | layer | place |
|---|---|---|
| INP | metal2 | left edge |
| INN | metal2 | right edge |
| CLKB | metal2 | left edge |
| CLK | metal3 | centre riser, top |
| OUTN, OUTP | metal3 | risers left and right |
| VDD | metal1 | n-well tap ring, top |
| VSS | metal1 | substrate tap ring, bottom |

## Figures

Unless a table names another run, the figures below come from `signoff run signoff/sar_core.toml`
at commit 8db0f86 (the CI run), on the extracted cell and the window traced with the drawn array
(0.4992 to 0.6256 of VDD). Each row
gives the worst figure, its limit and the margin.

### Offset

The offset bench finds the trip point of each of 40 fixed-seed mismatch samples at tt at both ends
of the common-mode window. It bisects the input over +-64 mV in 11 one-cycle transients (0.0625 mV
resolution) and reports the trip point at the lower end of the window (vos_mv) and the size of its
move to the upper end (cm_shift_mv, an absolute value). A trip point outside the range, a cycle with
no clear decision, or an output that has fallen before the CLK edge gives no figure. The same bench
runs on 8 samples at ss_hot and at ff_cold for the project's row cm_shift_corners.

| figure | worst | limit | margin |
|---|---|---|---|
| offset sigma (row offset_sigma), 40 samples at tt | 1.20 mV | at most 4 mV | 70 % |
| offset mean (row offset_mean) | -0.30 mV | within +-2 mV | 85 % |
| largest shift across the window (row cm_shift), 40 samples at tt | 0.75 mV (sample 37) | at most 1 mV | 25 % |
| largest shift at ss_hot and ff_cold (row cm_shift_corners), 8 samples each | 0.38 mV (ff_cold, sample 7) | at most 1 mV | 62 % |

Over 100 samples at tt (`signoff sim signoff/sar_core.toml offset --corner tt --samples 100` at
commit 8db0f86) the sigma is 1.29 mV, the rms shift 0.24 mV and the largest shift 0.75 mV, still
sample 37. The hand sizing gave 1.84 mV and 0.75 mV over 40 samples and a largest shift of 0.94 mV
over 100.

![Offsets and shifts of the 40 samples](offset_histogram.png)

The plot is drawn by `tools/offset_plot.py` from the sign-off run's sample logs (`make offset-plot`
after a sign-off run). The shift comes mostly from the latch PMOS mismatch, whose weight on the input
nearly doubles at the upper end of the window, because the input pair leaves saturation earlier
there and the first stage integrates to less gain.

The half-width fault draws Min1 at half its width in the sizes file, so the schematic and the layout
agree and LVS passes. Both of its entries are caught in the same run: the mean offset becomes
33.4 mV (row offset_mean) and the largest shift 6.0 mV (row cm_shift). In the run at commit 965b487,
with the hand sizing, the sigma of the 40 samples rose from 1.85 mV to 2.30 mV under the fault
(`tools/offset_plot.py --runs build/signoff/sar_core/faults/input_half_width_mean/run/spec/offset`
after that run), 1.25 times. Pelgrom's law gives 1.22 times by hand, because the pair's variance
goes from 2/A to 1/A + 2/A when one device's area A is halved. A sigma row alone would therefore pass
the fault.

The bisection is compared with a second method on sample 1 of the sign-off run. `make cross-check`
(tools/offset_ramp.py) reads that sample's run folder, takes its models, seed and extracted cells
and its vos_mv, and ramps the input slowly on the same sample: 164 clock cycles (64 cycles over
+-32 mV, then 100 cycles over 2 mV around the first flip) in one transient with no reset. It fails
when the sample's figure is missing or garbled, or when the two differ by more than 0.1 mV. It runs
in `make test` after `signoff run`.

| method | trip point at the lower end of the window |
|---|---|
| bisection (offset bench) | 1.094 mV |
| slow ramp | 1.054 mV |
| difference | -0.040 mV, within the 0.1 mV tolerance |

Both methods run on the same models and seed, and the ramp runs without `reset`, so the agreement
also shows that the mismatch draw stays fixed across the bench's `alterparam` and `reset` steps.

### Decision time

Decision time at 1 mV, the worst of both input signs at both ends of the common-mode window, with a
10 fF load on each output. The bench checks that both outputs are still high at the CLK edge and
times the falling output from that edge, so an output that falls early gives no figure. The
schematic column is `signoff sim signoff/sar_core.toml tdec --corner CORNER --schematic` at commit
8db0f86, and the hand sizing's extracted column is the sign-off run at commit 0a84b08.

| corner | schematic (ns) | extracted (ns) | limit (ns) | margin | hand sizing, extracted (ns) |
|---|---|---|---|---|---|
| tt | 1.70 | 2.19 | 4 | 45 % | 2.41 |
| ss_hot | 2.64 | 3.38 | 4 | 15 % | 3.76 |
| ff_cold | 1.11 | 1.41 | 4 | 65 % | 1.54 |
| sf | 1.61 | 2.09 | 4 | 48 % | 2.30 |
| fs | 1.82 | 2.30 | 4 | 42 % | 2.55 |

The cell is 678 um2 with 111 fF of extracted wiring capacitance. The wiring adds 16.9 fF to each
integration node and 12.9 fF to each latch node, and both halves see the same wiring to within
0.09 fF (fp 16.87 fF, fn 16.96 fF, latn 12.89 fF, latp 12.82 fF). Run: `tools/wiring_caps.py
build/signoff/sar_core/netlists/comparator.spice --nets fp fn latn latp --report
build/signoff/sar_core/report.json` after the sign-off run. The tool sums every extracted capacitor
on a net, and its total over all nets (111.27 fF) equals the sign-off report's comparator.wiring_fF.

### Noise

The noise bench judges row 3 on two static cases at every corner. For the first stage, CLKB is held
at VDD so the latch tail is off, the inputs sit at the upper end of the window, where the pair has
the least gain, and CLK is set by a bisection of 30 operating points to the level at which fp and
fn sit at VDD/2. The precharge devices then act as loads, so the figure is conservative by up to
about 1.4 times. `.noise` gives the input-referred density, which the bench integrates by trapezoids
from 1 kHz to 1/(2 T_int), the noise bandwidth of the integration window. T_int runs from the CLK
edge to the moment the common mode of fp and fn falls through VDD/2, in a transient at the same
corner. For the latch, CLK is high, CLKB low and the mid-stage gates are held at VDD/2, their level
at the end of integration, because with the pair on they would sit near 0 V where the latch cannot
be referred. The latch's density is referred to the mid-stage gate, divided by the first stage's
gain at T_int and summed with the first stage's in rms. A static case that misses VDD/2 by more than
1 mV, or a latch that does not balance within 1 mV, gives no figure.

| corner | T_int (ns) | first-stage gain | first stage (mV) | latch (mV) | vn (mV) | limit | margin |
|---|---|---|---|---|---|---|---|
| tt | 0.84 | 17.2 | 0.296 | 0.022 | 0.297 | 0.6 mV | 50 % |
| ss_hot | 1.50 | 14.9 | 0.341 | 0.024 | 0.342 | 0.6 mV | 43 % |
| ff_cold | 0.50 | 19.1 | 0.241 | 0.024 | 0.242 | 0.6 mV | 60 % |
| sf | 0.75 | 17.2 | 0.333 | 0.031 | 0.334 | 0.6 mV | 44 % |
| fs | 0.95 | 17.2 | 0.266 | 0.018 | 0.267 | 0.6 mV | 56 % |

The clocked estimate (kT/C of the integration node over the first stage's gain) is 0.03 mV, ten
times below the static case. It is printed for information only.

### Predictions against the sign-off run

`cadris prove` runs in `make test` after `signoff run` and fails when a prediction of the sizing
tool lies more than 30 % from the run's figure at tt.

| figure | predicted | sign-off run | difference | limit |
|---|---|---|---|---|
| offset sigma, 40 samples | 1.294 mV | 1.204 mV | +7.4 % | 30 % |
| rms shift, 40 samples | 0.237 mV | 0.289 mV | -18.1 % | 30 % |
| noise | 0.298 mV | 0.297 mV | +0.2 % | 30 % |
| decision time at ss_hot (not a proof) | 3.37 ns | 3.38 ns | -0.4 % | |
| energy at tt (not a proof) | 1357 fJ | 1405 fJ | -3.4 % | |

The rms shift of the 40 samples is 0.289 mV, and of the 100-sample run 0.239 mV, so most of the
-18.1 % is the scatter of 40 samples.

### Dynamic offset

The dynamic-offset bench finds each mismatch sample's trip point at every distinct common-mode level
of the worst traced path (the nine levels of `cm_level(k)` in the window file), and reports the
largest minus the smallest (shift_mv). The first level is bisected over +-64 mV in 11 transients,
and every later level over +-4 mV about the first level's trip point in 7 transients, on the same
0.0625 mV grid. A bound that no probe moved is simulated once more and must decide on its own side,
so a trip point outside the bracket gives no figure. The project's row dynamic_shift holds it to
1 mV on 8 samples at tt in CI.

Run: `signoff sim signoff/sar_core.toml dynoffset --corner CORNER --samples 40` at commit 8db0f86,
then `tools/level_spread.py` on each run folder.

| corner | samples | largest shift | limit | margin | samples where an interior level widens the spread |
|---|---|---|---|---|---|
| tt | 40 | 0.75 mV (sample 37) | 1 mV | 25 % | 0 |
| ss_hot | 40 | 0.56 mV (sample 37) | 1 mV | 44 % | 0 |
| ff_cold | 40 | 0.88 mV (sample 37) | 1 mV | 12 % | 0 |

At ff_cold the worst sample's margin is 12 %, while the 8 samples of the CI row cm_shift_corners at
ff_cold reach 0.38 mV, so the long form is the tighter check there. On the earlier window (0.4991 to
0.6344 of VDD, commit 08ccc7a) sample 22 at ss_hot gave no figure, because one probe within 0.03 mV
of its trip point was still undecided at 7.9 ns. On the present window every sample gives a figure.

In every sample the trip point moves steadily from one end of the window to the other, and most of
the move happens between the top three levels. No interior level ever spreads the trip point more
than the two ends do, so on this comparator the offset bench's two ends hold row 2, and the
dynamic-offset bench confirms it. The hand sizing's long form (commit 7269534) gave 0.75 mV, 0.56 mV
and 0.81 mV at the same corners.

### Energy

The energy bench integrates the charge drawn over one full clock cycle (decision while CLK is high,
then reset until the next rising edge) at +1 mV, at both ends of the window. Each part is the charge
times VDD: the supply's, and the charge that the CLK and CLKB inputs draw while each is driven high,
because the clock driver delivers that charge for every decision. e_fj is the sum of the three parts
at the end of the window where it is larger. The phases split at the start of each clock edge. A
cycle whose outputs do not decide correctly, or are not back high at the next edge, gives no figure.

Run: `signoff run signoff/sar_core.toml` at commit e679757 (the CI run of `taskset -c 0,1 bash
.ci/run` on a clean clone). Energies in fJ:

| corner | decision, lower end | reset, lower end | decision, upper end | reset, upper end | CLK and CLKB, lower end | e_fj | end |
|---|---|---|---|---|---|---|---|
| tt | 662 | 743 | 487 | 878 | 147 | 1552 | lower |
| ss_hot | 701 | 621 | 509 | 728 | 118 | 1440 | lower |
| ff_cold | 659 | 890 | 502 | 1054 | 179 | 1736 | upper |
| sf | 543 | 740 | 418 | 872 | 147 | 1437 | upper |
| fs | 807 | 744 | 567 | 881 | 148 | 1699 | lower |
| ss_cold | 424 | 538 | 272 | 648 | 113 | 1075 | lower |

The clock part is 147 fJ at tt, almost all of it CLK (130 fJ) because CLK drives the first-stage
tail and both precharge gates. The stretch row (at most 150 fJ) is missed by about 10 times at every
corner. Half or more of the supply's part is drawn in reset, when the precharge devices recharge fp,
fn and the first-stage tail through the input pair for the whole of the reset phase. The decision
phase holds the latch's crowbar current while the first stage integrates. Because the tail keeps
recharging for all of the reset, the reset energy depends on the 16 ns clock period, and a shorter
reset inside the SAR loop would draw less.

### Aims of the sizing

| aim | sized comparator | hand sizing | reached |
|---|---|---|---|
| decision time at ss_hot at most 3.4 ns | 3.38 ns | 3.76 ns | yes, by 0.02 ns |
| largest shift over 100 samples at most 0.8 mV | 0.75 mV | 0.94 mV | yes |
| energy per decision at tt below the hand sizing's | 1405 fJ | 1158 fJ | no |

The attempts are the tool's 24 candidates in the table under "How the tool sizes", each with its
sizes and predicted figures. Before that search, two exploratory rounds of the same predictions,
which are not committed, tried a narrower precharge (2 and 3 um), a wider intermediate stage (9 um),
a longer latch PMOS (L = 1 um) and a narrower latch tail (2 um). A precharge of 3 um instead of
6 um saved about 40 fJ and is kept. The wider intermediate stage lowered the shift but cost about 0.3 ns at ss_hot.
The longer latch PMOS made the latch so slow that inputs near the trip point stayed undecided at
7.9 ns. Every candidate that met the shift margin and reached 3.4 ns drew 1357 fJ or more by the
tool's prediction, and every candidate below the hand sizing's energy missed the shift margin or the
decision-time aim. The sized comparator therefore keeps the better decision time, offset and shift
of candidate 15 at the cost of about 20 % more energy, and it holds every row at every corner.

One more attempt was made on the window of the drawn array. Without the 10 % allowance on the shift,
the tool (commit ed0e9ea) chose candidate 11: tail 3 um, pair 26 um at gm/ID 14, latch PMOS 8 um,
latch tail 3 um, predicted 3.23 ns and 1209 fJ. Its sizes, in the working tree and not committed,
gave 3.20 ns at ss_hot, 1238 fJ at tt and a sigma of 1.59 mV on the extracted cell, but a largest
shift over 100 samples of 0.94 mV against a prediction of 0.79 mV (`signoff sim
signoff/sar_core.toml offset --corner tt --samples 100`). The allowance was added after that run,
and the tool chose candidate 15 again.

### Corner crossings

The shortest benches ran once outside CI at the crossings that the specification's ranges allow.
`signoff/crossings.toml` adds these four corners to the sign-off configuration. Run: `signoff sim
signoff/crossings.toml BENCH --corner CORNER`, with `--samples 8` for the offset bench, at commit
8db0f86.

| crossing | process, VDD, temperature, passives | decision time | noise | offset sigma, 8 samples | largest shift, 8 samples |
|---|---|---|---|---|---|
| ss_cold | ss, 1.62 V, -40 C, high | 3.42 ns | 0.504 mV | no figure | no figure |
| ff_hot_low | ff, 1.62 V, 125 C, low | 2.73 ns | 0.300 mV | 0.68 mV | 0.25 mV |
| ss_hot_rc_low | ss, 1.62 V, 125 C, low | 3.38 ns | 0.342 mV | 0.70 mV | 0.25 mV |
| ff_cold_rc_high | ff, 1.98 V, -40 C, high | 1.41 ns | 0.242 mV | 0.69 mV | 0.38 mV |

The hand sizing gave 3.78 ns, 3.01 ns, 3.75 ns and 1.54 ns at the same four crossings. Every row is
met at three crossings. At ss_cold the decision time (15 % margin) and the noise (16 % margin) are
met, but the offset bench gives no figure: for inputs within about 0.07 mV of the trip point the
latch stops with both nodes near 0.66 V and neither output falls, even after 24 ns. At ss and
-40 C the supply of 1.62 V is barely above the latch's VTn + |VTp|, so as both latch nodes rise
together the PMOS devices cut off before the NMOS devices turn on. The hand sizing's schematic shows
the same at this crossing, and a latch NMOS of twice the width does not remove it. The crossing is
kept as the corner ss_cold of `signoff/sar_core.toml`, so rows decision_time and noise hold it on
every sign-off run, and the project's row cm_shift_ss_cold (8 samples) fails there and stands in
`signoff/pending` with this reason.
