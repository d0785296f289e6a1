* Bias and LSB trim

.subckt kuscal_bias IREF T0 T1 T2 T3 T4 VBM VBL VBC VDD VSS

* reference diode, 50 uA from IREF
XDR IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=25.6 L=4 nf=4
+ ad=3.712 as=5.568 pd=27.34 ps=41.01

* sink into the PMOS bank, 62 uA
* 31.7 um rather than 32 centres the full scale between ss_cold and ff_hot
XSK NP IREF VSS VSS sky130_fd_pr__nfet_01v8 W=31.7 L=4 nf=5
+ ad=5.516 as=5.516 pd=40.02 ps=40.02

* PMOS bank diode
* One bank feeds both diodes. Its MSB feed and fixed LSB leg share the L of
* 4 um and fingers near 7.6 um, and cascodes hold their drains at one voltage,
* so their ratio follows neither supply nor temperature. LVT keeps 0.2 V beyond
* Vdsat on every leg and cascode at ss -40 C and 1.62 V.
XPD NP NP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=129 L=4 nf=17
+ ad=19.04 as=19.04 pd=137.3 ps=137.3

* MSB feed, 250 uA, and its cascode
XPO NO NP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=516.2 L=4 nf=68
+ ad=74.85 as=77.05 pd=536 ps=551.8
XPOC VBM VBP NO VDD sky130_fd_pr__pfet_01v8_lvt W=516.2 L=0.5 nf=68
+ ad=74.85 as=77.05 pd=536 ps=551.8

* fixed leg, 0.95 I_L0 into the LSB diode (294.5 units), and its cascode
XPF NF NP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=122.6 L=4 nf=16
+ ad=17.78 as=20 pd=127.8 ps=143.8
XPFC VBL VBP NF VDD sky130_fd_pr__pfet_01v8_lvt W=122.6 L=0.5 nf=16
+ ad=17.78 as=20 pd=127.8 ps=143.8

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

* trim leg cascodes
* one 0.5 um long finger under every finger of its leg, like the fixed leg's
XPT0C NK0 VBP NT0 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT1C NK1 VBP NT1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 nf=2
+ ad=0.122 as=0.244 pd=1.42 ps=2.84
XPT2C NK2 VBP NT2 VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5 nf=4
+ ad=0.244 as=0.366 pd=2.84 ps=4.26
XPT3C NK3 VBP NT3 VDD sky130_fd_pr__pfet_01v8_lvt W=3.36 L=0.5 nf=8
+ ad=0.488 as=0.61 pd=5.68 ps=7.1
XPT4C NK4 VBP NT4 VDD sky130_fd_pr__pfet_01v8_lvt W=6.72 L=0.5 nf=16
+ ad=0.976 as=1.098 pd=11.36 ps=12.78

* trim steering
* LVT, and wider on the larger legs, because standard switches at ss -40 C
* pushed the larger legs' cascodes out of saturation
XSA0 VBL TB0 NK0 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB0 VSS T0 NK0 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA1 VBL TB1 NK1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB1 VSS T1 NK1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA2 VBL TB2 NK2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSB2 VSS T2 NK2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSA3 VBL TB3 NK3 VDD sky130_fd_pr__pfet_01v8_lvt W=3.36 L=0.35 nf=1
+ ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XSB3 VSS T3 NK3 VDD sky130_fd_pr__pfet_01v8_lvt W=3.36 L=0.35 nf=1
+ ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XSA4 VBL TB4 NK4 VDD sky130_fd_pr__pfet_01v8_lvt W=6.72 L=0.35 nf=2
+ ad=0.9744 as=1.949 pd=7.3 ps=14.6
XSB4 VSS T4 NK4 VDD sky130_fd_pr__pfet_01v8_lvt W=6.72 L=0.35 nf=2
+ ad=0.9744 as=1.949 pd=7.3 ps=14.6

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

* feed cascode gate, 12.5 uA into a weak diode
* Its V_SG exceeds a feed cascode's by 0.43 to 0.6 V, which is the drain
* voltage of every bank leg.
XSP VBP IREF VSS VSS sky130_fd_pr__nfet_01v8 W=6.4 L=4 nf=1
+ ad=1.856 as=1.856 pd=13.38 ps=13.38
XPP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* MSB diode, 250 uA
* Two cells' source and cascode, so its drain sits where the cells' do. The
* source is drawn 1.6 % narrower than two cells, which puts the nominal MSB
* cell on L at trim code 16. Its gm of about 2.7 mS on 6 pF holds VBM's time
* constant near 2.5 ns, so a switching cell's kick has died out before the
* next clock edge.
XDM DM VBM VSS VSS sky130_fd_pr__nfet_01v8 W=63.4 L=1 nf=8
+ ad=9.193 as=11.49 pd=65.72 ps=82.15
XDMC VBM VBC DM VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=0.75 nf=8
+ ad=9.28 as=11.6 pd=66.32 ps=82.9

* VBM decoupling, about 3 pF
XCM VSS VBM VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16

* LSB diode, 32 units of 2 x 8 um at I_L0 = 62.5 uA, and their cascodes
* the LSB gates on VBL add about 10 pF, so no separate decoupling is placed
XDL DL VBL VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=8 nf=32
+ ad=4.64 as=4.64 pd=73.28 ps=73.28
XDLC VBL VBC DL VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=0.75 nf=32
+ ad=9.28 as=9.86 pd=73.28 ps=77.86

* cascode gate of the cells, 10 uA into a weak diode
* The diode runs near its zero-temperature-coefficient point and the cascodes
* are LVT, so every source's drain stays 0.2 V beyond its Vdsat from -40 to
* 85 C. An error of VBC moves the diodes' drains as it moves the cells', so
* VBC needs no precision.
XPC VBC NP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20.65 L=4 nf=3
+ ad=3.993 as=3.993 pd=28.12 ps=28.12
XGC VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2.2 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* VBC decoupling, about 2 pF
XCC VSS VBC VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=10 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16

* wire load
CWVBM VBM VSS 30f
CWNP NP VSS 20f
CWVBL VBL VSS 30f
CWVBC VBC VSS 30f
CWVBP VBP VSS 20f

.ends
