# Linearity

The linearity testbench holds rows 5 (|DNL| at most 0.5 LSB) and 6 (|INL| at most 1 LSB) of the
specification on the extracted capacitor array. It measures each group's capacitance with `.ac` on
the netlist that the sign-off run extracted, builds the behavioural loop's array from those
capacitances, and converts with the product's own loop (`cadris/study/convert.py`) and decoder
(`cadris/study/decoder.py`). Because the run supplies its own netlist and models, the process corner, the
capacitor mismatch of a sample and a layout fault all reach the figures.

## Method

`cadris linearity` is a command bench. `signoff run` calls it once for each corner and each mismatch
sample, from the project's root, with the run's header and netlist:

    build/venv/bin/python -m cadris.cli linearity --netlist $SIGNOFF_NETLIST --header $SIGNOFF_HEADER --work $SIGNOFF_DIR --weights build/w10.json

It takes these steps.

1. One ngspice process (one thread) includes the header and the extracted `cdac` and puts a 0 V
   source on every port. Each pass of the `.control` loop drives one port with AC 1 V at 1 MHz and
   reads the current into both top plates, so 29 passes give every port's capacitance to TOPP and
   TOPN. The deck and its parser are those of `cadris caps` (`cadris/array/caps.py`).
2. The weight of each group, split half and termination is its capacitance to its own top plate
   minus its capacitance to the other top plate. A group that also
   couples to the opposite plate moves that plate the other way when it switches, and the
   subtraction accounts for it.
3. Each side's scale is the whole capacitance of its top plate, read in the pass that drives the top
   plate itself. What the group weights leave of it is that side's parasitic, so the 370 fF of
   shields and wiring divide the steps as they do in the array.
4. VREF is the run's supply (`.param vdd` of the header), so the window and the noise follow the corner.
5. The loop finds every code edge by bisection (34 steps) inside the nominal input window,
   +-2^N / (2 C_T) of VREF, which is +-1.6879 V at 1.8 V. A code without width inside the window is
   missing and counts as DNL = -1 LSB. INL uses the endpoint fit.
6. A coherent sine of 4096 points and 1021 cycles (a prime, so no two points share a phase), 0.5 dB
   below the window, runs through the same loop with 0.6 mV rms of Gaussian noise at the comparator's
   input on every decision, drawn from seed 1. The noise is the specification's limit (row 3), so the
   figure does not depend on the noise testbench.

The bench prints three figures and a line that names the code of each worst case.

| printed | meaning |
|---|---|
| `dnl_lsb` | largest \|DNL\| over codes 1 to 1022, LSB |
| `inl_lsb` | largest \|INL\| over codes 1 to 1022, endpoint fit, LSB |
| `sndr_db` | SNDR of the sine, dB |
| `largest \|DNL\| ... at code ...` | signed value and code of both worst cases (not judged) |

It also writes `caps.json` into the run folder, with every port's capacitances and the figures, for
the cross-check below. A netlist that is missing, that ngspice cannot read, that lacks a port the
weights file needs or has one it does not, a header without `.param vdd`, and a side whose top plate
sees no capacitance from its groups each stop the bench with one line naming the file and the port,
a non-zero exit and no `caps.json`.

To run the bench by hand on the extracted array, you can take the header of any sign-off run folder:

    signoff extract signoff/sar_core.toml cdac
    build/venv/bin/python -m cadris.cli linearity --netlist build/extracted/cdac.spice \
        --header build/signoff/sar_core/spec/linearity/tt/header.spice --work build/linearity

While designing, `signoff sim signoff/sar_core.toml linearity --corner tt` runs the nominal case and
the 40 mismatch samples and leaves `spec/values.csv` in `build/signoff/sar_core.sim.linearity/`.

## Sign-off rows

| row | figure | limit | where |
|---|---|---|---|
| dnl | linearity.dnl_lsb | at most 0.5 LSB | every corner, no mismatch (locked) |
| inl | linearity.inl_lsb | at most 1 LSB | every corner, no mismatch (locked) |
| sndr | linearity.sndr_db | at least 60 dB | every corner, stretch (locked) |
| dnl_mismatch | linearity.dnl_lsb | at most 0.5 LSB | 40 fixed-seed capacitor-mismatch samples at tt, every sample |
| inl_mismatch | linearity.inl_lsb | at most 1 LSB | the same samples |

