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
window (vos_mv) and the size of its move to the upper end (cm_shift_mv, an absolute value). A trip point
outside the range, a cycle with no clear decision, or an output that has fallen before the CLK edge
gives no figure. Run: `signoff run signoff/sar_core.toml` at commit 965b487.

| figure | value | limit |
|---|---|---|
| offset sigma (row offset_sigma) | 1.85 mV | at most 4 mV |
| offset mean (row offset_mean) | 0.11 mV | within +-2 mV |
| largest shift across the window (row cm_shift) | 0.75 mV | at most 1 mV in every sample |

![Offsets and shifts of the 40 samples](offset_histogram.png)

The plot is drawn by `make offset-plot` (tools/offset_plot.py) from the sign-off run's sample logs.
The shift is the tightest of the three rows. It comes mostly from the latch PMOS mismatch, whose
weight on the input doubles at the upper end of the window, because the input pair leaves saturation
earlier there.

The half-width fault draws Min1 at 12 um in the sizes file, so the schematic and the layout agree and
LVS passes. Both of its entries are caught in the same run (`signoff run signoff/sar_core.toml` at
commit 965b487): the mean offset becomes 48.0 mV (row offset_mean) and the largest shift 10.9 mV (row
cm_shift). The sigma of the same 40 samples rises from 1.85 mV to 2.30 mV (`tools/offset_plot.py
--runs build/signoff/sar_core/faults/input_half_width_mean/run/spec/offset` after that run), 1.25
times. Pelgrom's law gives 1.22 times by hand, because the pair's variance goes from 2/A to
1/A + 2/A when one device's area A is halved. A sigma row alone would therefore pass the fault.

The bisection is compared with a second method on sample 1 of the sign-off run. `make cross-check`
(tools/offset_ramp.py) reads that sample's run folder, takes its models, seed and extracted cells
and its vos_mv, and ramps the input slowly on the same sample: 164 clock cycles (64 cycles over
+-32 mV, then 100 cycles over 2 mV around the first flip) in one transient with no reset. It fails
when the sample's figure is missing or garbled, or when the two differ by more than 0.1 mV. It runs
in `make test` after `signoff run`. Run: `make test` at commit 965b487.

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
`signoff sim signoff/sar_core.toml tdec --corner CORNER`, with `--schematic` for the schematic
column, at commit cc9b019. The extracted column equals the sign-off run at commit 965b487.

| corner | schematic (ns) | extracted (ns) | limit (ns) |
|---|---|---|---|
| tt | 1.78 | 2.40 | 4 |
| ss_hot | 2.79 | 3.75 | 4 |
| ff_cold | 1.14 | 1.54 | 4 |
| sf | 1.67 | 2.29 | 4 |
| fs | 1.91 | 2.54 | 4 |

The cell is 650 um2 with 107 fF of extracted wiring capacitance (`signoff run signoff/sar_core.toml`,
commit 965b487). Row 4 is met at every corner, but the margin at ss_hot is 6 % (3.75 ns against
4 ns), short of the aim of a decision time well under 4 ns. Extraction adds 15.2 fF to each
integration node and 11.8 fF to each latch node (the wiring run above), which slows the slow corner
by a third.
