* wiring test case: known capacitors on the common-source nets

.subckt unit_source D G S
C1 cs0 S 100f
.ends unit_source

.subckt current_array AVSS VBN VBC IOUTP IOUTN SWP0 SWN0 SWP1 SWN1 SWP2 SWN2
+ SWP3 SWN3 SWP4 SWN4 SWP5 SWN5 SWP6 SWN6 SWP7 SWN7 SWP8 SWN8 SWP9 SWN9 SWP10 SWN10
+ SWP11 SWN11 SWP12 SWN12 SWP13 SWN13 SWP14 SWN14 SWP15 SWN15 SWP16 SWN16 SWP17 SWN17
+ SWP18 SWN18
X1 cs0 VBC m_r1c1 AVSS sky130_fd_pr__nfet_01v8 w=2 l=1
C0 AVSS cs0 2e-14
C1 AVSS cs1 2e-14
C2 AVSS cs2 20f
C3 cs3 AVSS 3e-14
C4 AVSS cs4 2e-14
C5 AVSS cs5 2e-14
C6 AVSS cs6 2e-14
C7 AVSS cs7 2e-14
C8 AVSS cs8 2e-14
C9 AVSS cs9 1.5e-14
C10 AVSS cs10 2e-14
C11 AVSS cs11 0.02p
C12 AVSS cs12 2e-14
C13 AVSS cs13 2e-14
C14 AVSS
+ cs14 2e-14
C15 AVSS cs15 5e-15
C16 AVSS cs16 2e-14
C17 AVSS cs17 2e-14
C18 AVSS cs18 4e-14
C19 cs3 cs4 2e-15
C20 cs15 cs16 5e-16
C21 cs9 IOUTP 1e-15
C22 AVSS IOUTP 1.2e-14
C23 IOUTN AVSS 1.1e-14
.ends current_array
