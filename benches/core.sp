* Core output resistance

* supply and bias diodes fed from bench currents
* Each diode carries its cells' cascode, as in the bias block, so its drain
* sits where theirs do.
VDDA vdda 0 {vdd}
IBM vdda vbm 250u
XDM dm vbm 0 0 sky130_fd_pr__nfet_01v8 W=64 L=1 nf=8
+ ad=9.28 as=11.6 pd=66.32 ps=82.9
XDMC vbm vbc dm 0 sky130_fd_pr__nfet_01v8_lvt W=64 L=0.75 nf=8
+ ad=9.28 as=11.6 pd=66.32 ps=82.9
IBL vdda vbl 62.5u
XDL dl vbl 0 0 sky130_fd_pr__nfet_01v8 W=64 L=8 nf=32
+ ad=9.28 as=9.86 pd=73.28 ps=77.86
XDLC vbl vbc dl 0 sky130_fd_pr__nfet_01v8_lvt W=64 L=0.75 nf=32
+ ad=9.28 as=9.86 pd=73.28 ps=77.86

* cascode gate from the bias block's weak diode
IBC vdda vbc 10u
XGC vbc vbc 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=2.2 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* outputs
* Cell 0 steers to AP and every other cell to AN.
VAP ap 0 {vdd-0.05}
VAN an 0 {vdd-0.05}
XARRAY ap an vbm vbl vbc 0
+ vdda 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ kuscal_array

* AP at the integrator's lowest mean and at the conversion level
* A 0.14 V step moves a cascoded MSB cell by a few nA, so the tolerances are
* tightened well below the default 0.1 % of its 125 uA.
.option reltol=1e-7 abstol=1e-15 vntol=1e-10
.dc VAP {vdd-0.19} {vdd-0.05} 0.07
.meas dc i_low find i(VAP) at={vdd-0.19}
.meas dc i_high find i(VAP) at={vdd-0.05}
.meas dc i_msb_ua param='-i_high*1e6'
.meas dc rout_msb_mohm param='0.14/(i_low - i_high)*1e-6'
.end
