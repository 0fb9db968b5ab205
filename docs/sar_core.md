# The central block sar_core

sar_core is what a converter team places: the double-tail comparator, the capacitor array, two
top-plate switches and one tri-state driver for each of the array's 26 bottom-plate ports. You add
the input sampling switches and the SAR logic around it. TOPP is joined to the comparator's INP and
TOPN to INN. While SAMPLE is high, a transmission gate holds each top plate at VCM and every driver is
off, so the input can be sampled onto the bottom plates. When SAMPLE falls, the switches open first,
then every driver puts its plate on the level that its control asks for.

Each driver is an inverter between VREF and VSS with an enable. Its control devices sit at the rails
and its enable devices at the output. A control held low puts VREF on the plate, and a control held
high puts VSS on it. The NMOS enable (enable_n) follows the switches' own gate signal (sample_b)
through two inverters, so a driver can't turn on before the top plates float. The PMOS enable
(enable_p) follows enable_n through a third inverter, so at the start step the pull-down stacks turn
on before the pull-up stacks. These three inverters run from VREF, and the sample inverter runs from
VDD.

The schematic `cells/sar_core.spice` is hierarchical. It instantiates `comparator` and `cdac` from
their own netlists, and it holds the drivers, the switch and the inverters as subcircuits
(`sar_driver_<kind>`, `sar_switch`, `sar_inverter_<name>`). It is written from the sizes file
`cells/drivers.sizes.json` and the weights file:

    cadris schematic sar_core --out cells

`make netlist` writes the same file to `build/netlist/sar_core.spice`, which sign-off's `rebuilt`
check compares with the committed one. After a change of sizes, run `make schematic` and commit the
netlist.

## Ports

| port | direction | function |
|---|---|---|
| BPA1, BPB1, BNA1, BNB1 | inout | bottom plates of split group 1 (P and N side, halves A and B) |
| BPA2, BPB2, BNA2, BNB2 | inout | bottom plates of split group 2 |
| BP3 to BP10, BN3 to BN10 | inout | bottom plates of the monotonic groups 3 to 10 |
| BPT, BNT | inout | bottom plates of the termination units |
| VCM | input | common-mode level of the top plates while SAMPLE is high, VDD/2 |
| VREF | input | the drivers' high level and the supply of the enable inverters; tie it to VDD |
| SAMPLE | input | high while the input is sampled |
| DPA1 ... DNT | input | one control per bottom-plate port, named with D for B; low gives VREF, high gives VSS |
| CLK, CLKB | input | comparator clock and its complement |
| OUTP, OUTN | output | comparator outputs, high in reset; a decision pulls one low |
| VDD, VSS | supply | supply of the comparator, the switches and the sample inverter; ground |

The port order of `.subckt sar_core` is the table's: the 26 bottom-plate ports in the array's port
order without TOPP, TOPN and VSS, then VCM VREF SAMPLE, the 26 controls in the same order, and
CLK CLKB OUTP OUTN VDD VSS. TOPP and TOPN are labelled in the layout as inner nets. In the extracted
netlist they are `topp` and `topn`, which a testbench can probe.

## Timing

A conversion takes 13 clock periods of 16 ns (208 ns). Times are from the rising edge of SAMPLE.

| time (ns) | SAMPLE | CLK | what happens |
|---|---|---|---|
| 0 to 32 | high | rises at 8 and 24 | top plates at VCM, drivers off, the input is tracked on the bottom plates |
| 32 | falls | falls | the switches open, then the drivers take their start levels, pull-down stacks first (the start step) |
| 40 + 16 (k - 1), k = 1 to 11 | low | rises | decision k; the comparator decides within 4 ns |
| about 5 ns after each decision | low | high | the logic steps group k's drivers, which leaves 11 ns before decision k + 1 |
| 208 | rises | falls | the next conversion starts |

The start levels are VREF for half A of a split group and for every monotonic group, and VSS for
half B and for the termination. The logic sets them on the controls before SAMPLE falls.

## Sizes

Every device has L = 0.15 um. W is the total width of all fingers, and a stack's two devices have the
same W.

| driver | ports | PMOS W (um) | NMOS W (um) | fingers |
|---|---|---|---|---|
| split1 | BPA1 BPB1 BNA1 BNB1 | 9.00 | 3.50 | 5 |
| split2 | BPA2 BPB2 BNA2 BNB2 | 5.70 | 2.25 | 3 |
| group3 | BP3 BN3 | 6.00 | 2.40 | 3 |
| group4 | BP4 BN4 | 3.90 | 1.60 | 2 |
| small | BP5 to BP10, BN5 to BN10 | 2.40 | 1.00 | 2 |
| termination | BPT BNT | 0.80 | 0.42 | 1 |

| cell | PMOS W (um) | NMOS W (um) | fingers | load |
|---|---|---|---|---|
| top-plate switch | 64.35 | 64.35 | 13 | a top plate, 5653 fF |
| sample inverter (SAMPLE to sample_b) | 13.30 | 4.20 | 7 | 208 fF |
| delay inverter (sample_b to sample_d) | 1.25 | 0.42 | 1 | 19 fF |
| enable_n inverter (sample_d to the NMOS enables) | 9.50 | 3.00 | 5 | 151 fF |
| enable_p inverter (enable_n to the PMOS enables) | 13.65 | 4.20 | 7 | 216 fF |

The sizes come from one run at ss_hot (ss, 1.62 V, 125 C):

    make size-drivers        # cadris size drivers, then cadris schematic sar_core --out cells

