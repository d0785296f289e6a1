* Cell latch and switch driver

.subckt kuscal_latch D CLK Q QB VDD VSS

* data inversion
XDP DB D VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XDN DB D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* write pair, open while CLK is high
* the top feeds CLK inverted, so every cell changes on the falling edge of
* the chip clock; the pair must overpower the 0.42 um PMOS of the keeper
XWT TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XWA X D TAIL VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XWB Y DB TAIL VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* keeper
XKPX X Y VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XKNX X Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XKPY Y X VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XKNY Y X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* switch drivers
* strong pull-up and weak pull-down put the crossing of Q and QB high,
* so one switch of the pair is always on through a transition
XQP Q X VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XQN Q X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XQBP QB Y VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XQBN QB Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire load
CWX X VSS 1f
CWY Y VSS 1f
CWQ Q VSS 3f
CWQB QB VSS 3f

.ends
