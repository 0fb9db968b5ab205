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
source, the check of the latch's time constant and every candidate it tried.

| device | role | W (um) | L (um) | fingers | previous sizing W x L (um) | hand sizing W x L (um) |
|---|---|---|---|---|---|---|
| Min1, Min2 | input pair | 32 | 0.5 | 4 | 38 x 0.5 | 24 x 0.5 |
| Mtail | first-stage tail | 2.5 | 1.0 | 1 | 3 x 1.0 | 2.5 x 1.0 |
| Mpre1, Mpre2 | precharge | 3 | 0.15 | 1 | 3 x 0.15 | 6 x 0.15 |
| Mmid1, Mmid2 | intermediate stage | 6 | 0.5 | 2 | 6 x 0.5 | 6 x 0.5 |
| Mlatn1, Mlatn2 | latch NMOS | 1 | 0.15 | 1 | 1 x 0.15 | 1 x 0.15 |
| Mlatp1, Mlatp2 | latch PMOS | 4 | 0.18 | 2 | 8 x 0.5 | 4 x 0.5 |
| Mltail | latch tail | 3 | 0.15 | 1 | 3 x 0.15 | 3 x 0.15 |
| Minvn1, Minvn2 | output inverter NMOS | 0.5 | 0.15 | 1 | 0.5 x 0.15 | 0.5 x 0.15 |
| Minvp1, Minvp2 | output inverter PMOS | 1 | 0.15 | 1 | 1 x 0.15 | 1 x 0.15 |

W is the total width of all fingers. The previous sizing (commit 8db0f86) had its latch PMOS at
L = 0.5 um, and at ss, 1.62 V and -40 C (the corner ss_cold) that latch left inputs within about
0.07 mV of its trip point undecided at the benches' read time. At that corner VTn + |VTp| is about
1.95 V with the PMOS at 0.5 um, above the 1.62 V supply, so the latch leaves its symmetric point
below threshold and regenerates with a time constant near 10 ns. A latch PMOS of 0.18 um has a
threshold about 0.2 V lower and brings the time constant to about 1.1 ns. The hand sizing, which
the first comparator was signed off with, is kept as a column of comparison.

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

`cadris size comparator` keeps the topology and searches a fixed grid of 36 points: the tail width
(2.5, 3.0 and 3.5 um at L = 1 um), the input pair's gm/ID (14 and 15.5), the latch PMOS length (0.15,
0.18 and 0.5 um) and its width (4 and 8 um), with the latch tail at 3 um. The 2 um latch tail of the
previous grid is left out, because every one of its candidates missed the shift margin or the
decision-time aim. For each point the tool reads the tail current from the tail's table at
VGS = VDD and VDS = 0.3 V, and makes the pair wide enough to run at its gm/ID with half that current.
It then predicts every figure on the candidate's schematic with the wiring capacitance of the
extracted layout added (`data/comparator_wiring.spice`, written by `tools/wiring_caps.py`):

| figure | method |
|---|---|
| offset sigma | Pelgrom's law for every matched device, each referred to the input by the trip-point shift that a 10 mV threshold step on that device causes, at the lower end of the window |
| rms shift across the window | the same terms with the difference of each device's referral between the two ends of the window |
| largest shift over 40 and 100 samples | the rms shift times 2.429 and 2.747, the expected largest magnitude of that many normal draws, the integral of 1 - (2 Phi(x) - 1)^n from 0 to infinity |
| noise | the noise testbench's static case on the schematic, with its latch term |
| clocked noise (for information) | kT/C of the integration node over the first stage's gain |
| decision time at ss_hot, energy at tt | the tdec and energy testbenches on the schematic (the energy with the clock charge) |
| latch time constant at ss_cold | at each end of the window, the trip point is bisected on the latch-node difference at the read time (7.9 ns), then the decision times at 1 uV and 0.1 uV above it give the time constant from the slope of decision time against the log of the input |
| decision time of 0.01 mV at ss_cold | the decision time 0.1 mV above the trip point plus the time constant times ln 10 |

The largest-of-n factor was 2.241 and 2.508 before commit 27a1215, about 8.7 % low, so four
candidates of the previous grid were marked as meeting the shift margin that they miss. A
fixed-seed draw of 20,000 trials gives 2.4303 and 2.7466 (`tests/test_size.py`). The slope of the
decision time is taken within microvolts of the trip point, because between 1 mV and 0.1 mV the
first stage still sets the time and the slope reads the latch's time constant 3 to 4 times too low.

