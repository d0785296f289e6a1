* Output and calibration routing

.subckt kuscal_route AP AN IOUTP IOUTN CALBUS CAL VDD VSS

* CAL inversion
XIP CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* output switches, on in conversion
* about 20 ohm at 1.62 V; wider would pass the 0.3 pF load budget
XOP IOUTP CAL AP VDD sky130_fd_pr__pfet_01v8 W=100 L=0.15 nf=20
+ ad=8.7 as=8.7 pd=107.48 ps=107.48
XON IOUTN CAL AN VDD sky130_fd_pr__pfet_01v8 W=100 L=0.15 nf=20
+ ad=8.7 as=8.7 pd=107.48 ps=107.48

* calibration switches
* AP goes to the integrators and AN to VDD, because the 50 ohm loads would
* swamp an integrator
XCP CALBUS CALB AP VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2
+ ad=1.45 as=1.45 pd=11.16 ps=11.16
XCN VDD CALB AN VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8
+ ad=2.9 as=2.9 pd=30.16 ps=30.16

* wire load
CWCB CALBUS VSS 50f

.ends
