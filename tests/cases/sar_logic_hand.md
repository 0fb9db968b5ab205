# SAR logic on the hand-worked 4-bit set

This case follows one conversion of the set in `w4_hand.json` through the SAR logic, decision by decision. The input is the one that `w4_hand.md` works step by step, x = +3.7 LSB (0.74 V at VREF = 1.8 V), and the loop gives the decisions 1 0 1 1 0 for it.

## Residue

The comparator sees TOPN less TOPP. In LSB it is the input plus, for every bottom-plate port, the port's capacitance times its control, counted positive on the P side and negative on the N side: r = x + sum(C_i (DP_i - DN_i)). The ports are the halves of groups 1 and 2 (2 and 1 LSB each), groups 3 and 4 (1 LSB each) and the termination (1 LSB). At the start levels every term cancels, so r = x before decision 1. A decision is positive when r > 0, and the comparator then pulls OUTP low.

1. r = +3.7 > 0, so OUTP falls and d_1 = 1. P's half B of group 1 goes to VREF (DPB1 falls) and N's half A to VSS (DNA1 rises). The terms of group 1 become 2 (0 - 1) + 2 (0 - 1) = -4, so r = -0.3.
2. r = -0.3 < 0, so OUTN falls and d_2 = 0. P's half A of group 2 goes to VSS (DPA2 rises) and N's half B to VREF (DNB2 falls). The terms of group 2 become 1 (1 - 0) + 1 (1 - 0) = +2, so r = +1.7.
3. r = +1.7 > 0, so d_3 = 1. N's group 3 drops to VSS (DN3 rises), which adds -1, so r = +0.7.
4. r = +0.7 > 0, so d_4 = 1. DN4 rises, so r = -0.3.
5. r = -0.3 < 0, so d_5 = 0. The last decision switches nothing.

The decisions give D = 10110 and the code 8 + 2 + 2 - 1 = 11, as in `w4_hand.md`. No decision is defaulted, so DEFAULTS is 0.

## Controls

The residue column is what the comparator sees at the rising CLK edge of the decision. The change column is when the controls take the values of the row, in ns after SAMPLE falls. The testbench's comparator decides 3 ns after the rising edge, and the rising edge of decision k comes 8 + 16 (k - 1) ns after SAMPLE falls. A control high puts VSS on its plate. The start row holds from one period before SAMPLE falls.

| Decision k | Residue (LSB) | OUTP OUTN | d_k | Controls change (ns) | DPA1 DPB1 DNA1 DNB1 | DPA2 DPB2 DNA2 DNB2 | DP3 DN3 | DP4 DN4 | DPT DNT |
|---|---|---|---|---|---|---|---|---|---|
| start | | 1 1 | | -16 | 0 1 0 1 | 0 1 0 1 | 0 0 | 0 0 | 1 1 |
| 1 | +3.7 | 0 1 | 1 | 11 | 0 0 1 1 | 0 1 0 1 | 0 0 | 0 0 | 1 1 |
| 2 | -0.3 | 1 0 | 0 | 27 | 0 0 1 1 | 1 1 0 0 | 0 0 | 0 0 | 1 1 |
| 3 | +1.7 | 0 1 | 1 | 43 | 0 0 1 1 | 1 1 0 0 | 0 1 | 0 0 | 1 1 |
| 4 | +0.7 | 0 1 | 1 | 59 | 0 0 1 1 | 1 1 0 0 | 0 1 | 0 1 | 1 1 |
| 5 | -0.3 | 1 0 | 0 | none | 0 0 1 1 | 1 1 0 0 | 0 1 | 0 1 | 1 1 |

DONE rises 80 ns after SAMPLE falls, at the falling edge that ends decision 5, and SAMPLE rises with it. The controls return to the start row 96 ns after SAMPLE falls, and SAMPLE falls again at 112 ns, seven periods after it fell for this conversion.
