v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -480 -400 1800 -400 {}
T {cell_flop.sch    rising-edge flip-flop with complementary outputs} -480 -390 0 0 0.4 0.4 {}
L 4 -480 -350 1800 -350 {}
C {iopin.sym} -440 -300 0 0 {name=p_avdd lab=AVDD}
C {iopin.sym} -440 -260 0 0 {name=p_avss lab=AVSS}
C {ipin.sym} -440 -220 0 0 {name=p_ck lab=CK}
C {ipin.sym} -440 -180 0 0 {name=p_d lab=D}
C {opin.sym} -440 -140 0 0 {name=p_q lab=Q}
C {opin.sym} -440 -100 0 0 {name=p_qb lab=QB}
T {Master transparent while CK is low, slave while CK is high.
Q and QB come from the two slave nodes, which are driven at the
same time from MS and MBS. A weak keeper holds them while CK is low
and is gated off while CK is high, so the pass gates never fight it.
MS and MBS buffer the master, so that the slave never loads the
master loop A-M-MB: in a DC sweep a slave that still holds the old
code cannot pull the master over when its pass gates open.} -480 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN_DIN
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DI}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=AVSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=AVSS}
T {W=0.84: light load on the 1 kohm data line;
its delay puts the capture point near the CLK pin edge} 140 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MP_DIN
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 30 0 1 {name=l5 lab=DI}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=D}
C {lab_pin.sym} 580 -30 0 1 {name=l7 lab=AVDD}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=AVDD}
T {2x the nfet for equal edges} 700 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN_CKB
L=0.15
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.3654
ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 1 {name=l9 lab=CKB}
C {lab_pin.sym} -20 220 0 0 {name=l10 lab=CK}
C {lab_pin.sym} 20 250 0 1 {name=l11 lab=AVSS}
C {lab_pin.sym} 20 220 0 1 {name=l12 lab=AVSS}
T {W=1.26: CKB drives four gates and must follow
CK closely, so the slave opens promptly} 140 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 220 0 0 {name=MP_CKB
L=0.15
W=2.52
nf=1
mult=1
ad=0.7308
pd=5.62
as=0.7308
ps=5.62
nrd=0.1151 nrs=0.1151
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 250 0 1 {name=l13 lab=CKB}
C {lab_pin.sym} 540 220 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 580 190 0 1 {name=l15 lab=AVDD}
C {lab_pin.sym} 580 220 0 1 {name=l16 lab=AVDD}
T {2x the nfet for equal edges} 700 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MN_MTG
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 410 0 1 {name=l17 lab=A}
C {lab_pin.sym} -20 440 0 0 {name=l18 lab=CKB}
C {lab_pin.sym} 20 470 0 1 {name=l19 lab=DI}
C {lab_pin.sym} 20 440 0 1 {name=l20 lab=AVSS}
T {min size: drives one inverter gate} 140 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 440 0 0 {name=MP_MTG
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 470 0 1 {name=l21 lab=A}
C {lab_pin.sym} 540 440 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 580 410 0 1 {name=l23 lab=DI}
C {lab_pin.sym} 580 440 0 1 {name=l24 lab=AVDD}
T {2x the nfet for a symmetric gate} 700 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MN_M
L=0.15
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.3654
ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 1 {name=l25 lab=M}
C {lab_pin.sym} -20 660 0 0 {name=l26 lab=A}
C {lab_pin.sym} 20 690 0 1 {name=l27 lab=AVSS}
C {lab_pin.sym} 20 660 0 1 {name=l28 lab=AVSS}
T {W=1.26: drives the MB and MBS inverters} 140 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 660 0 0 {name=MP_M
L=0.15
W=2.52
nf=1
mult=1
ad=0.7308
pd=5.62
as=0.7308
ps=5.62
nrd=0.1151 nrs=0.1151
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 690 0 1 {name=l29 lab=M}
C {lab_pin.sym} 540 660 0 0 {name=l30 lab=A}
C {lab_pin.sym} 580 630 0 1 {name=l31 lab=AVDD}
C {lab_pin.sym} 580 660 0 1 {name=l32 lab=AVDD}
T {2x the nfet for equal edges} 700 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MN_MB
L=0.15
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.3654
ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 850 0 1 {name=l33 lab=MB}
C {lab_pin.sym} -20 880 0 0 {name=l34 lab=M}
C {lab_pin.sym} 20 910 0 1 {name=l35 lab=AVSS}
C {lab_pin.sym} 20 880 0 1 {name=l36 lab=AVSS}
T {W=1.26: drives the MS inverter and the
master feedback} 140 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 880 0 0 {name=MP_MB
L=0.15
W=2.52
nf=1
mult=1
ad=0.7308
pd=5.62
as=0.7308
ps=5.62
nrd=0.1151 nrs=0.1151
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 910 0 1 {name=l37 lab=MB}
C {lab_pin.sym} 540 880 0 0 {name=l38 lab=M}
C {lab_pin.sym} 580 850 0 1 {name=l39 lab=AVDD}
C {lab_pin.sym} 580 880 0 1 {name=l40 lab=AVDD}
T {2x the nfet for equal edges} 700 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MN_MFB
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 1 {name=l41 lab=A}
C {lab_pin.sym} -20 1100 0 0 {name=l42 lab=CK}
C {lab_pin.sym} 20 1130 0 1 {name=l43 lab=MB}
C {lab_pin.sym} 20 1100 0 1 {name=l44 lab=AVSS}
T {min size: holds A only while CK is high} 140 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1100 0 0 {name=MP_MFB
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 1130 0 1 {name=l45 lab=A}
C {lab_pin.sym} 540 1100 0 0 {name=l46 lab=CKB}
C {lab_pin.sym} 580 1070 0 1 {name=l47 lab=MB}
C {lab_pin.sym} 580 1100 0 1 {name=l48 lab=AVDD}
T {min size: holds A only while CK is high} 700 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MN_STG
L=0.15
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.3654
ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1290 0 1 {name=l49 lab=S}
C {lab_pin.sym} -20 1320 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 20 1350 0 1 {name=l51 lab=MS}
C {lab_pin.sym} 20 1320 0 1 {name=l52 lab=AVSS}
T {W=1.26: overrides the slave keeper and sets
most of the CK-to-Q delay} 140 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1320 0 0 {name=MP_STG
L=0.15
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.3654
ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 1350 0 1 {name=l53 lab=S}
C {lab_pin.sym} 540 1320 0 0 {name=l54 lab=CKB}
C {lab_pin.sym} 580 1290 0 1 {name=l55 lab=MS}
C {lab_pin.sym} 580 1320 0 1 {name=l56 lab=AVDD}
T {W=1.26: overrides the slave keeper and sets
most of the CK-to-Q delay} 700 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MN_STGB
L=0.15
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.3654
ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1510 0 1 {name=l57 lab=SB}
C {lab_pin.sym} -20 1540 0 0 {name=l58 lab=CK}
C {lab_pin.sym} 20 1570 0 1 {name=l59 lab=MBS}
C {lab_pin.sym} 20 1540 0 1 {name=l60 lab=AVSS}
T {W=1.26: overrides the slave keeper and sets
most of the CK-to-Q delay} 140 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1540 0 0 {name=MP_STGB
L=0.15
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.3654
ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 1570 0 1 {name=l61 lab=SB}
C {lab_pin.sym} 540 1540 0 0 {name=l62 lab=CKB}
C {lab_pin.sym} 580 1510 0 1 {name=l63 lab=MBS}
C {lab_pin.sym} 580 1540 0 1 {name=l64 lab=AVDD}
T {W=1.26: overrides the slave keeper and sets
most of the CK-to-Q delay} 700 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MN_KS
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1730 0 1 {name=l65 lab=SB}
C {lab_pin.sym} -20 1760 0 0 {name=l66 lab=S}
C {lab_pin.sym} 20 1790 0 1 {name=l67 lab=KSN}
C {lab_pin.sym} 20 1760 0 1 {name=l68 lab=AVSS}
T {W=0.42 L=0.5: keeper about 10 times weaker
than the slave gates} 140 1735 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1760 0 0 {name=MP_KS
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 1790 0 1 {name=l69 lab=SB}
C {lab_pin.sym} 540 1760 0 0 {name=l70 lab=S}
C {lab_pin.sym} 580 1730 0 1 {name=l71 lab=KSP}
C {lab_pin.sym} 580 1760 0 1 {name=l72 lab=AVDD}
T {W=0.42 L=0.5: weak keeper} 700 1735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=MN_KSB
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1950 0 1 {name=l73 lab=S}
C {lab_pin.sym} -20 1980 0 0 {name=l74 lab=SB}
C {lab_pin.sym} 20 2010 0 1 {name=l75 lab=KSBN}
C {lab_pin.sym} 20 1980 0 1 {name=l76 lab=AVSS}
T {W=0.42 L=0.5: keeper about 10 times weaker
than the slave gates} 140 1955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1980 0 0 {name=MP_KSB
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 2010 0 1 {name=l77 lab=S}
C {lab_pin.sym} 540 1980 0 0 {name=l78 lab=SB}
C {lab_pin.sym} 580 1950 0 1 {name=l79 lab=KSBP}
C {lab_pin.sym} 580 1980 0 1 {name=l80 lab=AVDD}
T {W=0.42 L=0.5: weak keeper} 700 1955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MN_Q
L=0.15
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.3654
ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2170 0 1 {name=l81 lab=Q}
C {lab_pin.sym} -20 2200 0 0 {name=l82 lab=SB}
C {lab_pin.sym} 20 2230 0 1 {name=l83 lab=AVSS}
C {lab_pin.sym} 20 2200 0 1 {name=l84 lab=AVSS}
T {W=1.26: drives two driver NAND inputs
(4.5 um of gate) and wire} 140 2175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2200 0 0 {name=MP_Q
L=0.15
W=2.52
nf=1
mult=1
ad=0.7308
pd=5.62
as=0.7308
ps=5.62
nrd=0.1151 nrs=0.1151
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 2230 0 1 {name=l85 lab=Q}
C {lab_pin.sym} 540 2200 0 0 {name=l86 lab=SB}
C {lab_pin.sym} 580 2170 0 1 {name=l87 lab=AVDD}
C {lab_pin.sym} 580 2200 0 1 {name=l88 lab=AVDD}
T {2x the nfet for equal edges} 700 2175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2420 0 0 {name=MN_QB
L=0.15
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.3654
ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2390 0 1 {name=l89 lab=QB}
C {lab_pin.sym} -20 2420 0 0 {name=l90 lab=S}
C {lab_pin.sym} 20 2450 0 1 {name=l91 lab=AVSS}
C {lab_pin.sym} 20 2420 0 1 {name=l92 lab=AVSS}
T {W=1.26: drives two driver NAND inputs
(4.5 um of gate) and wire} 140 2395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2420 0 0 {name=MP_QB
L=0.15
W=2.52
nf=1
mult=1
ad=0.7308
pd=5.62
as=0.7308
ps=5.62
nrd=0.1151 nrs=0.1151
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 2450 0 1 {name=l93 lab=QB}
C {lab_pin.sym} 540 2420 0 0 {name=l94 lab=S}
C {lab_pin.sym} 580 2390 0 1 {name=l95 lab=AVDD}
C {lab_pin.sym} 580 2420 0 1 {name=l96 lab=AVDD}
T {2x the nfet for equal edges} 700 2395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2640 0 0 {name=MN_MS
L=0.15
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.3654
ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2610 0 1 {name=l97 lab=MS}
C {lab_pin.sym} -20 2640 0 0 {name=l98 lab=MB}
C {lab_pin.sym} 20 2670 0 1 {name=l99 lab=AVSS}
C {lab_pin.sym} 20 2640 0 1 {name=l100 lab=AVSS}
T {W=1.26: as strong as the master inverters,
so the slave flips as fast as when M drove it} 140 2615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2640 0 0 {name=MP_MS
L=0.15
W=2.52
nf=1
mult=1
ad=0.7308
pd=5.62
as=0.7308
ps=5.62
nrd=0.1151 nrs=0.1151
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 2670 0 1 {name=l101 lab=MS}
C {lab_pin.sym} 540 2640 0 0 {name=l102 lab=MB}
C {lab_pin.sym} 580 2610 0 1 {name=l103 lab=AVDD}
C {lab_pin.sym} 580 2640 0 1 {name=l104 lab=AVDD}
T {2x the nfet for equal edges} 700 2615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=MN_MBS
L=0.15
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.3654
ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2830 0 1 {name=l105 lab=MBS}
C {lab_pin.sym} -20 2860 0 0 {name=l106 lab=M}
C {lab_pin.sym} 20 2890 0 1 {name=l107 lab=AVSS}
C {lab_pin.sym} 20 2860 0 1 {name=l108 lab=AVSS}
T {W=1.26: as strong as the master inverters,
so the slave flips as fast as when MB drove it} 140 2835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2860 0 0 {name=MP_MBS
L=0.15
W=2.52
nf=1
mult=1
ad=0.7308
pd=5.62
as=0.7308
ps=5.62
nrd=0.1151 nrs=0.1151
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 2890 0 1 {name=l109 lab=MBS}
C {lab_pin.sym} 540 2860 0 0 {name=l110 lab=M}
C {lab_pin.sym} 580 2830 0 1 {name=l111 lab=AVDD}
C {lab_pin.sym} 580 2860 0 1 {name=l112 lab=AVDD}
T {2x the nfet for equal edges} 700 2835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3080 0 0 {name=MN_KSC
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 3050 0 1 {name=l113 lab=KSN}
C {lab_pin.sym} -20 3080 0 0 {name=l114 lab=CKB}
C {lab_pin.sym} 20 3110 0 1 {name=l115 lab=AVSS}
C {lab_pin.sym} 20 3080 0 1 {name=l116 lab=AVSS}
T {min size: in series with the keeper, off while CK is high} 140 3055 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 3080 0 0 {name=MP_KSC
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 3110 0 1 {name=l117 lab=KSP}
C {lab_pin.sym} 540 3080 0 0 {name=l118 lab=CK}
C {lab_pin.sym} 580 3050 0 1 {name=l119 lab=AVDD}
C {lab_pin.sym} 580 3080 0 1 {name=l120 lab=AVDD}
T {min size: in series with the keeper, off while CK is high} 700 3055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3300 0 0 {name=MN_KSBC
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 3270 0 1 {name=l121 lab=KSBN}
C {lab_pin.sym} -20 3300 0 0 {name=l122 lab=CKB}
C {lab_pin.sym} 20 3330 0 1 {name=l123 lab=AVSS}
C {lab_pin.sym} 20 3300 0 1 {name=l124 lab=AVSS}
T {min size: in series with the keeper, off while CK is high} 140 3275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 3300 0 0 {name=MP_KSBC
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 3330 0 1 {name=l125 lab=KSBP}
C {lab_pin.sym} 540 3300 0 0 {name=l126 lab=CK}
C {lab_pin.sym} 580 3270 0 1 {name=l127 lab=AVDD}
C {lab_pin.sym} 580 3300 0 1 {name=l128 lab=AVDD}
T {min size: in series with the keeper, off while CK is high} 700 3275 0 0 0.2 0.2 {}
