# The central block sar_core

sar_core is what a converter team places: the double-tail comparator, the capacitor array, two
top-plate switches and one tri-state driver for each of the array's 26 bottom-plate ports. You add
the input sampling switches and the SAR logic around it. TOPP is joined to the comparator's INP and
TOPN to INN. While SAMPLE is high, an NMOS switch whose gate a bootstrap lifts above the supply holds
each top plate at VCM and every driver is off, so the input can be sampled onto the bottom plates.
When SAMPLE falls, the switches open first, then every driver puts its plate on the level that its
control asks for.

The top-plate switches hold the plates only once the bootstrap has lifted their gate, some time after
SAMPLE rises; no run of the project gives that time. Input switches that close earlier move the
bottom plates while the top plates float, and after a conversion at the other end of the window that
kick takes a top plate beyond the rails. The track and settling benches close their input switches
1.5 ns after SAMPLE rises. Even at that delay, a new sample at the other end of the window moves the
bottom plates faster than the switches hold the top plates, and the boosted gate then stands across a
switch to a plate kicked below VSS. The block misses row stress for this reason, and at the
comparator's latch and the bootstrap's wells as well (`signoff/pending`); no bench of the project
measures that row yet.

Each driver is an inverter between VREF and VSS with an enable. Its control devices sit at the rails
and its enable devices at the output. A control held low puts VREF on the plate, and a control held
high puts VSS on it. The NMOS enable (enable_n) follows sample_b, which opens the switches through
the bootstrap, through two inverters, so a driver can't turn on before the top plates float. The PMOS enable
(enable_p) follows enable_n through a third inverter, so at the start step the pull-down stacks turn
on before the pull-up stacks. These three inverters run from VREF, and the sample inverter runs from
VDD.

The schematic `cells/sar_core.spice` is hierarchical. It instantiates `comparator` and `cdac` from
their own netlists, and it holds the drivers, the switch, its bootstrap and the inverters as
subcircuits (`sar_driver_<kind>`, `sar_switch`, `sar_bootstrap`, `sar_inverter_<name>`). It is written from the sizes file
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
| VDD, VSS | supply | supply of the comparator, the switches' bootstrap and the sample inverter; ground |

The port order of `.subckt sar_core` is the table's: the 26 bottom-plate ports in the array's port
order without TOPP, TOPN and VSS, then VCM VREF SAMPLE, the 26 controls in the same order, and
CLK CLKB OUTP OUTN VDD VSS. TOPP and TOPN are labelled in the layout as inner nets. In the extracted
netlist they are `topp` and `topn`, which a testbench can probe.

## Timing

A conversion takes 13 clock periods of 16 ns (208 ns). Times are from the rising edge of SAMPLE.

| time (ns) | SAMPLE | CLK | what happens |
|---|---|---|---|
| 0 to 32 | high | rises at 8 and 24 | top plates at VCM, drivers off, the input is tracked on the bottom plates |
| 32 | falls | falls | the switches open within 0.31 ns, then the drivers take their start levels, pull-down stacks first (the start step) |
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
| top-plate switch (NMOS only) | | 10.20 | 3 | a top plate, 5653 fF |
| sample inverter (SAMPLE to sample_b) | 4.35 | 1.35 | 3 | 68 fF |
| delay inverter (sample_b to sample_d) | 1.30 | 0.42 | 1 | 20 fF |
| enable_n inverter (sample_d to the NMOS enables) | 10.20 | 3.30 | 6 | 159 fF |
| enable_p inverter (enable_n to the PMOS enables) | 13.65 | 4.20 | 7 | 216 fF |

The sizes come from one run at ss_hot (ss, 1.62 V, 125 C):

    make size-drivers        # cadris size drivers, then cadris schematic sar_core --out cells

