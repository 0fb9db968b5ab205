* Three conversions of sar_core with the SAR logic under d_cosim, right after the supplies ramp up

* The startup command puts the run's models and netlist in place of these two
.include header.spice
.include cells.spice

* Gear integration, because the trapezoidal rule rings on stiff driver nodes
.option method=gear

* Differential inputs of the three conversions (V)
.param vin1 = 0
.param vin2 = 0
.param vin3 = 0

* Supply ramp from 0 V
.param ramp = 400n

* Sequence timing
* Reset ends 3 ns after the falling CLK edge that lies three periods past the first one at or after
* the end of the ramp. Counted from that edge (start), SAMPLE falls after 32 ns, 240 ns and 448 ns and
* DONE rises after 208 ns, 416 ns and 624 ns, each about 1 ns later through the logic's delay.
.param start = {16n * (floor(ramp / 16n - 1e-6) + 4)}
.param release = {start + 3n}
.param step2 = {start + 50n}
.param step3 = {start + 258n}
.param finish = {start + 628n}
.csparam half = {vdd / 2}
.csparam step2 = {step2}
.csparam step3 = {step3}
.csparam finish = {finish}

* Ideal supplies, reference and common mode, ramping together
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vss vss 0 0
Vref vref 0 pwl(0 0 {ramp} {vdd})
Bcm vcm 0 V = v(vdd) / 2

* SAR clock of 16 ns from t = 0 at the level of VDD; the first rising edge at 8 ns
Vclk_unit clk_unit 0 pulse(0 1 8n 20p 20p 7.98n 16n)
Vclkb_unit clkb_unit 0 pulse(1 0 8n 20p 20p 7.98n 16n)
Bclk clk 0 V = v(vdd) * v(clk_unit)
Bclkb clkb 0 V = v(vdd) * v(clkb_unit)

* Reset at the level of VDD until release
Vrst_unit rst_unit 0 pwl(0 1 {release} 1 {release + 100p} 0)
Brst rst 0 V = v(vdd) * v(rst_unit)

* Input of each conversion, stepped one period after the SAMPLE fall of the conversion before
Vin vin 0 pwl(0 {vin1} {step2} {vin1} {step2 + 100p} {vin2} {step3} {vin2} {step3 + 100p} {vin3})

* Ideal input sampling switches of the bench, closed while SAMPLE is above VCM. They put the input
* on the bottom plates differentially around VDD/2, as the behavioural loop samples it. The input is
* scaled with VDD during the ramp to keep the plates below the supply, and is exact once VDD is up.
Binp inp 0 V = v(vcm) * (1 + v(vin) / {vdd})
Binn inn 0 V = v(vcm) * (1 - v(vin) / {vdd})
.model sample_switch sw vt=0 vh=0 ron=1m roff=1e12
Spa1 inp bpa1 sample vcm sample_switch
Spb1 inp bpb1 sample vcm sample_switch
Sna1 inn bna1 sample vcm sample_switch
Snb1 inn bnb1 sample vcm sample_switch
Spa2 inp bpa2 sample vcm sample_switch
Spb2 inp bpb2 sample vcm sample_switch
Sna2 inn bna2 sample vcm sample_switch
Snb2 inn bnb2 sample vcm sample_switch
Sp3 inp bp3 sample vcm sample_switch
Sn3 inn bn3 sample vcm sample_switch
Sp4 inp bp4 sample vcm sample_switch
Sn4 inn bn4 sample vcm sample_switch
Sp5 inp bp5 sample vcm sample_switch
Sn5 inn bn5 sample vcm sample_switch
Sp6 inp bp6 sample vcm sample_switch
Sn6 inn bn6 sample vcm sample_switch
Sp7 inp bp7 sample vcm sample_switch
Sn7 inn bn7 sample vcm sample_switch
Sp8 inp bp8 sample vcm sample_switch
Sn8 inn bn8 sample vcm sample_switch
Sp9 inp bp9 sample vcm sample_switch
Sn9 inn bn9 sample vcm sample_switch
Sp10 inp bp10 sample vcm sample_switch
Sn10 inn bn10 sample vcm sample_switch
Spt inp bpt sample vcm sample_switch
Snt inn bnt sample vcm sample_switch

