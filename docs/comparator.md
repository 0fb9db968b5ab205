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
| INP, INN | input | differential input, common mode from 0.499 to 0.636 of VDD (the traced window) |
| CLK | input | rising edge starts a decision, low resets |
| CLKB | input | complement of CLK, switches the latch tail |
| OUTP, OUTN | output | decision, both high in reset |
| VDD, VSS | supply | 1.8 V supply and ground |

## Sizes

The sizes are in `cells/comparator.sizes.json`, which both the schematic and the layout script read.
They were chosen by hand with schematic simulations. The input pair's area sets the offset. The
intermediate stage and the latch's PMOS devices are made large and slow enough that the first stage
integrates to a large gain before the latch fires, because the latch PMOS mismatch otherwise moves
the trip point across the common-mode window. The tail current is set by a long-channel device and
traded against the decision time at the slow corner.

| device | role | W (um) | L (um) | fingers |
|---|---|---|---|---|
| Min1, Min2 | input pair | 24 | 0.5 | 4 |
| Mtail | first-stage tail | 2.5 | 1.0 | 1 |
| Mpre1, Mpre2 | precharge | 6 | 0.15 | 1 |
| Mmid1, Mmid2 | intermediate stage | 6 | 0.5 | 2 |
| Mlatn1, Mlatn2 | latch NMOS | 1 | 0.15 | 1 |
| Mlatp1, Mlatp2 | latch PMOS | 4 | 0.5 | 2 |
| Mltail | latch tail | 3 | 0.15 | 1 |
| Minvn1, Minvn2 | output inverter NMOS | 0.5 | 0.15 | 1 |
| Minvp1, Minvp2 | output inverter PMOS | 1 | 0.15 | 1 |

W is the total width of all fingers.

## Layout

`layout/comparator.tcl` places the PDK's device generators in five rows, mirrored about a vertical
axis, with path 1 (INP, fp, latn, OUTN) on the left. The NMOS rows sit inside a substrate tap ring
and the PMOS rows inside an n-well with its own tap ring. The input pair is four two-finger units in
the common-centroid order A B B A, with a dummy at each end. Each row's source and drain strips run
down on metal1 to horizontal metal2 tracks, gates run up, and metal3 risers join the tracks.

The integration nodes fp and fn each run between a tail track and a grounded shield track, the drains
of Min1 are extended to the same depth as those of Min2, and fp's riser is extended over fn's track,
so that both nodes see the same wiring. The extracted wiring capacitance of fp and fn then differs
by 0.08 fF (15.19 fF and 15.27 fF), and that of latn and latp by 0.08 fF (11.87 fF and 11.79 fF).
Run: `signoff run signoff/sar_core.toml`, then `tools/wiring_caps.py
build/signoff/sar_core/netlists/comparator.spice --nets fp fn latn latp --report
build/signoff/sar_core/report.json`, at commit 965b487. The tool sums every extracted capacitor on a
net, and its total over all nets (107.19 fF) equals the sign-off report's comparator.wiring_fF.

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

### Offset

The offset bench finds the trip point of each of 40 fixed-seed mismatch samples at tt, on the
extracted cell, at both ends of the common-mode window. It bisects the input over +-64 mV in 11
one-cycle transients (0.0625 mV resolution) and reports the trip point at the lower end of the
window (vos_mv) and the size of its move to the upper end (cm_shift_mv, an absolute value). A trip
point outside the range, a cycle with no clear decision, or an output that has fallen before the CLK
edge gives no figure. The same bench runs on 8 samples at ss_hot and at ff_cold for the project's
row cm_shift_corners. Run: `signoff run signoff/sar_core.toml` at commit 0a84b08, on the traced
window (0.4991 to 0.6360 of VDD).

| figure | worst | limit | margin |
|---|---|---|---|
| offset sigma (row offset_sigma), 40 samples at tt | 1.84 mV | at most 4 mV | 54 % |
| offset mean (row offset_mean) | 0.11 mV | within +-2 mV | 95 % |
| largest shift across the window (row cm_shift), 40 samples at tt | 0.75 mV (sample 7) | at most 1 mV | 25 % |
| largest shift at ss_hot and ff_cold (row cm_shift_corners), 8 samples each | 0.81 mV (ff_cold, sample 7) | at most 1 mV | 19 % |

![Offsets and shifts of the 40 samples](offset_histogram.png)

The plot is drawn by `make offset-plot` (tools/offset_plot.py) from the sign-off run's sample logs.
The shift is the tightest of the three rows. It comes mostly from the latch PMOS mismatch, whose
weight on the input doubles at the upper end of the window, because the input pair leaves saturation
earlier there.

The half-width fault draws Min1 at 12 um in the sizes file, so the schematic and the layout agree and
LVS passes. Both of its entries are caught in the same run (`signoff run signoff/sar_core.toml` at
commit 0a84b08): the mean offset becomes 47.9 mV (row offset_mean) and the largest shift 10.5 mV (row
cm_shift). In the run at commit 965b487, on the earlier window, the sigma of the same 40 samples rose
from 1.85 mV to 2.30 mV (`tools/offset_plot.py --runs
build/signoff/sar_core/faults/input_half_width_mean/run/spec/offset` after that run), 1.25 times.
Pelgrom's law gives 1.22 times by hand, because the pair's variance goes from 2/A to 1/A + 2/A when
one device's area A is halved. A sigma row alone would therefore pass the fault.