A candidate meets the margins when its sigma is at most 3 mV (0.75 of the 4 mV limit, because a
40-sample sigma scatters by about 11 %), its largest shift over 100 samples at most 0.72 mV (0.8 of
the limit, with a further 10 % kept in hand) and its noise at most 0.48 mV. The 10 % is kept because
the largest of 100 samples scatters by about 15 % around its expected value, and one earlier candidate
measured 0.94 mV against 0.87 mV expected with the corrected factor. A candidate is rejected when an
input 0.01 mV from its trip point would decide later than 7.4 ns after the CLK edge at ss_cold, the
offset bench's read time. Among those that remain within the aim of 3.4 ns at ss_hot, the tool keeps
the lowest energy. It then sizes a trnoise source whose density equals the first stage's
input-referred density and checks it against `.noise` on the static case (output variance within
10 %), and checks the chosen candidate's time constant at its slower end against a second method:
the latch started on its trip point, with the growth of the latch-node difference from 1 mV to 10 mV
fitted to an exponential. The tool fails and writes nothing when the two differ by more than 30 %.

Run: `make size` (`cadris size comparator --sigma-os 4m --noise 0.6m --shift 1m --jobs 5`) at commit
27a1215, 13 minutes on five cores. The sizes file it wrote is committed as 6adcc05.

