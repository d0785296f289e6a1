* Bias movement at EN edges

.include ../spice/kuscal.spice

* EN and CAL are latched on the clock's falling edge at ton and toff
.param ton=105n toff=245n

* supplies and reference
VDDA vdda 0 {vdd}
IREF vdda iref 50u
RIREF vdda iref 10Meg
CIREF iref 0 1p

* loads, 50 ohm to VDD and 1 pF per side
VLOADP vdda loadp 0
RLOADP loadp ioutp 50
CLOADP ioutp 0 1p
VLOADN vdda loadn 0
RLOADN loadn ioutn 50
CLOADN ioutn 0 1p

* clock through its source impedance
VCLK clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
RCLK clk_src clk 50

* calibration start and end, as the logic drives them
* CAL and EN rise while the CALDAC word goes from 32 to 0, and all three
* return together. The logic's outputs move 1 ns after the rising clock edge
* with 200 ps edges and reach the latches through 1 kohm.
VCAL cal_a 0 pwl(0 0 {ton-4n} 0 {ton-3.8n} {vdd} {toff-4n} {vdd} {toff-3.8n} 0)
VEN en_a 0 pwl(0 0 {ton-4n} 0 {ton-3.8n} {vdd} {toff-4n} {vdd} {toff-3.8n} 0)
VK5 k5_a 0 pwl(0 {vdd} {ton-4n} {vdd} {ton-3.8n} 0 {toff-4n} 0 {toff-3.8n} {vdd})
RBcal cal_a cal 1k
RBen en_a en 1k
RBk5 k5_a k5 1k

* every other input at its reset value (code 0, trim 16, PRE high)
VLOW low 0 0
VHIGH high 0 {vdd}
RBc0 low c0 1k
RBc1 low c1 1k
RBc2 low c2 1k
RBc3 low c3 1k
RBc4 low c4 1k
RBc5 low c5 1k
RBc6 low c6 1k
RBc7 low c7 1k
RBc8 low c8 1k
RBc9 low c9 1k
RBc10 low c10 1k
RBc11 low c11 1k
RBc12 low c12 1k
RBc13 low c13 1k
RBc14 low c14 1k
RBc15 low c15 1k
RBc16 low c16 1k
RBc17 low c17 1k
RBc18 low c18 1k
RBc19 low c19 1k
RBc20 low c20 1k
RBc21 low c21 1k
RBc22 low c22 1k
RBc23 low c23 1k
RBc24 low c24 1k
RBc25 low c25 1k
RBk0 low k0 1k
RBk1 low k1 1k
RBk2 low k2 1k
RBk3 low k3 1k
RBk4 low k4 1k
RBk6 low k6 1k
RBsela low sela 1k
RBselb low selb 1k
RBstb low stb 1k
RBt0 low t0 1k
RBt1 low t1 1k
RBt2 low t2 1k
RBt3 low t3 1k
RBpre high pre 1k
RBt4 high t4 1k

* chip
XDUT vdda 0 clk iref ioutp ioutn cmp
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25
+ k0 k1 k2 k3 k4 k5 k6
+ cal sela selb pre stb en t0 t1 t2 t3 t4 kuscal

* tolerances tighter than the command benches'
* CAL's edge pulls AN towards VSS for about a nanosecond, and with reltol 1e-3
* the period means at that edge moved by a third between runs.
.option reltol=1e-4 abstol=1e-11 vntol=1e-6
.save v(xdut.vbm) v(xdut.vbl)
.tran 10p {toff+80n} 0 100p

* period means around each edge
* Each node is averaged over whole clock periods from the latching edge, so
* clock feedthrough cancels, and held to its mean over the four periods before.
.meas tran vbm_on_ref avg v(xdut.vbm) from={ton-40n} to={ton}
.meas tran vbm_on_1 avg v(xdut.vbm) from={ton} to={ton+10n}
.meas tran vbm_on_2 avg v(xdut.vbm) from={ton+10n} to={ton+20n}
.meas tran vbm_on_3 avg v(xdut.vbm) from={ton+20n} to={ton+30n}
.meas tran vbm_on_4 avg v(xdut.vbm) from={ton+30n} to={ton+40n}
.meas tran vbm_on_5 avg v(xdut.vbm) from={ton+40n} to={ton+50n}
.meas tran vbm_on_6 avg v(xdut.vbm) from={ton+50n} to={ton+60n}
.meas tran vbm_on_7 avg v(xdut.vbm) from={ton+60n} to={ton+70n}
.meas tran vbm_on_8 avg v(xdut.vbm) from={ton+70n} to={ton+80n}
.meas tran vbm_on_uv param='1e6*max(max(max(abs(vbm_on_1-vbm_on_ref),abs(vbm_on_2-vbm_on_ref)),max(abs(vbm_on_3-vbm_on_ref),abs(vbm_on_4-vbm_on_ref))),max(max(abs(vbm_on_5-vbm_on_ref),abs(vbm_on_6-vbm_on_ref)),max(abs(vbm_on_7-vbm_on_ref),abs(vbm_on_8-vbm_on_ref))))'

