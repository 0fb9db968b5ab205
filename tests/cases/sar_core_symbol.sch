v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test case of views/sar_core.sym: every pin on a port of its own name} -160 -420 0 0 0.4 0.4 {}
C {sar_core.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 180 -260 2 0 {name=p1 lab=BPA1}
C {iopin.sym} 180 -240 2 0 {name=p2 lab=BPB1}
C {iopin.sym} 180 -220 2 0 {name=p3 lab=BNA1}
C {iopin.sym} 180 -200 2 0 {name=p4 lab=BNB1}
C {iopin.sym} 180 -180 2 0 {name=p5 lab=BPA2}
C {iopin.sym} 180 -160 2 0 {name=p6 lab=BPB2}
C {iopin.sym} 180 -140 2 0 {name=p7 lab=BNA2}
C {iopin.sym} 180 -120 2 0 {name=p8 lab=BNB2}
C {iopin.sym} 180 -100 2 0 {name=p9 lab=BP3}
C {iopin.sym} 180 -80 2 0 {name=p10 lab=BN3}
C {iopin.sym} 180 -60 2 0 {name=p11 lab=BP4}
C {iopin.sym} 180 -40 2 0 {name=p12 lab=BN4}
C {iopin.sym} 180 -20 2 0 {name=p13 lab=BP5}
C {iopin.sym} 180 0 2 0 {name=p14 lab=BN5}
C {iopin.sym} 180 20 2 0 {name=p15 lab=BP6}
C {iopin.sym} 180 40 2 0 {name=p16 lab=BN6}
C {iopin.sym} 180 60 2 0 {name=p17 lab=BP7}
C {iopin.sym} 180 80 2 0 {name=p18 lab=BN7}
C {iopin.sym} 180 100 2 0 {name=p19 lab=BP8}
C {iopin.sym} 180 120 2 0 {name=p20 lab=BN8}
C {iopin.sym} 180 140 2 0 {name=p21 lab=BP9}
C {iopin.sym} 180 160 2 0 {name=p22 lab=BN9}
C {iopin.sym} 180 180 2 0 {name=p23 lab=BP10}
C {iopin.sym} 180 200 2 0 {name=p24 lab=BN10}
C {iopin.sym} 180 220 2 0 {name=p25 lab=BPT}
C {iopin.sym} 180 240 2 0 {name=p26 lab=BNT}
C {ipin.sym} -180 -300 0 0 {name=p27 lab=VCM}
C {ipin.sym} -180 -280 0 0 {name=p28 lab=VREF}
C {ipin.sym} -180 -260 0 0 {name=p29 lab=SAMPLE}
C {ipin.sym} -180 -240 0 0 {name=p30 lab=DPA1}
C {ipin.sym} -180 -220 0 0 {name=p31 lab=DPB1}
C {ipin.sym} -180 -200 0 0 {name=p32 lab=DNA1}
C {ipin.sym} -180 -180 0 0 {name=p33 lab=DNB1}
C {ipin.sym} -180 -160 0 0 {name=p34 lab=DPA2}
C {ipin.sym} -180 -140 0 0 {name=p35 lab=DPB2}
C {ipin.sym} -180 -120 0 0 {name=p36 lab=DNA2}
C {ipin.sym} -180 -100 0 0 {name=p37 lab=DNB2}
C {ipin.sym} -180 -80 0 0 {name=p38 lab=DP3}
C {ipin.sym} -180 -60 0 0 {name=p39 lab=DN3}
C {ipin.sym} -180 -40 0 0 {name=p40 lab=DP4}
C {ipin.sym} -180 -20 0 0 {name=p41 lab=DN4}
C {ipin.sym} -180 0 0 0 {name=p42 lab=DP5}
C {ipin.sym} -180 20 0 0 {name=p43 lab=DN5}
C {ipin.sym} -180 40 0 0 {name=p44 lab=DP6}
C {ipin.sym} -180 60 0 0 {name=p45 lab=DN6}
C {ipin.sym} -180 80 0 0 {name=p46 lab=DP7}
C {ipin.sym} -180 100 0 0 {name=p47 lab=DN7}
C {ipin.sym} -180 120 0 0 {name=p48 lab=DP8}
C {ipin.sym} -180 140 0 0 {name=p49 lab=DN8}
C {ipin.sym} -180 160 0 0 {name=p50 lab=DP9}
C {ipin.sym} -180 180 0 0 {name=p51 lab=DN9}
C {ipin.sym} -180 200 0 0 {name=p52 lab=DP10}
C {ipin.sym} -180 220 0 0 {name=p53 lab=DN10}
C {ipin.sym} -180 240 0 0 {name=p54 lab=DPT}
C {ipin.sym} -180 260 0 0 {name=p55 lab=DNT}
C {ipin.sym} -180 280 0 0 {name=p56 lab=CLK}
C {ipin.sym} -180 300 0 0 {name=p57 lab=CLKB}
C {opin.sym} 180 -300 0 0 {name=p58 lab=OUTP}
C {opin.sym} 180 -280 0 0 {name=p59 lab=OUTN}
C {iopin.sym} 0 -340 0 0 {name=p60 lab=VDD}
C {iopin.sym} 0 340 0 0 {name=p61 lab=VSS}