* SAR logic (rtl/sar_logic.v) under Icarus. The input bridges switch at half the final VDD, so the
* logic sees no edge until VDD is past half its value. The output bridges drive 0 or 1 V, and each
* B-source below scales that by VDD, so the logic's outputs follow the ramp as those of gates on the
* same supply would. The input bridge's 0.1 ns and the logic's 0.8 ns give the logic's delay of about
* 1 ns. ngspice lowers the case of a path in sim_args, so the module keeps a lower-case name.
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-10 fall_delay=1e-10
.model from_logic dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1e-10 t_fall=1e-10
.model logic d_cosim simulation="ivlng" sim_args=["sar_logic.vvp"] delay=8e-10
Ainputs [clk rst outp outn] [clk_d rst_d outp_d outn_d] to_logic
Alogic [clk_d rst_d outp_d outn_d]
+ [sample_d dpa1_d dpb1_d dna1_d dnb1_d dpa2_d dpb2_d dna2_d dnb2_d dp3_d dn3_d dp4_d dn4_d dp5_d dn5_d
+ dp6_d dn6_d dp7_d dn7_d dp8_d dn8_d dp9_d dn9_d dp10_d dn10_d dpt_d dnt_d
+ d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d done_d flag3_d flag2_d flag1_d flag0_d] logic
Aoutputs [sample_d dpa1_d dpb1_d dna1_d dnb1_d dpa2_d dpb2_d dna2_d dnb2_d dp3_d dn3_d dp4_d dn4_d dp5_d dn5_d
+ dp6_d dn6_d dp7_d dn7_d dp8_d dn8_d dp9_d dn9_d dp10_d dn10_d dpt_d dnt_d
+ d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d done_d flag3_d flag2_d flag1_d flag0_d]
+ [sample_u dpa1_u dpb1_u dna1_u dnb1_u dpa2_u dpb2_u dna2_u dnb2_u dp3_u dn3_u dp4_u dn4_u dp5_u dn5_u
+ dp6_u dn6_u dp7_u dn7_u dp8_u dn8_u dp9_u dn9_u dp10_u dn10_u dpt_u dnt_u
+ d1_u d2_u d3_u d4_u d5_u d6_u d7_u d8_u d9_u d10_u d11_u done_u flag3_u flag2_u flag1_u flag0_u] from_logic

