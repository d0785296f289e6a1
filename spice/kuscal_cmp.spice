* kuscal calibration comparator

* logic gates
.subckt kuscal_cmp_inv in out vdd vss wn=0.65 wp=1.3
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends kuscal_cmp_inv

.subckt kuscal_cmp_nand3 a b c out vdd vss wn=1 wp=1.3
xmna out a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmpc out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends kuscal_cmp_nand3

.subckt kuscal_cmp_nor2 a b out vdd vss wn=0.65 wp=2.6
xmna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends kuscal_cmp_nor2


.subckt kuscal_cmp CALBUS SELA SELB PRE STB EN CMP VDD VSS

* integrators
* The MIM PCell draws at most 30 x 30 um, so each integrator is 36 such
* plates (65.4 pF at nominal). The plates share one mismatch draw through
* m, which is fine because mult scales that draw by the total area.
xcinta INTA VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=36 mult=36
xcintb INTB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=36 mult=36

* precharge switches
* Sized for a time constant near 1 ns with 73 pF at ss, so one PRE cycle
* clears a full 0.42 V step. Expect a current peak of up to 40 mA on VDD.
* Every switch on INTA and INTB is high-Vt. A standard pfet of this width
* leaks about 0.3 uA at ff 85 C, which over the extra 160 ns that INTA
* holds is 0.9 mV of false difference.
xmprea INTA GPRE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=400 l=0.15 nf=20
+ ad=58 as=63.8 pd=405.8 ps=446.38
xmpreb INTB GPRE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=400 l=0.15 nf=20
+ ad=58 as=63.8 pd=405.8 ps=446.38

* bus switches
xmsela CALBUS GSELA INTA VDD sky130_fd_pr__pfet_01v8_hvt w=80 l=0.15 nf=4
+ ad=11.6 as=17.4 pd=81.16 ps=121.74
xmselb CALBUS GSELB INTB VDD sky130_fd_pr__pfet_01v8_hvt w=80 l=0.15 nf=4
+ ad=11.6 as=17.4 pd=81.16 ps=121.74
xmrest CALBUS GREST VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2
+ ad=3.48 as=6.96 pd=24.58 ps=49.16

* precharge driver
xipre1 PRE PRE1 VDD VSS kuscal_cmp_inv wn=0.65 wp=1.3
xipre2 PRE1 PRE2 VDD VSS kuscal_cmp_inv wn=3 wp=6
xipre3 PRE2 GPRE VDD VSS kuscal_cmp_inv wn=12 wp=24
xipreoff1 GPRE PREOFF1 VDD VSS kuscal_cmp_inv
xipreoff2 PREOFF1 PREOFF VDD VSS kuscal_cmp_inv

* break-before-make bus control
* A bus switch closes only after the other switches on INTA, INTB and
* CALBUS have opened, as seen on their own gates. Any overlap would let VDD
* supply part of the DAC current and bend the integrated charge.
xnoridle SELA SELB IDLE VDD VSS kuscal_cmp_nor2
xnanda SELA RESTOFF PREOFF NSELA VDD VSS kuscal_cmp_nand3
xnandb SELB RESTOFF PREOFF NSELB VDD VSS kuscal_cmp_nand3
xnandr IDLE SELAOFF SELBOFF NREST VDD VSS kuscal_cmp_nand3
xisela1 NSELA SELA1 VDD VSS kuscal_cmp_inv wn=0.65 wp=1.3
xisela2 SELA1 GSELA VDD VSS kuscal_cmp_inv wn=2 wp=4
xiselb1 NSELB SELB1 VDD VSS kuscal_cmp_inv wn=0.65 wp=1.3
xiselb2 SELB1 GSELB VDD VSS kuscal_cmp_inv wn=2 wp=4
xirest1 NREST REST1 VDD VSS kuscal_cmp_inv wn=0.65 wp=1.3
xirest2 REST1 GREST VDD VSS kuscal_cmp_inv wn=1 wp=2
xiselaoff1 GSELA SELAOFF1 VDD VSS kuscal_cmp_inv
xiselaoff2 SELAOFF1 SELAOFF VDD VSS kuscal_cmp_inv
xiselboff1 GSELB SELBOFF1 VDD VSS kuscal_cmp_inv
xiselboff2 SELBOFF1 SELBOFF VDD VSS kuscal_cmp_inv
xirestoff1 GREST RESTOFF1 VDD VSS kuscal_cmp_inv
xirestoff2 RESTOFF1 RESTOFF VDD VSS kuscal_cmp_inv

