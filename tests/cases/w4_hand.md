# Hand-worked 4-bit weight set

This case is a 4-bit converter with two split groups and a unit of one LSB. It is small enough that you can follow every conversion on paper, and `w4_hand.json` holds exactly the figures worked out below.

## Groups and weights

The groups are 4, 2, 1 and 1 units, and the termination is one unit. Every decision but the last has the weight w_k = 2 C_k, and the last decision weighs 1 LSB. The redundancy is q_k = (sum of the weights below k) - w_k + 1.

| Decision k | Group C_k (LSB) | Weight w_k (LSB) | Weights below k (LSB) | Redundancy q_k (LSB) |
|---|---|---|---|---|
| 1 | 4 | 8 | 4 + 2 + 2 + 1 = 9 | 9 - 8 + 1 = 2 |
| 2 | 2 | 4 | 2 + 2 + 1 = 5 | 5 - 4 + 1 = 2 |
| 3 | 1 | 2 | 2 + 1 = 3 | 3 - 2 + 1 = 2 |
| 4 | 1 | 2 | 1 | 1 - 2 + 1 = 0 |
| 5 | termination 1 | 1 | 0 | 0 - 1 + 1 = 0 |

Both split groups (4 and 2 units) are even, as they must be. Note that decision 4 has no redundancy although its group equals the one above, because only the termination lies below it.

| Figure | Working | Value |
|---|---|---|
| Total capacitance C_T | 4 + 2 + 1 + 1 + 1 | 9 LSB |
| Total redundancy R | 2 x 9 - 2^4 | 2 LSB |
| Decoder offset | R / 2 | 1 LSB |
| Window fraction | 2^4 / (2 x 9) = 16 / 18 | 0.888889 |
| One LSB at VREF = 1.8 V | 1.8 V / 9 | 0.2 V |
| Nominal input window | 0.888889 x 1.8 V | +-1.6 V (+-8 LSB) |

## Decisions and codes

The loop compares the differential input x (in LSB) with a threshold that starts at 0. After decision k the threshold moves up by C_k when d_k = 1 and down by C_k when d_k = 0, and decision k is 1 when x lies above the threshold before it. The code is D = sum(d_k w_k) - 1, clipped to 0 .. 15. Every input below sits at least 0.3 LSB from a threshold, so a small rounding error in the model cannot flip a decision.

Take x = +3.7 LSB (0.74 V) step by step:

1. The threshold is 0 and 3.7 > 0, so d_1 = 1 and the threshold rises by 4 to 4.
2. 3.7 < 4, so d_2 = 0 and the threshold falls by 2 to 2.
3. 3.7 > 2, so d_3 = 1 and the threshold rises by 1 to 3.
4. 3.7 > 3, so d_4 = 1 and the threshold rises by 1 to 4.
5. 3.7 < 4, so d_5 = 0.

The sum is 8 + 2 + 2 = 12 and the code is 12 - 1 = 11, which is the code of the interval from +3 to +4 LSB.

The other inputs are worked the same way.

| Input x (LSB) | Input (V) | Thresholds before decisions 1 to 5 (LSB) | Decisions d_1 .. d_5 | sum(d_k w_k) | Code D |
|---|---|---|---|---|---|
| +0.3 | +0.06 | 0, 4, 2, 1, 0 | 1 0 0 0 1 | 8 + 1 = 9 | 8 |
| -0.3 | -0.06 | 0, -4, -2, -1, 0 | 0 1 1 1 0 | 4 + 2 + 2 = 8 | 7 |
| +3.7 | +0.74 | 0, 4, 2, 3, 4 | 1 0 1 1 0 | 8 + 2 + 2 = 12 | 11 |
| -4.2 | -0.84 | 0, -4, -6, -5, -4 | 0 0 1 1 0 | 2 + 2 = 4 | 3 |
| +6.5 | +1.30 | 0, 4, 6, 7, 6 | 1 1 1 0 1 | 8 + 4 + 2 + 1 = 15 | 14 |
| +8.5 | +1.70 | 0, 4, 6, 7, 8 | 1 1 1 1 1 | 17 | 16, clipped to 15 |

Inside the window the code is the input rounded down plus 8, so each result can be read off directly as well. The last input lies outside the window and shows the clipping.

## Settling of the first step

The DAC step of decision 1 weighs 8 LSB and must settle to within q_1 + 1/2 = 2.5 LSB before the redundancy can no longer absorb the error. This needs ln(8 / 2.5) = ln(3.2) = 1.163 time constants.