It reads the weights file, the group and top-plate capacitances of the extracted array
(`data/cdac_caps.json`) and the extracted array itself (`build/extracted/cdac.spice`, for each bottom
plate's capacitance to ground), and it refuses a capacitance file that was taken from another
extraction. It writes the sizes and the whole derivation to `cells/drivers.sizes.json`. The figures
below are from `cadris size drivers --jobs 6`, whose output was committed in d3b1f7c.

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
drives, the next inverter's and the bootstrap's included, and the wiring of its net: 86 fF on each
enable, 53 fF on sample_b and 5 fF on sample_d, the most that the extracted block showed at commit
5a347d6. In the extracted block of the CI run of commit 566dbfc (`taskset -c 0,1 bash .ci/run` on a
clean clone), the capacitors that touch each net sum to 114.0 fF on enable_n, 85.7 fF on enable_p,
42.9 fF on sample_b and 4.8 fF on sample_d. enable_n's line now runs on up to the bootstrap, so its
wiring is 28 fF more than the sizing takes, and the extracted block still turns both enables on
within 1 ns (see the table). The time constant starts at 0.2 ns. A transient of the four inverters
on their loads then measures when each signal crosses half the supply after SAMPLE does, and the
time constant shrinks until the later enable comes within 1 ns. The sizing refuses a result in which
sample_b does not come first or the NMOS enable comes after the PMOS one. The run ended at 0.082 ns.

| signal | sizing transient (ns) | extracted block at ss_hot (ns) |
|---|---|---|
| sample_b rises | 0.14 | 0.13 |
| the switches open (G below VCM + 0.6 V) | | 0.27 |
| enable_n rises | 0.68 | 0.66 |
| enable_p falls | 0.97 | 0.95 |

The sizing column is from `cadris size drivers --jobs 6`, whose output was committed in d3b1f7c
(`derivation.enables` in `cells/drivers.sizes.json`). Its transient holds no switch, and the
switch's own transient is given under Top-plate switch below. The last column comes from a copy of
the ss_hot deck of the settling bench in the CI run of commit 566dbfc (`spec/dacsettle/ss_hot`, with
its `header.spice` and `cells.spice`), cut to the +0.9 conversion up to decision 1 at 48 ns and run
with ngspice on one thread. In the copy, SAMPLE is low for the first nanosecond, so the bootstrap
is charged before sampling as in a converter, and G stands at VCM + 0.85 VDD when SAMPLE falls. Each
time runs from SAMPLE's fall through VDD/2 to the signal's crossing of VDD/2. The switches are taken
as open once G falls below VCM + 0.6 V, 0.39 ns before enable_n rises. The bench itself starts
with SAMPLE low for the first nanosecond as well, from commit edfbfab on.

### Top-plate switch

Each top plate is held at VCM by one NMOS, 10.2 um in three fingers of L = 0.15 um. Its source sits on
VCM, so a gate lifted to VCM plus most of VDD gives it the same drive at every corner. One bootstrap,
`sar_bootstrap`, lifts the gate G of both switches. Its capacitor (a 15.45 um x 15.45 um MiM, 487 fF)
is charged to VDD while SAMPLE is low and then stands on VCM while SAMPLE is high, so G reaches VCM +
0.84 VDD. The bootstrap's PMOS sit in a well of their own on the capacitor's top node.

| device | W (um) | between | gate | job |
|---|---|---|---|---|
| reset | 8.0 | bottom, VSS | sample_b | holds the capacitor's bottom at VSS while SAMPLE is low |
| reset_late | 8.0 | bottom, VSS | enable_n | holds the bottom for about 0.5 ns after SAMPLE rises |
| charge | 4.0 | VDD, top | G | charges the top to VDD while G is low |
| start | 1.0 | transfer_gate, bottom | SAMPLE | turns transfer on when SAMPLE rises |
| transfer | 1.0 | top, G | transfer_gate | puts the top on G while SAMPLE is high |
| input | 2.0 | bottom, VCM | G | stands the bottom on VCM while SAMPLE is high |
| follow | 1.0 | transfer_gate, bottom | G | keeps transfer's gate on the bottom while G is high |
| shut | 0.42 | top, transfer_gate | G | turns transfer off while G is low |
| cascode | 8.0 | G, cascode_source | VDD | takes G down when SAMPLE falls, with discharge below it |
| discharge | 4.0 | cascode_source, VSS | sample_b | |
| keep | 1.0 | VDD, cascode_source | sample_b | holds the cascode's source at VDD while G is high |

When SAMPLE rises, G takes its first charge from the capacitor's top, which pulls the top down. A
floating bottom would follow it below VSS, so reset_late holds the bottom until the NMOS enable
falls, and charge refills the top from VDD meanwhile. When SAMPLE falls, reset takes the bottom back
to VSS, which brings G near VDD through transfer, and the cascode and discharge take G the rest of
the way. The cascode keeps every device within the supply.

`cadris size drivers` sizes the switch and the capacitor. A new sample kicks a top plate by up to
VREF C_b / C_top = 1.51 V at 1.62 V, where C_b is the plate's bottom-plate capacitance, when the
input moves by its full range between two samples. The plate must come back to VCM within 0.1 LSB
(0.28 mV on the top plate) within one 16 ns period, which leaves the second period of sampling to the
input's own tracking. A transient of both switches, the bootstrap and the enables' inverters, with
the kick on both plates, measures that time at ss_hot and ss_cold, and the slower of the two sets the
switch's width. The boosted NMOS is slower at ss_hot (125 C lowers its mobility) than at ss_cold.
The capacitor starts at four times the capacitance
estimated on G and grows until G reaches VCM + 0.82 VDD at the worst corner. The sizing also runs the
transient at tt, ff_cold, sf and fs, and it refuses sizes whose G falls below VCM + 0.8 VDD, whose
switches open (G below VCM plus the switch's threshold, less 0.1 V) less than 0.2 ns before the NMOS
enable crosses VDD/2, or that put more than 0.1 V above the supply across any two terminals of a
bootstrap device.

| corner | G (V) | R_on at VCM (ohm) | settles in (ns) | opens after SAMPLE (ns) | before the NMOS enable (ns) | most across a device, less VDD (V) |
|---|---|---|---|---|---|---|
| ss_hot | VCM + 0.836 VDD | 165.1 | 13.22 | 0.273 | 0.416 | +0.070 |
| ss_cold | VCM + 0.841 VDD | 105.8 | 10.70 | 0.310 | 0.449 | +0.066 |
| tt | VCM + 0.838 VDD | 91.5 | 8.05 | 0.215 | 0.285 | +0.074 |
| ff_cold | VCM + 0.838 VDD | 54.5 | 5.48 | 0.178 | 0.210 | +0.082 |
| sf | VCM + 0.843 VDD | 85.0 | 7.56 | 0.226 | 0.273 | +0.069 |
| fs | VCM + 0.833 VDD | 99.0 | 8.66 | 0.207 | 0.306 | +0.069 |

These are the figures of `cadris size drivers --jobs 6`, whose output was committed in d3b1f7c. The
sizing runs the kit's models by process, supply and temperature, without the corner's resistor and
capacitor variant. The least margins are at ff_cold: the switches open 0.210 ns before the NMOS
enable against the sizing's 0.2 ns, and the cascode's source rises 0.082 V above VDD against 0.1 V.

When the switches open, each one's channel charge follows its threshold, and about half of it goes to
the plate. By hand, the kit's threshold sigma of the switch (3.94 mV) times its gate capacitance at
its boosted drive of 1.51 V at tt (10.3 fF), halved, over 5653 fF, with two independent switches,
gives 5.08 uV rms of differential error between TOPP and TOPN. The bootstrap is shared, so its own
mismatch moves both plates alike. A transient of 40 pairs of switches with the kit's mismatch (tt,
seed 1), each pair with a bootstrap of its own, measured 5.12 uV rms with a mean of 0.69 uV, about
0.002 LSB. The common mode of both plates moves by -1.85 mV when they open (nominal devices, tt).
These two figures are from `cadris size drivers --jobs 6` as committed in 96c6ca2; the sizes are
those of d3b1f7c.

### Two conversions in a row

The track testbench, `cadris/core/track.py`, checks that a new sample keeps nothing of the last
conversion. It runs on the extracted block at every corner:

    build/venv/bin/python -m cadris.core.track --netlist $SIGNOFF_NETLIST --header $SIGNOFF_HEADER \
        --work $SIGNOFF_DIR --weights build/w10.json

The bench holds the drivers at the end state of a conversion at one end of the window (+-0.98 of it),
raises SAMPLE, and closes its own input switches (20 ohm each, behind 50 ohm from each side's source)
1.5 ns later on the other end. VCM comes through 50 ohm. After two periods the input switches open and
SAMPLE falls, and the differential top-plate voltage is read 50 ps before decision 1. A second run
that differs only in its first input, which equals the second, gives the reference. Both runs clock
the comparator every 16 ns, as the converter does. error_lsb is the larger of the two cases'
differences, in the LSB that the run's own `.ac` transfers give.

| corner | error_lsb (limit 0.25) | margin | plates from VCM when the input switches open (mV) | settle_ns |
|---|---|---|---|---|
| tt | 0.0026 | +0.247 | -0.072, -0.072 | 14.90 |
| ss_hot | 0.0057 | +0.244 | -0.518, -0.513 | 16.20 |
| ff_cold | 0.0013 | +0.249 | -0.007, -0.007 | 14.82 |
| sf | 0.0035 | +0.246 | -0.054, -0.054 | 14.92 |
| fs | 0.0023 | +0.248 | -0.100, -0.100 | 14.87 |
| ss_cold | 0.0095 | +0.240 | -0.122, -0.120 | 14.99 |
| ff_hot_low (crossing) | 0.0008 | +0.249 | -0.191, -0.190 | 14.95 |
| ss_hot_rc_low (crossing) | 0.0063 | +0.244 | -0.464, -0.460 | 15.01 |
| ff_cold_rc_high (crossing) | 0.0012 | +0.249 | -0.026, -0.026 | 7.89 |
| ff_hot (crossing) | 0.0015 | +0.249 | -0.076, -0.076 | 14.88 |

The six corners are from the CI run of commit 566dbfc (`taskset -c 0,1 bash .ci/run` on a clean
clone), the crossings from `signoff sim signoff/crossings.toml track --corner NAME` at 566dbfc, and
ff_hot at 4b713c4. The
plates' distance from VCM, the same on both plates, is the common-mode kick of the comparator's last
decision before SAMPLE falls, which the switches are still taking out. settle_ns is the last time
after the input switches close at which the two runs differ by more than 0.1 LSB. Where it is near
15 ns, that is the comparator's reset at 34 ns, which differs between the runs because the plates
are still settling at its decision 8 ns earlier. The switches' own settling after the kick is the
sizing's figure above, 13.22 ns at ss_hot and 10.70 ns at ss_cold.

The fault bootstrap_cap_small shrinks the capacitor to 2 um x 2 um
so the gate sees little more than VDD, and row track must fail, which every `signoff run` checks.

Note that the comparator's clock matters. With CLK held low through both conversions, as the second
release's gated clock will hold it through sampling, the comparator's tail floats and keeps the peak
that the kick drives onto it, and at the start step it pulls the plates apart by an amount that
follows the previous input: the bench then reads 0.209 LSB at ss_cold, 0.181 LSB at ss_hot and
0.104 LSB at tt (`signoff run signoff/sar_core.toml` at f6f7119), and 0.258 LSB at the crossing
ss_hot_rc_low with a 15.23 um capacitor. One comparator clock before SAMPLE falls took tt to
0.0025 LSB. The gated clock therefore needs the tail reset during sampling.

### Leakage and start-up

The hold testbench, `cadris/core/hold.py`, samples +-0.98 of the window, lets every driver take its
start level and holds the floating plates until the last decision. A full-scale residue then sits
above VDD on one plate. At ff, 1.98 V and 125 C (`signoff sim signoff/crossings.toml hold --corner
ff_hot`) the differential value drifts by 0.0023 LSB at f6f7119, below the 0.014 LSB that the
bench's own 1 GOhm bias resistors draw. The switches are NMOS only, so no drain junction
conducts into a well when a plate sits above VDD.

The start-up testbench, `cadris/core/startup.py` with `benches/startup.sp`, ramps VDD, VREF and VCM
from 0 in 400 ns, releases the logic's reset, and converts three inputs in the middle of codes 700,
300 and 700 with `rtl/sar_logic.v` under d_cosim (`signoff sim signoff/sar_core.toml startup --corner
ss_cold` at f6f7119, 8 minutes on one core). It gives 512, 300 and 700. The second and third
conversions are exact. The first is not valid, because the logic holds SAMPLE high from its reset
during the ramp, so the bootstrap never charged its capacitor before the first sample, and the
switches stayed open through it. At tt the same case gives 673, 300 and 700 (`--corner tt`, same
commit). SAMPLE must therefore be low for a period after the supplies come up, which the logic can do in its
reset, and until it does the first conversion after power-up is not valid.

## Layout

`make layout` builds the block in three steps. `layout/drivers.py` (KLayout) draws the drivers and
the inverters from the sizes file into `build/gds/drivers.gds`, and it writes their outlines and
metal-2 tracks to `build/gds/drivers.json`. `layout/bootstrap.tcl` (Magic) draws the top-plate switch
and its bootstrap from the same sizes file into `build/gds/sar_switch.gds` and
`build/gds/sar_bootstrap.gds`, with the kit's device generators and the procedures that the
comparator's script uses (`layout/devices.tcl`). Each of its ports is a met2 track labelled in the
cell. `layout/sar_core.py` (KLayout) reads these files, `build/gds/comparator.gds` and
`build/gds/cdac.gds`, and writes `build/gds/sar_core.gds`. The comparator and the array are placed as
they are, unchanged.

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
| column lines | VSS, VREF, enable_p and enable_n on met3 down the whole column, enable_n on up to the top strip for the bootstrap, sample_d from the delay inverter to the enable_n inverter, and sample_b from the top strip to the delay inverter, each with a via onto every cell's track of its net |
| output channel | one met3 line per bus between the column and the array, down or up to its bus's pin at the array's left edge |
| comparator | right of the array, between the TOPP route (left) and the TOPN route (right) |
| TOPP and TOPN routes | met5 from the array's top-plate bus, then met4 0.6 um down (TOPP) or up (TOPN) to INP or INN; both 90.76 um from the array's edge |
| top-plate switches | TOPP's above the comparator, TOPN's below it turned half a turn, each on its route; each switch is one NMOS in a p-tap ring, 4.34 um x 5.41 um |
| VCM and G | met5 over the comparator, landing on both switches and crossing them whole, so G's edges couple alike into both top plates |
| bootstrap | above TOPP's switch, mirrored so its ports leave on the right, 15.86 um x 32.94 um: the capacitor below, the NMOS in a p-tap ring and the PMOS in their own well (tied to the capacitor's top) above it |
| shield | a met4 VSS strip between TOPP's route and the bootstrap, tied to TOPP's switch's VSS track, so the capacitor's swinging plates reach TOPP no more than TOPN |
| control channel | five met3 lines right of the bootstrap (G, VCM, SAMPLE, sample_b, enable_n), each taking its port's track over on met2; G and VCM go down to TOPP's switch, the others up |
| sample inverter | above the bootstrap, its tracks reaching into the channel |
| top strip | a met4 VSS strap above the array's TOPP bus, joined to the array's VSS plane, with sample_b and enable_n on met2 above it to the column's lines |

Ports are labelled on metal in the top cell: the controls on met2 at the left edge, the bottom-plate
ports on met2 next to the array's pins, VREF on met3 under the column, SAMPLE and VCM on met3 at the
top edge, CLK, CLKB, OUTP and OUTN on met3 at the right edge, and VDD and VSS on met4.

### Area

The block measures 178.72 um x 162.02 um, 28955 um2, against the stretch row's 20000 um2
(`sar_core.area_um2` in the CI run of commit 566dbfc, `taskset -c 0,1 bash .ci/run` on a clean
clone). The array alone is 21251 um2, 73 % of the block. The strip left of the array (drivers and
their output channel, 15.5 um wide) takes 2505 um2, the strip right of it (comparator, top-plate
switches, bootstrap, sample inverter, routes and supplies, 27.1 um wide) 4396 um2, and the strip
above it (5.9 um high) 803 um2. The strips are measured with KLayout on the layout that the same run
built (`build/gds/sar_core.gds`), from the bounding boxes of the block and of its `cdac` instance.

The array is set by its unit pitch of 3.48 um x 4.04 um, 14.06 um2 per position, of which the 2 um
by 2 um capacitor covers 4 um2. The rest is the 1.2 um spacing between MiM bottom plates (capm.2b)
and the 0.7 um via tab under each plate. Its 1287 positions, dummies included, take 18094 um2, and
every 1 um2 off the pitch area saves 1287 um2. Even a pitch set by the capm spacing alone (2.84 um x
2.84 um, if neighbouring units shared a bottom plate) would leave the block at about 21250 um2, so
20000 um2 also needs a smaller unit or fewer dummies.

## Sign-off

    make signoff    # the build's netlists, layouts and views, then signoff run signoff/sar_core.toml

| check | result |
|---|---|
| rebuilt | pass, 8 of 8: the committed netlists of sar_core, the comparator and the array, the comparator's schematic, the window, the logic and both views of sar_core equal the files that the build writes |
| lef | pass, 3 of 3: `views/sar_core.lef` has the block's size, each pin on its own net's metal, and every metal of the layout under a pin or an obstruction |
| drc | pass, 3 of 3: no violation of the kit's KLayout deck or Magic's full rules in sar_core, comparator or cdac |
| pex | pass, 3 of 3: extracted netlists of sar_core, comparator and cdac written |
| lvs | pass, 6 of 6: sar_core matches its schematic through the whole hierarchy: 229 devices after merging, 130 nets, every port |

These are the result lines of the CI run of commit 566dbfc (`taskset -c 0,1 bash .ci/run` on a clean
clone), whose `make test` runs `make signoff`. The counts of LVS are netgen's for sar_core
(`cells/sar_core/netgen.out` in `build/signoff/sar_core`). The same run's spec check is open with
23 of 27 items passed, its faults check passed 12 of 12, and it gives `sar_core.area_um2` = 28955.

## Kickback

The kickback testbench, `benches/kickback.sp`, measures what one decision of the comparator does
to the floating top plates. The bench samples a differential input of +1 mV onto the bottom plates
through ideal switches of its own, which stand in for the converter's sampling switches and open
100 ps before SAMPLE falls. SAMPLE falls at 8 ns, every driver takes its start level, and the plates
are left to settle for 32 ns. CLK is held low until then, and it rises once at 40 ns for one
decision of 8 ns and one reset of 8 ns. Bottom-plate sampling inverts the input, so the plates show
about -1.00 mV before the edge.

Both plates are read against their own levels at the clock edge. kick_mv is the largest excursion of
TOPP - TOPN while CLK is high, which is what the comparator and the decision see. The bench also
prints the common-mode peak in the decision (kick_cm_mv), both peaks in the reset (kick_reset_mv,
kick_reset_cm_mv), and the differential residue at the next clock edge (kick_residue_mv), which is
what the next decision sees. It prints no figure unless the plates hold between half and 1.5 times
the sampled input, both outputs are high at the edge and at the next edge, and exactly one output is
low before CLK falls. The simulation uses 20 ps steps, which read the peak at tt within 1 % of 5 ps
steps, where 100 ps steps read it 6 % low (copies of the tt deck of the CI run of commit 566dbfc with
the step changed). Unlike the timing above, both testbenches of this section hold CLK low while
SAMPLE is high.

| corner | kick_mv | margin to 0.5 mV | kick_cm_mv | kick_reset_mv | kick_reset_cm_mv | kick_residue_mv |
|---|---|---|---|---|---|---|
| tt | 0.724 | -0.224 | 14.52 | 0.505 | 19.09 | 0.0035 |
| ss_hot | 0.734 | -0.234 | 10.76 | 0.411 | 14.88 | 0.0020 |
| ff_cold | 0.608 | -0.108 | 19.54 | 0.610 | 24.37 | 0.0042 |
| sf | 0.491 | +0.009 | 15.46 | 0.519 | 20.04 | 0.0034 |
| fs | 0.827 | -0.327 | 13.73 | 0.485 | 18.15 | 0.0035 |
| ss_cold | 0.338 | +0.162 | 10.38 | 0.453 | 13.19 | 0.0028 |

    signoff sim signoff/sar_core.toml kickback                # every corner
    signoff sim signoff/sar_core.toml kickback --corner tt    # one corner

The figures are from the CI run of commit 566dbfc (`taskset -c 0,1 bash .ci/run` on a clean clone),
whose `signoff run` runs this bench at every corner, 24 s to 50 s a corner. The stretch row (at most
0.5 mV) is met at sf and ss_cold only, so it stays in `signoff/pending`. The differential peak comes
1.27 ns after the edge at tt (from 0.81 ns at ff_cold to 2.13 ns at ss_hot), when the latch
regenerates. The intermediate stage then pulls the integration nodes fp and fn 28 mV apart at tt (a
copy of the run's tt deck that writes fp and fn), just as the input pair enters triode, and the
pair's gate-drain capacitance passes the difference to the plates. The reset takes it back, and the
next decision sees 4.2 uV or less.

### Common mode by hand

While CLK is high, the first-stage tail falls first and pulls the pair's sources down, and then the
integration nodes fall from VDD to VSS. Each input gate takes the charge of its device's
gate-drain and gate-source capacitances from its top plate, so both plates fall together. The charge
is worked out from the kit's model at tt for one input device (32 um x 0.5 um, 4 fingers) with the
gate at the run's common mode, 1.130 V, and the tail at its reset level, 0.782 V, then 0.35 V after
its first drop. The levels are those of the tt deck of the CI run of commit 566dbfc (the bench's
common mode at the edge, and the tail from a copy of the deck that writes it). The model's gate
charge leaves out the overlaps (7.88 fF each), which are added by hand.

A top plate of sar_core is 5716 fF at tt: the extracted array's switched capacitance on the P side
(5280.8 fF, the sum of the P ports' own capacitance in `data/cdac_caps.json`) over the sum of the
P ports' transfers to TOPP that the settling testbench measured at tt (0.9238, from `dacsettle.json`
of the same run). The N side gives 5714 fF.

| part | charge (fC) | on 5716 fF (mV) |
|---|---|---|
| gate-drain, the drains falling 1.8 V (24.5 fF on average) | 44.2 | 7.72 |
| gate-source, the tail falling 0.782 V | 34.6 | 6.05 |
| both | 78.7 | 13.77 |
| measured, kick_cm_mv at tt | | 14.52 |

The gate-drain capacitance alone gives about half of the measured peak. With the tail's part the hand
figure is 5 % below the measurement. The test `test_hand_common_mode_kick` in
`tests/test_kickback_bench.py` works the figure out the same way and holds it within 15 % of the
measurement, with the same levels, plate and peak as the table.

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
driver steps both ways. SAMPLE starts low, so the bootstrap charges its capacitor as it does between
conversions. Ideal switches of the bench then sample the input onto the bottom plates and open
100 ps before SAMPLE falls. The bench's logic steps the controls as the behavioural loop decides for
that input, with 100 ps edges.

| time (ns) | event |
|---|---|
| 0 to 1 | SAMPLE low, CLK low, the drivers at their start levels; the bootstrap charges |
| 1 | SAMPLE rises, the top-plate switches close |
| 2.5 to 39.9 | the bench's switches put the input on the bottom plates |
| 40 | SAMPLE falls, the drivers take their start levels |
| 48 + 16 (k - 1), k = 1 to 11 | CLK rises for decision k; the plates are read at the start of the edge |
| 53 + 16 (k - 1), k = 1 to 10 | the controls of group k step, 11 ns before decision k + 1 |

At each decision the differential top-plate voltage is compared with the level that the transfers
give with ideal driver levels (VREF or VSS) and the sampled input. The comparison is never with the
plate's own later value, so a driver that settles fast to a wrong level fails too. The error is
given in LSB at the top plates (3.045 mV at tt), one unit's share of VREF scaled by the transfers.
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
| tt | +0.048 | decision 9, +0.9 | +0.052 | 0.157 | 0.806 |
| ss_hot | +0.059 | decision 10, -0.9 | +0.041 | 0.087 | 1.504 |
| ff_cold | +0.039 | decision 9, +0.9 | +0.062 | 0.130 | 0.549 |
| sf | +0.047 | decision 9, +0.9 | +0.053 | 0.152 | 0.956 |
| fs | +0.050 | decision 9, +0.9 | +0.050 | 0.159 | 0.795 |
| ss_cold | +0.053 | decision 9, +0.9 | +0.047 | 0.121 | 1.737 |

    signoff sim signoff/sar_core.toml dacsettle                  # every corner
    signoff sim signoff/sar_core.toml dacsettle --corner ff_cold # one corner

The figures are from the CI run of commit edfbfab (`bash .ci/run` on a clean clone, eight cores),
whose `signoff run` runs this bench at every corner, 103 s to 118 s a corner beside the other
benches. The row is met at every corner, with a least margin of +0.039 LSB at ff_cold, an error of
0.062 LSB against the 0.1 LSB allowance. Every step settles with room to spare: the largest error at decision 2 is 0.16 LSB against
17.5 LSB, and the least margin falls on decision 9, or decision 10 at ss_hot, where the allowance is
the 0.1 LSB floor.

### ff_cold

ff_cold is the corner with the least margin, +0.039 LSB at decision 9 of the +0.9 conversion. No
step is slow there. At every corner the error at decisions 7 to 11 lies between +0.023 LSB and
+0.075 LSB in both conversions, with the same sign whatever the input, so it is an offset of
TOPP - TOPN and not the rest of a step. Where the allowance is the 0.1 LSB floor, from decision 9
on, this offset sets the margin. It comes with the opening of the switches and the start step. In
copies of the CI run of commit 566dbfc's settling decks with the input at zero and SAMPLE low for
the first nanosecond, as the bench now has it, cut to decision 1 as under Enables, the zero input
lies 0.050 LSB above the level that the transfers give at decision 1 at tt.

The PMOS enable follows the NMOS enable, and the pull-down stacks lead by 0.13 ns to 0.29 ns. The
table gives both top plates of the +0.9 conversion up to decision 1 (the -0.9 conversion mirrors
it), from copies of the bench's decks at tt, ss_hot and ff_cold in the CI run of commit edfbfab,
cut to decision 1 at 48 ns and run with ngspice on one thread.

| corner | VDD (V) | enable_n, enable_p after SAMPLE (ns) | high plate, peak and level before decision 1 (V) | low plate, lowest and level before decision 1 (V) |
|---|---|---|---|---|
| tt | 1.80 | 0.47, 0.66 | 1.832, 1.832 | 0.404, 0.429 |
| ss_hot | 1.62 | 0.66, 0.95 | 1.665, 1.659 | 0.379, 0.380 |
| ff_cold | 1.98 | 0.36, 0.49 | 1.999, 1.999 | 0.420, 0.480 |

At this input the high plate's level lies above VDD at every corner of the table, by 20 mV to 40 mV,
and at ss_hot TOPN peaks 6 mV above its level and 45 mV above VDD. That forward-biases no junction,
because the top plates meet only the switches' NMOS drains, the comparator's input gates and the
capacitors. At tt and ff_cold the low plate passes 25 mV and 60 mV below its level on the way down,
well inside the rails.

### Time constant by hand

At ss_hot the sizing gives the group 1 driver R_on = 1085 ohm for its PMOS stack and 950 ohm for its
NMOS stack, and a load of 1312 fF: the half group's 1238 fF in series with the rest of its top plate,
the bottom plate's capacitance to ground and 65 fF of route (see Loads above). R_on C is 1.42 ns for
the PMOS stack and 1.25 ns for the NMOS stack. A split group's step moves one half up on one side and
the other half down on the other, so the differential step settles with both. The testbench fits
1.51 ns to group 1's step at ss_hot in the CI run of commit 566dbfc, a straight line through the log
of the error from half the step to a twentieth of it. That is 6 % above the PMOS stack's R_on C. The
sizing's own 2.14 ns is larger because it divides the whole settling time, the driver's delay and
its start in saturation included, by ln(C_k / allowance).

### Behavioural loop with settling

The command runs the behavioural loop with first-order settling at the measured time constants, on
the array that the transfers give: each group settles for 11 ns with its own time constant, and its
rest decays further by the 16 ns of each later decision. The small groups' steps overshoot, because
a falling bottom plate drags its neighbours' plates along through the wiring and their drivers pull
them back. Those steps have no first-order time constant, so they take the largest of the others.

| corner | time constants of steps 1 to 5 (ns) | largest DNL with settling (LSB) | largest DNL fully settled (LSB) |
|---|---|---|---|
| tt | 0.80 0.70 0.57 0.42 0.49 | 0.089 | 0.089 |
| ss_hot | 1.51 1.22 1.12 0.95 1.00 | 0.079 | 0.074 |
| ff_cold | 0.55 0.46 0.32 (0.55) 0.28 | 0.108 | 0.108 |
| sf | 0.96 0.80 0.50 (0.96) 0.39 | 0.089 | 0.089 |
| fs | 0.80 0.70 0.65 0.55 0.63 | 0.089 | 0.089 |
| ss_cold | 1.74 1.44 0.80 (1.74) 0.74 | 0.078 | 0.073 |

The figures are the `loop` entries of `dacsettle.json` in the CI run of commit 566dbfc. A value in
parentheses is a step that overshot. The settling adds at most 0.006 LSB of DNL.

### Fault

`tests/faults/driver_weak.patch` narrows the group 1 drivers in `cells/drivers.sizes.json` until
their own step's time constant at ss_hot is three times the rule's largest, 3 x 4.10 ns = 12.3 ns.
The widths follow the sizing's own derivation: its transient gives 2.14 ns at 9.0 um and 3.5 um, so
both devices shrink by 2.14 / 12.3 = 0.174, to 1.565 um and 0.61 um in one finger. The fault's entry
rebuilds the schematic and the layout (`make --no-print-directory schematic sar_core`) and must fail
row dacsettle.

The layout takes the narrower driver cleanly. In a copy of commit 5a347d6 with the patch applied
(`git worktree add`, `patch -p1 < tests/faults/driver_weak.patch`, `make schematic sar_core`),
`signoff run signoff/sar_core.toml --only drc,lvs,pex` passed. That check was made on the design
before the bootstrapped switches and not run again.

The faults check of the CI run of commit edfbfab applies the patch in a copy, rebuilds the block and
runs row dacsettle on its extracted netlist at every corner (`signoff run signoff/sar_core.toml
--only =spec --items=dacsettle`). It reports a slow group 1 step:

| figure at ss_hot | design | with the fault |
|---|---|---|
| tau_group1_ns | 1.504 | 9.326 |
| largest error at decision 2 (LSB, allowance 17.5) | 0.087 | 71.38 |
| largest error at decision 1 (LSB, allowance 33.5) | 0.084 | 40.50 |
| settle_margin_lsb | +0.059 | -53.88 |

The test `test_other_sizes_drawn_clean` in `tests/test_drivers.py` draws the patched sizes and drivers
of 0.42 um in one finger through both layout scripts, and checks the cells' contact spacing and that
the column's lines land on every driver's tracks.

Row dacsettle catches the fault at every corner, from -4.23 LSB at ff_cold to -53.88 LSB at ss_hot.
The whole faults check of the same run passed its 12 items, this fault among them, in 336 s on eight
cores (648 s in the two-core CI run of commit 566dbfc).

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
-0.03125 LSB of the search at tt, 0.016 LSB above its edge, gave another code with 200 ps steps and
the same code with 50 ps steps. That was measured on the design before the bootstrapped switches
(commit 78294c1) and not run again.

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

The figures at tt are from the CI run of commit 566dbfc (`taskset -c 0,1 bash .ci/run` on a clean
clone), whose `signoff run` runs the benches carry and carry_edge:

| edge | loop (LSB) | measured (LSB) |
|---|---|---|
| T(511) | -1.000 | -0.953 |
| T(512) | 0.000 | +0.172 |
| T(513) | +1.000 | +1.141 |

Each measured edge is known to +-0.016 LSB, and every first bracket straddled its edge. Code 511 is
1.125 LSB wide and code 512 0.969 LSB, so dnl_lsb is 0.125 against the row's 0.5 LSB. The edges share a
shift of +0.120 LSB, no decision of the 19 conversions was taken by default, timing_order_ns is 0.950
and timing_margin_ns is 13.03.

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
commit 37b5bdb on three cores (`taskset -c 2-4`) and took 48 minutes for 133 conversions. It was
measured on the design before the bootstrapped switches and not run again, so its row for decision 1
is the short form of that design, not the one above. Every first bracket straddled its edge, no
decision was taken by default, and timing_margin_ns was 13.07. The shift falls from +0.141 LSB at
-392 LSB to -0.109 LSB at +392 LSB, a gain error of the extracted array of about 0.03 %, which moves
the edges but leaves the widths alone.

### Comparison with the linearity bench

The linearity bench runs the behavioural loop on the capacitances of the extracted array. The
command compares the carry search's widths with the loop's at the same codes, from the two runs'
records, and fails when they differ by more than 0.1 LSB:

    build/venv/bin/python -m cadris.cli carry --compare CARRY_RUN/carry.json --linearity LINEARITY_RUN/caps.json

| code | carry, DNL (LSB) | linearity, DNL (LSB) | linearity, endpoint fit (LSB) | difference (LSB) |
|---|---|---|---|---|
| 511 | +0.125 | +0.004 | +0.004 | +0.121 |
| 512 | -0.031 | +0.091 | +0.091 | -0.123 |

The carry figures are those of the short form above, and the linearity figures are the linearity
bench's at tt in the same CI run of commit 566dbfc (`spec/linearity/tt/caps.json`), whose largest DNL
(0.091 LSB) is at code 512 as well. On these two records the command reports a largest difference
of 0.123 LSB, more than the 0.1 LSB that it allows, and exits with status 1. Neither `make test` nor
sign-off runs the comparison. The search finds code 511 about 0.12 LSB wider and code 512 about
0.12 LSB narrower than the loop does, well beyond its own resolution of 0.03 LSB on a width. That
difference comes from what the conversion adds to the capacitances (the drivers, the switches, the
comparator and the logic's timing), not from the array. The carry bench simulates no noise. The long form agreed with the
linearity bench at all 14 of its codes, within 0.026 LSB away from code 512 (code 768: 0.000 against
+0.026 LSB), against `signoff sim signoff/sar_core.toml linearity --corner tt --samples 0` at commit
78294c1. That comparison was made on the design before the bootstrapped switches and not run
again.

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
| ss_cold | 511 | 01111010001 | 0 | 2.65 | 0.951 | 12.38 |
| ss_hot | 511 | 01111010001 | 0 | 2.92 | 0.952 | 12.12 |

The figures are from the same run as the figures at tt, and every row is met. Both corners give code
511, one of the two codes around the edge. The slowest decision is the longest time from a rising CLK
edge to the first output's fall through VDD/2, decision 10's at both corners. The least margin of
all, 12.12 ns at ss_hot, is that of decision 10. No decision stalled at ss_cold, because this input is
not within 0.07 mV of the comparator's trip point there. The default path is therefore held by the
logic's own tests with a stalled comparator and by a conversion of the stalled stand-in below, not at
transistor level.

### Run time

In the CI run of commit 566dbfc, the search's 19 conversions at tt took 36.6 s to 82.0 s each, 54.1 s
on average, two at a time beside the run's other benches, and the bench took 8.8 minutes. The
conversions of `carry_edge` took 45.3 s at ss_cold and 43.7 s at ss_hot, side by side.

The other figures of this section were measured on the design before the bootstrapped switches
(commits 695aac9, 78294c1 and 5c3debe) and not run again. One conversion at tt took 17.7 s to 39.9 s
on one core (six runs of `cadris carry --single` with `taskset -c 2` or `taskset -c 3` at commit
695aac9, median 32.8 s) on a machine that other jobs shared. Almost all of it is the transient. The
conversion at -0.03125 LSB of the search at commit 78294c1, rerun with `rusage all`, took 3302 time
points and 12084 iterations, and loading the devices took 70 % of its time. The models load in about
2 s. `taskset -c 2,3 signoff sim signoff/sar_core.toml carry carry_edge` took 6.8 minutes at commit
5c3debe, with 41.6 s for a conversion on average, two at a time beside the conversions at ss_cold and
ss_hot. The same command took 9.1 minutes at commit 78294c1, with 54.8 s on average, while other jobs
loaded the machine more.

The bench `carry` has minutes = 20, and `carry_edge` has minutes = 3. At the CI run's slowest 82 s,
21 conversions take 14 minutes two at a time but 29 minutes one at a time, so a run on one core can
exceed the bench's minutes. The plan allows 8 minutes on two cores for this step, which the CI run's
8.8 minutes for `carry` alone exceeds.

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