* preamp bias
* The preamp has its own diode so that EN never kicks the DAC bias. The
* current is set by poly and tracks the poly loads across process, but it
* follows VDD. At ff, 85 C and 1.62 V it falls to 47.5 uA, and the preamp
* gain falls from about 65 to 40.
* Minimum inverter, because it only drives the switch and pulldown gates
xien EN ENB VDD VSS kuscal_cmp_inv
* High-Vt, because a standard pfet here leaks about 0.15 uA at ff 85 C
* through the resistor into the pulldown. Drops 50 to 80 mV when on.
xmbsw BIASFEED ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* Same geometry as the second-stage loads, about 19.8 kohm for 50 uA at tt
xrbias BIASFEED VBN VSS sky130_fd_pr__res_high_po w=1.41 l=84.5
* W=12.8 L=1 at 50 uA so that the tails keep 150 uA and 40 uA
xmbias VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12.8 l=1 nf=2
+ ad=1.856 as=3.712 pd=13.38 ps=26.76
* Holds VBN at VSS with EN low, which turns the tails off. The tails then
* need no source switches, and their sources match the diode's.
xmboff VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* preamp first stage
* The pair sees gates up to VDD, so the loads are poly resistors with about
* 0.45 V across them. Diode-connected pfets would drop a threshold and push
* the pair into triode.
xm1a D1A INTA S1 VSS sky130_fd_pr__nfet_01v8 w=144 l=2 nf=16
+ ad=20.88 as=23.49 pd=148.64 ps=167.22
xm1b D1B INTB S1 VSS sky130_fd_pr__nfet_01v8 w=144 l=2 nf=16
+ ad=20.88 as=23.49 pd=148.64 ps=167.22
xmt1 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=38.4 l=1 nf=8
+ ad=5.568 as=6.96 pd=40.72 ps=50.9
xr1a VDD D1A VSS sky130_fd_pr__res_high_po w=2.85 l=50.33
xr1b VDD D1B VSS sky130_fd_pr__res_high_po w=2.85 l=50.33

* preamp second stage
xm2a D2A D1A S2 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
xm2b D2B D1B S2 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
xmt2 S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10.24 l=1 nf=2
+ ad=1.485 as=2.97 pd=10.82 ps=21.64
* Loads of 1.7 times the bias resistor (about 33.7 kohm) hold the gain at 40
* or more at ff, 85 C and 1.62 V. The first-stage loads cannot grow,
* because the pair would leave saturation at ff 1.98 V, but this pair keeps
* at least 0.35 V beyond its saturation voltage at every corner.
xr2a VDD D2A VSS sky130_fd_pr__res_high_po w=1.41 l=143.6
xr2b VDD D2B VSS sky130_fd_pr__res_high_po w=1.41 l=143.6

* strongarm latch
xmlt LT STB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
* W=12 L=0.3, because with a smaller pair the latch's own offset divided by
* the preamp gain would be the larger part of the offset at ff 1.62 V
xmlia PA D2A LT VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=4
+ ad=1.74 as=2.61 pd=13.16 ps=19.74
xmlib PB D2B LT VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=4
+ ad=1.74 as=2.61 pd=13.16 ps=19.74
xmlna LA LB PA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlnb LB LA PB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlpa LA LB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlpb LB LA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmra LA STB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrb LB STB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrpa PA STB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrpb PB STB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* decision latch and output
* Buffer the latch nodes before the set-reset pair. Loading LA and LB with
* the gates directly makes their capacitance depend on the stored decision,
* which showed up as an offset of several mV at the latch input.
xila LA AHIGHER VDD VSS kuscal_cmp_inv
xilb LB BHIGHER VDD VSS kuscal_cmp_inv
xsrq AHIGHER QN Q VDD VSS kuscal_cmp_nor2
xsrqn BHIGHER Q QN VDD VSS kuscal_cmp_nor2
xiout1 Q OUT1 VDD VSS kuscal_cmp_inv
xiqn QN QNLOAD VDD VSS kuscal_cmp_inv
xiout2 OUT1 CMP VDD VSS kuscal_cmp_inv wn=1.3 wp=2.6

* wire loads
cwcalbus CALBUS VSS 50f
cwinta INTA VSS 30f
cwintb INTB VSS 30f
cwgpre GPRE VSS 50f
cwgsela GSELA VSS 20f
cwgselb GSELB VSS 20f
cwgrest GREST VSS 20f
cwd1a D1A VSS 10f
cwd1b D1B VSS 10f
cwd2a D2A VSS 10f
cwd2b D2B VSS 10f
cwstb STB VSS 10f
cwla LA VSS 3f
cwlb LB VSS 3f
cwcmp CMP VSS 20f
cwvbn VBN VSS 20f

.ends kuscal_cmp
