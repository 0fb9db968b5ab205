# Capacitor array

The array holds both sides of the non-binary DAC in one common-centroid field of
sky130_fd_pr__cap_mim_m3_1 units. `cadris compile cdac` builds it from the weights file alone: its
netlist (`cells/cdac.spice`, from a jinja2 template) and its layout (`build/gds/cdac.gds`, drawn with
gdstk). No PDK cell is used. Each side holds C_T = 546 units of 2.0 um by 2.0 um for the 10-bit set,
and 195 dummy units with both plates on VSS fill the ring, the centre column and the spare places.

    cadris compile cdac build/w10.json --centroid

`make cdac` writes the layout and a netlist to `build/netlist/cdac.spice`, which sign-off's `rebuilt`
check compares with the committed `cells/cdac.spice`. After a change of the weights or the compiler,
run `make cdac-update` and commit the netlist. `--no-centroid` places each side row by row for
comparison, and `--binary` compiles the binary set of the same resolution.

## Ports

| port | function |
|---|---|
| TOPP, TOPN | top plates of the two sides, to the comparator's INP and INN |
| BPA1, BPB1, BNA1, BNB1 | bottom plates of split group 1 on each side: half A starts at VREF, half B at VSS |
| BPA2, BPB2, BNA2, BNB2 | the same for split group 2 |
| BP3 to BP10, BN3 to BN10 | bottom plates of the monotonic groups 3 to 10, which start at VREF |
| BPT, BNT | bottom plates of the termination units, which sample the input and then go to VSS |
| VSS | ground of the dummies, the shields and the VSS plane |

Names carry no brackets. Every port has a pin and a label on metal in the top cell: the top plates
on met5 and the bottom-plate buses on met2 at the left edge, VSS on met4.

## Placement

The grid has 39 columns and 33 rows with the ring, at a pitch of 3.48 um by 4.04 um. Each column
belongs to one side, so each top plate runs on whole columns. The centre column holds only dummies,
and the columns outward from it alternate in pairs (P, N N, P P, N N and so on), which gives both
sides the same number of columns at odd and even distances from the centre.

Each group's units, and each half of a split group, are placed in point-symmetric pairs about the
array centre, from the centre column outward and within a column from the centre row outward. The
termination and the small groups are placed first, next to the centre, and group 1 lies outermost,
where a large group averages the edge and second-order gradients over many units. Two odd groups
share a triple of cells whose positions add to zero and its mirror image, so their centroids stay at
the centre. A single unit cannot, because only one cell lies on the centre: the termination and
group 10 of each side sit on either side of the centre row, 1 pitch (P) and 2 pitches (N) from the
centre, so that each pair's centroid is the centre. Every other group and half has a centroid offset
of zero, which the compiler prints for both sides.

![Floorplan of the 10-bit array](cdac_floorplan.png)

## Routing

| element | layer | place |
|---|---|---|
| unit | capm 2.0 x 2.0 um on a met3 plate, three via3 to met4 | every grid position |
| top-plate strap | met4, 0.60 um | centre line of each column, from its lowest unit to its highest |
| strap exit | via4 and a met5 hop | past the last unit, at the top for P and at the bottom for N |
| TOPP, TOPN | met5, 2.0 um | above the array (TOPP) and below it (TOPN) |
| shield strap | met4, 0.40 um, VSS | in every gap between two columns, from ring to ring, 1.24 um from the straps |
| VSS strip | met2, 1.20 um | every gap between two rows of plates |
| bottom-plate drop | via2, met2 jog, via1 | in the tab under each plate |
| group line | met1, 0.26 um | under its own column, within the plates' shadow |
| group bus | met2, 0.40 um | below the array for P, above it for N |
| VSS plane | met4 | over both bus regions |

A top-plate strap therefore sees its own units beneath it, the VSS strips in the row gaps and the
shields or dummy plates beside it. Past its last unit, the met5 hop runs over dummies, the outer
VSS strip and the VSS plane. A group line runs only under plates, strips, shields and the VSS plane,
so it never sees another side's top plate.

## Sign-off

