v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit_cascode.sch    unit cascode of the array} -240 -260 0 0 0.4 0.4 {}
T {W=2 L=1: 0.15 V overdrive at 7.843 uA, long enough
to lift the unit output resistance without eating headroom} 60 -20 0 0 0.25 0.25 {}
C {iopin.sym} -240 -200 0 1 {name=p1 lab=D}
C {ipin.sym} -240 -160 0 0 {name=p2 lab=VBC}
C {iopin.sym} -240 -120 0 1 {name=p3 lab=S}
C {iopin.sym} -240 -80 0 1 {name=p4 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=1
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBC}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=AVSS}
