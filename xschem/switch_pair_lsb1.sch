v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -480 -400 1800 -400 {}
T {switch_pair_lsb1.sch    current switch of the 1-unit LSB cell} -480 -390 0 0 0.4 0.4 {}
L 4 -480 -350 1800 -350 {}
C {iopin.sym} -440 -300 0 0 {name=p_outp lab=OUTP}
C {iopin.sym} -440 -260 0 0 {name=p_outn lab=OUTN}
C {ipin.sym} -440 -220 0 0 {name=p_swp lab=SWP}
C {ipin.sym} -440 -180 0 0 {name=p_swn lab=SWN}
C {iopin.sym} -440 -140 0 0 {name=p_cs lab=CS}
C {iopin.sym} -440 -100 0 0 {name=p_avss lab=AVSS}
T {W/L scaled to the cell current, so the on overdrive, the
common source node and the crossing margin match the MSB cell's.} -480 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MSWP
L=0.46
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SWP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=CS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=AVSS}
T {W=0.42 L=0.46: W/L 0.91, the MSB switch's 15 scaled to
7.8 uA, for 0.23 V on overdrive at ss_1v62_m40 (MSB 0.21 V);
W at the lvt model's least keeps the drain small} 140 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 0 0 0 {name=MSWN
L=0.46
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=SWN}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=CS}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=AVSS}
T {matches MSWP} 700 -25 0 0 0.2 0.2 {}
