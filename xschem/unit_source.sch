v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit_source.sch    unit current source of the array} -240 -260 0 0 0.4 0.4 {}
T {W=4 L=4: 16 um2 of gate for 0.8% current sigma (Pelgrom),
so that a 30-seed estimate of the 1% row holds; about 0.24 V
overdrive at the 7.843 uA unit current} 60 -20 0 0 0.25 0.25 {}
C {iopin.sym} -240 -200 0 1 {name=p1 lab=D}
C {ipin.sym} -240 -160 0 0 {name=p2 lab=VBN}
C {iopin.sym} -240 -120 0 1 {name=p3 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=4
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=AVSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=AVSS}