| # | tail W (um) | tail I (uA) | pair W (um) | pair gm/ID | latch P W (um) | latch P L (um) | sigma (mV) | rms shift (mV) | largest of 100 (mV) | noise (mV) | tdec ss_hot (ns) | energy tt (fJ) | tau ss_cold (ns) | 0.01 mV decides (ns) | margins |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 2.5 | 167 | 22 | 14 | 4 | 0.15 | 1.82 | 0.309 | 0.85 | 0.340 | 2.77 | 1548 | 0.53 | 4.00 | missed shift |
| 2 | 2.5 | 167 | 22 | 14 | 8 | 0.15 | 2.00 | 0.326 | 0.90 | 0.340 | 2.65 | 1642 | 0.43 | 3.57 | missed shift |
| 3 | 2.5 | 167 | 22 | 14 | 4 | 0.18 | 1.81 | 0.317 | 0.87 | 0.341 | 2.84 | 1461 | 1.06 | 5.40 | missed shift |
| 4 | 2.5 | 167 | 22 | 14 | 8 | 0.18 | 1.96 | 0.338 | 0.93 | 0.340 | 2.71 | 1560 | 0.82 | 4.59 | missed shift |
| 5 | 2.5 | 167 | 22 | 14 | 4 | 0.5 | 1.71 | 0.314 | 0.86 | 0.344 | 3.70 | 1211 | 10.38 | 34.64 | missed shift, latch |
| 6 | 2.5 | 167 | 22 | 14 | 8 | 0.5 | 1.71 | 0.269 | 0.74 | 0.342 | 3.46 | 1356 | 10.65 | 34.66 | missed shift, latch |
| 7 | 2.5 | 167 | 32 | 15.5 | 4 | 0.15 | 1.53 | 0.231 | 0.63 | 0.304 | 2.91 | 1688 | 0.54 | 4.02 | met |
| 8 | 2.5 | 167 | 32 | 15.5 | 8 | 0.15 | 1.70 | 0.239 | 0.66 | 0.304 | 2.79 | 1786 | 0.44 | 3.60 | met |
| 9 | 2.5 | 167 | 32 | 15.5 | 4 | 0.18 | 1.51 | 0.242 | 0.66 | 0.305 | 2.98 | 1596 | 1.07 | 5.43 | met |
| 10 | 2.5 | 167 | 32 | 15.5 | 8 | 0.18 | 1.66 | 0.246 | 0.68 | 0.305 | 2.85 | 1700 | 0.85 | 4.66 | met |
| 11 | 2.5 | 167 | 32 | 15.5 | 4 | 0.5 | 1.40 | 0.239 | 0.66 | 0.307 | 3.82 | 1329 | 10.11 | 33.13 | missed latch |
| 12 | 2.5 | 167 | 32 | 15.5 | 8 | 0.5 | 1.40 | 0.206 | 0.57 | 0.306 | 3.58 | 1481 | 10.48 | 33.44 | missed latch |
| 13 | 3 | 201 | 26 | 14 | 4 | 0.15 | 1.71 | 0.353 | 0.97 | 0.332 | 2.53 | 1514 | 0.55 | 3.82 | missed shift |
| 14 | 3 | 201 | 26 | 14 | 8 | 0.15 | 1.89 | 0.377 | 1.03 | 0.332 | 2.42 | 1599 | 0.48 | 3.45 | missed shift |
| 15 | 3 | 201 | 26 | 14 | 4 | 0.18 | 1.69 | 0.371 | 1.02 | 0.333 | 2.59 | 1437 | 1.11 | 5.30 | missed shift |
| 16 | 3 | 201 | 26 | 14 | 8 | 0.18 | 1.84 | 0.392 | 1.08 | 0.333 | 2.47 | 1527 | 0.95 | 4.66 | missed shift |
| 17 | 3 | 201 | 26 | 14 | 4 | 0.5 | 1.57 | 0.371 | 1.02 | 0.335 | 3.47 | 1220 | 10.92 | 37.17 | missed shift, latch |
| 18 | 3 | 201 | 26 | 14 | 8 | 0.5 | 1.57 | 0.315 | 0.87 | 0.334 | 3.23 | 1353 | 10.97 | 36.68 | missed shift, latch |
| 19 | 3 | 201 | 38 | 15.5 | 4 | 0.15 | 1.43 | 0.265 | 0.73 | 0.296 | 2.68 | 1680 | 0.55 | 3.87 | missed shift |
| 20 | 3 | 201 | 38 | 15.5 | 8 | 0.15 | 1.62 | 0.274 | 0.75 | 0.296 | 2.57 | 1770 | 0.48 | 3.51 | missed shift |
| 21 | 3 | 201 | 38 | 15.5 | 4 | 0.18 | 1.42 | 0.274 | 0.75 | 0.296 | 2.75 | 1597 | 1.11 | 5.34 | missed shift |
| 22 | 3 | 201 | 38 | 15.5 | 8 | 0.18 | 1.58 | 0.285 | 0.78 | 0.296 | 2.62 | 1692 | 0.95 | 4.71 | missed shift |
| 23 | 3 | 201 | 38 | 15.5 | 4 | 0.5 | 1.30 | 0.279 | 0.77 | 0.299 | 3.60 | 1363 | 10.42 | 34.82 | missed shift, latch |
| 24 | 3 | 201 | 38 | 15.5 | 8 | 0.5 | 1.29 | 0.237 | 0.65 | 0.298 | 3.37 | 1501 | 10.69 | 34.89 | missed latch |
| 25 | 3.5 | 234 | 32 | 14 | 4 | 0.15 | 1.57 | 0.387 | 1.06 | 0.320 | 2.36 | 1531 | 0.56 | 3.70 | missed shift |
| 26 | 3.5 | 234 | 32 | 14 | 8 | 0.15 | 1.77 | 0.407 | 1.12 | 0.320 | 2.25 | 1610 | 0.52 | 3.39 | missed shift |
| 27 | 3.5 | 234 | 32 | 14 | 4 | 0.18 | 1.56 | 0.409 | 1.12 | 0.321 | 2.42 | 1460 | 1.13 | 5.21 | missed shift |
| 28 | 3.5 | 234 | 32 | 14 | 8 | 0.18 | 1.73 | 0.425 | 1.17 | 0.320 | 2.31 | 1544 | 1.02 | 4.68 | missed shift |
| 29 | 3.5 | 234 | 32 | 14 | 4 | 0.5 | 1.43 | 0.408 | 1.12 | 0.323 | 3.31 | 1264 | 11.38 | 39.22 | missed shift, latch |
| 30 | 3.5 | 234 | 32 | 14 | 8 | 0.5 | 1.43 | 0.347 | 0.95 | 0.322 | 3.08 | 1390 | 11.27 | 38.39 | missed shift, latch |
| 31 | 3.5 | 234 | 44 | 15.5 | 4 | 0.15 | 1.37 | 0.299 | 0.82 | 0.289 | 2.50 | 1693 | 0.56 | 3.76 | missed shift |
| 32 | 3.5 | 234 | 44 | 15.5 | 8 | 0.15 | 1.57 | 0.308 | 0.85 | 0.289 | 2.40 | 1777 | 0.52 | 3.45 | missed shift |
| 33 | 3.5 | 234 | 44 | 15.5 | 4 | 0.18 | 1.35 | 0.313 | 0.86 | 0.290 | 2.57 | 1617 | 1.13 | 5.26 | missed shift |
| 34 | 3.5 | 234 | 44 | 15.5 | 8 | 0.18 | 1.52 | 0.323 | 0.89 | 0.289 | 2.45 | 1706 | 1.01 | 4.72 | missed shift |
| 35 | 3.5 | 234 | 44 | 15.5 | 4 | 0.5 | 1.22 | 0.318 | 0.87 | 0.292 | 3.44 | 1438 | 10.82 | 36.63 | missed shift, latch |
| 36 | 3.5 | 234 | 44 | 15.5 | 8 | 0.5 | 1.22 | 0.271 | 0.74 | 0.291 | 3.21 | 1539 | 10.92 | 36.33 | missed shift, latch |

