* Behavioural stand-in for sar_core
* Linear array, switch drivers behind a resistor of their own, and a comparator whose kick onto the
* top plates is two set ramps through set capacitors.
.param stub_unit = 10f
.param stub_cpar = 370f
.param stub_r_pa1 = 10
.param stub_r_pb1 = 10
.param stub_r_na1 = 10
.param stub_r_nb1 = 10
.param stub_r_pa2 = 10
.param stub_r_pb2 = 10
.param stub_r_na2 = 10
.param stub_r_nb2 = 10
.param stub_r_p3 = 10
.param stub_r_n3 = 10
.param stub_r_p4 = 10
.param stub_r_n4 = 10
.param stub_r_p5 = 10
.param stub_r_n5 = 10
.param stub_r_p6 = 10
.param stub_r_n6 = 10
.param stub_r_p7 = 10
.param stub_r_n7 = 10
.param stub_r_p8 = 10
.param stub_r_n8 = 10
.param stub_r_p9 = 10
.param stub_r_n9 = 10
.param stub_r_p10 = 10
.param stub_r_n10 = 10
.param stub_r_pt = 10
.param stub_r_nt = 10
.param stub_high_pa1 = 1
.param stub_high_pb1 = 1
.param stub_high_na1 = 1
.param stub_high_nb1 = 1
.param stub_high_pa2 = 1
.param stub_high_pb2 = 1
.param stub_high_na2 = 1
.param stub_high_nb2 = 1
.param stub_high_p3 = 1
.param stub_high_n3 = 1
.param stub_high_p4 = 1
.param stub_high_n4 = 1
.param stub_high_p5 = 1
.param stub_high_n5 = 1
.param stub_high_p6 = 1
.param stub_high_n6 = 1
.param stub_high_p7 = 1
.param stub_high_n7 = 1
.param stub_high_p8 = 1
.param stub_high_n8 = 1
.param stub_high_p9 = 1
.param stub_high_n9 = 1
.param stub_high_p10 = 1
.param stub_high_n10 = 1
.param stub_high_pt = 1
.param stub_high_nt = 1
.param stub_decides = 1
.param stub_opens = 1
.param stub_t1 = 1
.param stub_a1 = 0
.param stub_c1p = 1f
.param stub_c1n = 1f
.param stub_e1 = 1n
.param stub_t2 = 1
.param stub_a2 = 0
.param stub_c2p = 1f
.param stub_c2n = 1f
.param stub_e2 = 1n

.subckt sar_core BPA1 BPB1 BNA1 BNB1 BPA2 BPB2 BNA2 BNB2 BP3 BN3 BP4 BN4 BP5 BN5 BP6 BN6 BP7 BN7 BP8 BN8 BP9 BN9 BP10 BN10 BPT BNT
+ VCM VREF SAMPLE
+ DPA1 DPB1 DNA1 DNB1 DPA2 DPB2 DNA2 DNB2 DP3 DN3 DP4 DN4 DP5 DN5 DP6 DN6 DP7 DN7 DP8 DN8 DP9 DN9 DP10 DN10 DPT DNT
+ CLK CLKB OUTP OUTN VDD VSS

* Array and top-plate parasitic
CBPA1 BPA1 topp {128 * stub_unit}
CBPB1 BPB1 topp {128 * stub_unit}
CBNA1 BNA1 topn {128 * stub_unit}
CBNB1 BNB1 topn {128 * stub_unit}
CBPA2 BPA2 topp {68 * stub_unit}
CBPB2 BPB2 topp {68 * stub_unit}
CBNA2 BNA2 topn {68 * stub_unit}
CBNB2 BNB2 topn {68 * stub_unit}
CBP3 BP3 topp {72 * stub_unit}
CBN3 BN3 topn {72 * stub_unit}
CBP4 BP4 topp {38 * stub_unit}
CBN4 BN4 topn {38 * stub_unit}
CBP5 BP5 topp {20 * stub_unit}
CBN5 BN5 topn {20 * stub_unit}
CBP6 BP6 topp {11 * stub_unit}
CBN6 BN6 topn {11 * stub_unit}
CBP7 BP7 topp {6 * stub_unit}
CBN7 BN7 topn {6 * stub_unit}
CBP8 BP8 topp {3 * stub_unit}
CBN8 BN8 topn {3 * stub_unit}
CBP9 BP9 topp {2 * stub_unit}
CBN9 BN9 topn {2 * stub_unit}
CBP10 BP10 topp {1 * stub_unit}
CBN10 BN10 topn {1 * stub_unit}
CBPT BPT topp {1 * stub_unit}
CBNT BNT topn {1 * stub_unit}
Cparp topp VSS {stub_cpar}
Cparn topn VSS {stub_cpar}

* Top-plate switches, closed while SAMPLE is high; stub_opens = 0 keeps them closed
Bhold hold VSS V = {stub_opens} > 0.5 ? v(SAMPLE) / v(VDD) : 1
Stopp topp VCM hold VSS stub_top
Stopn topn VCM hold VSS stub_top
.model stub_top sw vt=0.5 vh=0 ron=100 roff=1e13

