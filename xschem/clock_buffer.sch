v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -480 -400 1800 -400 {}
T {clock_buffer.sch    two-stage clock buffer to the cell flops} -480 -390 0 0 0.4 0.4 {}
L 4 -480 -350 1800 -350 {}
C {iopin.sym} -440 -300 0 0 {name=p_avdd lab=AVDD}
C {iopin.sym} -440 -260 0 0 {name=p_avss lab=AVSS}
C {ipin.sym} -440 -220 0 0 {name=p_clk lab=CLK}
C {opin.sym} -440 -180 0 0 {name=p_cko lab=CKO}
T {Two stages only, so the delay from CLK to the flops stays short
and the logic keeps its hold margin.} -480 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN_1
L=0.15
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=CKI}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=AVSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=AVSS}
T {W=6: the 50 ohm pin drive makes a large first
stage cheap; fan-out of 4 into the second} 140 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MP_1
L=0.15
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 30 0 1 {name=l5 lab=CKI}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 580 -30 0 1 {name=l7 lab=AVDD}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=AVDD}
T {2x the nfet for equal edges} 700 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN_2
L=0.15
W=24
nf=1
mult=1
ad=6.96
pd=48.58
as=6.96
ps=48.58
nrd=0.0121 nrs=0.0121
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 1 {name=l9 lab=CKO}
C {lab_pin.sym} -20 220 0 0 {name=l10 lab=CKI}
C {lab_pin.sym} 20 250 0 1 {name=l11 lab=AVSS}
C {lab_pin.sym} 20 220 0 1 {name=l12 lab=AVSS}
T {W=24: drives 19 flop clock inputs and the
clock wire, about 0.3 pF in all} 140 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 220 0 0 {name=MP_2
L=0.15
W=48
nf=1
mult=1
ad=13.92
pd=96.58
as=13.92
ps=96.58
nrd=0.006 nrs=0.006
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 250 0 1 {name=l13 lab=CKO}
C {lab_pin.sym} 540 220 0 0 {name=l14 lab=CKI}
C {lab_pin.sym} 580 190 0 1 {name=l15 lab=AVDD}
C {lab_pin.sym} 580 220 0 1 {name=l16 lab=AVDD}
T {2x the nfet: the rising CKO edge clocks the flops} 700 195 0 0 0.2 0.2 {}
