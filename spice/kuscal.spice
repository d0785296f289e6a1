* kuscal DAC top

.subckt kuscal VDD VSS CLK IREF IOUTP IOUTN CMP
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25
+ K0 K1 K2 K3 K4 K5 K6
+ CAL SELA SELB PRE STB EN T0 T1 T2 T3 T4

* clock buffer
* one inverting stage drives the 39 latch clock pins (about 200 fF), so the
* latches are open while CLK is low and every output moves on its falling edge
XB1P CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XB1N CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
CWCK CKB VSS 60f

* array cell latches
XLC0 C0 CKB GP0 GN0 VDD VSS kuscal_latch
XLC1 C1 CKB GP1 GN1 VDD VSS kuscal_latch
XLC2 C2 CKB GP2 GN2 VDD VSS kuscal_latch
XLC3 C3 CKB GP3 GN3 VDD VSS kuscal_latch
XLC4 C4 CKB GP4 GN4 VDD VSS kuscal_latch
XLC5 C5 CKB GP5 GN5 VDD VSS kuscal_latch
XLC6 C6 CKB GP6 GN6 VDD VSS kuscal_latch
XLC7 C7 CKB GP7 GN7 VDD VSS kuscal_latch
XLC8 C8 CKB GP8 GN8 VDD VSS kuscal_latch
XLC9 C9 CKB GP9 GN9 VDD VSS kuscal_latch
XLC10 C10 CKB GP10 GN10 VDD VSS kuscal_latch
XLC11 C11 CKB GP11 GN11 VDD VSS kuscal_latch
XLC12 C12 CKB GP12 GN12 VDD VSS kuscal_latch
XLC13 C13 CKB GP13 GN13 VDD VSS kuscal_latch
XLC14 C14 CKB GP14 GN14 VDD VSS kuscal_latch
XLC15 C15 CKB GP15 GN15 VDD VSS kuscal_latch
XLC16 C16 CKB GP16 GN16 VDD VSS kuscal_latch
XLC17 C17 CKB GP17 GN17 VDD VSS kuscal_latch
XLC18 C18 CKB GP18 GN18 VDD VSS kuscal_latch
XLC19 C19 CKB GP19 GN19 VDD VSS kuscal_latch
XLC20 C20 CKB GP20 GN20 VDD VSS kuscal_latch
XLC21 C21 CKB GP21 GN21 VDD VSS kuscal_latch
XLC22 C22 CKB GP22 GN22 VDD VSS kuscal_latch
XLC23 C23 CKB GP23 GN23 VDD VSS kuscal_latch
XLC24 C24 CKB GP24 GN24 VDD VSS kuscal_latch
XLC25 C25 CKB GP25 GN25 VDD VSS kuscal_latch

* CALDAC latches
XLK0 K0 CKB KP0 KN0 VDD VSS kuscal_latch
XLK1 K1 CKB KP1 KN1 VDD VSS kuscal_latch
XLK2 K2 CKB KP2 KN2 VDD VSS kuscal_latch
XLK3 K3 CKB KP3 KN3 VDD VSS kuscal_latch
XLK4 K4 CKB KP4 KN4 VDD VSS kuscal_latch
XLK5 K5 CKB KP5 KN5 VDD VSS kuscal_latch
XLK6 K6 CKB KP6 KN6 VDD VSS kuscal_latch

* control latches
XLCAL CAL CKB CALQ CALQB VDD VSS kuscal_latch
XLSELA SELA CKB SELAQ SELAQB VDD VSS kuscal_latch
XLSELB SELB CKB SELBQ SELBQB VDD VSS kuscal_latch
XLPRE PRE CKB PREQ PREQB VDD VSS kuscal_latch
XLSTB STB CKB STBQ STBQB VDD VSS kuscal_latch
XLEN EN CKB ENQ ENQB VDD VSS kuscal_latch

* bias
XBIAS IREF T0 T1 T2 T3 T4 VBM VBL VBC VDD VSS kuscal_bias

* current-source array
XARRAY AP AN VBM VBL VBC VSS
+ GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GP19 GP20 GP21 GP22 GP23 GP24 GP25
+ GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18 GN19 GN20 GN21 GN22 GN23 GN24 GN25
+ kuscal_array

* CALDAC
XCALDAC AP AN VBL VBC VSS
+ KP0 KP1 KP2 KP3 KP4 KP5 KP6
+ KN0 KN1 KN2 KN3 KN4 KN5 KN6
+ kuscal_caldac

* routing
XROUTE AP AN IOUTP IOUTN CALBUS CALQ VDD VSS kuscal_route

* comparator
XCMP CALBUS SELAQ SELBQ PREQ STBQ ENQ CMP VDD VSS kuscal_cmp

.ends