One run of the bench takes 3.3 to 3.6 s on one core, of which about 3 s is ngspice loading the
models and running the 29 passes, and 0.1 s the loop (three runs of the command on the tt run folder
at commit 4782eed). A sign-off run makes 46 of them (six corners and 40 samples).
`signoff sim signoff/sar_core.toml linearity --corner tt`, which makes 41, took 76 s on two cores
(`taskset -c 2,3`) and 42 s on three (`taskset -c 2-4`) at commit da1750f.

## Results at every corner

Run: `taskset -c 2-4 signoff sim signoff/sar_core.toml linearity --corner C` for each corner at
commit da1750f.

| corner | VREF (V) | dnl_lsb | worst DNL | inl_lsb | worst INL | DNL margin | INL margin | sndr_db | against 60 dB |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 0.0914 | +0.0914 at code 512 | 0.0540 | +0.0540 at code 567 | 0.409 LSB | 0.946 LSB | 59.77 | -0.23 dB |
| ss_hot | 1.62 | 0.0759 | +0.0759 at code 512 | 0.0448 | +0.0448 at code 567 | 0.424 LSB | 0.955 LSB | 59.48 | -0.52 dB |
| ff_cold | 1.98 | 0.1116 | +0.1116 at code 512 | 0.0657 | +0.0657 at code 567 | 0.388 LSB | 0.934 LSB | 59.98 | -0.02 dB |
| sf | 1.80 | 0.0914 | +0.0914 at code 512 | 0.0540 | +0.0540 at code 567 | 0.409 LSB | 0.946 LSB | 59.77 | -0.23 dB |
| fs | 1.80 | 0.0914 | +0.0914 at code 512 | 0.0540 | +0.0540 at code 567 | 0.409 LSB | 0.946 LSB | 59.77 | -0.23 dB |
| ss_cold | 1.62 | 0.0759 | +0.0759 at code 512 | 0.0448 | +0.0448 at code 567 | 0.424 LSB | 0.955 LSB | 59.48 | -0.52 dB |

Rows dnl and inl are met at every corner. A sign-off run of the spec group
(`taskset -c 2-4 signoff run signoff/sar_core.toml --only spec --out /tmp/lin_specrun` at commit
a1ae910) gave the same figures and the same 40 samples, and passed rows dnl, inl, dnl_mismatch and
inl_mismatch. The MIM model depends on the capacitor corner alone, and
VREF on the supply, so sf and fs give the figures of tt, and ss_cold those of ss_hot. No code is
missing at any corner.

The largest DNL sits at the major transition, code 512, which is 0.09 LSB wide of ideal at tt. It
comes from the extracted wiring, which is not exactly the same per unit in every group (0.422 fF to
0.431 fF a unit between a bottom plate and its own top plate, see the cross-check below) and does not
scale with the MIM corner. The MIM units are 22 % larger at the high capacitor corner (ss_hot) and
19 % smaller at the low one (ff_cold), and the DNL at code 512 moves by the inverse ratio, 0.076 LSB
and 0.112 LSB.

The SNDR stretch row is missed at every corner, by 0.02 dB to 0.52 dB. By hand, ten bits 0.5 dB below
full scale give 6.02 x 10 + 1.76 - 0.5 = 61.46 dB, and the loop on an ideal array without noise gives
61.45 dB (`tests/test_linearity_bench.py`, test_sndr_of_an_ideal_array). The
LSB at the input is VREF/546, 3.297 mV at 1.8 V, so the quantisation noise is 0.952 mV rms. The
0.6 mV at the comparator is 0.642 mV at the input, because the top-plate parasitic divides the
signal by 5650/5281 = 1.07. The sum, 1.148 mV, costs 1.63 dB and leaves 59.83 dB at tt, 59.52 dB at
1.62 V and 60.07 dB at 1.98 V, within 0.1 dB of the bench. At the specification's noise limit the
array cannot reach 60 dB at 1.8 V, so the row stays open in `signoff/pending` with these figures. By
the same sum, a comparator noise of about 0.55 mV rms would meet it at tt.

## Capacitor mismatch

The kit gives each 2 um by 2 um unit a mismatch sigma of 0.2186 % (`unit.mismatch_sigma` in
`build/w10.json`), and ngspice draws it per unit in every sample.