It reads the weights file, the group and top-plate capacitances of the extracted array
(`data/cdac_caps.json`) and the extracted array itself (`build/extracted/cdac.spice`, for each bottom
plate's capacitance to ground), and it refuses a capacitance file that was taken from another
extraction. It writes the sizes and the whole derivation to `cells/drivers.sizes.json`. The figures
below are from `cadris size drivers --jobs 3`, whose output was committed in 632ccb6.

### Settling rule

The move after decision k, C_k LSB, is seen first by decision k + 1, which tolerates q(k+1)/2 LSB.
A driver must settle its step to C_k e^(-t/tau) at most q(k+1)/2 less 0.5 LSB, and to 0.1 LSB where
that leaves less, within the 11 ns that a 16 ns clock leaves after a decision and the logic
(`cadris.study.settle.driver_rule`). The start step, every driver at once when SAMPLE falls, is seen
first by decision 1, which tolerates 34 LSB of a move of up to C_T = 546 LSB. It needs 2.79 tau, and
it gets 7 ns of the 8 ns before decision 1, because the enables are sized to turn on within 1 ns of
SAMPLE (see Enables below). That makes tau at most 2.51 ns, which is tighter than any group's own
limit, so every driver is sized for the start step with 10 % margin.

### Loads

After sampling the top plate floats, so a group's driver sees the group's capacitance C_k in series
with the rest of its top plate, C_k (C_top - C_k) / C_top, and in parallel the bottom plate's
capacitance to ground. The latter is summed from the extracted array, and 65 fF are added for the
driver's own diffusion and its route, the most that the extracted sar_core adds to a bottom plate
(60 fF to 65 fF on group 1 and 14 fF to 20 fF on the small groups, summed from the capacitors of
`build/extracted/sar_core.spice`, less the array's own, after `signoff extract signoff/sar_core.toml
sar_core` at commit 2fcec17). The larger of the two sides is taken.

| port | C_k (fF) | C_top (fF) | in series (fF) | to ground (fF) | load (fF) |
|---|---|---|---|---|---|
| BNA1 | 1238.3 | 5652.8 | 967.0 | 279.8 | 1311.8 |
| BP5 | 193.4 | 5650.1 | 186.7 | 92.8 | 344.5 |
| BNT | 9.7 | 5652.8 | 9.7 | 27.3 | 101.9 |

### Time constants

R_on is the larger of the two stacks' resistances near their rail at DC. A transient of each driver
on its group's load, stepped both ways, gives the time until the plate stays within the rule's
error. That time divided by the rule's ln(C_k / allowance) is the time constant listed against
tau_max. It is about 1.5 times R_on C, because the stack starts its step in saturation. Each row was
resized until its slowest step used between 70 % and all of its time.

| group | driver | R_on P / N (ohm) | R_on C (ns) | tau, own step (ns) | tau_max (ns) | tau, start step (ns) | tau_max, start (ns) |
|---|---|---|---|---|---|---|---|
| 1 | split1 | 1085 / 950 | 1.42 | 2.14 | 4.10 | 2.11 | 2.51 |
| 2 | split2 | 1709 / 1453 | 1.43 | 2.15 | 4.13 | 2.12 | 2.51 |
| 3 | group3 | 1620 / 1340 | 1.41 | 2.15 | 4.28 | 2.10 | 2.51 |
| 4 | group4 | 2496 / 2016 | 1.41 | 2.20 | 4.61 | 2.10 | 2.51 |
| 5 | small | 4191 / 3591 | 1.44 | 2.17 | 4.25 | 2.12 | 2.51 |
| 6 | small | | 1.17 | 1.67 | 3.56 | 1.72 | 2.51 |
| 7 | small | | 0.79 | 1.21 | 4.43 | 1.17 | 2.51 |
| 8 | small | | 0.68 | 0.97 | 3.23 | 1.03 | 2.51 |
| 9 | small | | 0.59 | 0.88 | 3.67 | 0.89 | 2.51 |
| 10 | small | | 0.43 | 0.71 | 4.78 | 0.67 | 2.51 |
| termination | termination | 13065 / 9084 | 1.33 | | | 1.95 | 2.51 |

The slowest steps settle in 5.93 ns of the start step's 7 ns and in 5.74 ns of a decision's 11 ns.
In every row the rising step, through the PMOS stack, is the slower one.

### Enables

Each inverter is sized for a time constant on its load at ss_hot. The load is the gates that it
drives, the next inverter's included, and the wiring of its net: 86 fF on each enable, 53 fF on
sample_b and 5 fF on sample_d, the most that the extracted block shows (85.7 fF, 82.0 fF, 51.9 fF and
4.6 fF in the netlist of `signoff sim signoff/sar_core.toml dacsettle` at commit 5a347d6). The time
constant starts at 0.2 ns. A transient of the four inverters on their loads then measures when each
signal crosses half the supply after SAMPLE does, and the time constant shrinks until the later
enable comes within 1 ns. The sizing refuses a result in which sample_b does not come first or the
NMOS enable comes after the PMOS one. The run ended at 0.082 ns.

| signal | sizing transient (ns) | extracted block at ss_hot (ns) |
|---|---|---|
| sample_b rises | 0.14 | 0.10 |
| enable_n rises | 0.66 | 0.55 |
| enable_p falls | 0.96 | 0.83 |

The last column comes from a copy of the ss_hot deck of `signoff sim signoff/sar_core.toml dacsettle`
at commit 5a347d6, changed to write sample_b, the enables and both top plates up to decision 1.

### Top-plate switch

A new sample kicks a top plate by up to VREF C_b / C_top = 1.51 V at 1.62 V, where C_b is the
plate's bottom-plate capacitance, when the input moves by its full range between two samples. The
switch must bring the plate back to VCM within 0.1 LSB (0.28 mV on the top plate) within one 16 ns
period, which leaves the second period of sampling to the input's own tracking. That needs
tau = 16 ns / ln(1.51 V / 0.28 mV) = 1.86 ns at most. At ss_hot the switch measures 273 ohm at VCM,
tau = 1.54 ns on 5653 fF, and the transient from either side settles in 12.3 ns.

When the switches open, each device's channel charge follows its threshold, and about half of it
goes to the plate. By hand, the kit's threshold sigma of each device (1.49 mV for the NMOS and
1.88 mV for the PMOS, from `data/gmid/pelgrom.json`) times its gate capacitance at VDD/2 of drive
(57 fF and 62 fF, from the gm/ID tables at tt), halved, over 5653 fF, with four independent devices,
gives 18.1 uV rms of differential error between TOPP and TOPN. A transient of 40 pairs of switches
with the kit's mismatch (tt, seed 1), each opened by its own sample inverter, measured 16.1 uV rms
with a mean of -2.3 uV. Both are about 0.005 LSB. The common mode of both plates moves by -3.91 mV
when they open (nominal devices, tt).

## Layout

`make layout` builds the block in three steps. `layout/drivers.py` (KLayout) draws the drivers, the
switch and the inverters from the sizes file into `build/gds/drivers.gds`, and it writes their
outlines and metal-2 tracks to `build/gds/drivers.json`. `layout/sar_core.py` (KLayout) reads that
file, `build/gds/comparator.gds` and `build/gds/cdac.gds`, and writes `build/gds/sar_core.gds`. The
comparator and the array are placed as they are, unchanged.

Each drawn cell has one NMOS row above a VSS rail and one PMOS row below a VREF or VDD rail, with
vertical gates at a pitch of 0.43 um and a contact on every strip. A driver's row alternates its
two devices' gates (control, enable, enable, control), so both devices share one diffusion. The gates
of one net join on a poly bar above, between or below the rows, contacted at the cell's left end.
Every net of a cell has its own metal-2 track. The contacts of a strip or a rail are spaced from one
snapped first contact, because a finger that is an odd number of 5 nm steps wide puts its row's
middle half a step off the grid, and contacts snapped one by one would then come too close.

Every cell of the driver column is as wide as the widest of them, and at least 5.25 um, which the
column's met3 lines need to land on their tracks. The lines sit at fixed offsets from the cells'
first strip, which `build/gds/drivers.json` records, so a narrower driver (down to 0.42 um in one
finger) only leaves more of its own cell empty. `layout/sar_core.py` stops with the cell's name if a
line misses its track.

| part | place |
|---|---|
| array | at its own origin, 136.1 um x 156.1 um |
| drivers | a column left of the array, P drivers from the P buses up, N drivers from the N buses down, cells mirrored in pairs so they share their rails and wells |
| enable inverters | enable_p below the column, enable_n and then the delay inverter on top of it |
| column lines | VSS, VREF, enable_p and enable_n on met3 down the whole column, sample_d from the delay inverter to the enable_n inverter, and sample_b from the top strip to the delay inverter, each with a via onto every cell's track of its net |
| output channel | one met3 line per bus between the column and the array, down or up to its bus's pin at the array's left edge |
| comparator | right of the array, between the TOPP route (left) and the TOPN route (right) |
| TOPP and TOPN routes | met5 from the array's top-plate bus, then met4 0.6 um down (TOPP) or up (TOPN) to INP or INN; both 90.76 um from the array's edge |
| top-plate switches | TOPP's above the comparator, TOPN's below it turned half a turn, each on its route |
| SAMPLE, VCM, sample_b | met5 over the comparator, across both switches whole, so SAMPLE and sample_b couple alike into both top plates |
| sample inverter | above TOPP's switch, sharing its VDD rail and well |
| top strip | a met4 VSS strap above the array's TOPP bus, joined to the array's VSS plane, with sample_b on met2 above it to the column's sample_b line |

Ports are labelled on metal in the top cell: the controls on met2 at the left edge, the bottom-plate
ports on met2 next to the array's pins, VREF on met3 under the column, SAMPLE and VCM on met5 at the
top edge, CLK, CLKB, OUTP and OUTN on met3 at the right edge, and VDD and VSS on met4.

### Area

The block measures 176.36 um x 161.42 um, 28468 um2, against the stretch row's 20000 um2
(`sar_core.area_um2` from `signoff run signoff/sar_core.toml --only drc,lvs,pex` at commit 5a347d6).
The array alone is 21251 um2, 75 % of the block. The strip left of the array (drivers and their
output channel, 15.5 um wide) takes 2496 um2, the strip right of it (comparator, top-plate routes and
supplies, 24.8 um wide) 4000 um2, and the strip above it 721 um2.

The array is set by its unit pitch of 3.48 um x 4.04 um, 14.06 um2 per position, of which the 2 um
by 2 um capacitor covers 4 um2. The rest is the 1.2 um spacing between MiM bottom plates (capm.2b)
and the 0.7 um via tab under each plate. Its 1287 positions, dummies included, take 18094 um2, and
every 1 um2 off the pitch area saves 1287 um2. Even a pitch set by the capm spacing alone (2.84 um x
2.84 um, if neighbouring units shared a bottom plate) would leave the block at about 20760 um2, so
20000 um2 also needs a smaller unit or fewer dummies.

## Sign-off

    make netlist layout cdac
    signoff run signoff/sar_core.toml --only drc,lvs,pex,rebuilt

| check | result |
|---|---|
| drc | no violation of the kit's KLayout deck or Magic's full rules in sar_core, comparator or cdac |
| lvs | sar_core matches its schematic through the whole hierarchy: 219 devices after merging, 125 nets, every port |
| pex | extracted netlist written (`build/extracted/sar_core.spice` with `signoff extract signoff/sar_core.toml sar_core`) |
| rebuilt | `cells/sar_core.spice` equals the netlist that `make netlist` writes |

Run at commit 5a347d6 (with `--out`, on three cores), where `sar_core.area_um2` = 28468.

## Kickback

The kickback testbench, `benches/kickback.sp`, measures what one decision of the comparator does
to the floating top plates. The bench samples a differential input of +1 mV onto the bottom plates
through ideal switches of its own, which stand in for the converter's sampling switches and open
100 ps before SAMPLE falls. SAMPLE falls at 8 ns, every driver takes its start level, and the plates
are left to settle for 32 ns. CLK is held low until then, and it rises once at 40 ns for one
decision of 8 ns and one reset of 8 ns. Bottom-plate sampling inverts the input, so the plates show
about -0.99 mV before the edge.

Both plates are read against their own levels at the clock edge. kick_mv is the largest excursion of
TOPP - TOPN while CLK is high, which is what the comparator and the decision see. The bench also
prints the common-mode peak in the decision (kick_cm_mv), both peaks in the reset (kick_reset_mv,
kick_reset_cm_mv), and the differential residue at the next clock edge (kick_residue_mv), which is
what the next decision sees. It prints no figure unless the plates hold between half and 1.5 times
the sampled input, both outputs are high at the edge and at the next edge, and exactly one output is
low before CLK falls. The simulation uses 20 ps steps, which read the peak within 1 % of 5 ps
steps, where 100 ps steps read it 11 % low. Unlike the timing above, both testbenches of this
section hold CLK low while SAMPLE is high.

| corner | kick_mv | margin to 0.5 mV | kick_cm_mv | kick_reset_mv | kick_reset_cm_mv | kick_residue_mv |
|---|---|---|---|---|---|---|
| tt | 0.721 | -0.221 | 14.25 | 0.493 | 18.57 | 0.0030 |
| ss_hot | 0.703 | -0.203 | 10.62 | 0.404 | 14.49 | 0.0018 |
| ff_cold | 0.621 | -0.121 | 19.14 | 0.591 | 23.68 | 0.0037 |
| sf | 0.508 | -0.008 | 15.17 | 0.511 | 19.49 | 0.0029 |
| fs | 0.788 | -0.288 | 13.50 | 0.475 | 17.66 | 0.0030 |
| ss_cold | 0.363 | +0.137 | 10.19 | 0.437 | 12.82 | 0.0026 |

    signoff sim signoff/sar_core.toml kickback                # every corner, 60 s on three cores
    signoff sim signoff/sar_core.toml kickback --corner tt    # one corner

The figures are from the first command at commit 28abc8d. The stretch row (at most 0.5 mV) is met
only at ss_cold, so it stays in `signoff/pending` with these figures. The differential peak comes
about 1.3 ns after the edge, when the latch regenerates. The intermediate stage then pulls the
integration nodes fp and fn about 30 mV apart, just as the input pair enters triode, and the pair's
gate-drain capacitance passes the difference to the plates. The reset takes it back, and the next
decision sees 4 uV or less.

### Common mode by hand

While CLK is high, the first-stage tail falls first and pulls the pair's sources down, and then the
integration nodes fall from VDD to VSS. Each input gate takes the charge of its device's
gate-drain and gate-source capacitances from its top plate, so both plates fall together. The charge
is worked out from the kit's model at tt for one input device (32 um x 0.5 um, 4 fingers) with the
gate at the run's common mode, 1.125 V, and the tail at its reset level, 0.786 V, then 0.34 V after
its first drop. The model's gate charge leaves out the overlaps (7.88 fF each), which are added by
hand. A top plate of sar_core is 5786 fF at tt: the extracted array's switched capacitance
(`data/cdac_caps.json`) over the sum of the transfers that the settling testbench measured at tt.

| part | charge (fC) | on 5786 fF (mV) |
|---|---|---|
| gate-drain, the drains falling 1.8 V (24.1 fF on average) | 43.4 | 7.51 |
| gate-source, the tail falling 0.786 V | 34.8 | 6.02 |
| both | 78.2 | 13.53 |
| measured, kick_cm_mv at tt | | 14.25 |

The gate-drain capacitance alone gives about half of the measured peak. With the tail's part the hand
figure is 5 % below the measurement. The test `test_hand_common_mode_kick` in
`tests/test_kickback_bench.py` repeats the hand figure and holds it within 15 % of the measurement.

## Settling

The settling testbench is a command, `cadris/core/dacsettle.py`, that writes one ngspice deck per
run into the run's folder and reads its output. signoff runs it on the extracted sar_core at every
corner:

    build/venv/bin/python -m cadris.core.dacsettle --netlist $SIGNOFF_NETLIST --header $SIGNOFF_HEADER \
        --work $SIGNOFF_DIR --weights build/w10.json

The deck first takes `.ac` transfers at 1 MHz from each bottom-plate port to TOPP and TOPN, with
SAMPLE low, CLK low, every bottom plate held at its start level and the top plates floating. Two
1 GOhm resistors of the bench give the floating plates their DC level at VCM. The transfers come
from the run's own netlist and models, so the array's capacitances, the comparator's gates, the
switches and the wiring are all in them.

The deck then runs two conversions, of +0.9 and -0.9 of the nominal input window. The inputs lie
near the window's ends, so the start step is near its largest, and they mirror each other, so every
driver steps both ways. Ideal switches of the bench sample the input onto the bottom plates and open
100 ps before SAMPLE falls. The bench's logic steps the controls as the behavioural loop decides for
that input, with 100 ps edges.

| time (ns) | event |
|---|---|
| 0 to 40 | SAMPLE high, CLK low, the input on the bottom plates |
| 40 | SAMPLE falls, the drivers take their start levels |
| 48 + 16 (k - 1), k = 1 to 11 | CLK rises for decision k; the plates are read at the start of the edge |
| 53 + 16 (k - 1), k = 1 to 10 | the controls of group k step, 11 ns before decision k + 1 |

At each decision the differential top-plate voltage is compared with the level that the transfers
give with ideal driver levels (VREF or VSS) and the sampled input. The comparison is never with the
plate's own later value, so a driver that settles fast to a wrong level fails too. The error is
given in LSB at the top plates (3.008 mV at tt), one unit's share of VREF scaled by the transfers.
The allowance of decision k + 1 is q(k+1)/2 less 0.5 LSB, and 0.1 LSB where that leaves less
(`cadris.study.settle.driver_rule`). Decision 1 sees the start step and takes the same rule with
q(1), 33.5 LSB. The error at a decision contains everything that the comparator would see there,
the rests of earlier steps and the comparator's own kick included.

The command prints every decision of both conversions, with the move, the error, the allowance, the
margin and a time constant. It writes them to `dacsettle.json` in the run's folder, and prints these
figures:

| figure | meaning |
|---|---|
| settle_margin_lsb | least margin, the allowance less the error, over every decision of both conversions |
| settle_lsb | the worst error less its allowance, the negative of the margin |
| tau_group1_ns | time constant of group 1's step, the larger of both conversions |

The row `dacsettle` of `signoff/sar_core.toml` holds settle_margin_lsb at min = 0 at every corner.
The same limit written as settle_lsb at max = 0 is met only by a negative figure, and signoff fails a
figure that meets a lone max only by being negative. A bad input (a missing netlist, a netlist
without `.subckt sar_core` or with its ports in another order, an unreadable weights file, a header
without `.param vdd`, an ngspice error) stops the command with one line and no figure.

| corner | settle_margin_lsb | least margin at | error there (LSB) | largest error at decision 2 (LSB) | tau_group1_ns |
|---|---|---|---|---|---|
| tt | +0.081 | decision 9, -0.9 | -0.019 | 0.140 | 0.809 |
| ss_hot | +0.060 | decision 9, -0.9 | -0.040 | 0.034 | 1.504 |
| ff_cold | +0.078 | decision 9, -0.9 | -0.022 | 0.115 | 0.551 |
| sf | +0.080 | decision 9, -0.9 | -0.020 | 0.147 | 0.959 |
| fs | +0.081 | decision 9, -0.9 | -0.019 | 0.132 | 0.797 |
| ss_cold | +0.083 | decision 9, -0.9 | -0.017 | 0.065 | 1.738 |

    signoff sim signoff/sar_core.toml dacsettle                  # every corner, 90 s on three cores
    signoff sim signoff/sar_core.toml dacsettle --corner ss_hot  # one corner

The figures are from the first command at commit 5a347d6, with `--out` to a folder of its own. The
row is met at every corner. Every step settles with room to spare: the largest error at decision 2 is
0.15 LSB against 17.5 LSB, and the least margin always falls on decision 9, whose allowance is the
0.1 LSB floor.

### ss_hot

ss_hot is the corner with the least margin, 0.060 LSB. Up to commit 28abc8d the row was missed there
by 0.13 LSB. The enable_p inverter then took sample_b and the enable_n inverter took enable_p, so the
PMOS enables turned on about 1 ns before the NMOS enables and the plates that rise moved first at the
start step. At +0.9 of the window and 1.62 V this lifted TOPN to 1.85 V, 0.23 V above VDD, and the
drain junctions of the top-plate switch's PMOS devices conducted into their n-well at 125 C. The
plates lost about 0.22 LSB of sampled charge, which showed at every decision from 7 to 11 with the
sign of the input. With those 26 PMOS devices on an n-well of their own at 2.4 V, in a copy of the
extracted netlist, the margin was +0.077 LSB, so the charge left through those junctions.

The PMOS enable now follows the NMOS enable, and the pull-down stacks lead by 0.12 ns to 0.27 ns. The
plate that ends high now rises to about its own level and no further. The table gives both
top plates of the +0.9 conversion up to decision 1 (the -0.9 conversion mirrors it), from the copies
of the decks described under Enables, at commit 5a347d6.

| corner | VDD (V) | enable_n, enable_p after SAMPLE (ns) | high plate, peak and level before decision 1 (V) | low plate, lowest and level before decision 1 (V) |
|---|---|---|---|---|
| tt | 1.80 | 0.39, 0.57 | 1.818, 1.818 | 0.409, 0.433 |
| ss_hot | 1.62 | 0.55, 0.83 | 1.652, 1.648 | 0.383, 0.384 |
| ff_cold | 1.98 | 0.30, 0.42 | 1.981, 1.981 | 0.427, 0.484 |

At ss_hot TOPN still peaks 3 mV above its level before decision 1 and 32 mV above VDD. The level
itself lies above VDD at this input, and the few millivolts come from the falling plates, which the
rising ones drag up before their NMOS stacks hold them. At 32 mV the junctions hardly conduct: the
error at decisions 7 to 11 is now 0.02 LSB to 0.04 LSB, against 0.02 LSB at tt. At tt and ff_cold the
low plate passes 24 mV and 57 mV below its level on the way down, well inside the rails.

Kickback is unchanged by the enables. `signoff sim signoff/sar_core.toml kickback` at commit 5a347d6
gives kick_mv = 0.721 mV at tt, 0.705 mV at ss_hot, 0.615 mV at ff_cold, 0.508 mV at sf, 0.787 mV at
fs and 0.363 mV at ss_cold, within 0.007 mV of the table under Kickback.

### Time constant by hand

At ss_hot the sizing gives the group 1 driver R_on = 1085 ohm for its PMOS stack and 950 ohm for its
NMOS stack, and a load of 1312 fF: the half group's 1238 fF in series with the rest of its top plate,
the bottom plate's capacitance to ground and 65 fF of route (see Loads above). R_on C is 1.42 ns for
the PMOS stack and 1.25 ns for the NMOS stack. A split group's step moves one half up on one side and
the other half down on the other, so the differential step settles with both. The testbench fits
1.50 ns to group 1's step at ss_hot, a straight line through the log of the error from half the step
to a twentieth of it. That is 6 % above the PMOS stack's R_on C. The sizing's own 2.14 ns is larger
because it divides the whole settling time, the driver's delay and its start in saturation included,
by ln(C_k / allowance).

### Behavioural loop with settling

The command runs the behavioural loop with first-order settling at the measured time constants, on
the array that the transfers give: each group settles for 11 ns with its own time constant, and its
rest decays further by the 16 ns of each later decision. The small groups' steps overshoot, because
a falling bottom plate drags its neighbours' plates along through the wiring and their drivers pull
them back. Those steps have no first-order time constant, so they take the largest of the others.

| corner | time constants of steps 1 to 5 (ns) | largest DNL with settling (LSB) | largest DNL fully settled (LSB) |
|---|---|---|---|
| tt | 0.81 0.70 0.58 0.42 0.50 | 0.089 | 0.089 |
| ss_hot | 1.50 1.22 1.12 0.94 1.00 | 0.079 | 0.074 |
| ff_cold | 0.55 0.46 0.32 (0.55) 0.27 | 0.108 | 0.108 |
| sf | 0.96 0.80 0.50 (0.96) 0.39 | 0.089 | 0.089 |
| fs | 0.80 0.70 0.66 0.55 0.63 | 0.089 | 0.089 |
| ss_cold | 1.74 1.45 0.80 (1.74) 0.74 | 0.078 | 0.074 |

A value in parentheses is a step that overshot. The settling adds at most 0.005 LSB of DNL.

### Fault

`tests/faults/driver_weak.patch` narrows the group 1 drivers in `cells/drivers.sizes.json` until
their own step's time constant at ss_hot is three times the rule's largest, 3 x 4.10 ns = 12.3 ns.
The widths follow the sizing's own derivation: its transient gives 2.14 ns at 9.0 um and 3.5 um, so
both devices shrink by 2.14 / 12.3 = 0.174, to 1.565 um and 0.61 um in one finger. The fault's entry
rebuilds the schematic and the layout (`make --no-print-directory schematic sar_core`) and must fail
row dacsettle.

The layout takes the narrower driver cleanly. In a copy of commit 5a347d6 with the patch applied
(`git worktree add`, `patch -p1 < tests/faults/driver_weak.patch`, `make schematic sar_core`),
`signoff run signoff/sar_core.toml --only drc,lvs,pex` passes, and `signoff sim
signoff/sar_core.toml dacsettle --corner ss_hot` reports a slow group 1 step:

| figure at ss_hot | design | with the fault |
|---|---|---|
| tau_group1_ns | 1.504 | 9.393 |
| largest error at decision 2 (LSB, allowance 17.5) | 0.034 | 71.74 |
| largest error at decision 1 (LSB, allowance 33.5) | 0.028 | 42.17 |
| settle_margin_lsb | +0.060 | -54.24 |

The test `test_other_sizes_drawn_clean` in `tests/test_drivers.py` draws the patched sizes and drivers
of 0.42 um in one finger through both layout scripts, and checks the cells' contact spacing and that
the column's lines land on every driver's tracks.

`signoff run signoff/sar_core.toml --only faults` at commit 5a347d6 caught the fault by row dacsettle
at every corner, from -4.49 LSB to -54.24 LSB (at ss_hot), and the other eleven faults as before. The
whole check took 1923 s on three cores. It also asked for the fault's row in `signoff/pending` to go,
which commit 5829481 removed.

## Conversion

The carry testbench converts with the whole block at transistor level. The extracted sar_core, with
its own drivers and top-plate switches, runs beside the SAR logic of `rtl/sar_logic.v`, which Icarus
Verilog simulates inside ngspice through d_cosim. Ideal input sampling switches of the testbench stand
in for the converter's own. The testbench finds the code edges around the input where decision 1
flips, and gives the DNL of the two codes there, which row dnl_carry holds at tt.

### One conversion

`benches/carry.sp` holds one conversion. `cadris carry` compiles the logic with iverilog into the
run's folder as `sar_logic.vvp`. For every conversion it copies the deck into a folder of its own,
named after the input in LSB (such as `lsb-0.50000`), with the run's models and netlist in place of
the two includes and the input on `.param vin`. Each conversion is one ngspice run with one thread.

| time (ns) | event |
|---|---|
| 0 to 32 | the testbench's switches hold the bottom plates at VDD/2 + vin/2 (P side) and VDD/2 - vin/2 (N side) |
| 1 to 3 | RST is high, and the logic raises SAMPLE |
| 32 | the switches open, CLK falls, and the logic lowers SAMPLE about 1 ns later |
| 40 + 16 (k - 1) | CLK rises for decision k, k = 1 to 11 |
| about 209 | DONE rises, and D and DEFAULTS are read 1 ns later |

CLK is the block's 16 ns clock with 20 ps edges, and CLKB is its complement. VREF is tied to VDD and
VCM to VDD/2. Each comparator output carries 10 fF for the logic's gate and wire. The bridges switch
at VDD/2 and drive 0 or VDD. The input bridge adds 0.1 ns, d_cosim 0.8 ns and the output bridge an
edge of 100 ps, so a control follows its decision by about 1 ns, the time that the settling rule
allows for the logic. The integration is Gear's with steps of at most 100 ps. The conversion at
-0.03125 LSB of the search at tt (commit 78294c1), 0.016 LSB above its edge, gave another code with
200 ps steps and the same code with 50 ps steps.

Note two hazards of d_cosim. ngspice lowers the case of a path in `sim_args`, so the logic is loaded by
a lower-case name in the conversion's own folder. A reset that is already high at the operating point
never reaches the module as an edge, and the logic then stays unknown, so RST rises at 1 ns.

The code is D mapped through the product's decoder (`cadris.study.decoder`). A conversion without a
readable code stops the command with one line and no figure. That covers DONE never rising, a decision
or a bit of DEFAULTS that is neither 0 nor VDD, a simulation that ngspice stopped and a missing
waveform.

The command also checks the timing of every conversion from its waveforms. A decision is valid when
one comparator output falls while CLK is high and the other is still high. A decision without one is
taken by default at the falling CLK edge. The checks are these:

- SAMPLE falls after the input switches have opened, and CLK rises 11 times between SAMPLE and DONE.
- D agrees with the comparator for every decision that came more than 0.5 ns before the falling edge.
- After decision k (k < 11), exactly the controls that D asks for change, each once. No other control
  changes while SAMPLE is low.
- timing_order_ns is the least time from a decision becoming valid, or from the falling edge that
  takes its default, to the first change of its controls.
- timing_margin_ns is the least time from the last change of a group's controls to the next rising
  CLK edge. It must be at least 1 ns.

### Carry search

signoff runs the search at tt on the extracted sar_core:

    build/venv/bin/python -m cadris.cli carry --netlist $SIGNOFF_NETLIST --header $SIGNOFF_HEADER \
        --work $SIGNOFF_DIR --weights build/w10.json

The transition comes from the weights file through the behavioural loop on the ideal array: the input
where decision 1 flips while no earlier decision changes. For the 10-bit set this is at 0 V, between
codes 511 and 512. T(c) is the lowest input whose code reaches c, and the loop puts T(511), T(512) and
T(513) at -1, 0 and +1 LSB, where 1 LSB is VREF/546 (3.297 mV at tt).

Each edge is searched from the loop's edge. Both ends of a bracket of +-0.5 LSB are converted first,
and they must straddle the edge, with a code below c at the lower end and c or more at the upper end.
A bracket that does not is widened once to +-3 LSB and converted again, and if that does not straddle
either, the command prints why and exits with status 1 and no figure. The bracket is then halved until
it is 0.05 LSB or less, which takes five conversions from 1 LSB and leaves 1/32 LSB. The edge is the
middle of the last bracket. Neighbouring edges share their bracket ends, so the search takes 19
conversions. It runs the three edges side by side and up to three conversions at a time (`--jobs`,
by default the CPUs of the affinity mask, at most 3).

| figure | meaning |
|---|---|
| dnl_lsb | the larger of \|width - 1 LSB\| of the two codes around the transition |
| shift_lsb | the mean of the three edges less the loop's edges |
| flagged | decisions taken by default (DEFAULTS) over all conversions |
| timing_margin_ns, timing_order_ns | the timing check's least figures over all conversions |

The command writes the edges, every conversion and its timing to `carry.json` in the run's folder.
`--decisions 3` gives the long form, the transitions of decisions 1 to 3.

The figures at tt are from `signoff sim signoff/sar_core.toml carry carry_edge` at commit 5c3debe:

| edge | loop (LSB) | measured (LSB) |
|---|---|---|
| T(511) | -1.000 | -1.047 |
| T(512) | 0.000 | -0.047 |
| T(513) | +1.000 | +1.078 |

Each measured edge is known to +-0.016 LSB, and every first bracket straddled its edge. Code 511 is
1.000 LSB wide and code 512 1.125 LSB, so dnl_lsb is 0.125 against the row's 0.5 LSB. The edges share a
shift of -0.005 LSB, no decision of the 19 conversions was taken by default, timing_order_ns is 0.950
and timing_margin_ns is 13.14. The same command at commit 78294c1, before the third enable inverter,
gave the same edges.

### Long form

Outside CI, the bench `carry_long` runs the same search at the transitions of decisions 1 to 3, seven
of them with three edges each:

    signoff sim signoff/sar_core.toml carry_long --corner tt

| decision | codes | flip (LSB) | measured T(code - 1), T(code), T(code + 1) (LSB) | widths (LSB) | DNL (LSB) | shift (LSB) |
|---|---|---|---|---|---|---|
| 3 | 119, 120 | -392 | -392.859, -391.859, -390.859 | 1.000, 1.000 | 0.000 | +0.141 |
| 2 | 255, 256 | -256 | -256.922, -255.922, -254.891 | 1.000, 1.031 | 0.031 | +0.089 |
| 3 | 391, 392 | -120 | -120.984, -119.984, -118.984 | 1.000, 1.000 | 0.000 | +0.016 |
| 1 | 511, 512 | 0 | -1.047, -0.047, +1.078 | 1.000, 1.125 | 0.125 | -0.005 |
| 3 | 631, 632 | +120 | +119.016, +120.016, +121.016 | 1.000, 1.000 | 0.000 | +0.016 |
| 2 | 767, 768 | +256 | +254.953, +255.953, +256.953 | 1.000, 1.000 | 0.000 | -0.047 |
| 3 | 903, 904 | +392 | +390.891, +391.891, +392.891 | 1.000, 1.000 | 0.000 | -0.109 |

The loop's edges lie at the flip less 1 LSB, at the flip and at the flip plus 1 LSB. The run was made at
commit 37b5bdb on three cores (`taskset -c 2-4`) and took 48 minutes for 133 conversions. Every first
bracket straddled its edge, no decision was taken by default, and timing_margin_ns is 13.07. The
transition of decision 1 gives the same edges as the short form. The shift falls from +0.141 LSB at
-392 LSB to -0.109 LSB at +392 LSB, a gain error of the extracted array of about 0.03 %, which moves
the edges but leaves the widths alone.

### Comparison with the linearity bench

The linearity bench runs the behavioural loop on the capacitances of the extracted array. The
command compares the carry search's widths with the loop's at the same codes, from the two runs'
records, and fails when they differ by more than 0.1 LSB:

    build/venv/bin/python -m cadris.cli carry --compare CARRY_RUN/carry.json --linearity LINEARITY_RUN/caps.json

| code | carry, DNL (LSB) | linearity, DNL (LSB) | linearity, endpoint fit (LSB) | difference (LSB) |
|---|---|---|---|---|
| 511 | +0.000 | +0.004 | +0.004 | -0.004 |
| 512 | +0.125 | +0.091 | +0.091 | +0.034 |

The carry figures are those of the short form above, and the linearity figures are from
`signoff sim signoff/sar_core.toml linearity --corner tt --samples 0` at commit 78294c1, whose largest
DNL (0.091 LSB) is at code 512 as well. The two agree within 0.034 LSB, about the search's own
resolution of 0.03 LSB on a width, so settling, kickback and the comparator's offset add nothing that
the search can resolve at this transition. The carry bench simulates no noise. The long form agrees at
all 14 of its codes, within 0.026 LSB away from code 512 (code 768: 0.000 against +0.026 LSB).

### ss_cold and ss_hot

The bench `carry_edge` converts once with the input on the loop's T(512), where decision 1 flips:

    build/venv/bin/python -m cadris.cli carry --single --netlist $SIGNOFF_NETLIST --header $SIGNOFF_HEADER \
        --work $SIGNOFF_DIR --weights build/w10.json

It prints edge_code_distance, the number of codes by which the result lies outside the two codes
around the edge, with flagged and the timing figures. Three rows of `signoff/sar_core.toml` hold it:

| row | figure | limit | corner |
|---|---|---|---|
| carry_ss_cold | edge_code_distance | at most 0 | ss_cold |
| carry_timing | timing_margin_ns | at least 1 ns | ss_hot |
| carry_order | timing_order_ns | at least 0 ns | ss_hot |

The row at ss_cold stays because the first comparator gave no decision there within 0.07 mV of its
trip point. Such a decision must be taken by default and absorbed by the redundancy.

| corner | code | decisions | defaults | slowest decision (ns) | timing_order_ns | timing_margin_ns |
|---|---|---|---|---|---|---|
| ss_cold | 512 | 01111010010 | 0 | 2.77 | 0.950 | 12.24 |
| ss_hot | 512 | 01111010010 | 0 | 3.11 | 0.950 | 11.94 |

The figures are from the same run as the figures at tt, and every row is met. The slowest decision is
the longest time from a rising CLK edge to the first output's fall through VDD/2. The least margin of
all, 11.94 ns at ss_hot, is that of decision 10. No decision stalled at ss_cold, because this input is
not within 0.07 mV of the comparator's trip point there. The default path is therefore held by the
logic's own tests with a stalled comparator and by a conversion of the stalled stand-in below, not at
transistor level.

### Run time

One conversion at tt took 17.7 s to 39.9 s on one core (six runs of `cadris carry --single` with
`taskset -c 2` or `taskset -c 3` at commit 695aac9, median 32.8 s) on a machine that other jobs
shared. Almost all of it is the transient. The conversion at -0.03125 LSB of the search at commit
78294c1, rerun with `rusage all`, took 3302 time points and 12084 iterations, and loading the devices
took 70 % of its time. The models load in about 2 s.

The bench `carry` has minutes = 20, because 21 conversions one at a time at the slowest 40 s take
14 minutes, and `carry_edge` has minutes = 3. The plan allows 8 minutes on two cores for this step.
`taskset -c 2,3 signoff sim signoff/sar_core.toml carry carry_edge` took 6.8 minutes at commit
5c3debe, with 41.6 s for a conversion on average, two at a time beside the conversions at ss_cold and
ss_hot. The same command took 9.1 minutes at commit 78294c1, with 54.8 s on average, while other jobs
loaded the machine more.

### Tests

`tests/test_carry_bench.py` holds the search to stub conversions, a Python function with set edges,
and runs whole conversions under ngspice and Icarus on the behavioural stand-in for sar_core
(`tests/cases/stub_sar_core.spice`). The test gives the stand-in a comparator that holds the plates'
difference from the rising CLK edge, because its own follows the plates while CLK is high.

| test | case | expected |
|---|---|---|
| ideal staircase | edges at the loop's | DNL and shift within 0.05 LSB, no bracket widened, at most 21 conversions |
| missing code | T(511) = T(512) | DNL 1 LSB |
| narrow code | code 512 0.7 LSB wide | DNL 0.3 LSB |
| missing code under an offset | T(511) = T(512) and every edge +0.6 LSB | DNL 1 LSB, shift 0.93 LSB, all three brackets widened |
| larger error of either code | widths 0.7 and 1.2 LSB, both orders | DNL 0.3 LSB |
| widened bracket | every edge +2.9, +3.1 and -3.1 LSB | found, then no figure, both ends converted twice |
| no figure | no edge inside +-3 LSB | status 1 and no line `name = number` |
| failed conversion | one conversion without DONE | the search stops with that line |
| readers | no DONE, a missing or garbled decision, a level between the rails, an empty log, missing or garbled waveforms | one line each |
| timing | drawn waveforms | margins against set times, the least of two in both orders, 0.9 and 1.1 ns past a default, a change before its decision, stray controls, D against the comparator |
| deck | the committed deck, and copies with ports, outputs or lines out of place | accepted, then refused |
| comparison | differences of 0.09 and 0.11 LSB either way, bad records | status 0 or 1, one line |
| stand-in | the search, one conversion, a stalled comparator, logic that never raises DONE | DNL and shift within 0.05 LSB, code on the edge, 11 defaults and code 0, status 2 and no figure |
| bad inputs | header without vdd, missing netlist, wrong deck, Verilog that does not compile, missing options | one line, non-zero status, nothing on stdout |

At commit 8d02696, `build/venv/bin/python -m pytest -q tests/test_carry_bench.py` passed all 44 tests
in 18 s on three cores.
