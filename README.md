# Cadris

Cadris sizes and compiles the core of a redundant SAR converter on SKY130 1.8 V devices. The first
product is the core of a 10-bit SAR ADC at 1.8 V: a double-tail dynamic comparator and a non-binary
capacitor DAC, drawn, signed off over corners and mismatch, and characterised after extraction.

Every part of the first release is built. `cadris size comparator` sizes the comparator from gm/ID
tables of the PDK's devices and writes one sizes file, from which its schematic is written and its
Magic layout script places the PDK's device generators (docs/comparator.md). `cadris weights`,
`cadris settle` and `cadris swing` derive the weight set, its settling rule and its common-mode
trace, and the decoder and the behavioural loop convert with it (docs/study.md). `cadris compile
cdac` compiles the capacitor array from the weights file (docs/cdac.md), and the linearity bench runs
the loop on each sign-off run's extracted array (docs/linearity.md). sar_core joins the comparator
and the array with the top-plate switches, their bootstrap and the bottom-plate drivers, drawn from a
sizes file of their own and assembled in KLayout (docs/sar_core.md). The SAR logic is Verilog generated from the
weights file (docs/sar_logic.md), and the carry bench converts with it under ngspice's d_cosim. The
symbol, the LEF and the Verilog-A model are described in docs/views.md, and docs/datasheet.md is
rendered from a sign-off run. signoff/pending lists what is not met yet.

## Getting started

You need a machine with the SKY130 PDK under `$PDK_ROOT` and the tools below on `PATH`. Two
commands do everything else, including the Python packages (in `build/venv`).

| command | what it does |
|---|---|
| `make demo` | derives the 10-bit weight set, its settling requirement and its common-mode trace, builds the comparator's netlist and layout, then simulates its decision time on the extracted cell at the typical corner |
| `make test` | builds every layout and netlist from source, runs the unit tests, then `signoff run signoff/sar_core.toml` |
| `make size` | re-runs the sizing tool (about 10 minutes, outside CI) and rewrites the committed sizes file and schematic |
| `make caps` | extracts the array and rewrites `data/cdac_caps.json`, its group and top-plate capacitances, which the common-mode trace reads |

The tools that the project calls:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and every bench at every corner |
| Magic | the layouts of the comparator (`layout/comparator.tcl`) and of the top-plate switch and its bootstrap (`layout/bootstrap.tcl`), both on the procedures of `layout/devices.tcl`, and the LEF of sar_core |
| KLayout (Python module, from PyPI) | the drivers' cells and the assembly of sar_core (`layout/drivers.py`, `layout/sar_core.py`) |
| xschem | the comparator's schematic and the symbol's test |
| ngspice with d_cosim, Icarus (iverilog, vvp) | the benches, and the SAR logic beside the extracted block in the carry bench |
| Yosys | the synthesis check of the SAR logic |
| OpenVAF | compiling the Verilog-A model |
| netgen | run by `signoff` |
| tcllib | the JSON reader that the Magic scripts use |