* Logic outputs at the level of VDD
Bsample sample 0 V = v(vdd) * v(sample_u)
Bdpa1 dpa1 0 V = v(vdd) * v(dpa1_u)
Bdpb1 dpb1 0 V = v(vdd) * v(dpb1_u)
Bdna1 dna1 0 V = v(vdd) * v(dna1_u)
Bdnb1 dnb1 0 V = v(vdd) * v(dnb1_u)
Bdpa2 dpa2 0 V = v(vdd) * v(dpa2_u)
Bdpb2 dpb2 0 V = v(vdd) * v(dpb2_u)
Bdna2 dna2 0 V = v(vdd) * v(dna2_u)
Bdnb2 dnb2 0 V = v(vdd) * v(dnb2_u)
Bdp3 dp3 0 V = v(vdd) * v(dp3_u)
Bdn3 dn3 0 V = v(vdd) * v(dn3_u)
Bdp4 dp4 0 V = v(vdd) * v(dp4_u)
Bdn4 dn4 0 V = v(vdd) * v(dn4_u)
Bdp5 dp5 0 V = v(vdd) * v(dp5_u)
Bdn5 dn5 0 V = v(vdd) * v(dn5_u)
Bdp6 dp6 0 V = v(vdd) * v(dp6_u)
Bdn6 dn6 0 V = v(vdd) * v(dn6_u)
Bdp7 dp7 0 V = v(vdd) * v(dp7_u)
Bdn7 dn7 0 V = v(vdd) * v(dn7_u)
Bdp8 dp8 0 V = v(vdd) * v(dp8_u)
Bdn8 dn8 0 V = v(vdd) * v(dn8_u)
Bdp9 dp9 0 V = v(vdd) * v(dp9_u)
Bdn9 dn9 0 V = v(vdd) * v(dn9_u)
Bdp10 dp10 0 V = v(vdd) * v(dp10_u)
Bdn10 dn10 0 V = v(vdd) * v(dn10_u)
Bdpt dpt 0 V = v(vdd) * v(dpt_u)
Bdnt dnt 0 V = v(vdd) * v(dnt_u)
Bd1 d1 0 V = v(vdd) * v(d1_u)
Bd2 d2 0 V = v(vdd) * v(d2_u)
Bd3 d3 0 V = v(vdd) * v(d3_u)
Bd4 d4 0 V = v(vdd) * v(d4_u)
Bd5 d5 0 V = v(vdd) * v(d5_u)
Bd6 d6 0 V = v(vdd) * v(d6_u)
Bd7 d7 0 V = v(vdd) * v(d7_u)
Bd8 d8 0 V = v(vdd) * v(d8_u)
Bd9 d9 0 V = v(vdd) * v(d9_u)
Bd10 d10 0 V = v(vdd) * v(d10_u)
Bd11 d11 0 V = v(vdd) * v(d11_u)
Bdone done 0 V = v(vdd) * v(done_u)
Bflag3 flag3 0 V = v(vdd) * v(flag3_u)
Bflag2 flag2 0 V = v(vdd) * v(flag2_u)
Bflag1 flag1 0 V = v(vdd) * v(flag1_u)
Bflag0 flag0 0 V = v(vdd) * v(flag0_u)

Xdut bpa1 bpb1 bna1 bnb1 bpa2 bpb2 bna2 bnb2 bp3 bn3 bp4 bn4 bp5 bn5 bp6 bn6 bp7 bn7 bp8 bn8 bp9 bn9 bp10 bn10 bpt bnt
+ vcm vref sample
+ dpa1 dpb1 dna1 dnb1 dpa2 dpb2 dna2 dnb2 dp3 dn3 dp4 dn4 dp5 dn5 dp6 dn6 dp7 dn7 dp8 dn8 dp9 dn9 dp10 dn10 dpt dnt
+ clk clkb outp outn vdd vss sar_core

* Load of a logic gate and its wire on each output
Cloadp outp vss 10f
Cloadn outn vss 10f

.control
set norefvalue
option numdgt=12

tran 10p $&finish 0 100p

* Print the input steps so that the command can place them against SAMPLE
print step2 step3

* Read each conversion 1 ns after its rise of DONE. A DONE that rises fewer than three times leaves
* the later measures failed, and those conversions give no code.
foreach k 1 2 3
  meas tran t_sample_$k when v(sample)=$&half fall=$k
  meas tran t_done_$k when v(done)=$&half rise=$k
  let t_read_$k = t_done_$k + 1n
  meas tran decision1_$k find v(d1) at=t_read_$k
  meas tran decision2_$k find v(d2) at=t_read_$k
  meas tran decision3_$k find v(d3) at=t_read_$k
  meas tran decision4_$k find v(d4) at=t_read_$k
  meas tran decision5_$k find v(d5) at=t_read_$k
  meas tran decision6_$k find v(d6) at=t_read_$k
  meas tran decision7_$k find v(d7) at=t_read_$k
  meas tran decision8_$k find v(d8) at=t_read_$k
  meas tran decision9_$k find v(d9) at=t_read_$k
  meas tran decision10_$k find v(d10) at=t_read_$k
  meas tran decision11_$k find v(d11) at=t_read_$k
  meas tran defaults3_$k find v(flag3) at=t_read_$k
  meas tran defaults2_$k find v(flag2) at=t_read_$k
  meas tran defaults1_$k find v(flag1) at=t_read_$k
  meas tran defaults0_$k find v(flag0) at=t_read_$k
end
.endc
.end