`signoff run signoff/sar_core.toml` checks the array with the PDK's full DRC (the KLayout deck and
Magic's full rules), LVS with pins and device sizes, and extraction with capacitance. Magic reads
each capm over met3 as one cap_mim_m3_1 with W = L = 2 um, top plate first, and the extracted
netlist holds 1287 of them (546 on TOPP, 546 on TOPN and 195 on VSS). The layout is 136.1 um by
156.1 um, 21,251 um2. Extraction is with capacitance only, because no figure yet depends on the
plates' resistance: the array's settling is not simulated at transistor level before the carry
testbench.

Two faults of the specification, and a third of the project's, are patches of the tiler that every
sign-off run plants in a copy and rebuilds with `make cdac`. Each must fail LVS of the array.

| fault | patch | what LVS reports |
|---|---|---|
| one MSB unit removed | `tests/faults/msb_unit_removed.patch` | the merged group 1 half A on TOPP has an area of 508 um2 in the layout against 512 um2 in the netlist (sign-off run at commit 8db0f86) |
| two groups' bottom plates shorted (groups 3 and 4 on TOPP's side) | `tests/faults/plates_shorted.patch` | the ports BP3 and BP4 are shorted (`signoff run signoff/sar_core.toml --only lvs` on a patched copy of commit 29a9a27) |
| the two halves of split group 1 shorted on each side | `tests/faults/halves_shorted.patch` | the ports BPA1 and BPB1, and BNA1 and BNB1, are shorted (sign-off run at commit 8db0f86, where this patch was the entry plates_shorted) |

The halves of a split group are one bit, so their short is kept as a fault of its own, and the
specification's fault joins two different groups.

Note that one unit out of 128 changes the group's area by 0.8 %, inside the 1 % size tolerance that
holds for single devices, and LVS still fails, because the sign-off command compares an array of
equal units by count.

## Layout check

`cadris check cdac build/gds/cdac.gds build/w10.json` is the project's own check of the drawn array.
It reads the GDS, joins touching shapes and vias into nets, and compares them with what the weights
file and the placement require. It runs inside `signoff run` as the command bench `layout_check`,
and the project's rows hold its figures to zero.

| figure | row | what fails it |
|---|---|---|
| dummies_missing | cdac_dummies | a dummy position (ring, centre column or spare) without a unit, or with a plate not tied to VSS as drawn |
| groups_wrong | cdac_groups | a group, split half or termination whose unit count on a side, traced from each plate to the port label, differs from the weights file |
| shields_missing | cdac_shields | a gap between columns without a whole met4 VSS shield from ring to ring |
| unshielded_um | cdac_unshielded | the longest piece of a top-plate strap without VSS met4 on both sides and VSS or its own units beneath, past the exemption of its exit pad |
| shielded_share | printed only | the share of strap length that is shielded |

The share is printed and not tested, because one missing strap at the array's edge moves it by
only 0.66 %: the ring dummies' met4 plates cover the outer side of the edge strap except at the row
gaps. An interior strap moves it by 5.7 %. The check derives every strap that the array needs, so it
fails on either.

| run | dummies_missing | groups_wrong | shields_missing | unshielded_um | shielded_share |
|---|---|---|---|---|---|
| clean 10-bit array | 0 | 0 | 0 | 0 | 100.00 % |
| clean 12-bit array | 0 | 0 | 0 | 0 | 100.00 % |
| fault: dummy ring removed | 140 | 0 | 0 | 0 | |
| fault: interior shield strap removed | 0 | 0 | 1 | 123.2 | 94.32 % |

The two faults are patches of the tiler (`tests/faults/dummy_ring_removed.patch` and
`tests/faults/shield_removed.patch`) that every sign-off run plants and holds to rows cdac_dummies and
cdac_shields. `tests/test_cdac_check.py` covers a ring one dummy short, broken dummies, a group one
unit short and one unit over, an interior and an edge shield strap removed, a strap cut by 10 nm,
the same on a 12-bit array, and a missing, garbled or wrong GDS. The clean arrays' figures come
from `cadris check cdac` at commit ed0e9ea, and the faults' from the sign-off run at commit 8db0f86.
The check traces the drawn geometry, so sign-off runs it once and not at each corner (`no_corners`),
and in that run every row of the clean array read 0.

## Capacitances

`cadris caps cdac` simulates the extracted array with `.ac` at 1 MHz (tt models). It drives each
bottom-plate port in turn with every other port held at AC ground, and reads the current into both
top plates. It writes `data/cdac_caps.json`, which `cadris swing` reads for its top-plate parasitic.
The linearity testbench runs the same `.ac` deck on each sign-off run's own extracted array instead,
so it never reads this file (docs/linearity.md). After a change of the layout, run `make caps` and
commit the file.

