v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -480 -400 1800 -400 {}
T {switch_driver.sch    high-crossing drivers for the switch pair} -480 -390 0 0 0.4 0.4 {}
L 4 -480 -350 1800 -350 {}
C {iopin.sym} -440 -300 0 0 {name=p_avdd lab=AVDD}
C {iopin.sym} -440 -260 0 0 {name=p_avss lab=AVSS}
C {ipin.sym} -440 -220 0 0 {name=p_q lab=Q}
C {ipin.sym} -440 -180 0 0 {name=p_qb lab=QB}
C {opin.sym} -440 -140 0 0 {name=p_swp lab=SWP}
C {opin.sym} -440 -100 0 0 {name=p_swn lab=SWN}
T {Each output is a NAND whose pull-down waits for the other output,
delayed by two inverters, so a falling output starts only after the
rising one is near AVDD and both switches conduct at the crossing.} -480 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN_PA
L=0.15
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=SWP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SWND}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=XP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=AVSS}
T {W=1.5: with the series device, SWP falls
in about 60 ps at ss} 140 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MN_PB
L=0.15
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=XP}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=AVSS}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=AVSS}
T {same as the upper device} 700 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=MP_PA
L=0.15
W=3
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 30 0 1 {name=l9 lab=SWP}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=QB}
C {lab_pin.sym} 1140 -30 0 1 {name=l11 lab=AVDD}
C {lab_pin.sym} 1140 0 0 1 {name=l12 lab=AVDD}
T {W=3: SWP rises as soon as QB falls;
this edge starts the crossing} 1260 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MP_PB
L=0.15
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 30 0 1 {name=l13 lab=SWP}
C {lab_pin.sym} 1660 0 0 0 {name=l14 lab=SWND}
C {lab_pin.sym} 1700 -30 0 1 {name=l15 lab=AVDD}
C {lab_pin.sym} 1700 0 0 1 {name=l16 lab=AVDD}
T {W=1: holds the conducting switch's gate at
AVDD against the kick of the input edge through
the other pull-up, which would lift the common-
source node and slow the full-scale step} 1820 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN_PD1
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
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=SWNI}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=SWN}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=AVSS}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=AVSS}
T {W=0.84: two stages delay the SWP fall until
SWN is near AVDD} 140 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 220 0 0 {name=MP_PD1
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
C {lab_pin.sym} 580 250 0 1 {name=l21 lab=SWNI}
C {lab_pin.sym} 540 220 0 0 {name=l22 lab=SWN}
C {lab_pin.sym} 580 190 0 1 {name=l23 lab=AVDD}
C {lab_pin.sym} 580 220 0 1 {name=l24 lab=AVDD}
T {2x the nfet for equal edges} 700 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 220 0 0 {name=MN_PD2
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
C {lab_pin.sym} 1140 190 0 1 {name=l25 lab=SWND}
C {lab_pin.sym} 1100 220 0 0 {name=l26 lab=SWNI}
C {lab_pin.sym} 1140 250 0 1 {name=l27 lab=AVSS}
C {lab_pin.sym} 1140 220 0 1 {name=l28 lab=AVSS}
T {W=0.84: second delay stage} 1260 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 220 0 0 {name=MP_PD2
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
C {lab_pin.sym} 1700 250 0 1 {name=l29 lab=SWND}
C {lab_pin.sym} 1660 220 0 0 {name=l30 lab=SWNI}
C {lab_pin.sym} 1700 190 0 1 {name=l31 lab=AVDD}
C {lab_pin.sym} 1700 220 0 1 {name=l32 lab=AVDD}
T {2x the nfet for equal edges} 1820 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MN_NA
L=0.15
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 410 0 1 {name=l33 lab=SWN}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=SWPD}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=XN}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=AVSS}
T {W=1.5: with the series device, SWN falls
in about 60 ps at ss} 140 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 440 0 0 {name=MN_NB
L=0.15
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 410 0 1 {name=l37 lab=XN}
C {lab_pin.sym} 540 440 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 580 470 0 1 {name=l39 lab=AVSS}
C {lab_pin.sym} 580 440 0 1 {name=l40 lab=AVSS}
T {same as the upper device} 700 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 440 0 0 {name=MP_NA
L=0.15
W=3
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 470 0 1 {name=l41 lab=SWN}
C {lab_pin.sym} 1100 440 0 0 {name=l42 lab=Q}
C {lab_pin.sym} 1140 410 0 1 {name=l43 lab=AVDD}
C {lab_pin.sym} 1140 440 0 1 {name=l44 lab=AVDD}
T {W=3: SWN rises as soon as Q falls;
this edge starts the crossing} 1260 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 440 0 0 {name=MP_NB
L=0.15
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 470 0 1 {name=l45 lab=SWN}
C {lab_pin.sym} 1660 440 0 0 {name=l46 lab=SWPD}
C {lab_pin.sym} 1700 410 0 1 {name=l47 lab=AVDD}
C {lab_pin.sym} 1700 440 0 1 {name=l48 lab=AVDD}
T {W=1: holds the conducting switch's gate at
AVDD against the kick of the input edge through
the other pull-up, which would lift the common-
source node and slow the full-scale step} 1820 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MN_ND1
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
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=SWPI}
C {lab_pin.sym} -20 660 0 0 {name=l50 lab=SWP}
C {lab_pin.sym} 20 690 0 1 {name=l51 lab=AVSS}
C {lab_pin.sym} 20 660 0 1 {name=l52 lab=AVSS}
T {W=0.84: two stages delay the SWN fall until
SWP is near AVDD} 140 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 660 0 0 {name=MP_ND1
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
C {lab_pin.sym} 580 690 0 1 {name=l53 lab=SWPI}
C {lab_pin.sym} 540 660 0 0 {name=l54 lab=SWP}
C {lab_pin.sym} 580 630 0 1 {name=l55 lab=AVDD}
C {lab_pin.sym} 580 660 0 1 {name=l56 lab=AVDD}
T {2x the nfet for equal edges} 700 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 660 0 0 {name=MN_ND2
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
C {lab_pin.sym} 1140 630 0 1 {name=l57 lab=SWPD}
C {lab_pin.sym} 1100 660 0 0 {name=l58 lab=SWPI}
C {lab_pin.sym} 1140 690 0 1 {name=l59 lab=AVSS}
C {lab_pin.sym} 1140 660 0 1 {name=l60 lab=AVSS}
T {W=0.84: second delay stage} 1260 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 660 0 0 {name=MP_ND2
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
C {lab_pin.sym} 1700 690 0 1 {name=l61 lab=SWPD}
C {lab_pin.sym} 1660 660 0 0 {name=l62 lab=SWPI}
C {lab_pin.sym} 1700 630 0 1 {name=l63 lab=AVDD}
C {lab_pin.sym} 1700 660 0 1 {name=l64 lab=AVDD}
T {2x the nfet for equal edges} 1820 635 0 0 0.2 0.2 {}
