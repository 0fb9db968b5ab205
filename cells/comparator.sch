v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Double-tail comparator. Written by cadris schematic from cells/comparator.sizes.json.} -40 -220 0 0 0.4 0.4 {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -80 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=CLK}
C {ipin.sym} -200 0 0 0 {name=p4 lab=CLKB}
C {opin.sym} -200 40 0 0 {name=p5 lab=OUTP}
C {opin.sym} -200 80 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -200 120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 120 -60 0 0 {name=Mpre1
W=3
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 140 -90 0 1 {name=l_Mpre1_t lab=VDD}
C {lab_pin.sym} 140 -30 0 1 {name=l_Mpre1_b lab=fp}
C {lab_pin.sym} 100 -60 0 0 {name=l_Mpre1_g lab=CLK}
C {lab_pin.sym} 140 -60 0 1 {name=l_Mpre1_x lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 -60 0 0 {name=Mpre2
W=3
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 -90 0 1 {name=l_Mpre2_t lab=VDD}
C {lab_pin.sym} 380 -30 0 1 {name=l_Mpre2_b lab=fn}
C {lab_pin.sym} 340 -60 0 0 {name=l_Mpre2_g lab=CLK}
C {lab_pin.sym} 380 -60 0 1 {name=l_Mpre2_x lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 100 0 0 {name=Min1
W=32
L=0.5
nf=4
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 140 70 0 1 {name=l_Min1_t lab=fp}
C {lab_pin.sym} 140 130 0 1 {name=l_Min1_b lab=tail}
C {lab_pin.sym} 100 100 0 0 {name=l_Min1_g lab=INP}
C {lab_pin.sym} 140 100 0 1 {name=l_Min1_x lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 100 0 0 {name=Min2
W=32
L=0.5
nf=4
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 70 0 1 {name=l_Min2_t lab=fn}
C {lab_pin.sym} 380 130 0 1 {name=l_Min2_b lab=tail}
C {lab_pin.sym} 340 100 0 0 {name=l_Min2_g lab=INN}
C {lab_pin.sym} 380 100 0 1 {name=l_Min2_x lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 260 0 0 {name=Mtail
W=2.5
L=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 140 230 0 1 {name=l_Mtail_t lab=tail}
C {lab_pin.sym} 140 290 0 1 {name=l_Mtail_b lab=VSS}
C {lab_pin.sym} 100 260 0 0 {name=l_Mtail_g lab=CLK}
C {lab_pin.sym} 140 260 0 1 {name=l_Mtail_x lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=Mltail
W=3
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -90 0 1 {name=l_Mltail_t lab=VDD}
C {lab_pin.sym} 620 -30 0 1 {name=l_Mltail_b lab=ltail}
C {lab_pin.sym} 580 -60 0 0 {name=l_Mltail_g lab=CLKB}
C {lab_pin.sym} 620 -60 0 1 {name=l_Mltail_x lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=Mlatp1
W=4
L=0.18
nf=2
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 1 {name=l_Mlatp1_t lab=ltail}
C {lab_pin.sym} 620 130 0 1 {name=l_Mlatp1_b lab=latn}
C {lab_pin.sym} 580 100 0 0 {name=l_Mlatp1_g lab=latp}
C {lab_pin.sym} 620 100 0 1 {name=l_Mlatp1_x lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 100 0 0 {name=Mlatp2
W=4
L=0.18
nf=2
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 70 0 1 {name=l_Mlatp2_t lab=ltail}
C {lab_pin.sym} 860 130 0 1 {name=l_Mlatp2_b lab=latp}
C {lab_pin.sym} 820 100 0 0 {name=l_Mlatp2_g lab=latn}
C {lab_pin.sym} 860 100 0 1 {name=l_Mlatp2_x lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=Mlatn1
W=1
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 1 {name=l_Mlatn1_t lab=latn}
C {lab_pin.sym} 620 290 0 1 {name=l_Mlatn1_b lab=VSS}
C {lab_pin.sym} 580 260 0 0 {name=l_Mlatn1_g lab=latp}
C {lab_pin.sym} 620 260 0 1 {name=l_Mlatn1_x lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=Mlatn2
W=1
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 230 0 1 {name=l_Mlatn2_t lab=latp}
C {lab_pin.sym} 860 290 0 1 {name=l_Mlatn2_b lab=VSS}
C {lab_pin.sym} 820 260 0 0 {name=l_Mlatn2_g lab=latn}
C {lab_pin.sym} 860 260 0 1 {name=l_Mlatn2_x lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=Mmid1
W=6
L=0.5
nf=2
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 390 0 1 {name=l_Mmid1_t lab=latn}
C {lab_pin.sym} 620 450 0 1 {name=l_Mmid1_b lab=VSS}
C {lab_pin.sym} 580 420 0 0 {name=l_Mmid1_g lab=fp}
C {lab_pin.sym} 620 420 0 1 {name=l_Mmid1_x lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 420 0 0 {name=Mmid2
W=6
L=0.5
nf=2
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 390 0 1 {name=l_Mmid2_t lab=latp}
C {lab_pin.sym} 860 450 0 1 {name=l_Mmid2_b lab=VSS}
C {lab_pin.sym} 820 420 0 0 {name=l_Mmid2_g lab=fn}
C {lab_pin.sym} 860 420 0 1 {name=l_Mmid2_x lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 100 0 0 {name=Minvp1
W=1
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 70 0 1 {name=l_Minvp1_t lab=VDD}
C {lab_pin.sym} 1100 130 0 1 {name=l_Minvp1_b lab=OUTN}
C {lab_pin.sym} 1060 100 0 0 {name=l_Minvp1_g lab=latn}
C {lab_pin.sym} 1100 100 0 1 {name=l_Minvp1_x lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 260 0 0 {name=Minvn1
W=0.5
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 230 0 1 {name=l_Minvn1_t lab=OUTN}
C {lab_pin.sym} 1100 290 0 1 {name=l_Minvn1_b lab=VSS}
C {lab_pin.sym} 1060 260 0 0 {name=l_Minvn1_g lab=latn}
C {lab_pin.sym} 1100 260 0 1 {name=l_Minvn1_x lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 100 0 0 {name=Minvp2
W=1
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1340 70 0 1 {name=l_Minvp2_t lab=VDD}
C {lab_pin.sym} 1340 130 0 1 {name=l_Minvp2_b lab=OUTP}
C {lab_pin.sym} 1300 100 0 0 {name=l_Minvp2_g lab=latp}
C {lab_pin.sym} 1340 100 0 1 {name=l_Minvp2_x lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 260 0 0 {name=Minvn2
W=0.5
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1340 230 0 1 {name=l_Minvn2_t lab=OUTP}
C {lab_pin.sym} 1340 290 0 1 {name=l_Minvn2_b lab=VSS}
C {lab_pin.sym} 1300 260 0 0 {name=l_Minvn2_g lab=latp}
C {lab_pin.sym} 1340 260 0 1 {name=l_Minvn2_x lab=VSS}
