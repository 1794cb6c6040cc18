* gradient test case: the units of units.ext as Magic writes them to SPICE

.subckt current_array AVSS VBN VBC IOUTP IOUTN
X0 cs3 VBC m_r1c1 AVSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 m_r1c1 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X2 AVSS VBN m_r1c2 AVSS sky130_fd_pr__nfet_01v8
+ ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X3 m_r1c2 VBC cs18 AVSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X4 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=4
X5 IOUTP SWP3 cs3 AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15
C0 AVSS cs3 2e-14
.ends current_array