The bisection is compared with a second method on sample 1 of the sign-off run. `make cross-check`
(tools/offset_ramp.py) reads that sample's run folder, takes its models, seed and extracted cells
and its vos_mv, and ramps the input slowly on the same sample: 164 clock cycles (64 cycles over
+-32 mV, then 100 cycles over 2 mV around the first flip) in one transient with no reset. It fails
when the sample's figure is missing or garbled, or when the two differ by more than 0.1 mV. It runs
in `make test` after `signoff run`. Run: `make test` at commit 965b487, on the earlier window
(0.500 to 0.644 of VDD); the run at commit 0a84b08 gave the same figures.

| method | trip point at the lower end of the window |
|---|---|
| bisection (offset bench) | 1.344 mV |
| slow ramp | 1.294 mV |
| difference | -0.050 mV, within the 0.1 mV tolerance |

Both methods run on the same models and seed, and the ramp runs without `reset`, so the agreement
also shows that the mismatch draw stays fixed across the bench's `alterparam` and `reset` steps.

### Decision time

Decision time at 1 mV, the worst of both input signs at both ends of the common-mode window, with a
10 fF load on each output. The bench checks that both outputs are still high at the CLK edge and
times the falling output from that edge, so an output that falls early gives no figure. Run:
`signoff run signoff/sar_core.toml` at commit 0a84b08 for the extracted column, and `signoff sim
signoff/sar_core.toml tdec --corner CORNER --schematic` at the same commit for the schematic column.

| corner | schematic (ns) | extracted (ns) | limit (ns) | margin |
|---|---|---|---|---|
| tt | 1.78 | 2.41 | 4 | 40 % |
| ss_hot | 2.80 | 3.76 | 4 | 6 % |
| ff_cold | 1.14 | 1.54 | 4 | 61 % |
| sf | 1.67 | 2.30 | 4 | 43 % |
| fs | 1.92 | 2.55 | 4 | 36 % |

The cell is 650 um2 with 107 fF of extracted wiring capacitance (`signoff run signoff/sar_core.toml`,
commit 965b487). Row 4 is met at every corner, but the margin at ss_hot is 6 % (3.76 ns against
4 ns), short of the aim of a decision time well under 4 ns. Extraction adds 15.2 fF to each
integration node and 11.8 fF to each latch node (the wiring run above), which slows the slow corner
by a third.


### Dynamic offset

The dynamic-offset bench finds each mismatch sample's trip point at every distinct common-mode level
of the worst traced path (the nine levels of `cm_level(k)` in the window file), and reports the
largest minus the smallest (shift_mv). The first level is bisected over +-64 mV in 11 transients,
and every later level over +-4 mV about the first level's trip point in 7 transients, on the same
0.0625 mV grid. A bound that no probe moved is simulated once more and must decide on its own side,
so a trip point outside the bracket gives no figure. The project's row dynamic_shift holds it to
1 mV on 8 samples at tt in CI.

Run: `signoff sim signoff/sar_core.toml dynoffset --corner CORNER --samples 40` at commit 7269534,
then `tools/level_spread.py` on each run folder.

| corner | samples | largest shift | limit | margin | samples where an interior level widens the spread |
|---|---|---|---|---|---|
| tt | 40 | 0.75 mV (sample 7) | 1 mV | 25 % | 0 |
| ss_hot | 40 | 0.56 mV (sample 7) | 1 mV | 44 % | 0 |
| ff_cold | 40 | 0.81 mV (sample 7) | 1 mV | 19 % | 0 |

In every sample the trip point moves steadily from one end of the window to the other, and most of
the move happens between the top three levels. No interior level ever spreads the trip point more
than the two ends do, so on this comparator the offset bench's two ends hold row 2, and the
dynamic-offset bench confirms it. In all 8 samples of the CI run, the first level's trip point
equals the offset bench's upper-end trip point and the last level's equals its lower end.

### Energy

The energy bench integrates the charge drawn from VDD over one full clock cycle (decision while CLK
is high, then reset until the next rising edge) at +1 mV, at both ends of the window, and reports
the larger times VDD (e_fj). The phases split at the start of each clock edge. The charge that the
CLK and CLKB inputs draw is printed for information and is not part of e_fj. A cycle whose outputs
do not decide correctly, or are not back high at the next edge, gives no figure. The figure was
compared once at tt with two other methods (the average supply current times the period, and the
voltage drop of a 1 nF capacitor feeding VDD) and agrees within 0.04 %.

Run: `signoff run signoff/sar_core.toml` at commit 0a84b08 (extracted cell, energies in fJ).

| corner | decision, lower end | reset, lower end | decision, upper end | reset, upper end | e_fj | CLK and CLKB |
|---|---|---|---|---|---|---|
| tt | 565 | 593 | 398 | 686 | 1158 | 154 |
| ss_hot | 597 | 493 | 412 | 567 | 1090 | 125 |
| ff_cold | 568 | 714 | 415 | 826 | 1282 | 189 |
| sf | 465 | 591 | 346 | 682 | 1057 | 153 |
| fs | 689 | 594 | 459 | 688 | 1283 | 156 |

The stretch row (at most 150 fJ) is missed by about 8 times at every corner. Half or more of the
cycle is drawn in reset, when the precharge devices recharge fp, fn and the first-stage tail through
the input pair for the whole of the reset phase. The decision phase, which holds the latch's crowbar
current while the first stage integrates, is the smaller part at the upper end. Because the tail
keeps recharging for all of the reset, the reset energy depends on the 16 ns clock period, and a
shorter reset inside the SAR loop would draw less. Reducing the energy belongs to the sizing step.
