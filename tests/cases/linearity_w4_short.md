# Hand-worked 4-bit conversion with one unit short

This case takes the 4-bit set of `w4_hand.json` (groups 4, 2, 1 and 1 units, termination 1, two split groups) and removes one unit from half A of group 1 on the P side. The array is `linearity_w4.spice` with `CBPA1` at 10 fF instead of 20 fF, so the P side holds 8 units and the N side 9. No parasitic is drawn. `tests/test_linearity_bench.py` runs the linearity bench on it and compares the result with the figures below.

| side | half A, group 1 | half B, group 1 | group 2, each half | group 3 | group 4 | termination | total |
|---|---|---|---|---|---|---|---|
| P | 1 | 2 | 1 | 1 | 1 | 1 | 8 |
| N | 2 | 2 | 1 | 1 | 1 | 1 | 9 |

## Threshold

After sampling, each top plate sits at VREF times the share of its units whose bottom plates are at VREF, less half the differential input. With S_P and S_N the units at VREF on each side, decision k is 1 when the input x lies above the threshold

    T = VREF (S_P / 8 - S_N / 9)

Below, x and T are in LSB of the ideal array, VREF / 9 (0.2 V at 1.8 V), so T = (9/8) S_P - S_N. A unit at VREF on the P side therefore weighs 9/8 LSB, and one on the N side 1 LSB.

Half A of each split group and the monotonic groups start at VREF, so S_P = 1 + 1 + 1 + 1 = 4 and S_N = 2 + 1 + 1 + 1 = 5. The first threshold is T1 = 4.5 - 5 = -0.5 LSB, where the ideal array has 0.

Each decision then moves the threshold as follows.

| decision | d = 1 | d = 0 |
|---|---|---|
| 1 (split, halves of 1 and 2 units on P, 2 and 2 on N) | P half B rises, N half A falls: S_P + 2, S_N - 2, T + 4.25 | P half A falls, N half B rises: S_P - 1, S_N + 2, T - 3.125 |
| 2 (split, halves of 1) | S_P + 1, S_N - 1: T + 2.125 | S_P - 1, S_N + 1: T - 2.125 |
| 3 and 4 (monotonic, 1 unit) | N's group falls: T + 1 | P's group falls: T - 1.125 |
| 5 | compared only | compared only |

## Every path inside the window

The code is D = sum(d_k w_k) - 1 with w = 8, 4, 2, 2, 1, clipped to 0 to 15. Each row is one path through the five decisions, the thresholds met on it and the range of x (in LSB) that takes it.