Candidate 9 is chosen: the lowest energy among the four candidates that meet every margin (7 to 10),
all with the pair at gm/ID 15.5 and the latch PMOS at 0.15 or 0.18 um. Every candidate with the latch
PMOS at 0.5 um fails the ss_cold rule by far, with time constants of 10 to 11 ns. The shorter latch
PMOS draws more energy (1596 fJ against 1329 fJ for candidate 11, the same point at 0.5 um), because the
latch's crowbar current while the first stage integrates is larger. At ss_cold the chosen candidate's
time constant is 1.072 ns from the slope and 1.167 ns from the symmetric start (-8.1 %, limit 30 %),
and an input 0.01 mV from the trip point decides at 3.68 ns, inside the predicted bound of 5.43 ns.
The transient noise source is `trnoise(1.31802m 50p 0 0)`, written also as
`trrandom(2 50p 0 1.31802m 0)` for gating testbenches, and its output variance on the static case
lies 3.7 % from `.noise`'s (seed 1).

## Layout

`layout/comparator.tcl` places the PDK's device generators in five rows, mirrored about a vertical
axis, with path 1 (INP, fp, latn, OUTN) on the left. The NMOS rows sit inside a substrate tap ring
and the PMOS rows inside an n-well with its own tap ring. The input pair is four two-finger units in
the common-centroid order A B B A, with a dummy at each end. Each row's source and drain strips run
down on metal1 to horizontal metal2 tracks, gates run up, and metal3 risers join the tracks.

Below L = 0.5 um the device generator puts a multi-finger device's gate contacts on alternate sides,
which the row's wiring cannot reach, so the script draws such a latch pull-up one finger to a cell
and joins the cells in the wiring (two cells of 2 um each for Mlatp1 and for Mlatp2). LVS merges
the parallel fingers. Every generated cell is renamed after its parameters (for example
`pfet_01v8_w2p0_l0p18_nf1_top`) and made once, because the generator's hashed names can repeat for
devices that differ only in their finger count, and a repeat overwrote the first cell. That is how
the half-width fault's layout once failed to build, and the `make layout` rule now deletes the old
GDS first, so a failed build leaves none.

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
in the CI run of commit 497e459 (`taskset -c 0,1 bash .ci/run` on a clean clone), on the extracted
cell and the window traced with the drawn array and the resized input pair (0.4992 to 0.6261 of
VDD). Each row gives the worst figure, its limit and the margin.

### Offset

The offset bench finds the trip point of each of 40 fixed-seed mismatch samples at tt at both ends
of the common-mode window. It bisects the input over +-64 mV in 11 one-cycle transients (0.0625 mV
resolution) and reports the trip point at the lower end of the window (vos_mv) and the size of its
move to the upper end (cm_shift_mv, an absolute value). A trip point outside the range, a cycle with
no clear decision, or an output that has fallen before the CLK edge gives no figure. The same bench
runs on 8 samples at ss_hot, ff_cold and ss_cold for the project's rows cm_shift_corners and
cm_shift_ss_cold.

| figure | worst | limit | margin |
|---|---|---|---|
| offset sigma (row offset_sigma), 40 samples at tt | 1.61 mV | at most 4 mV | 60 % |
| offset mean (row offset_mean) | -0.06 mV | within +-2 mV | 97 % |
| largest shift across the window (row cm_shift), 40 samples at tt | 0.56 mV (sample 30) | at most 1 mV | 44 % |
| largest shift at ss_hot and ff_cold (row cm_shift_corners), 8 samples each | 0.44 mV (ff_cold, sample 8) | at most 1 mV | 56 % |
| largest shift at ss_cold (row cm_shift_ss_cold), 8 samples | 0.75 mV (sample 8) | at most 1 mV | 25 % |

