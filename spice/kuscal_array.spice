* Current-source array

.subckt kuscal_array AP AN VBM VBL VBC VSS
+ GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GP19 GP20 GP21 GP22 GP23 GP24 GP25
+ GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18 GN19 GN20 GN21 GN22 GN23 GN24 GN25

* MSB cells, 64 I_u each on VBM
* 32 um^2 at L = 1 um gives sigma(I)/I of about 0.6 % at tt and 0.8 % at ss
* -40 C. Fingers of 8 um match the MSB diode's, and the layout places two
* halves of two fingers each about the centre of the core.
* The cascode on VBC holds the source's drain at 0.33 to 0.43 V over supply
* and temperature and takes the cell's gds/Id from 0.08 to 0.0013 to
* 0.0023 /V. LVT switches of the lower cells' 4 um leave the cascode
* 0.1 V more headroom at 1.62 V for the same gate charge.
XM1 D0 VBM VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4
+ ad=4.64 as=16.16 pd=33.16 ps=36.04
XM1C S0 VBC D0 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.75 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
XM1P AP GP0 S0 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1N AN GN0 S0 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XM2 D1 VBM VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4
+ ad=4.64 as=16.16 pd=33.16 ps=36.04
XM2C S1 VBC D1 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.75 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
XM2P AP GP1 S1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2N AN GN1 S1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XM3 D2 VBM VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4
+ ad=4.64 as=16.16 pd=33.16 ps=36.04
XM3C S2 VBC D2 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.75 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
XM3P AP GP2 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3N AN GN2 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XM4 D3 VBM VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4
+ ad=4.64 as=16.16 pd=33.16 ps=36.04
XM4C S3 VBC D3 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.75 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
XM4P AP GP3 S3 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4N AN GN3 S3 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XM5 D4 VBM VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4
+ ad=4.64 as=16.16 pd=33.16 ps=36.04
XM5C S4 VBC D4 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.75 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
XM5P AP GP4 S4 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5N AN GN4 S4 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XM6 D5 VBM VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4
+ ad=4.64 as=16.16 pd=33.16 ps=36.04
XM6C S5 VBC D5 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.75 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
XM6P AP GP5 S5 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6N AN GN5 S5 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XM7 D6 VBM VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4
+ ad=4.64 as=16.16 pd=33.16 ps=36.04
XM7C S6 VBC D6 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.75 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
XM7P AP GP6 S6 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7N AN GN6 S6 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XM8 D7 VBM VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4
+ ad=4.64 as=16.16 pd=33.16 ps=36.04
XM8C S7 VBC D7 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.75 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
XM8P AP GP7 S7 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8N AN GN7 S7 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XM9 D8 VBM VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4
+ ad=4.64 as=16.16 pd=33.16 ps=36.04
XM9C S8 VBC D8 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.75 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
XM9P AP GP8 S8 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9N AN GN8 S8 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XM10 D9 VBM VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4
+ ad=4.64 as=16.16 pd=33.16 ps=36.04
XM10C S9 VBC D9 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.75 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
XM10P AP GP9 S9 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10N AN GN9 S9 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XM11 D10 VBM VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4
+ ad=4.64 as=16.16 pd=33.16 ps=36.04
XM11C S10 VBC D10 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.75 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
XM11P AP GP10 S10 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11N AN GN10 S10 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XM12 D11 VBM VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4
+ ad=4.64 as=16.16 pd=33.16 ps=36.04
XM12C S11 VBC D11 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.75 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
XM12P AP GP11 S11 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12N AN GN11 S11 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XM13 D12 VBM VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4
+ ad=4.64 as=16.16 pd=33.16 ps=36.04
XM13C S12 VBC D12 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.75 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
XM13P AP GP12 S12 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM13N AN GN12 S12 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XM14 D13 VBM VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4
+ ad=4.64 as=16.16 pd=33.16 ps=36.04
XM14C S13 VBC D13 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.75 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
XM14P AP GP13 S13 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14N AN GN13 S13 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XM15 D14 VBM VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4
+ ad=4.64 as=16.16 pd=33.16 ps=36.04
XM15C S14 VBC D14 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.75 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
XM15P AP GP14 S14 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15N AN GN14 S14 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ULSB cells, 8 I_u each on VBL
* eight 2 x 8 um unit fingers, sigma(I)/I about 0.2 %
* Every cell on VBL has one 2 um cascode finger per I_u, so its drain sits
* where the LSB diode's does.
* The lower cells keep standard switches, because an LVT switch at a few I_u
* leaves saturation at ff 85 C with its drain at VDD - 0.45 V.
XU1 D15 VBL VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=8 nf=8
+ ad=2.32 as=2.32 pd=22.64 ps=22.64
XU1C S15 VBC D15 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.75 nf=8
+ ad=2.32 as=2.9 pd=18.32 ps=22.9
XU1P AP GP15 S15 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XU1N AN GN15 S15 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XU2 D16 VBL VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=8 nf=8
+ ad=2.32 as=2.32 pd=22.64 ps=22.64
XU2C S16 VBC D16 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.75 nf=8
+ ad=2.32 as=2.9 pd=18.32 ps=22.9
XU2P AP GP16 S16 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2N AN GN16 S16 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XU3 D17 VBL VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=8 nf=8
+ ad=2.32 as=2.32 pd=22.64 ps=22.64
XU3C S17 VBC D17 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.75 nf=8
+ ad=2.32 as=2.9 pd=18.32 ps=22.9
XU3P AP GP17 S17 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XU3N AN GN17 S17 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XU4 D18 VBL VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=8 nf=8
+ ad=2.32 as=2.32 pd=22.64 ps=22.64
XU4C S18 VBC D18 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.75 nf=8
+ ad=2.32 as=2.9 pd=18.32 ps=22.9
XU4P AP GP18 S18 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XU4N AN GN18 S18 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XU5 D19 VBL VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=8 nf=8
+ ad=2.32 as=2.32 pd=22.64 ps=22.64
XU5C S19 VBC D19 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.75 nf=8
+ ad=2.32 as=2.9 pd=18.32 ps=22.9
XU5P AP GP19 S19 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XU5N AN GN19 S19 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XU6 D20 VBL VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=8 nf=8
+ ad=2.32 as=2.32 pd=22.64 ps=22.64
XU6C S20 VBC D20 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.75 nf=8
+ ad=2.32 as=2.9 pd=18.32 ps=22.9
XU6P AP GP20 S20 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XU6N AN GN20 S20 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XU7 D21 VBL VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=8 nf=8
+ ad=2.32 as=2.32 pd=22.64 ps=22.64
XU7C S21 VBC D21 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.75 nf=8
+ ad=2.32 as=2.9 pd=18.32 ps=22.9
XU7P AP GP21 S21 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XU7N AN GN21 S21 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* LLSB cells, 1, 2 and 4 I_u on VBL
* built from the 2 x 8 um unit finger, which narrow-width effects make
* different from a wider finger; sigma(I)/I about 0.6 % at tt for one unit
XL0 D22 VBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XL0C S22 VBC D22 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.75 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XL0P AP GP22 S22 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XL0N AN GN22 S22 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XL1 D23 VBL VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1C S23 VBC D23 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.75 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
XL1P AP GP23 S23 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XL1N AN GN23 S23 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XL2 D24 VBL VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 nf=4
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
XL2C S24 VBC D24 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.75 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74
XL2P AP GP24 S24 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2N AN GN24 S24 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummy unit, on AN in conversion
XD D25 VBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC S25 VBC D25 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.75 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP AP GP25 S25 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XDN AN GN25 S25 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