Run: `make caps` at commit ed0e9ea.

| group | units | own top plate, P (fF) | opposite, P (fF) | own top plate, N (fF) | opposite, N (fF) | PDK formula (fF) | worst difference |
|---|---|---|---|---|---|---|---|
| 1, half A | 128 | 1238.01 | 0.091 | 1238.29 | 0.046 | 1183.36 | +4.64 % |
| 1, half B | 128 | 1238.29 | 0.187 | 1238.51 | 0.124 | 1183.36 | +4.66 % |
| 2, half A | 68 | 657.61 | 0.045 | 657.75 | 0.023 | 628.66 | +4.63 % |
| 2, half B | 68 | 657.67 | 0.045 | 657.81 | 0.023 | 628.66 | +4.64 % |
| 3 | 72 | 696.28 | 0.046 | 696.43 | 0.024 | 665.64 | +4.63 % |
| 4 | 38 | 367.49 | 0.036 | 367.63 | 0.022 | 351.31 | +4.65 % |
| 5 | 20 | 193.36 | 0.000 | 193.36 | 0.000 | 184.90 | +4.57 % |
| 6 | 11 | 106.38 | 0.002 | 106.37 | 0.002 | 101.70 | +4.60 % |
| 7 | 6 | 58.03 | 0.000 | 58.03 | 0.000 | 55.47 | +4.61 % |
| 8 | 3 | 29.00 | 0.002 | 29.01 | 0.002 | 27.74 | +4.58 % |
| 9 | 2 | 19.34 | 0.001 | 19.34 | 0.000 | 18.49 | +4.57 % |
| 10 | 1 | 9.668 | 0.003 | 9.668 | 0.004 | 9.245 | +4.57 % |
| termination | 1 | 9.669 | 0.004 | 9.668 | 0.004 | 9.245 | +4.59 % |

| top plate | total (fF) | own bottom plates (fF) | to VSS and substrate, the parasitic (fF) |
|---|---|---|---|
| TOPP | 5650.1 | 5280.8 | 369.3 |
| TOPN | 5652.8 | 5281.9 | 370.9 |

The PDK's formula gives 9.245 fF a unit (2 fF/um2 on 2.15 um by 2.15 um, the drawn 2.0 um plus
the model's 0.15 um). Every group lies 4.57 % to 4.66 % above it. `tools/caps_formula.py` therefore
compares the `.ac` figure with the formula plus the extracted coupling between the group's bottom-plate
net and its own top plate, summed from the netlist, within 1 % (docs/linearity.md gives the run). The
formula alone is printed beside it. The excess is the
same 0.43 fF on every unit: Magic extracts a wiring capacitor between each bottom plate and its own top
plate (54.65 fF between BPA1 and TOPP over 128 units), in addition to the device. Because it is the
same on every unit, the ratios between groups, which set the linearity, move by less than 0.1 %.
Part of it is physical, such as the met4 strap crossing its own unit's met3 tab (Magic's met4 over met3
coefficients give about 0.15 fF for it). Magic also places capm and met3 side by side in one plane,
so it may count some of the plate-edge fringe that the model's 0.15 um already holds. Which share is
which was not settled.
The coupling to the opposite top plate is at most 0.19 fF for any group, 0.02 % of its own.

The top-plate parasitic is 370 fF a side, most of it from the met4 shields beside the straps. With
the comparator's input gate (158 fF) and a routing allowance of 20 fF, `cadris swing` traces the
window with 548 fF a side, 0.4992 to 0.6256 of VDD.

## Compile and extraction times

Run: `tools/bench_cdac.py` at commit ed0e9ea, three runs each, median.

| step | time | budget |
|---|---|---|
| `cadris compile cdac`, 10-bit set | 0.55 s | |
| `cadris compile cdac`, 12-bit set (4757 units with dummies) | 0.84 s | 60 s |
| `signoff extract`, 10-bit array | 3.4 s | |

`signoff run` prints the time of each check. In the CI run of commit e679757 (`taskset -c 0,1 bash
.ci/run` on a clean clone), DRC of both cells, the comparator and the array, took 19 s on two cores.
