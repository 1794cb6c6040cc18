v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* cascode_bias.sch    wide-swing gate bias of the unit cascodes
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=IBC}
C {opin.sym} -400 -680 0 0 {name=p4 lab=VBC}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MA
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
C {lab_pin.sym} 20 -630 0 1 {name=l5 sig_type=std_logic lab=IBC}
C {lab_pin.sym} -20 -600 0 0 {name=l6 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 20 -570 0 1 {name=l7 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 -600 0 1 {name=l8 sig_type=std_logic lab=AVSS}
T {long L input diode} -60 -550 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -600 0 0 {name=MB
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
C {lab_pin.sym} 460 -630 0 1 {name=l9 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 -600 0 0 {name=l10 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 460 -570 0 1 {name=l11 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 460 -600 0 1 {name=l12 sig_type=std_logic lab=AVSS}
T {1:1 copy of MA} 380 -550 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -600 0 0 {name=MD
W=4
L=2
nf=1
mult=2
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 900 -570 0 1 {name=l13 sig_type=std_logic lab=pd}
C {lab_pin.sym} 860 -600 0 0 {name=l14 sig_type=std_logic lab=pd}
C {lab_pin.sym} 900 -630 0 1 {name=l15 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 900 -600 0 1 {name=l16 sig_type=std_logic lab=AVDD}
T {LVT, W=4: keeps MB saturated at ss} 820 -550 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -600 0 0 {name=ME
W=4
L=2
nf=1
mult=2
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1340 -570 0 1 {name=l17 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1300 -600 0 0 {name=l18 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1340 -630 0 1 {name=l19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1340 -600 0 1 {name=l20 sig_type=std_logic lab=AVDD}
T {1:1 copy into MC} 1260 -550 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -340 0 0 {name=MC
W=2
L=1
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
C {lab_pin.sym} 20 -370 0 1 {name=l21 sig_type=std_logic lab=VBC}
C {lab_pin.sym} -20 -340 0 0 {name=l22 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 20 -310 0 1 {name=l23 sig_type=std_logic lab=shift}
C {lab_pin.sym} 20 -340 0 1 {name=l24 sig_type=std_logic lab=AVSS}
T {2 unit cascodes at 2 unit currents} -60 -290 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 440 -340 0 0 {name=RS
L=89
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 440 -370 0 1 {name=l25 sig_type=std_logic lab=shift}
C {lab_pin.sym} 440 -310 0 1 {name=l26 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 420 -340 0 0 {name=l27 sig_type=std_logic lab=AVSS}
T {89 um: unit source Vds = Vdsat + 50
mV at ff} 380 -290 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -340 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 -370 0 1 {name=l28 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 880 -310 0 1 {name=l29 sig_type=std_logic lab=AVSS}
T {about 1.9 pF on VBC} 820 -290 0 0 0.18 0.18 {}
