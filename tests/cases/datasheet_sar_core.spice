* Hand-written sar_core of the 4-bit set tests/cases/w4_hand.json, ports only, for the datasheet tests
.subckt sar_core BPA1 BPB1 BNA1 BNB1 BPA2 BPB2 BNA2 BNB2 BP3 BN3 BP4 BN4 BPT BNT VCM VREF SAMPLE
+ DPA1 DPB1 DNA1 DNB1 DPA2 DPB2 DNA2 DNB2 DP3 DN3 DP4 DN4 DPT DNT CLK CLKB OUTP OUTN VDD VSS
.ends
