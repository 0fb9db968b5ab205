* Hand-written 4-bit array of tests/cases/w4_hand.json, 10 fF a unit, for the linearity bench
.subckt cdac TOPP TOPN BPA1 BPB1 BNA1 BNB1 BPA2 BPB2 BNA2 BNB2 BP3 BN3 BP4 BN4 BPT BNT VSS
CBPA1 TOPP BPA1 20f
CBPB1 TOPP BPB1 20f
CBPA2 TOPP BPA2 10f
CBPB2 TOPP BPB2 10f
CBP3 TOPP BP3 10f
CBP4 TOPP BP4 10f
CBPT TOPP BPT 10f
CBNA1 TOPN BNA1 20f
CBNB1 TOPN BNB1 20f
CBNA2 TOPN BNA2 10f
CBNB2 TOPN BNB2 10f
CBN3 TOPN BN3 10f
CBN4 TOPN BN4 10f
CBNT TOPN BNT 10f
.ends cdac
