# Views of sar_core

sar_core is handed over with three views besides its schematic and layout. The xschem symbol places
the block in a schematic, the LEF abstract places it in a floorplan, and the Verilog-A model stands in
for the transistor level in system simulations. `make signoff` rebuilds the symbol and the LEF, and
sign-off's `rebuilt` check requires them to equal the committed files. The model is written from a
named sign-off run and compared with the transistor level in CI.

| view | file | written by | held by |
|---|---|---|---|
| symbol | `views/sar_core.sym` | `cadris view symbol` from `cells/sar_core.spice` | `rebuilt`, `tests/test_views.py` |
| LEF | `views/sar_core.lef` | `cadris view lef` (Magic's `lef write`) from `build/gds/sar_core.gds` | `lef`, `rebuilt` |
| Verilog-A model | `views/sar_core.va` | `cadris view model` from a sign-off run | `tests/test_views.py` |

`make views` writes the symbol and the LEF into `build/views/`, and `make signoff` builds them before
the run. After a change of the ports or the layout, rewrite the committed files and commit them:

    cadris view symbol
    cadris view lef

## Symbol

The symbol's pins are the ports of `.subckt sar_core`, in the same order, so the instance line that
xschem netlists connects exactly as the subcircuit expects. The symbol is of type `primitive`: xschem
writes the instance line and no subcircuit of its own, and you include the block's netlist
(`cells/sar_core.spice`, an extracted netlist or the model's wrapper) in your deck.

| side | pins | direction |
|---|---|---|
| left | VCM, VREF, SAMPLE, DPA1 to DNT, CLK, CLKB, in the port order | in |
| right | OUTP, OUTN, then BPA1 to BNT in the port order | out, inout |
| top | VDD | inout |
| bottom | VSS | inout |

xschem knows no supply direction, so VDD and VSS are inout pins. To use the symbol, add `views/` to
`XSCHEM_LIBRARY_PATH` and place `sar_core.sym`.

`tests/test_views.py` reads the symbol's pins and the subcircuit line and fails on any difference of
name, order or direction. It also netlists `tests/cases/sar_core_symbol.sch`, which puts a pin of
the port's own name on every pin of the symbol, with xschem and the PDK's xschemrc, and checks that
the instance line holds the 61 ports in order.

## LEF

`cadris view lef` reads the layout into Magic, turns the label of every port into a pin with the
subcircuit's order, direction and use, and writes the abstract with `lef write -hide`. The labels of
the inner nets TOPP and TOPN are left as labels, so they give no pin. Everything else is covered by
one obstruction for each layer. The command refuses a layout without a label for every port, and a
LEF whose pins differ from the ports.

The macro is CLASS BLOCK, 178.72 um by 162.02 um. The layout's origin lies 17.40 um right of and
13.70 um above the macro's lower left corner (its ORIGIN). Each pin is the labelled metal shape.

| pins | layer | place | use |
|---|---|---|---|
| BPA1 to BPT | met2 | lines from the driver column into the block, y = -13.3 um to -3.3 um | analog |
| BNA1 to BNT | met2 | lines from the driver column into the block, y = 132.0 um to 142.0 um | analog |
| DPA1 to DNT | met2 | the left edge, x = -17.32 um | signal |
| VREF | met3 | under the driver column | analog |
| SAMPLE, VCM | met3 | top edge, lines of the channel right of the bootstrap | signal, analog |
| CLK, CLKB, OUTP, OUTN | met3 | right edge | clock, signal |
| VDD, VSS | met4 | right edge | power, ground |

Sign-off's `lef` check holds the LEF to the layout: each pin on its own net's metal and all metal
under a pin or an obstruction. The `rebuilt` check compares `views/sar_core.lef` with the LEF that
`make views` writes from the layout just built, so a layout change without a new LEF fails.

| check | result |
|---|---|
| lef | size, pins on their nets' metal, all metal covered (3 items) |
| rebuilt | the LEF and the symbol equal the built ones |

Run: the CI run of commit 566dbfc (`taskset -c 0,1 bash .ci/run` on a clean clone), whose sign-off
passed both checks.

## Verilog-A model

`views/sar_core.va` holds two modules, compiled together by OpenVAF:

| module | ports | contents |
|---|---|---|
| sar_core | the 61 ports of `.subckt sar_core`, in order | comparator, array, drivers and top-plate switches |
| sar_core_comparator | INP INN CLK CLKB OUTP OUTN VDD VSS | the comparator alone |

To simulate with it in ngspice, compile the file and load it before the circuit is parsed:

    openvaf views/sar_core.va -o sar_core.osdi

    .model sar_core_va sar_core
    .subckt sar_core BPA1 ... VDD VSS
    Nmodel BPA1 ... VDD VSS sar_core_va
    .ends
    .control
    pre_osdi sar_core.osdi
    ...

The wrapper keeps decks that instantiate the block by name (`Xdut ... sar_core`) unchanged.

### Comparator

The comparator is a continuous-time latch. OpenVAF on this machine runs an event statement
(`@(cross(...))`) on every evaluation, ignores the delay of `transition()` and crashes ngspice in
`absdelay`, so a model written with events shows no delay and follows its input while CLK is high.
Instead, an internal ramp rises from 0 to 1 in the integration time after CLK rises, and until then
the input charges an internal latch node. The latch node then regenerates with the measured time
constant (gm/C = 1/tau) to about 1 V and keeps its sign until CLK falls, whatever the input does. A
reset conductance clears the ramp and the latch node while CLK is low, so both outputs are high in
reset. A decision pulls OUTN low for INP > INN and OUTP low for INP < INN, as the circuit does.
Regeneration needs CLKB low, because the circuit's latch tail is switched by CLKB.

The integration time is interpolated linearly in the input common mode between the ends of the
traced window (0.4992 and 0.6261 of VDD) and held at the end values outside it. The decision time at
+1 mV therefore follows the circuit's from one end of the window to the other.

The input-referred noise is a white source at the comparator's input, scaled so that its rms over
the noise bench's band, 1 kHz to 1/(2 T_int), is the sign-off figure. Note that the noise appears in
`.noise` only, because ngspice leaves the noise sources of an OSDI model out of a transient. ngspice
can't take an internal node of an OSDI device as the output of `.noise` (it crashes), so the model
keeps the noise bench's static case: with CLK and CLKB both held high, OUTP and OUTN carry VDD/2 +-
gain_static x (input + noise) / 2. Run `.noise` on v(OUTP, OUTN) with the input source in that
state, and read `inoise_total`. In normal use CLKB is the complement of CLK, so the static case
never arises.

### Array and drivers

Each bottom-plate port has its capacitance to its own top plate and to the other top plate from
`data/cdac_caps.json`. Each top plate has its capacitance to VSS (the shield and substrate terms of
the same file), and the two plates their mutual capacitance. While SAMPLE is high, a conductance of
1/r_switch holds each top plate at VCM. After SAMPLE falls, the NMOS and PMOS enables follow with
their delays from `cells/drivers.sizes.json`, pull-down first, and each driver then connects its plate
through its on-resistance to VREF (control low) or VSS (control high). The on-resistances are the
sizing's figures at ss_hot, each stack's resistance near its rail at DC. The circuit's stacks start a
step in saturation, so its steps take up to about 1.5 times R_on C (see the central block's guide).

The model leaves out the switches' charge injection (-1.85 mV of common mode and 0.002 LSB of
differential error at tt from `cadris size drivers --jobs 6` as committed in 96c6ca2, see the central
block's guide) and their bootstrap. The bootstrap's gate opens the switches within 0.31 ns of SAMPLE's
fall at the sizing's six corners (`cadris size drivers --jobs 6`, committed in d3b1f7c); its rise after
SAMPLE rises, before which the circuit's switches do not hold the plates as the model's conductance
does, was not measured. The model also leaves out the comparator's kickback onto the top plates, the
wiring of the block outside the array, and the change of the time constant and offset with the corner.
Its figures are those of tt.

### Parameters

| parameter | value | source |
|---|---|---|
| vos | -0.0578 mV | row offset_mean, 40 samples at tt |
| sigma_vos | 1.6123 mV | row offset_sigma, 40 samples at tt (set `mismatch` to a normal draw to use it) |
| vn | 0.3064 mV rms | row noise at tt |
| t_noise | 0.9264 ns | the noise bench's T_int at tt, which sets the band |
| gain_static | 15.88 | the noise bench's first-stage gain at tt |
| tau | 0.0872 ns | latch regeneration at tt, mean of both ends of the window |
| t_int_high | 0.9264 ns | the noise bench's T_int, measured at the upper end of the window |
| t_int_low | 1.4497 ns | fitted to the decision time at +1 mV at the lower end |
| g_in | 1.369 mS | fitted to the decision time at +1 mV at the upper end |
| r_switch | 165.1 ohm | top-plate switch at VCM with its boosted gate, ss_hot, `cells/drivers.sizes.json` |
| t_enable_n, t_enable_p | 0.677 ns, 0.969 ns | enables after SAMPLE falls, ss_hot, `cells/drivers.sizes.json` |
| array | per port | `data/cdac_caps.json` |
| driver resistances | per driver | R_on of each stack at ss_hot, `cells/drivers.sizes.json` |

The latch time constant is measured by the slope method of `tools/latch_tau.py` (decision times 1 uV
and 0.1 uV above the trip point) on the run's extracted comparator at tt. It is 0.0868 ns at the
lower end of the window and 0.0875 ns at the upper end, against about 1.1 ns at ss_cold. The trip
points of the nominal extracted cell are -0.119 mV and -0.095 mV.

The decision time at the upper end is T_int + tau ln(x_d C / (g_in v T_int)), where x_d is the latch
level at which an output crosses VDD/2 and v is the input less the offset. g_in is set so that this
gives the run's decision time at +1 mV there, and t_int_low so that it gives the run's decision time
at the lower end.

### How it is written

    cadris view model --run build/signoff/sar_core --commit 566dbfc

The command reads the run's `spec/values.csv`, the logs of the tdec and noise benches at tt and the
run's extracted comparator (`netlists/comparator.spice`), on which it measures the latch in one
ngspice run of about a minute. It refuses a run folder without those figures, a figure that is not
a number and decision times that leave no time to regenerate, and writes nothing then. The first
lines of the model name the command and the run. The committed model comes from the sign-off run
of the CI run of commit 566dbfc (`taskset -c 0,1 bash .ci/run` on a clean clone).

### Comparison with the transistor level

    cadris view model --compare --run build/signoff/sar_core

The comparison compiles the model and runs it beside the run's extracted comparator on one input at
tt, with a 10 fF load on each output: +1 mV from a reset state, reversed to -10 mV at 5 ns while CLK
is still high, then a reset. It also checks the model's `.noise` in the static case against its own
vn, and converts once with the whole model and the SAR logic through the carry bench's deck at the
input of the carry bench's first edge, T(511) at tt, where the transistor level gives code 510 just
below and 511 just above.

| check | transistor level | model | limit | result |
|---|---|---|---|---|
| delay at +1 mV, lower end (0.4992 VDD) | 1.7865 ns | 1.7943 ns | 10 % | +0.4 % |
| delay at +1 mV, upper end (0.6261 VDD) | 1.3022 ns | 1.3099 ns | 10 % | +0.6 % |
| OUTN low, OUTP high at 7.9 ns after the input reversed to -10 mV, both ends | held | held | held | met |
| both outputs high at 15.9 ns with CLK low, both ends | high | high | high | met |
| input-referred noise in `.noise`, static case | 0.3064 mV (vn) | 0.3064 mV | 2 % | 0.0 % |
| code at T(511) = -3.1422 mV | 510 or 511 | 511 | 1 code | met |

The decision time against input is printed beside the checks and not judged:

| end | input | transistor level (ns) | model (ns) |
|---|---|---|---|
| lower | 10 mV | 1.6416 | 1.5979 |
| lower | 1 mV | 1.7865 | 1.7943 |
| lower | 0.1 mV | 1.9051 | 1.9601 |
| lower | 0.01 mV | 1.9487 | 2.0337 |
| upper | 10 mV | 1.1629 | 1.1137 |
| upper | 1 mV | 1.3022 | 1.3099 |
| upper | 0.1 mV | 1.4411 | 1.4757 |
| upper | 0.01 mV | 1.4930 | 1.5494 |

Below 1 mV the model is up to 0.085 ns slower, mostly because its offset is the samples' mean
(-0.058 mV) while the nominal extracted cell trips at about -0.11 mV, so the same input is a smaller
overdrive for the model. Run: the comparison command above at commit dc8898e, on the CI run of
commit 566dbfc.

### In CI

`tests/test_views.py` compiles the model with openvaf and loads both modules into ngspice with
`tests/cases/sar_core_model.sp`. It extracts the comparator of the checkout's own layout with
`signoff extract signoff/sar_core.toml comparator` into the test's folder and runs the three checks
of the comparator and the noise check above, then converts once at the carry bench's first edge of
the named run (-3.1422 mV, codes 510 and 511). A model that doesn't compile or load, a missing
openvaf, xschem or Magic, or a missed check fails the test. It takes about a minute.