* Drivers: the inverse of the control, off while SAMPLE is above a quarter of VDD
Benable enable VSS V = v(SAMPLE) < v(VDD) / 4 ? 1 : 0
Bsrc_pa1 src_pa1 VSS V = {stub_high_pa1} * v(VREF) * (1 - min(max(v(DPA1) / v(VDD), 0), 1))
Rdrv_pa1 src_pa1 out_pa1 {stub_r_pa1}
Sdrv_pa1 out_pa1 BPA1 enable VSS stub_drive
Bsrc_pb1 src_pb1 VSS V = {stub_high_pb1} * v(VREF) * (1 - min(max(v(DPB1) / v(VDD), 0), 1))
Rdrv_pb1 src_pb1 out_pb1 {stub_r_pb1}
Sdrv_pb1 out_pb1 BPB1 enable VSS stub_drive
Bsrc_na1 src_na1 VSS V = {stub_high_na1} * v(VREF) * (1 - min(max(v(DNA1) / v(VDD), 0), 1))
Rdrv_na1 src_na1 out_na1 {stub_r_na1}
Sdrv_na1 out_na1 BNA1 enable VSS stub_drive
Bsrc_nb1 src_nb1 VSS V = {stub_high_nb1} * v(VREF) * (1 - min(max(v(DNB1) / v(VDD), 0), 1))
Rdrv_nb1 src_nb1 out_nb1 {stub_r_nb1}
Sdrv_nb1 out_nb1 BNB1 enable VSS stub_drive
Bsrc_pa2 src_pa2 VSS V = {stub_high_pa2} * v(VREF) * (1 - min(max(v(DPA2) / v(VDD), 0), 1))
Rdrv_pa2 src_pa2 out_pa2 {stub_r_pa2}
Sdrv_pa2 out_pa2 BPA2 enable VSS stub_drive
Bsrc_pb2 src_pb2 VSS V = {stub_high_pb2} * v(VREF) * (1 - min(max(v(DPB2) / v(VDD), 0), 1))
Rdrv_pb2 src_pb2 out_pb2 {stub_r_pb2}
Sdrv_pb2 out_pb2 BPB2 enable VSS stub_drive
Bsrc_na2 src_na2 VSS V = {stub_high_na2} * v(VREF) * (1 - min(max(v(DNA2) / v(VDD), 0), 1))
Rdrv_na2 src_na2 out_na2 {stub_r_na2}
Sdrv_na2 out_na2 BNA2 enable VSS stub_drive
Bsrc_nb2 src_nb2 VSS V = {stub_high_nb2} * v(VREF) * (1 - min(max(v(DNB2) / v(VDD), 0), 1))
Rdrv_nb2 src_nb2 out_nb2 {stub_r_nb2}
Sdrv_nb2 out_nb2 BNB2 enable VSS stub_drive
Bsrc_p3 src_p3 VSS V = {stub_high_p3} * v(VREF) * (1 - min(max(v(DP3) / v(VDD), 0), 1))
Rdrv_p3 src_p3 out_p3 {stub_r_p3}
Sdrv_p3 out_p3 BP3 enable VSS stub_drive
Bsrc_n3 src_n3 VSS V = {stub_high_n3} * v(VREF) * (1 - min(max(v(DN3) / v(VDD), 0), 1))
Rdrv_n3 src_n3 out_n3 {stub_r_n3}
Sdrv_n3 out_n3 BN3 enable VSS stub_drive
Bsrc_p4 src_p4 VSS V = {stub_high_p4} * v(VREF) * (1 - min(max(v(DP4) / v(VDD), 0), 1))
Rdrv_p4 src_p4 out_p4 {stub_r_p4}
Sdrv_p4 out_p4 BP4 enable VSS stub_drive
Bsrc_n4 src_n4 VSS V = {stub_high_n4} * v(VREF) * (1 - min(max(v(DN4) / v(VDD), 0), 1))
Rdrv_n4 src_n4 out_n4 {stub_r_n4}
Sdrv_n4 out_n4 BN4 enable VSS stub_drive
Bsrc_p5 src_p5 VSS V = {stub_high_p5} * v(VREF) * (1 - min(max(v(DP5) / v(VDD), 0), 1))
Rdrv_p5 src_p5 out_p5 {stub_r_p5}
Sdrv_p5 out_p5 BP5 enable VSS stub_drive
Bsrc_n5 src_n5 VSS V = {stub_high_n5} * v(VREF) * (1 - min(max(v(DN5) / v(VDD), 0), 1))
Rdrv_n5 src_n5 out_n5 {stub_r_n5}
Sdrv_n5 out_n5 BN5 enable VSS stub_drive
Bsrc_p6 src_p6 VSS V = {stub_high_p6} * v(VREF) * (1 - min(max(v(DP6) / v(VDD), 0), 1))
Rdrv_p6 src_p6 out_p6 {stub_r_p6}
Sdrv_p6 out_p6 BP6 enable VSS stub_drive
Bsrc_n6 src_n6 VSS V = {stub_high_n6} * v(VREF) * (1 - min(max(v(DN6) / v(VDD), 0), 1))
Rdrv_n6 src_n6 out_n6 {stub_r_n6}
Sdrv_n6 out_n6 BN6 enable VSS stub_drive
Bsrc_p7 src_p7 VSS V = {stub_high_p7} * v(VREF) * (1 - min(max(v(DP7) / v(VDD), 0), 1))
Rdrv_p7 src_p7 out_p7 {stub_r_p7}
Sdrv_p7 out_p7 BP7 enable VSS stub_drive
Bsrc_n7 src_n7 VSS V = {stub_high_n7} * v(VREF) * (1 - min(max(v(DN7) / v(VDD), 0), 1))
Rdrv_n7 src_n7 out_n7 {stub_r_n7}
Sdrv_n7 out_n7 BN7 enable VSS stub_drive
Bsrc_p8 src_p8 VSS V = {stub_high_p8} * v(VREF) * (1 - min(max(v(DP8) / v(VDD), 0), 1))
Rdrv_p8 src_p8 out_p8 {stub_r_p8}
Sdrv_p8 out_p8 BP8 enable VSS stub_drive
Bsrc_n8 src_n8 VSS V = {stub_high_n8} * v(VREF) * (1 - min(max(v(DN8) / v(VDD), 0), 1))
Rdrv_n8 src_n8 out_n8 {stub_r_n8}
Sdrv_n8 out_n8 BN8 enable VSS stub_drive
Bsrc_p9 src_p9 VSS V = {stub_high_p9} * v(VREF) * (1 - min(max(v(DP9) / v(VDD), 0), 1))
Rdrv_p9 src_p9 out_p9 {stub_r_p9}
Sdrv_p9 out_p9 BP9 enable VSS stub_drive
Bsrc_n9 src_n9 VSS V = {stub_high_n9} * v(VREF) * (1 - min(max(v(DN9) / v(VDD), 0), 1))
Rdrv_n9 src_n9 out_n9 {stub_r_n9}
Sdrv_n9 out_n9 BN9 enable VSS stub_drive
Bsrc_p10 src_p10 VSS V = {stub_high_p10} * v(VREF) * (1 - min(max(v(DP10) / v(VDD), 0), 1))
Rdrv_p10 src_p10 out_p10 {stub_r_p10}
Sdrv_p10 out_p10 BP10 enable VSS stub_drive
Bsrc_n10 src_n10 VSS V = {stub_high_n10} * v(VREF) * (1 - min(max(v(DN10) / v(VDD), 0), 1))
Rdrv_n10 src_n10 out_n10 {stub_r_n10}
Sdrv_n10 out_n10 BN10 enable VSS stub_drive
Bsrc_pt src_pt VSS V = {stub_high_pt} * v(VREF) * (1 - min(max(v(DPT) / v(VDD), 0), 1))
Rdrv_pt src_pt out_pt {stub_r_pt}
Sdrv_pt out_pt BPT enable VSS stub_drive
Bsrc_nt src_nt VSS V = {stub_high_nt} * v(VREF) * (1 - min(max(v(DNT) / v(VDD), 0), 1))
Rdrv_nt src_nt out_nt {stub_r_nt}
Sdrv_nt out_nt BNT enable VSS stub_drive
.model stub_drive sw vt=0.5 vh=0 ron=1m roff=1e13

