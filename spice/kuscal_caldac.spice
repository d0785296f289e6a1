* Calibration DAC

.subckt kuscal_caldac AP AN VBL VBC VSS
+ GP0 GP1 GP2 GP3 GP4 GP5 GP6
+ GN0 GN1 GN2 GN3 GN4 GN5 GN6

* binary cells, I_u/4 to 8 I_u on VBL
* same 8 um length as the LSB units, so the step tracks the trim; every cell
* is built of the 2 um unit finger, in series below I_u, because narrower
* devices run 10 to 20 % weak. Each cell has a 2 um cascode finger per I_u
* on VBC like the array's, and the cells below I_u take one finger.
XC0A C0A VBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC0B C0B VBL C0A VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC0C C0C VBL C0B VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC0D D0 VBL C0C VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC0K S0 VBC D0 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.75 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC0P AP GP0 S0 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC0N AN GN0 S0 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XC1A C1A VBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1B D1 VBL C1A VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1K S1 VBC D1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.75 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1P AP GP1 S1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1N AN GN1 S1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XC2 D2 VBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2K S2 VBC D2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.75 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2P AP GP2 S2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2N AN GN2 S2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XC3 D3 VBL VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3K S3 VBC D3 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.75 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
XC3P AP GP3 S3 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC3N AN GN3 S3 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XC4 D4 VBL VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 nf=4
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
XC4K S4 VBC D4 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.75 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74
XC4P AP GP4 S4 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC4N AN GN4 S4 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XC5 D5 VBL VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=8 nf=8
+ ad=2.32 as=2.32 pd=22.64 ps=22.64
XC5K S5 VBC D5 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.75 nf=8
+ ad=2.32 as=2.9 pd=18.32 ps=22.9
XC5P AP GP5 S5 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC5N AN GN5 S5 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* rounding cell, I_u/16
* four 0.5 x 8 um devices in series act as one 32 um long device, beyond the
* kit's longest bin
XR1 R1 VBL VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2 R2 VBL R1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XR3 R3 VBL R2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XR4 D6 VBL R3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XR4K S6 VBC D6 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.75 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4P AP GP6 S6 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XR4N AN GN6 S6 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire load
CWAP AP VSS 20f
CWAN AN VSS 20f

.ends
