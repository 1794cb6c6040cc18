v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* bias.sch            reference current loop and unit-source bias
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=TRIM4}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=TRIM3}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=TRIM1}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=TRIM0}
C {opin.sym} -400 -480 0 0 {name=p9 lab=VBN}
C {opin.sym} -400 -440 0 0 {name=p10 lab=IBC}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -600 0 0 {name=RB
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -630 0 1 {name=l11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 0 -570 0 1 {name=l12 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 -600 0 0 {name=l13 sig_type=std_logic lab=AVSS}
T {150 um: 6.6 uA op-amp bias at tt} -60 -550 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -600 0 0 {name=MB1
W=2
L=2
nf=1
mult=2
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 460 -630 0 1 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 -600 0 0 {name=l15 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 460 -570 0 1 {name=l16 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 460 -600 0 1 {name=l17 sig_type=std_logic lab=AVSS}
T {long L bias diode, W=2 L=2} 380 -550 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -600 0 0 {name=MB2
W=2
L=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 900 -630 0 1 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 860 -600 0 0 {name=l19 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 900 -570 0 1 {name=l20 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 900 -600 0 1 {name=l21 sig_type=std_logic lab=AVSS}
T {half of MB1, 3.3 uA} 820 -550 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -600 0 0 {name=MB3
W=4
L=2
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1340 -570 0 1 {name=l22 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1300 -600 0 0 {name=l23 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1340 -630 0 1 {name=l24 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1340 -600 0 1 {name=l25 sig_type=std_logic lab=AVDD}
T {W=4 keeps MB2 saturated at ss} 1260 -550 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -600 0 0 {name=M5
W=4
L=2
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1780 -570 0 1 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1740 -600 0 0 {name=l27 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1780 -630 0 1 {name=l28 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 -600 0 1 {name=l29 sig_type=std_logic lab=AVDD}
T {3.2 uA tail, saturated at ss} 1700 -550 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -600 0 0 {name=M1
W=4
L=2
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2220 -570 0 1 {name=l30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2180 -600 0 0 {name=l31 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2220 -630 0 1 {name=l32 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2220 -600 0 1 {name=l33 sig_type=std_logic lab=tail}
T {LVT: Vsg fits VREF = 0.40 V at ss} 2140 -550 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -340 0 0 {name=M2
W=4
L=2
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l34 sig_type=std_logic lab=o1}
C {lab_pin.sym} -20 -340 0 0 {name=l35 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 -370 0 1 {name=l36 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -340 0 1 {name=l37 sig_type=std_logic lab=tail}
T {matches M1} -60 -290 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -340 0 0 {name=M3
W=2
L=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 460 -370 0 1 {name=l38 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 -340 0 0 {name=l39 sig_type=std_logic lab=d1}
C {lab_pin.sym} 460 -310 0 1 {name=l40 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 460 -340 0 1 {name=l41 sig_type=std_logic lab=AVSS}
T {LVT: low Vgs keeps M1, M2 saturated
at ff} 380 -290 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -340 0 0 {name=M4
W=2
L=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 900 -370 0 1 {name=l42 sig_type=std_logic lab=o1}
C {lab_pin.sym} 860 -340 0 0 {name=l43 sig_type=std_logic lab=d1}
C {lab_pin.sym} 900 -310 0 1 {name=l44 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 900 -340 0 1 {name=l45 sig_type=std_logic lab=AVSS}
T {matches M3} 820 -290 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -340 0 0 {name=M6
W=2
L=2
nf=1
mult=8
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1340 -370 0 1 {name=l46 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1300 -340 0 0 {name=l47 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1340 -310 0 1 {name=l48 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1340 -340 0 1 {name=l49 sig_type=std_logic lab=AVSS}
T {8 x M4 at 4 x its current, 13 uA} 1260 -290 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -340 0 0 {name=M7
W=4
L=2
nf=1
mult=4
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1780 -310 0 1 {name=l50 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1740 -340 0 0 {name=l51 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1780 -370 0 1 {name=l52 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 -340 0 1 {name=l53 sig_type=std_logic lab=AVDD}
T {4 x M5} 1700 -290 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 -340 0 0 {name=RZ
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 -370 0 1 {name=l54 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2200 -310 0 1 {name=l55 sig_type=std_logic lab=cz}
C {lab_pin.sym} 2180 -340 0 0 {name=l56 sig_type=std_logic lab=AVSS}
T {about 9 kohm, above 1/gm of M6} 2140 -290 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -80 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -110 0 1 {name=l57 sig_type=std_logic lab=cz}
C {lab_pin.sym} 0 -50 0 1 {name=l58 sig_type=std_logic lab=pg}
T {about 1.9 pF: loop unity gain near
3 MHz} -60 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -80 0 0 {name=MP
W=0.5
L=2
nf=1
mult=25
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 460 -50 0 1 {name=l59 sig_type=std_logic lab=fb}
C {lab_pin.sym} 420 -80 0 0 {name=l60 sig_type=std_logic lab=pg}
C {lab_pin.sym} 460 -110 0 1 {name=l61 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 460 -80 0 1 {name=l62 sig_type=std_logic lab=AVDD}
T {25 units carry Iref} 380 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 880 -80 0 0 {name=RREF
L=104.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 -110 0 1 {name=l63 sig_type=std_logic lab=fb}
C {lab_pin.sym} 880 -50 0 1 {name=l64 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 860 -80 0 0 {name=l65 sig_type=std_logic lab=AVSS}
T {104.4 um: 7.843 uA unit at code 15,
tt} 820 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -80 0 0 {name=MF
W=0.5
L=2
nf=1
mult=60
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1340 -50 0 1 {name=l66 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1300 -80 0 0 {name=l67 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1340 -110 0 1 {name=l68 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1340 -80 0 1 {name=l69 sig_type=std_logic lab=AVDD}
T {60 fixed units} 1260 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -80 0 0 {name=MSF
W=0.5
L=0.15
nf=1
mult=60
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1780 -50 0 1 {name=l70 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1740 -80 0 0 {name=l71 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1780 -110 0 1 {name=l72 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1780 -80 0 1 {name=l73 sig_type=std_logic lab=AVDD}
T {always on: same drop as trim
branches} 1700 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -80 0 0 {name=MT0
W=0.5
L=2
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2220 -50 0 1 {name=l74 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2180 -80 0 0 {name=l75 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2220 -110 0 1 {name=l76 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2220 -80 0 1 {name=l77 sig_type=std_logic lab=AVDD}
T {1 trim units} 2140 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 180 0 0 {name=MS0
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l78 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 180 0 0 {name=l79 sig_type=std_logic lab=on0}
C {lab_pin.sym} 20 150 0 1 {name=l80 sig_type=std_logic lab=n0}
C {lab_pin.sym} 20 180 0 1 {name=l81 sig_type=std_logic lab=AVDD}
T {one minimum switch per unit} -60 230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 180 0 0 {name=MIP0
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 460 210 0 1 {name=l82 sig_type=std_logic lab=on0}
C {lab_pin.sym} 420 180 0 0 {name=l83 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 460 150 0 1 {name=l84 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 460 180 0 1 {name=l85 sig_type=std_logic lab=AVDD}
T {minimum inverter} 380 230 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 180 0 0 {name=MIN0
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 900 150 0 1 {name=l86 sig_type=std_logic lab=on0}
C {lab_pin.sym} 860 180 0 0 {name=l87 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 900 210 0 1 {name=l88 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 900 180 0 1 {name=l89 sig_type=std_logic lab=AVSS}
T {minimum inverter} 820 230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 180 0 0 {name=MT1
W=0.5
L=2
nf=1
mult=2
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1340 210 0 1 {name=l90 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1300 180 0 0 {name=l91 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1340 150 0 1 {name=l92 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1340 180 0 1 {name=l93 sig_type=std_logic lab=AVDD}
T {2 trim units} 1260 230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 180 0 0 {name=MS1
W=0.5
L=0.15
nf=1
mult=2
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1780 210 0 1 {name=l94 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1740 180 0 0 {name=l95 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1780 150 0 1 {name=l96 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1780 180 0 1 {name=l97 sig_type=std_logic lab=AVDD}
T {one minimum switch per unit} 1700 230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 180 0 0 {name=MIP1
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2220 210 0 1 {name=l98 sig_type=std_logic lab=on1}
C {lab_pin.sym} 2180 180 0 0 {name=l99 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 2220 150 0 1 {name=l100 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2220 180 0 1 {name=l101 sig_type=std_logic lab=AVDD}
T {minimum inverter} 2140 230 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MIN1
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l102 sig_type=std_logic lab=on1}
C {lab_pin.sym} -20 440 0 0 {name=l103 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 20 470 0 1 {name=l104 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 440 0 1 {name=l105 sig_type=std_logic lab=AVSS}
T {minimum inverter} -60 490 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 440 0 0 {name=MT2
W=0.5
L=2
nf=1
mult=4
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 460 470 0 1 {name=l106 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 440 0 0 {name=l107 sig_type=std_logic lab=pg}
C {lab_pin.sym} 460 410 0 1 {name=l108 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 460 440 0 1 {name=l109 sig_type=std_logic lab=AVDD}
T {4 trim units} 380 490 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 440 0 0 {name=MS2
W=0.5
L=0.15
nf=1
mult=4
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 900 470 0 1 {name=l110 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 860 440 0 0 {name=l111 sig_type=std_logic lab=on2}
C {lab_pin.sym} 900 410 0 1 {name=l112 sig_type=std_logic lab=n2}
C {lab_pin.sym} 900 440 0 1 {name=l113 sig_type=std_logic lab=AVDD}
T {one minimum switch per unit} 820 490 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 440 0 0 {name=MIP2
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1340 470 0 1 {name=l114 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1300 440 0 0 {name=l115 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1340 410 0 1 {name=l116 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1340 440 0 1 {name=l117 sig_type=std_logic lab=AVDD}
T {minimum inverter} 1260 490 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 440 0 0 {name=MIN2
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1780 410 0 1 {name=l118 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1740 440 0 0 {name=l119 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1780 470 0 1 {name=l120 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1780 440 0 1 {name=l121 sig_type=std_logic lab=AVSS}
T {minimum inverter} 1700 490 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 440 0 0 {name=MT3
W=0.5
L=2
nf=1
mult=8
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2220 470 0 1 {name=l122 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2180 440 0 0 {name=l123 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2220 410 0 1 {name=l124 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2220 440 0 1 {name=l125 sig_type=std_logic lab=AVDD}
T {8 trim units} 2140 490 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MS3
W=0.5
L=0.15
nf=1
mult=8
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l126 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 700 0 0 {name=l127 sig_type=std_logic lab=on3}
C {lab_pin.sym} 20 670 0 1 {name=l128 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 700 0 1 {name=l129 sig_type=std_logic lab=AVDD}
T {one minimum switch per unit} -60 750 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 700 0 0 {name=MIP3
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 460 730 0 1 {name=l130 sig_type=std_logic lab=on3}
C {lab_pin.sym} 420 700 0 0 {name=l131 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 460 670 0 1 {name=l132 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 460 700 0 1 {name=l133 sig_type=std_logic lab=AVDD}
T {minimum inverter} 380 750 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 700 0 0 {name=MIN3
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 900 670 0 1 {name=l134 sig_type=std_logic lab=on3}
C {lab_pin.sym} 860 700 0 0 {name=l135 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 900 730 0 1 {name=l136 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 900 700 0 1 {name=l137 sig_type=std_logic lab=AVSS}
T {minimum inverter} 820 750 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 700 0 0 {name=MT4
W=0.5
L=2
nf=1
mult=16
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1340 730 0 1 {name=l138 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1300 700 0 0 {name=l139 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1340 670 0 1 {name=l140 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1340 700 0 1 {name=l141 sig_type=std_logic lab=AVDD}
T {16 trim units} 1260 750 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 700 0 0 {name=MS4
W=0.5
L=0.15
nf=1
mult=16
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1780 730 0 1 {name=l142 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1740 700 0 0 {name=l143 sig_type=std_logic lab=on4}
C {lab_pin.sym} 1780 670 0 1 {name=l144 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1780 700 0 1 {name=l145 sig_type=std_logic lab=AVDD}
T {one minimum switch per unit} 1700 750 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 700 0 0 {name=MIP4
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2220 730 0 1 {name=l146 sig_type=std_logic lab=on4}
C {lab_pin.sym} 2180 700 0 0 {name=l147 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 2220 670 0 1 {name=l148 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2220 700 0 1 {name=l149 sig_type=std_logic lab=AVDD}
T {minimum inverter} 2140 750 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MIN4
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l150 sig_type=std_logic lab=on4}
C {lab_pin.sym} -20 960 0 0 {name=l151 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 20 990 0 1 {name=l152 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 960 0 1 {name=l153 sig_type=std_logic lab=AVSS}
T {minimum inverter} -60 1010 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 960 0 0 {name=MC
W=0.5
L=2
nf=1
mult=25
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 460 990 0 1 {name=l154 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 420 960 0 0 {name=l155 sig_type=std_logic lab=pg}
C {lab_pin.sym} 460 930 0 1 {name=l156 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 460 960 0 1 {name=l157 sig_type=std_logic lab=AVDD}
T {25 units: untrimmed, so the VBC
shift follows a resistor ratio} 380 1010 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 960 0 0 {name=MR
W=4
L=4
nf=1
mult=6
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 900 930 0 1 {name=l158 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 860 960 0 0 {name=l159 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 900 990 0 1 {name=l160 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 900 960 0 1 {name=l161 sig_type=std_logic lab=AVSS}
T {6 unit sources carry 75 trim units} 820 1010 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 960 0 0 {name=CN model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 1320 930 0 1 {name=l162 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 990 0 1 {name=l163 sig_type=std_logic lab=AVSS}
T {about 3.7 pF on VBN} 1260 1010 0 0 0.18 0.18 {}