* Comparator: while CLK is high, OUTP falls when TOPP is below TOPN and OUTN otherwise;
* stub_decides = 0 lets neither fall and 2 both
Bclk on VSS V = min(max(v(CLK) / v(VDD), 0), 1)
Bfallp fallp VSS V = {stub_decides} > 1.5 ? 1 : ({stub_decides} > 0.5 ? (v(topp) < v(topn) ? 1 : 0) : 0)
Bfalln falln VSS V = {stub_decides} > 1.5 ? 1 : ({stub_decides} > 0.5 ? (v(topp) < v(topn) ? 0 : 1) : 0)
BOUTP OUTP VSS V = v(VDD) * (1 - v(on) * v(fallp))
BOUTN OUTN VSS V = v(VDD) * (1 - v(on) * v(falln))

* Kick: two ramps of set height, start and length, each through its own capacitor to each top plate
Vkick1 kick1 VSS pwl(0 0 {stub_t1} 0 {stub_t1 + stub_e1} {stub_a1})
Ck1p kick1 topp {stub_c1p}
Ck1n kick1 topn {stub_c1n}
Vkick2 kick2 VSS pwl(0 0 {stub_t2} 0 {stub_t2 + stub_e2} {stub_a2})
Ck2p kick2 topp {stub_c2p}
Ck2n kick2 topn {stub_c2n}
.ends
