# Hand-worked common-mode trace and switching energy

This case is a 4-bit binary array with one split group, small enough to trace on paper. `w4_swing_hand.json` holds its weight set, and `tests/test_swing.py` holds `cadris swing` to the figures below within 1 %.

## Array

Each side holds the groups 4, 2 and 1 units and a termination of 1 unit, so C_T = 8 units. The first group is split into two halves of 2 units. After sampling, one half goes to VREF and the other to VSS, the groups of 2 and 1 units (monotonic) go to VREF, and the termination goes to VSS. Decisions 1 to 3 switch a group, and decision 4 switches nothing. Each top plate also carries a parasitic of Cp = 2 units to ground, so each top plate sees C_T + Cp = 10 units. Voltages below are in units of VREF = VDD, so VCM = 0.5.

A top plate keeps the charge it sampled at VCM, so a change of bottom-plate voltages moves it by

    dVx = sum(C_i dVb_i) / (C_T + Cp)

## Common mode

After sampling, a side has 2 + 2 + 1 = 5 units on VREF and 2 + 1 = 3 units on VSS, all moved from the input at about VCM. The input's differential part cancels in the common mode when both sides have the same parasitic. The common mode is therefore

    0.5 + (5 x 0.5 - 3 x 0.5) / 10 = 0.6

The split step of decision 1 moves one half up on one side and one half down on the other, so the common mode stays at 0.6 for decision 2. After decision 2 one side drops its 2-unit group to VSS, which lowers that top plate by 2/10 and the common mode by 0.1, to 0.5 for decision 3. After decision 3 one side drops its 1-unit group, which lowers the common mode by 0.05, to 0.45 for decision 4.

| decision | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| common mode (of VDD) | 0.6 | 0.6 | 0.5 | 0.45 |

The excursion is 0.1 of VDD (180 mV at 1.8 V) at decision 1, the window is 0.45 to 0.6 of VDD, and the distinct levels of every path are 0.6, 0.5 and 0.45.

### Unequal parasitics

With Cp = 2 units on TOPP and 6 units on TOPN, the input no longer cancels. Take the path of all-zero decisions, which encodes the input (0 - 8 + 0.5) / 8 = -0.9375 VREF, so TOPP's bottom plates sample 0.03125 and TOPN's 0.96875. TOPP then holds the charge 8 x (0.5 - 0.03125) + 2 x 0.5 = 4.75 and sits at (4.75 + 5) / 10 = 0.975 after sampling. TOPN holds 8 x (0.5 - 0.96875) + 6 x 0.5 = -0.75 and sits at (-0.75 + 5) / 14 = 0.3036. The common mode is 0.6393, the largest of every path. Exchanging the two parasitics moves the largest to the path of all-one decisions.

## Switching energy

In each switching event a side draws from VREF the charge that flows into the bottom plates that are on VREF afterwards, counting the move of the top plate. With C_A the capacitance on VREF after the event:

- a group of C units switched from VREF to VSS draws C_A x C / 10,
- a half of C units switched from VSS to VREF draws C x (1 - C_A / 10).

The set-up after sampling is averaged at zero input, because it is linear in the input and the inputs are symmetric. Every path of this binary array is equally likely, so each decision's energy is averaged over its equally likely states. Energies are in C_u VREF^2.

### Partially monotonic (one split group)

- Set-up: 5 units on VREF move up by 0.5 while the top plate moves up by 0.1, so a side draws 5 x (0.5 - 0.1) = 2.0, and both sides 4.0.
- Decision 1: the rising side's half draws 2 x (1 - 7/10) = 0.6 and the falling side 3 x 2/10 = 0.6, so 1.2.
- Decision 2: the side that drops 2 units holds 7 or 3 units on VREF, equally likely, and draws 5 x 2/10 = 1.0 or 1 x 2/10 = 0.2, so 0.6 on average.
- Decision 3: the side that drops 1 unit holds 7, 5, 3 or 1 units on VREF (two paths each) and draws 0.6, 0.4, 0.2 or 0, so 0.3 on average.

Decisions 2.1, set-up 4.0, total 6.1.

### Monotonic

- Set-up: 7 units move up by 0.5 and the termination down by 0.5, so the top plate moves up by 0.3 and a side draws 7 x (0.5 - 0.3) = 1.4. Both sides draw 2.8.
- Decision 1: 3 x 4/10 = 1.2.
- Decision 2: the dropping side holds 3 or 7 units, so 1 x 2/10 = 0.2 or 5 x 2/10 = 1.0, and 0.6 on average.
- Decision 3: from states (1, 7) or (3, 5), each side equally likely, so (0 + 0.6)/2 or (0.2 + 0.4)/2, and 0.3 on average.

Decisions 2.1, set-up 2.8, total 4.9.

### Split

Every group is split: 2 + 2, 1 + 1 and 0.5 + 0.5 units, so 3.5 units of a side start on VREF.

- Set-up: 3.5 units move up by 0.5 and 4.5 units (the VSS halves and the termination) down by 0.5, so the top plate moves by -0.05 and a side draws 3.5 x (0.5 + 0.05) = 1.925. Both sides draw 3.85.
- Decision 1: the rising side goes from 3.5 to 5.5 units on VREF and draws 2 x (1 - 0.55) = 0.9, the falling side goes to 1.5 and draws 1.5 x 2/10 = 0.3, so 1.2.
- Decision 2: in the same direction as decision 1, 1 x (1 - 0.65) + 0.5 x 1/10 = 0.4, in the other direction 1 x (1 - 0.25) + 4.5 x 1/10 = 1.2, so 0.8 on average.
- Decision 3: from (6.5, 0.5) it draws 0.15 or 0.75, from (2.5, 4.5) 0.55 or 0.35, so 0.45 on average.

Decisions 2.45, set-up 3.85, total 6.3.

| scheme | set-up | decisions | total |
|---|---|---|---|
| split | 3.85 | 2.45 | 6.30 |
| monotonic | 2.80 | 2.10 | 4.90 |
| partially monotonic | 4.00 | 2.10 | 6.10 |