The previous sizing (commit 8db0f86) gave 1.20 mV, -0.30 mV and 0.75 mV at tt and no figure at
ss_cold. Over 100 samples at tt (`signoff sim signoff/sar_core.toml offset --corner tt --samples 100`
at commit 30a10e4, the same cell) the sigma is 1.55 mV, the mean -0.04 mV, the rms shift 0.22 mV and the largest
shift 0.63 mV (sample 98), against 0.75 mV for the previous sizing.

At ss_cold the shift is larger than at tt (rms 0.38 mV over the 8 samples against 0.20 mV), because
the first stage integrates to less gain in the cold slow corner. Over 40 samples at ss_cold (`signoff
sim signoff/sar_core.toml offset --corner ss_cold --samples 40` at commit 306104a) the sigma is
1.59 mV, the mean -0.05 mV and the rms shift 0.40 mV, and sample 30 shifts by 1.125 mV (3.281 mV at
the lower end, 4.406 mV at the upper end), which misses the 1 mV of row 2. The 8 samples of the row
cm_shift_ss_cold do not reach sample 30, so the project's row cm_shift_ss_cold_long holds all 40 at
ss_cold in every sign-off run, and its miss stands in signoff/pending. With an rms shift
of 0.40 mV, the expected largest of 40 samples is about 2.43 x 0.40 = 0.97 mV, so row 2 at ss_cold
would need the shift cut by about a quarter. The sizing tool predicts the shift at tt only, and no
attempt to size for ss_cold has been made yet.

When a probe leaves both outputs high at the read time, the bench simulates the same cycle again
2 uV above and 2 uV below that input. If the upper re-probe decides positive and the lower one
negative, the trip point lies within 2 uV of the probe, and the probe's input is taken as the trip
point of that end. If either re-probe is undecided or decides the wrong way, the sample gives no
figure, so a latch that stalls over a wider band (about 0.07 mV for the previous sizing) still fails,
and the two bound checks at +-64 mV are never re-probed. The dynamic-offset bench applies the same
rule to its probes. Before the rule (commit 30a10e4), samples 18 and 22 of the 40 at ss_cold gave no
figure, because one probe of each landed within about a microvolt of the trip point. At tt no probe
is undecided, and every figure is the same with and without the rule.

![Offsets and shifts of the 40 samples](offset_histogram.png)

The plot is drawn by `tools/offset_plot.py` from the sign-off run's sample logs (`make offset-plot`
after a sign-off run). The shift comes mostly from the latch PMOS mismatch, whose weight on the input
nearly doubles at the upper end of the window, because the input pair leaves saturation earlier
there and the first stage integrates to less gain.

The half-width fault draws Min1 at half its width in the sizes file, so the schematic and the layout
agree and LVS passes. Both of its entries are caught in the same run: the mean offset becomes
38.1 mV (row offset_mean) and the largest shift 6.6 mV (row cm_shift). The sigma of the 40 samples
rose from 1.61 mV to 2.00 mV under the fault (`tools/offset_plot.py --runs
build/signoff/sar_core/faults/input_half_width_mean/run/spec/offset` after that run), 1.24 times.
Pelgrom's law gives 1.22 times by hand, because the pair's variance goes from 2/A to 1/A + 2/A when
one device's area A is halved. A sigma row alone would therefore pass the fault.

The latch fault puts Mlatp1 and Mlatp2 back at 8 um by 0.5 um in the sizes file. In the same run
all 8 samples of row cm_shift_ss_cold give no figure under it, because the slow latch leaves probes
near each trip point undecided, so the row fails as it did before the mend.

The bisection is compared with a second method on sample 1 of the sign-off run. `make cross-check`
(tools/offset_ramp.py) reads that sample's run folder, takes its models, seed and extracted cells
and its vos_mv, and ramps the input slowly on the same sample: 164 clock cycles (64 cycles over
+-32 mV, then 100 cycles over 2 mV around the first flip) in one transient with no reset. It fails
when the sample's figure is missing or garbled, or when the two differ by more than 0.1 mV. It runs
in `make test` after `signoff run`.

| method | trip point at the lower end of the window |
|---|---|
| bisection (offset bench) | 0.719 mV |
| slow ramp | 0.694 mV |
| difference | -0.025 mV, within the 0.1 mV tolerance |