.meas tran vbm_off_ref avg v(xdut.vbm) from={toff-40n} to={toff}
.meas tran vbm_off_1 avg v(xdut.vbm) from={toff} to={toff+10n}
.meas tran vbm_off_2 avg v(xdut.vbm) from={toff+10n} to={toff+20n}
.meas tran vbm_off_3 avg v(xdut.vbm) from={toff+20n} to={toff+30n}
.meas tran vbm_off_4 avg v(xdut.vbm) from={toff+30n} to={toff+40n}
.meas tran vbm_off_5 avg v(xdut.vbm) from={toff+40n} to={toff+50n}
.meas tran vbm_off_6 avg v(xdut.vbm) from={toff+50n} to={toff+60n}
.meas tran vbm_off_7 avg v(xdut.vbm) from={toff+60n} to={toff+70n}
.meas tran vbm_off_8 avg v(xdut.vbm) from={toff+70n} to={toff+80n}
.meas tran vbm_off_uv param='1e6*max(max(max(abs(vbm_off_1-vbm_off_ref),abs(vbm_off_2-vbm_off_ref)),max(abs(vbm_off_3-vbm_off_ref),abs(vbm_off_4-vbm_off_ref))),max(max(abs(vbm_off_5-vbm_off_ref),abs(vbm_off_6-vbm_off_ref)),max(abs(vbm_off_7-vbm_off_ref),abs(vbm_off_8-vbm_off_ref))))'

.meas tran vbl_on_ref avg v(xdut.vbl) from={ton-40n} to={ton}
.meas tran vbl_on_1 avg v(xdut.vbl) from={ton} to={ton+10n}
.meas tran vbl_on_2 avg v(xdut.vbl) from={ton+10n} to={ton+20n}
.meas tran vbl_on_3 avg v(xdut.vbl) from={ton+20n} to={ton+30n}
.meas tran vbl_on_4 avg v(xdut.vbl) from={ton+30n} to={ton+40n}
.meas tran vbl_on_5 avg v(xdut.vbl) from={ton+40n} to={ton+50n}
.meas tran vbl_on_6 avg v(xdut.vbl) from={ton+50n} to={ton+60n}
.meas tran vbl_on_7 avg v(xdut.vbl) from={ton+60n} to={ton+70n}
.meas tran vbl_on_8 avg v(xdut.vbl) from={ton+70n} to={ton+80n}
.meas tran vbl_on_uv param='1e6*max(max(max(abs(vbl_on_1-vbl_on_ref),abs(vbl_on_2-vbl_on_ref)),max(abs(vbl_on_3-vbl_on_ref),abs(vbl_on_4-vbl_on_ref))),max(max(abs(vbl_on_5-vbl_on_ref),abs(vbl_on_6-vbl_on_ref)),max(abs(vbl_on_7-vbl_on_ref),abs(vbl_on_8-vbl_on_ref))))'

.meas tran vbl_off_ref avg v(xdut.vbl) from={toff-40n} to={toff}
.meas tran vbl_off_1 avg v(xdut.vbl) from={toff} to={toff+10n}
.meas tran vbl_off_2 avg v(xdut.vbl) from={toff+10n} to={toff+20n}
.meas tran vbl_off_3 avg v(xdut.vbl) from={toff+20n} to={toff+30n}
.meas tran vbl_off_4 avg v(xdut.vbl) from={toff+30n} to={toff+40n}
.meas tran vbl_off_5 avg v(xdut.vbl) from={toff+40n} to={toff+50n}
.meas tran vbl_off_6 avg v(xdut.vbl) from={toff+50n} to={toff+60n}
.meas tran vbl_off_7 avg v(xdut.vbl) from={toff+60n} to={toff+70n}
.meas tran vbl_off_8 avg v(xdut.vbl) from={toff+70n} to={toff+80n}
.meas tran vbl_off_uv param='1e6*max(max(max(abs(vbl_off_1-vbl_off_ref),abs(vbl_off_2-vbl_off_ref)),max(abs(vbl_off_3-vbl_off_ref),abs(vbl_off_4-vbl_off_ref))),max(max(abs(vbl_off_5-vbl_off_ref),abs(vbl_off_6-vbl_off_ref)),max(abs(vbl_off_7-vbl_off_ref),abs(vbl_off_8-vbl_off_ref))))'

* largest movement at either edge
* ngspice's max() takes two arguments and drops any between the first and last.
.meas tran vbm_en_uv param='max(vbm_on_uv, vbm_off_uv)'
.meas tran vbl_en_uv param='max(vbl_on_uv, vbl_off_uv)'

.end