`signoff` is a tested sign-off command that comes with the machine, and the project does not wrap or
change it. Its last line is the verdict. Only a last line of `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason.

## The weight set

`make demo` writes the 10-bit weight set and prints its settling requirement beside the binary
array's. docs/study.md explains both. The lines below are part of the output of
`cadris weights --bits 10 --split-msbs 2 -o build/w10.json` and `cadris settle build/w10.json --binary`
at commit 70ca13a:

    10-bit non-binary set, 11 decisions, 2 split groups
      groups (units of 1 LSB): 256 136 72 38 20 11 6 3 2 1, termination 1
      C_T = 546 units = 546 LSB, R = 68 LSB, decoder offset 34 LSB
      weights (LSB): 512 272 144 76 40 22 12 6 4 2 1
      redundancy (LSB): 68 36 20 12 8 4 2 2 0 0 0
      nominal input window: +-0.9377 VREF (+-1.6879 V at 1.8 V)
    ...
      largest 2.08 tau (decision 9), synchronous total 20.8 tau (10 cycles), asynchronous total 16.8 tau
    binary: 10-bit binary set, 10 decisions
    ...
      largest 6.93 tau (decision 1), synchronous total 62.4 tau (9 cycles), asynchronous total 37.4 tau

`cadris weights --paper` rebuilds the paper's 11-bit set and fails if one of its published figures
(64 and 34 units, 4 units of redundancy between them, 160 LSB at the MSB) differs.

## Layout of the repository

| folder | contents |
|---|---|
| `cadris/` | the `cadris` command (`cli.py`) and the readers that every block shares (`files.py`) |
| `cadris/study/` | weights, settle, swing, the decoder, the behavioural loop and the linearity bench |
| `cadris/comparator/` | gm/ID tables, sizing, predictions, proofs and the schematic writer |
| `cadris/array/` | placement, tiler and netlister of the array, its layout check and its capacitances |
| `cadris/core/` | the drivers', switches' and bootstrap's sizes, the sar_core netlist, the SAR logic's generator, and the settling, carry, track, hold and start-up benches |
| `cadris/views/` | the symbol, LEF and Verilog-A model generators and the datasheet |
| `rtl/` | the SAR logic, written by `cadris logic` from the weights file |
| `views/` | the symbol, LEF and Verilog-A model of sar_core |
| `data/` | the gm/ID tables, the Pelgrom coefficients and the wiring estimate that the sizing tool reads, each written by the command it names |
| `tools/` | the offset cross-check, the offset and linearity histograms, the wiring-capacitance reader, the latch time constant of the extracted comparator, the capacitance cross-check, the dynamic-offset level spread, the array's floorplan picture and compile benchmark |
| `cells/` | the comparator's sizes file, its xschem schematic and SPICE netlist (both written by `make schematic` from the sizes file), the array's netlist (written by `make cdac-update`), and the drivers' sizes file and sar_core's netlist (written by `make size-drivers`) |
| `layout/` | `comparator.tcl` and `bootstrap.tcl`, the Magic scripts that draw the comparator and the top-plate switch with its bootstrap, `devices.tcl`, their shared procedures, and `drivers.py` and `sar_core.py`, the KLayout scripts of the drivers' cells and of the assembly (the array is drawn by `cadris compile cdac`) |
| `benches/` | ngspice testbenches that `signoff` runs on the extracted netlists |
| `signoff/` | the sign-off configuration, the locked specification and the pending list |
| `tests/` | unit tests; `tests/cases/` holds the inputs that the project wrote, and `tests/faults/` the deliberate test bugs |
| `docs/`, `doc/` | the user documentation and the design-review table |

After you change `cells/comparator.sizes.json`, run `make schematic` to rewrite the committed
schematic and netlist. The layout script reads the same file, so LVS stays clean. The sign-off
check `rebuilt` fails when the committed netlist differs from the one built from the sizes file.

## Continuous integration

`.ci/run` checks the tools, installs the Python packages, runs `make test` and prints the minutes of
each step and then `signoff/pending`. It fails when `signoff run` fails. Sign-off takes its core
count from the affinity mask, so the budget is measured on two cores:

    taskset -c 0,1 bash .ci/run

| step of the log | budget on 2 cores | measured |
|---|---|---|
| install (Python packages) | 6 min, with the builds and the unit tests | 0.5 min |
| netlists, layouts, window, logic and views | | 0.1 min |
| unit tests (1089) | | 5.7 min |
| `signoff run` | 2 for DRC, LVS and extraction, 13 for the benches, 5 for linearity, 4 for kickback, dacsettle and track, 8 for the carry search, 10 for the faults: 42 min | 20.8 min |
| datasheet (`cadris datasheet`, after `signoff run`) | 2 min, with the cross-checks and the proofs | 0.1 min |
| capacitance cross-check (`tools/caps_formula.py`) | | 0.0 min |
| offset cross-check (`make cross-check`) | | 0.4 min |
| proofs of the sizing tool (`make prove`) | | 0.0 min |
| whole of `.ci/run`, the sum of the lines above | 50 min | 27.6 min |

The install, build and unit-test lines take 6.3 min against their 6 min, because the unit tests run
the SAR logic in Icarus, the views' comparison in ngspice, the drivers' layout scripts, the Magic
script of the switch and its bootstrap, and the start-up bench's three conversions on a stub.
`signoff run` prints the seconds of each of its checks, and runs some of them side by side:

| check of `signoff run` | what it runs | measured |
|---|---|---|
| lock, rebuilt, lef | the locked limits, the committed netlists, window, logic, symbol and LEF | not applicable, 0 s and 1 s |
| drc, lvs, pex | the comparator, the array and sar_core | 10 s, 8 s and 8 s |
| spec | tdec, noise, energy, linearity, kickback, dacsettle and track at six corners, offset with 40 samples at tt and ss_cold and 8 at ss_hot and ff_cold, dynoffset with 8 samples at tt, linearity with 40 samples at tt, the array's layout check, the carry search at tt and one conversion at ss_cold and ss_hot | 861 s |
| faults | two half-width offset re-runs, the latch fault, five array faults held to LVS or the layout check, two faults held to row dnl, the weak-driver fault held to row dacsettle and the bootstrap fault held to row track | 385 s |

The times come from one run of `taskset -c 0,1 bash .ci/run` on a clean clone of commit f26ef4c,
with an empty home folder, while short ngspice runs went on at times on the machine's other cores. The clone had no
locked specification beside it, so its lock check was not applicable, and `signoff lock` passes in
the working copy. The log gives each step as `== step: NAME took M min`. The six corners are the five of the specification and ss_cold, the
crossing of the ranges that the comparator's guide describes. The carry search and its two single
conversions have no line of their own, because they run inside the spec check. Run by themselves on
two cores they took 6.8 min (docs/sar_core.md).

The packages that the plan names are all served by PyPI (numpy, scipy, gdstk, jinja2, matplotlib).