Run for the 40 samples of rows dnl_mismatch and inl_mismatch: `taskset -c 2-4 signoff sim
signoff/sar_core.toml linearity --corner tt` at commit da1750f. Run for the 200 samples:
`taskset -c 2-4 signoff sim signoff/sar_core.toml linearity --samples 200` at commit 35134a0, 191 s
on three cores for 206 runs. The summaries come from `tools/linearity_plot.py` on the values file of
each run.

| samples | figure | mean | sigma | largest | within the limit |
|---|---|---|---|---|---|
| 40 | largest \|DNL\| | 0.113 LSB | 0.055 LSB | 0.221 LSB (sample 26) | 40 of 40 |
| 40 | largest \|INL\| | 0.079 LSB | 0.026 LSB | 0.123 LSB (sample 9) | 40 of 40 |
| 200 | largest \|DNL\| | 0.119 LSB | 0.057 LSB | 0.264 LSB (sample 110) | 200 of 200 (100 %) |
| 200 | largest \|INL\| | 0.084 LSB | 0.028 LSB | 0.156 LSB (sample 111) | 200 of 200 (100 %) |

![Largest |DNL| and |INL| of 200 mismatch samples](linearity_histogram.png)

The histogram is drawn by `tools/linearity_plot.py --values build/signoff/sar_core.sim.linearity/spec/values.csv`
after the 200-sample run.

A hand estimate from the unit sigma agrees with the spread. The width of code 512 is the difference
of two thresholds whose sets of units at VREF differ by half B of group 1 and groups 2A, 3, 4, 5 and
7 on the P side (332 units) and by half A of group 1 and groups 2B, 6, 8, 9 and 10 on the N side
(213 units). Its sigma is therefore 0.2186 % x sqrt(545) = 0.051 LSB, around the systematic
+0.091 LSB. The largest of 200 samples should lie near 0.091 + 3 x 0.051 = 0.24 LSB, and 0.264 LSB
was found. A mid-scale edge depends on half the units of each side, so its INL sigma is
0.2186 % x sqrt(2 x 273 x 273 / 546) = 0.036 LSB. The limits lie 8 sigma (DNL) and 26 sigma (INL)
beyond the spread, so no sample of a correct array is expected to fail them.

## Faults

Two faults of the specification are held to row dnl, and `signoff run` plants both in every run.

| fault | patch | build | caught by | figure |
|---|---|---|---|---|
| msb_unit_removed_dnl | `tests/faults/msb_unit_removed.patch` | `make --no-print-directory cdac` | spec:dnl | 0.789 to 0.811 LSB over the six corners |
| decoder_offset_dnl | `tests/faults/decoder_offset.patch` | none | spec:dnl | 1 LSB at every corner |

Run: `taskset -c 2-4 signoff run signoff/sar_core.toml --only faults --out /tmp/lin_faultrun` at commit
01146ea, which caught all nine faults in 565 s. The one-unit fault is also held to LVS by its entry
msb_unit_removed. The decoder fault changes only `cadris/study/decoder.py`, which the bench imports when it
runs, so its entry has no build.

### One MSB unit removed

The patch leaves out one unit of half A of group 1 on TOPP. On a patched copy at commit 01146ea,
`signoff sim signoff/sar_core.toml linearity --corner tt --samples 0` printed
`dnl_lsb = 0.80126`, with DNL = -0.8013 LSB at code 511, and `inl_lsb = 0.45789`. Half A on the P side
fell from 1237.92 fF to 1228.27 fF, by 9.65 fF, which is one unit with its wiring.

By hand, the P side then holds 545 units and the N side 546, so with S_P and S_N the units at VREF
the threshold is T = (546/545) S_P - S_N LSB. Each unit at VREF on the P side weighs 1/545 LSB too
much, and half A, while it is at VREF, one unit too little.

| threshold | units at VREF, P | ideal (LSB) | with the unit removed (LSB) |
|---|---|---|---|
| decision 1 | 348 (half A of group 1, half A of group 2, groups 3 to 10) | 0 | 348/545 - 1 = -0.361 |
| decision 11 on the path of code 511 (d = 0 1 1 1 1 0 1 0 0 0) | 272 (both halves of group 2, groups 3, 4, 5 and 7) | -1 | -1 + 272/545 = -0.501 |

