* Output and calibration routing

.subckt kuscal_route AP AN IOUTP IOUTN CALBUS CAL VDD VSS

* CAL delayed by four inverters
XD1P CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1N CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2P CD2 CALB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2N CD2 CALB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XD3P CD3 CD2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3N CD3 CD2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XD4P CALD CD3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4N CALD CD3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XD5P CALDB CALD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XD5N CALDB CALD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* make-before-break gate drive
* AN carries every cell at code 0, so a gap between its two switches would
* pull it to ground and kick VBM and VBL through the sources' drain
* capacitance. The conversion switches open only once CAL and its delayed
* copy are both high, and the calibration switches close as soon as CAL rises
* and open only once both inverted copies are high, so each pair overlaps by
* a few gate delays on both edges.
XGOPA GOB CAL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XGOPB GOB CALD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XGONA GOB CAL GOM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XGONB GOM CALD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XGOIP GO GOB VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XGOIN GO GOB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XGCPA GCB CALB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XGCPB GCB CALDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XGCNA GCB CALB GCM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XGCNB GCM CALDB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XGCIP GC GCB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XGCIN GC GCB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* output switches, on in conversion
* about 20 ohm at 1.62 V; wider would pass the 0.3 pF load budget
XOP IOUTP GO AP VDD sky130_fd_pr__pfet_01v8 W=100 L=0.15 nf=20
+ ad=8.7 as=8.7 pd=107.48 ps=107.48
XON IOUTN GO AN VDD sky130_fd_pr__pfet_01v8 W=100 L=0.15 nf=20
+ ad=8.7 as=8.7 pd=107.48 ps=107.48

* calibration switches
* AP goes to the integrators and AN to VDD, because the 50 ohm loads would
* swamp an integrator
XCP CALBUS GC AP VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2
+ ad=1.45 as=1.45 pd=11.16 ps=11.16
XCN VDD GC AN VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8
+ ad=2.9 as=2.9 pd=30.16 ps=30.16

* wire load
CWCB CALBUS VSS 50f

.ends