Both methods run on the same models and seed, and the ramp runs without `reset`, so the agreement
also shows that the mismatch draw stays fixed across the bench's `alterparam` and `reset` steps.

### Decision time

Decision time at 1 mV, the worst of both input signs at both ends of the common-mode window, with a
10 fF load on each output. The bench checks that both outputs are still high at the CLK edge and
times the falling output from that edge, so an output that falls early gives no figure. The
schematic column is `signoff sim signoff/sar_core.toml tdec --corner CORNER --schematic` at commit
30a10e4, and the previous sizing's column is the sign-off run at commit 8db0f86.

| corner | schematic (ns) | extracted (ns) | limit (ns) | margin | previous sizing, extracted (ns) |
|---|---|---|---|---|---|
| tt | 1.41 | 1.80 | 4 | 55 % | 2.19 |
| ss_hot | 2.31 | 2.94 | 4 | 26 % | 3.38 |
| ff_cold | 0.88 | 1.13 | 4 | 72 % | 1.41 |
| sf | 1.28 | 1.66 | 4 | 58 % | 2.09 |
| fs | 1.57 | 1.97 | 4 | 51 % | 2.30 |
| ss_cold | 1.94 | 2.53 | 4 | 37 % | 3.42 |

The cell is 636 um2 with 104 fF of extracted wiring capacitance. The wiring adds 15.7 fF to each
integration node and 12.0 fF to each latch node, and both halves see the same wiring to within
0.09 fF (fp 15.68 fF, fn 15.76 fF, latn 12.07 fF, latp 11.98 fF). Run: `tools/wiring_caps.py
build/extracted/comparator.spice --nets fp fn latn latp --report build/signoff/sar_core/report.json
--write data/comparator_wiring.spice`, on the CI run's extracted netlist. The tool sums every
extracted capacitor on a net, and its total over all nets (104.42 fF) equals the sign-off report's
comparator.wiring_fF. The file it writes is the sizing tool's wiring estimate.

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
| tt | 0.93 | 15.9 | 0.306 | 0.019 | 0.306 | 0.6 mV | 49 % |
| ss_hot | 1.64 | 12.3 | 0.351 | 0.027 | 0.352 | 0.6 mV | 41 % |
| ff_cold | 0.55 | 18.2 | 0.249 | 0.017 | 0.250 | 0.6 mV | 58 % |
| sf | 0.82 | 16.4 | 0.343 | 0.023 | 0.344 | 0.6 mV | 43 % |
| fs | 1.04 | 15.0 | 0.275 | 0.020 | 0.276 | 0.6 mV | 54 % |
| ss_cold | 1.03 | 17.0 | 0.531 | 0.018 | 0.531 | 0.6 mV | 11 % |