Code 511 lies between these two thresholds, so it is 0.139 LSB wide, and its DNL is -0.861 LSB.
On the path of code 512 the P side again holds 272 units at VREF, half A among them, so its upper
threshold is 546/545 x 272 - 272 = +0.499 LSB instead of +1, and its DNL is -0.139 LSB. The loop
(`convert.linearity` on `convert.ideal` of `build/w10.json` with `p[0] = (127, 128)`, at commit
4782eed) gives -0.8605 LSB at code 511, and -0.870 LSB with a parasitic of 38 units a side like the
extracted one, which is the per-side charge model of the review (about -0.87 LSB). The bench reads
0.06 LSB less than the hand figure, because the clean extracted array's code 512 is already
0.091 LSB wide: the loop on the clean tt capacitances (the bench's `caps.json`) less one unit of
group 10 (9.665 fF) from BPA1 gives -0.802 LSB. Every corner keeps the fault beyond the limit by 0.29 LSB or more.

### Decoder without its offset

Without R/2 = 34 LSB, every code comes out 34 too high, so inside the window codes 0 to 33 never
appear. On a patched copy at commit 01146ea, `signoff sim signoff/sar_core.toml linearity --corner
tt --samples 0` printed 34 missing codes (0 to 33), DNL = -1 LSB at code 1 and `inl_lsb = 33`. The
figure is the same at every corner, because the fault is in the decoder alone.

## Capacitance cross-check

`tools/caps_formula.py` computes each group's capacitance a second way from one run folder of the
bench, which holds `cells.spice`, `header.spice` and `caps.json`. For every unit between a group's
bottom plate and its own top plate it applies the kit's formula, ca (W + dw)(L + dw), with ca and dw
read from the capacitor parameter file that the run's header includes. It adds the capacitors that
Magic extracted between the same two nets and compares the sum with the bench's `.ac` figure. It
fails beyond 1 %, on a missing or unreadable netlist, header or `caps.json`, and on a mismatch sample,
which the formula cannot describe. `make test` runs it after the sign-off run on
`build/signoff/sar_core/spec/linearity/tt`, where it takes under a second.

    build/venv/bin/python tools/caps_formula.py build/signoff/sar_core/spec/linearity/tt

Run: `tools/caps_formula.py build/signoff/sar_core.sim.linearity/spec/linearity/C` on the folders of
the 200-sample run at commit 35134a0.

| corner | formula a unit (fF) | largest difference of formula plus wiring from `.ac` | `.ac` above the formula alone |
|---|---|---|---|
| tt | 9.245 | 0.000 % (N group 9) | +4.57 % to +4.66 % |
| ss_hot | 11.24 | 0.000 % (P group 4) | +3.76 % to +3.83 % |
| ff_cold | 7.517 | 0.000 % (N group 8) | +5.62 % to +5.73 % |

The sum meets the `.ac` figure to within the six digits that ngspice prints. The formula alone lies
4.6 % below it at tt, because Magic extracts 0.422 fF to 0.431 fF of wiring between every bottom
plate and its own top plate in addition to the device. The test in `tests/test_caps_formula.py` holds
the tool just inside and just past 1 % on both sides, a factor of 2, a group drawn on the wrong side,
and bad input.

## Tests

`tests/test_linearity_bench.py` runs the bench on `tests/cases/linearity_w4.spice`, a hand-written
array of the 4-bit set `tests/cases/w4_hand.json` with 10 fF units, and a bare header, so each case
takes well under a second of ngspice.

| case | what is compared |
|---|---|
| ideal array | DNL and INL below 1e-4 LSB, VREF from the header |
| one unit short in half A of group 1, P side | every transition, DNL and INL against `tests/cases/linearity_w4_short.md`: code 7 missing, INL -28/55 LSB at code 7 |
| the same on the N side | code 8 missing, INL +28/55 LSB at code 7 |
| group 3 of 1.27 and 1.29 units on both sides | DNL 13d / (7 + d) = 0.483 and 0.517 LSB, just inside and just past 0.5 |
| group 3 of 1.62 and 1.65 units on both sides | INL 12d / (7 + d) = 0.976 and 1.020 LSB, just inside and just past 1 |
| coupling to the opposite top plate | the weight is own minus opposite, and the parasitic is what the ports leave |
| worst value | largest magnitude in both orders and signs |
| bad input | missing and garbled netlist, no subcircuit, a group's port missing, a foreign port, a side without capacitance, missing header, header without vdd, garbled weights |
| SNDR | 61.45 dB without noise, and the hand figure with 0.6 mV |
