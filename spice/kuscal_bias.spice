* Bias and LSB trim

.subckt kuscal_bias IREF T0 T1 T2 T3 T4 VBM VBL VDD VSS

* reference diode, 50 uA from IREF
* L of 4 um keeps the two mirrors below within 1.5 % of their tt ratio over
* the corners' drain spread
XDR IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=25.6 L=4 nf=4
+ ad=3.712 as=5.568 pd=27.34 ps=41.01

* MSB feed, five times IREF
* PMOS of 4 um length for the same drain spread
XSR NM IREF VSS VSS sky130_fd_pr__nfet_01v8 W=128 L=4 nf=20
+ ad=18.56 as=20.416 pd=133.8 ps=147.18
XPM NM NM VDD VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=4 nf=20
+ ad=29 as=31.9 pd=205.8 ps=226.38
XPO VBM NM VDD VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=4 nf=20
+ ad=29 as=31.9 pd=205.8 ps=226.38

* MSB diode, 250 uA
* W of 64 at the cells' L and 8 um fingers gives 125 uA per 32 um cell. It is
* drawn 0.6 %
* wider, which centres the full scale between ss_cold and ff_hot. Its gm of
* about 2.7 mS on 6 pF holds VBM's time constant near 2.5 ns, so a switching
* cell's kick has died out before the next clock edge.
XDM VBM VBM VSS VSS sky130_fd_pr__nfet_01v8 W=64.4 L=1 nf=8
+ ad=9.338 as=11.673 pd=66.72 ps=83.4

* VBM decoupling, about 3 pF
XCM VSS VBM VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16

* sink for the PMOS diode, about 30 uA from the reference diode
XSK NP IREF VSS VSS sky130_fd_pr__nfet_01v8 W=15.7 L=4 nf=2
+ ad=2.277 as=4.553 pd=16.28 ps=32.56

* PMOS diode, 155 units of 0.42 x 4 um
* LVT keeps 0.2 V beyond Vdsat on every leg at ss -40 C and 1.62 V
XPD NP NP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=65.1 L=4 nf=8
+ ad=4.72 as=4.72 pd=36.87 ps=36.87

* fixed leg, 0.95 I_L0 into the LSB diode (294.5 units)
XPF VBL NP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=122.6 L=4 nf=16
+ ad=8.89 as=8.89 pd=69.9 ps=69.9

* trim legs, 1 to 16 units of 0.1 I_L0 / 31
* each leg is steered to VBL or dumped to VSS and never cut off. Every leg is
* built of 0.42 um fingers, because a 0.42 um finger carries 9 to 16 % more
* current per um than a wide one, and legs of one wide finger made the law
* fall at the carry from 15 to 16.
XPT0 NT0 NP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT1 NT1 NP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=4 nf=2
+ ad=0.122 as=0.244 pd=1.42 ps=2.84
XPT2 NT2 NP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=4 nf=4
+ ad=0.244 as=0.366 pd=2.84 ps=4.26
XPT3 NT3 NP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.36 L=4 nf=8
+ ad=0.488 as=0.61 pd=5.68 ps=7.1
XPT4 NT4 NP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6.72 L=4 nf=16
+ ad=0.976 as=1.098 pd=11.36 ps=12.78

* trim steering
XSA0 VBL TB0 NT0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB0 VSS T0 NT0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA1 VBL TB1 NT1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB1 VSS T1 NT1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA2 VBL TB2 NT2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB2 VSS T2 NT2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA3 VBL TB3 NT3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB3 VSS T3 NT3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA4 VBL TB4 NT4 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XSB4 VSS T4 NT4 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* trim inversion
XIP0 TB0 T0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN0 TB0 T0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP1 TB1 T1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN1 TB1 T1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP2 TB2 T2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN2 TB2 T2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP3 TB3 T3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN3 TB3 T3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP4 TB4 T4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN4 TB4 T4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* LSB diode, 32 units of 2 x 8 um at I_L0 = 62.5 uA
* the LSB gates on VBL add about 15 pF, so no separate decoupling is placed
XDL VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=8 nf=32
+ ad=4.64 as=4.64 pd=73.28 ps=73.28

* wire load
CWVBM VBM VSS 30f
CWNM NM VSS 20f
CWVBL VBL VSS 30f
CWNP NP VSS 20f

.ends
