* Load check of views/sar_core.va: both modules in reset, then one decision of the comparator

* The test compiles the model into sar_core.osdi beside this deck
.param vdd = 1.8

.model block sar_core
.model comparator_va sar_core_comparator

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd / 2}
Vsample sample 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0.5n 20p 20p 8n 16n)
Vclkb clkb 0 pulse({vdd} 0 0.5n 20p 20p 8n 16n)
Vinp inp 0 {vdd / 2 + 0.5m}
Vinn inn 0 {vdd / 2 - 0.5m}

* The block sampling: every bottom plate at VCM through 1 kohm, every control low
Rbpa1 bpa1 vcm 1k
Rbpb1 bpb1 vcm 1k
Rbna1 bna1 vcm 1k
Rbnb1 bnb1 vcm 1k
Rbpa2 bpa2 vcm 1k
Rbpb2 bpb2 vcm 1k
Rbna2 bna2 vcm 1k
Rbnb2 bnb2 vcm 1k
Rbp3 bp3 vcm 1k
Rbn3 bn3 vcm 1k
Rbp4 bp4 vcm 1k
Rbn4 bn4 vcm 1k
Rbp5 bp5 vcm 1k
Rbn5 bn5 vcm 1k
Rbp6 bp6 vcm 1k
Rbn6 bn6 vcm 1k
Rbp7 bp7 vcm 1k
Rbn7 bn7 vcm 1k
Rbp8 bp8 vcm 1k
Rbn8 bn8 vcm 1k
Rbp9 bp9 vcm 1k
Rbn9 bn9 vcm 1k
Rbp10 bp10 vcm 1k
Rbn10 bn10 vcm 1k
Rbpt bpt vcm 1k
Rbnt bnt vcm 1k

* Both modules
Nblock bpa1 bpb1 bna1 bnb1 bpa2 bpb2 bna2 bnb2 bp3 bn3 bp4 bn4 bp5 bn5 bp6 bn6 bp7 bn7 bp8 bn8 bp9
+ bn9 bp10 bn10 bpt bnt vcm vdd sample 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk clkb
+ outp_block outn_block vdd vss block
Ncomparator inp inn clk clkb outp outn vdd vss comparator_va
Cloadp outp vss 10f
Cloadn outn vss 10f

.control
pre_osdi sar_core.osdi
tran 10p 16.4n
meas tran block_p find v(outp_block) at = 15.9n
meas tran block_n find v(outn_block) at = 15.9n
meas tran decided_n find v(outn) at = 7.9n
meas tran kept_p find v(outp) at = 7.9n
meas tran reset_n find v(outn) at = 15.9n
.endc
.end