| x (LSB) | T1 | T2 | T3 | T4 | T5 | d_1 .. d_5 | code |
|---|---|---|---|---|---|---|---|
| below -6.875 | -0.5 | -3.625 | -5.75 | -6.875 | -8.0 | 0 0 0 0 1 | 0 |
| -6.875 to -5.875 | -0.5 | -3.625 | -5.75 | -6.875 | -5.875 | 0 0 0 1 0 | 1 |
| -5.875 to -5.75 | -0.5 | -3.625 | -5.75 | -6.875 | -5.875 | 0 0 0 1 1 | 2 |
| -5.75 to -4.75 | -0.5 | -3.625 | -5.75 | -4.75 | -5.875 | 0 0 1 0 1 | 2 |
| -4.75 to -3.75 | -0.5 | -3.625 | -5.75 | -4.75 | -3.75 | 0 0 1 1 0 | 3 |
| -3.75 to -3.625 | -0.5 | -3.625 | -5.75 | -4.75 | -3.75 | 0 0 1 1 1 | 4 |
| -3.625 to -2.625 | -0.5 | -3.625 | -1.5 | -2.625 | -3.75 | 0 1 0 0 1 | 4 |
| -2.625 to -1.625 | -0.5 | -3.625 | -1.5 | -2.625 | -1.625 | 0 1 0 1 0 | 5 |
| -1.625 to -1.5 | -0.5 | -3.625 | -1.5 | -2.625 | -1.625 | 0 1 0 1 1 | 6 |
| -1.5 to -0.5 | -0.5 | -3.625 | -1.5 | -0.5 | -1.625 | 0 1 1 0 1 | 6 |
| -0.5 to +0.5 | -0.5 | +3.75 | +1.625 | +0.5 | -0.625 | 1 0 0 0 1 | 8 |
| +0.5 to +1.5 | -0.5 | +3.75 | +1.625 | +0.5 | +1.5 | 1 0 0 1 0 | 9 |
| +1.5 to +1.625 | -0.5 | +3.75 | +1.625 | +0.5 | +1.5 | 1 0 0 1 1 | 10 |
| +1.625 to +2.625 | -0.5 | +3.75 | +1.625 | +2.625 | +1.5 | 1 0 1 0 1 | 10 |
| +2.625 to +3.625 | -0.5 | +3.75 | +1.625 | +2.625 | +3.625 | 1 0 1 1 0 | 11 |
| +3.625 to +3.75 | -0.5 | +3.75 | +1.625 | +2.625 | +3.625 | 1 0 1 1 1 | 12 |
| +3.75 to +4.75 | -0.5 | +3.75 | +5.875 | +4.75 | +3.625 | 1 1 0 0 1 | 12 |
| +4.75 to +5.75 | -0.5 | +3.75 | +5.875 | +4.75 | +5.75 | 1 1 0 1 0 | 13 |
| +5.75 to +5.875 | -0.5 | +3.75 | +5.875 | +4.75 | +5.75 | 1 1 0 1 1 | 14 |
| +5.875 to +6.875 | -0.5 | +3.75 | +5.875 | +6.875 | +5.75 | 1 1 1 0 1 | 14 |
| above +6.875 | -0.5 | +3.75 | +5.875 | +6.875 | +7.875 | 1 1 1 1 x | 15 |

Code 7 has two paths, and neither can be taken. The path 0 1 1 1 0 needs d_1 = 0 (x below -0.5) and d_4 = 1 (x above T4 = -0.5). The path 1 0 0 0 0 needs d_1 = 1 (x above -0.5) and d_5 = 0 (x below T5 = -0.625). Code 7 is therefore missing. The input window is +-8 LSB, so every other edge lies inside it.

## DNL and INL

The transitions, from code c to c + 1, are read off the table above.

| c | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| transition (LSB) | -6.875 | -5.875 | -4.75 | -3.75 | -2.625 | -1.625 | -0.5 | -0.5 | +0.5 | +1.5 | +2.625 | +3.625 | +4.75 | +5.75 | +6.875 |

The endpoint fit spans the first and the last transition over 14 codes, so its LSB is 13.75 / 14 = 55/56 of the ideal one. A code of width 1 has DNL 56/55 - 1 = +0.0182, a code of width 1.125 has 63/55 - 1 = +0.1455, and code 7, of width 0, is missing and counts as -1.

| code | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| width (LSB) | 1 | 1.125 | 1 | 1.125 | 1 | 1.125 | 0 | 1 | 1 | 1.125 | 1 | 1.125 | 1 | 1.125 |
| DNL (LSB) | +0.0182 | +0.1455 | +0.0182 | +0.1455 | +0.0182 | +0.1455 | -1 | +0.0182 | +0.0182 | +0.1455 | +0.0182 | +0.1455 | +0.0182 | +0.1455 |

INL of code c is the distance of its upper transition from the line -6.875 + c x 55/56, in units of 55/56. For code 6 that is (-0.5 + 0.982) x 56/55 = +27/55 = +0.4909, and for code 7 it is (-0.5 - 0) x 56/55 = -28/55 = -0.5091.

| figure | value | code |
|---|---|---|
| largest \|DNL\| | 1 (the missing code, DNL = -1) | 7 |
| largest \|INL\| | 28/55 = 0.5091 (INL = -0.5091) | 7 |

The same unit taken from the N side's half A instead mirrors the case: code 8 goes missing and the largest INL is +0.5091 at code 7.