ss_cold is the tightest corner of row 3, at 11 % margin. The previous sizing gave 0.504 mV there
(16 %), and the smaller pair (32 um against 38 um) raises the first stage's input-referred density.
The clocked estimate (kT/C of the integration node over the first stage's gain) is 0.03 mV, ten
times below the static case. It is printed for information only.

### Predictions against the sign-off run

`cadris prove` runs in `make test` after `signoff run` and fails when a prediction of the sizing
tool lies more than 30 % from the run's figure at tt. The latch's time constant is held by
`tools/latch_tau.py`, run once on the CI run's extracted netlist (`tools/latch_tau.py --netlist
build/signoff/sar_core/netlists/comparator.spice` at commit 8d30a2a on the netlist of the CI run of
30a10e4, the same cell), which measures it by the tool's own slope method on the extracted cell at
ss_cold and fails beyond 30 %.

| figure | predicted | sign-off run | difference | limit |
|---|---|---|---|---|
| offset sigma, 40 samples | 1.508 mV | 1.612 mV | -6.5 % | 30 % |
| rms shift, 40 samples | 0.242 mV | 0.200 mV | +20.8 % | 30 % |
| noise at tt | 0.305 mV | 0.306 mV | -0.5 % | 30 % |
| latch time constant at ss_cold, lower end of the window | 1.072 ns | 1.102 ns | -2.7 % | 30 % |
| latch time constant at ss_cold, upper end of the window | 1.161 ns | 1.208 ns | -3.9 % | 30 % |
| decision time at ss_hot (not a proof) | 2.98 ns | 2.94 ns | +1.2 % | |
| energy at tt (not a proof) | 1596 fJ | 1646 fJ | -3.0 % | |

The rms shift of the 40 samples is 0.200 mV, and of the 100-sample run 0.220 mV (+9.9 % against the
prediction), so most of the +20.8 % is the scatter of 40 samples. The largest shift of the 100
samples, 0.63 mV, lies 5 % below the predicted 0.66 mV.

### Dynamic offset

The dynamic-offset bench finds each mismatch sample's trip point at every distinct common-mode level
of the worst traced path (the nine levels of `cm_level(k)` in the window file), and reports the
largest minus the smallest (shift_mv). The first level is bisected over +-64 mV in 11 transients,
and every later level over +-4 mV about the first level's trip point in 7 transients, on the same
0.0625 mV grid. A bound that no probe moved is simulated once more and must decide on its own side,
so a trip point outside the bracket gives no figure. The project's row dynamic_shift holds it to
1 mV on 8 samples at tt in CI.

Run: `signoff sim signoff/sar_core.toml dynoffset --corner CORNER --samples 40` at commit 30a10e4,
then `tools/level_spread.py` on each run folder.

| corner | samples | largest shift | limit | margin | previous sizing (commit 8db0f86) | samples where an interior level widens the spread |
|---|---|---|---|---|---|---|
| tt | 40 | 0.56 mV (sample 30) | 1 mV | 44 % | 0.75 mV | 0 |
| ss_hot | 40 | 0.44 mV (sample 30) | 1 mV | 56 % | 0.56 mV | 0 |
| ff_cold | 40 | 0.63 mV (sample 30) | 1 mV | 37 % | 0.88 mV | 0 |

The margin at ff_cold, 12 % with the previous sizing, is now 37 %. Every sample gives a figure at all
three corners. In every sample the trip point moves steadily from one end of the window to the other,
and most of the move happens between the top three levels. No interior level ever spreads the trip
point more than the two ends do, so on this comparator the offset bench's two ends hold row 2, and
the dynamic-offset bench confirms it.

### Energy

The energy bench integrates the charge drawn over one full clock cycle (decision while CLK is high,
then reset until the next rising edge) at +1 mV, at both ends of the window. Each part is the charge
times VDD: the supply's, and the charge that the CLK and CLKB inputs draw while each is driven high,
because the clock driver delivers that charge for every decision. e_fj is the sum of the three parts
at the end of the window where it is larger. The phases split at the start of each clock edge. A
cycle whose outputs do not decide correctly, or are not back high at the next edge, gives no figure.

Run: the CI run of commit 497e459. Energies in fJ:

| corner | decision, lower end | reset, lower end | decision, upper end | reset, upper end | CLK and CLKB, lower end | e_fj | end | previous sizing e_fj (commit e679757) |
|---|---|---|---|---|---|---|---|---|
| tt | 861 | 652 | 592 | 766 | 133 | 1646 | lower | 1552 |
| ss_hot | 911 | 543 | 627 | 634 | 107 | 1561 | lower | 1440 |
| ff_cold | 850 | 783 | 598 | 922 | 162 | 1796 | lower | 1736 |
| sf | 680 | 649 | 488 | 761 | 132 | 1462 | lower | 1437 |
| fs | 1080 | 653 | 712 | 769 | 134 | 1867 | lower | 1699 |
| ss_cold | 567 | 473 | 323 | 565 | 102 | 1141 | lower | 1075 |

The clock part is 133 fJ at tt, most of it CLK (117 fJ) because CLK drives the first-stage tail and
both precharge gates. The stretch row (at most 150 fJ) is missed by about 11 times at every corner.
The resized comparator draws about 6 % more than the previous sizing, all of it in the decision
phase: the short latch PMOS conducts more crowbar current while the first stage integrates, and the
smaller tail and pair save a little in reset. The reset phase is drawn while the precharge devices
recharge fp, fn and the first-stage tail through the input pair for the whole of the reset phase.
Because the tail keeps recharging for all of the reset, the reset energy depends on the 16 ns clock
period, and a shorter reset inside the SAR loop would draw less.

### Aims of the sizing

| aim | sized comparator | previous sizing (commit 8db0f86) | reached |
|---|---|---|---|
| an input 0.01 mV from the trip point decides within the read time at ss_cold | 5.42 ns at most (extracted, lower end of the window) against 7.4 ns | undecided within about 0.07 mV | yes |
| decision time at ss_hot at most 3.4 ns | 2.94 ns | 3.38 ns | yes, by 0.46 ns |
| largest shift over 100 samples at most 0.8 mV | 0.63 mV | 0.75 mV | yes |
| energy per decision at tt, with the clock, at most the previous sizing's | 1646 fJ | 1552 fJ | no, 6 % more |

The attempts are the tool's 36 candidates in the table under "How the tool sizes", each with its
sizes and predicted figures, the attempts of the previous rounds below, and these runs:

1. The probe of the previous schematic at ss_cold, outside the project, which found the slow
   regeneration and a mend with the latch PMOS at 4 um by 0.15 um (time constant 0.55 ns).
2. The tool's search at commit 27a1215 on the window of the previous pair, which chose candidate 9.
3. The same search rerun on the window traced with the resized pair (0.4992 to 0.6261 of VDD,
   `cadris size comparator --sigma-os 4m --noise 0.6m --shift 1m --jobs 3` at commit 592caf2, not
   committed), which chose candidate 9 again with the same sizes and predictions within 0.1 %.
4. The search rerun once more with the wiring estimate of the resized cell's extraction (the same
   command at commit 2e5dc38, 2 ngspice runs at a time), which chose candidate 9 again with
   predictions within 0.3 % (time constant at ss_cold 1.075 ns, check against the symmetric start
   -7.8 %). Its sizes file is the committed one, so the table under "How the tool sizes" and the
   predictions below differ from it in the third digit at most.

Every candidate that meets the margins and the ss_cold rule has its latch PMOS at 0.15 or 0.18 um,
and those draw 1596 fJ or more by the tool's prediction, against 1329 fJ for the same point at
0.5 um. The energy aim is therefore traded for the mend at ss_cold. The earlier rounds are kept for
the record below.

Before the search of commit 9fb2a60, two exploratory rounds of the same predictions, which are not
committed, tried a narrower precharge (2 and 3 um), a wider intermediate stage (9 um), a longer latch
PMOS (L = 1 um) and a narrower latch tail (2 um). A precharge of 3 um instead of 6 um saved about
40 fJ and is kept. The wider intermediate stage lowered the shift but cost about 0.3 ns at ss_hot.
The longer latch PMOS made the latch so slow that inputs near the trip point stayed undecided at
7.9 ns. One more attempt was made on the window of the drawn array. Without the 10 % allowance on
the shift, the tool (commit ed0e9ea) chose a candidate with a 26 um pair at gm/ID 14 and the latch
PMOS at 8 um by 0.5 um. On the extracted cell it gave a largest shift over 100 samples of 0.94 mV
against a prediction of 0.79 mV (0.87 mV with the corrected factor), which is why the allowance is
kept.

### Corner crossings

The shortest benches ran once outside CI at the crossings that the specification's ranges allow.
`signoff/crossings.toml` adds three of them to the sign-off configuration, and the fourth, ss_cold,
is a corner of `signoff/sar_core.toml`. Run: `signoff sim signoff/crossings.toml BENCH --corner
CORNER`, with `--samples 8` for the offset bench, at commit 30a10e4.

| crossing | process, VDD, temperature, passives | decision time | noise | offset sigma, 8 samples | largest shift, 8 samples | previous sizing (commit 8db0f86): decision time, largest shift |
|---|---|---|---|---|---|---|
| ss_cold | ss, 1.62 V, -40 C, high | 2.53 ns | 0.531 mV | 1.61 mV | 0.75 mV | 3.42 ns, no figure |
| ff_hot_low | ff, 1.62 V, 125 C, low | 2.36 ns | 0.309 mV | 1.62 mV | 0.19 mV | 2.73 ns, 0.25 mV |
| ss_hot_rc_low | ss, 1.62 V, 125 C, low | 2.94 ns | 0.352 mV | 1.67 mV | 0.25 mV | 3.38 ns, 0.25 mV |
| ff_cold_rc_high | ff, 1.98 V, -40 C, high | 1.13 ns | 0.250 mV | 1.57 mV | 0.44 mV | 1.41 ns, 0.38 mV |

Every row is met at every crossing. The extracted comparator has wiring capacitors only, which the
passives' corners do not scale, so ss_hot_rc_low gives the same figures as ss_hot and
ff_cold_rc_high the same as ff_cold. The tightest figures are at ss_cold: the noise at 11 % margin
and the largest shift at 25 %. ss_cold stays a corner of `signoff/sar_core.toml`, so rows
decision_time and noise hold it on every sign-off run, and row cm_shift_ss_cold holds row 2 there
on 8 samples, with the latch fault held to it.
