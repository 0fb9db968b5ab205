* One conversion of sar_core with the SAR logic under d_cosim

* cadris carry puts the run's models and netlist in place of these two, in a folder for each conversion
.include header.spice
.include cells.spice

* Gear integration, because the trapezoidal rule rings on stiff driver nodes
.option method=gear

* Differential input (V)
.param vin = 0

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vdd}
Vcm vcm 0 {vdd / 2}

* SAR clock of 16 ns; the first rising edge at 8 ns, the logic's reset before it
Vclk clk 0 pulse(0 {vdd} 8n 20p 20p 7.98n 16n)
Vclkb clkb 0 pulse({vdd} 0 8n 20p 20p 7.98n 16n)
Vrst rst 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)

* Ideal input sampling switches of the bench, standing in for the converter's own. While SAMPLE is
* high they put the input on the bottom plates differentially around VDD/2, as the behavioural loop
* samples it. They open at 32 ns, before the logic lowers SAMPLE after that clock edge, so the plates
* hold the input when the top-plate switches open.
Vinp inp 0 {vdd / 2 + vin / 2}
Vinn inn 0 {vdd / 2 - vin / 2}
Vtrack track 0 pwl(0 1 31.9n 1 32n 0)
.model track_switch sw vt=0.5 vh=0 ron=1m roff=1e12
Spa1 inp bpa1 track 0 track_switch
Spb1 inp bpb1 track 0 track_switch
Sna1 inn bna1 track 0 track_switch
Snb1 inn bnb1 track 0 track_switch
Spa2 inp bpa2 track 0 track_switch
Spb2 inp bpb2 track 0 track_switch
Sna2 inn bna2 track 0 track_switch
Snb2 inn bnb2 track 0 track_switch
Sp3 inp bp3 track 0 track_switch
Sn3 inn bn3 track 0 track_switch
Sp4 inp bp4 track 0 track_switch
Sn4 inn bn4 track 0 track_switch
Sp5 inp bp5 track 0 track_switch
Sn5 inn bn5 track 0 track_switch
Sp6 inp bp6 track 0 track_switch
Sn6 inn bn6 track 0 track_switch
Sp7 inp bp7 track 0 track_switch
Sn7 inn bn7 track 0 track_switch
Sp8 inp bp8 track 0 track_switch
Sn8 inn bn8 track 0 track_switch
Sp9 inp bp9 track 0 track_switch
Sn9 inn bn9 track 0 track_switch
Sp10 inp bp10 track 0 track_switch
Sn10 inn bn10 track 0 track_switch
Spt inp bpt track 0 track_switch
Snt inn bnt track 0 track_switch

* SAR logic (rtl/sar_logic.v) under Icarus. The bridges switch at VDD/2 and drive 0 or VDD with
* 100 ps edges. The input bridge's 0.1 ns and the logic's 0.8 ns give the logic's delay of about
* 1 ns. ngspice lowers the case of a path in sim_args, so the module keeps a lower-case name.
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-10 fall_delay=1e-10
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1e-10 t_fall=1e-10
.model logic d_cosim simulation="ivlng" sim_args=["sar_logic.vvp"] delay=8e-10
Ainputs [clk rst outp outn] [clk_d rst_d outp_d outn_d] to_logic
Alogic [clk_d rst_d outp_d outn_d]
+ [sample_d dpa1_d dpb1_d dna1_d dnb1_d dpa2_d dpb2_d dna2_d dnb2_d dp3_d dn3_d dp4_d dn4_d dp5_d dn5_d
+ dp6_d dn6_d dp7_d dn7_d dp8_d dn8_d dp9_d dn9_d dp10_d dn10_d dpt_d dnt_d
+ d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d done_d flag3_d flag2_d flag1_d flag0_d] logic
Aoutputs [sample_d dpa1_d dpb1_d dna1_d dnb1_d dpa2_d dpb2_d dna2_d dnb2_d dp3_d dn3_d dp4_d dn4_d dp5_d dn5_d
+ dp6_d dn6_d dp7_d dn7_d dp8_d dn8_d dp9_d dn9_d dp10_d dn10_d dpt_d dnt_d
+ d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d done_d flag3_d flag2_d flag1_d flag0_d]
+ [sample dpa1 dpb1 dna1 dnb1 dpa2 dpb2 dna2 dnb2 dp3 dn3 dp4 dn4 dp5 dn5
+ dp6 dn6 dp7 dn7 dp8 dn8 dp9 dn9 dp10 dn10 dpt dnt
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 done flag3 flag2 flag1 flag0] from_logic

Xdut bpa1 bpb1 bna1 bnb1 bpa2 bpb2 bna2 bnb2 bp3 bn3 bp4 bn4 bp5 bn5 bp6 bn6 bp7 bn7 bp8 bn8 bp9 bn9 bp10 bn10 bpt bnt
+ vcm vref sample
+ dpa1 dpb1 dna1 dnb1 dpa2 dpb2 dna2 dnb2 dp3 dn3 dp4 dn4 dp5 dn5 dp6 dn6 dp7 dn7 dp8 dn8 dp9 dn9 dp10 dn10 dpt dnt
+ clk clkb outp outn vdd vss sar_core

* Load of a logic gate and its wire on each output
Cloadp outp vss 10f
Cloadn outn vss 10f

.control
set norefvalue
set wr_singlescale
set wr_vecnames
option numdgt=12

* Thirteen periods from the first falling edge after reset: DONE rises at about 209 ns
tran 10p 212n 0 100p

* Read the decisions and the count of defaults 1 ns after DONE rises. Without DONE every measure
* below fails, and the conversion gives no code.
let half = v(vdd)[0] / 2
meas tran t_done when v(done)=$&half rise=1
let t_read = t_done + 1n
meas tran decision1 find v(d1) at=t_read
meas tran decision2 find v(d2) at=t_read
meas tran decision3 find v(d3) at=t_read
meas tran decision4 find v(d4) at=t_read
meas tran decision5 find v(d5) at=t_read
meas tran decision6 find v(d6) at=t_read
meas tran decision7 find v(d7) at=t_read
meas tran decision8 find v(d8) at=t_read
meas tran decision9 find v(d9) at=t_read
meas tran decision10 find v(d10) at=t_read
meas tran decision11 find v(d11) at=t_read
meas tran defaults3 find v(flag3) at=t_read
meas tran defaults2 find v(flag2) at=t_read
meas tran defaults1 find v(flag1) at=t_read
meas tran defaults0 find v(flag0) at=t_read

* Keep the clock, the comparator, SAMPLE and every control for the timing check
wrdata waves.txt v(clk) v(track) v(sample) v(outp) v(outn) v(done)
+ v(dpa1) v(dpb1) v(dna1) v(dnb1) v(dpa2) v(dpb2) v(dna2) v(dnb2) v(dp3) v(dn3) v(dp4) v(dn4) v(dp5) v(dn5)
+ v(dp6) v(dn6) v(dp7) v(dn7) v(dp8) v(dn8) v(dp9) v(dn9) v(dp10) v(dn10) v(dpt) v(dnt)
.endc
.end
