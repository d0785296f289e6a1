* kuscal bench harness

* supplies and reference
* IREF is the bench's 50 uA reference, with 10 Mohm of source resistance
* and 1 pF of pin capacitance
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

* logic through the co-simulation bridges
* The logic's outputs move 1 ns after the clock edge, which stands for its
* clock-to-output delay and keeps the latches' hold time at the closing edge.
ABRIDGEIN [cmp clk] [cmp_d clk_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
ALOGIC [cmp_d clk_d]
+ [c25_d c24_d c23_d c22_d c21_d c20_d c19_d c18_d c17_d c16_d c15_d c14_d c13_d c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d
+ t4_d t3_d t2_d t1_d t0_d en_d stb_d pre_d selb_d sela_d cal_d k6_d k5_d k4_d k3_d k2_d k1_d k0_d]
+ logic
ABRIDGEOUT [c0_d c1_d c2_d c3_d c4_d c5_d c6_d c7_d c8_d c9_d c10_d c11_d c12_d c13_d c14_d c15_d c16_d c17_d c18_d c19_d c20_d c21_d c22_d c23_d c24_d c25_d k0_d k1_d k2_d k3_d k4_d k5_d k6_d cal_d sela_d selb_d pre_d stb_d en_d t0_d t1_d t2_d t3_d t4_d]
+ [c0_a c1_a c2_a c3_a c4_a c5_a c6_a c7_a c8_a c9_a c10_a c11_a c12_a c13_a c14_a c15_a c16_a c17_a c18_a c19_a c20_a c21_a c22_a c23_a c24_a c25_a k0_a k1_a k2_a k3_a k4_a k5_a k6_a cal_a sela_a selb_a pre_a stb_a en_a t0_a t1_a t2_a t3_a t4_a]
+ bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

* series resistance into every latch input
RBc0 c0_a c0 1k
RBc1 c1_a c1 1k
RBc2 c2_a c2 1k
RBc3 c3_a c3 1k
RBc4 c4_a c4 1k
RBc5 c5_a c5 1k
RBc6 c6_a c6 1k
RBc7 c7_a c7 1k
RBc8 c8_a c8 1k
RBc9 c9_a c9 1k
RBc10 c10_a c10 1k
RBc11 c11_a c11 1k
RBc12 c12_a c12 1k
RBc13 c13_a c13 1k
RBc14 c14_a c14 1k
RBc15 c15_a c15 1k
RBc16 c16_a c16 1k
RBc17 c17_a c17 1k
RBc18 c18_a c18 1k
RBc19 c19_a c19 1k
RBc20 c20_a c20 1k
RBc21 c21_a c21 1k
RBc22 c22_a c22 1k
RBc23 c23_a c23 1k
RBc24 c24_a c24 1k
RBc25 c25_a c25 1k
RBk0 k0_a k0 1k
RBk1 k1_a k1 1k
RBk2 k2_a k2 1k
RBk3 k3_a k3 1k
RBk4 k4_a k4 1k
RBk5 k5_a k5 1k
RBk6 k6_a k6 1k
RBcal cal_a cal 1k
RBsela sela_a sela 1k
RBselb selb_a selb 1k
RBpre pre_a pre 1k
RBstb stb_a stb 1k
RBen en_a en 1k
RBt0 t0_a t0 1k
RBt1 t1_a t1 1k
RBt2 t2_a t2 1k
RBt3 t3_a t3 1k
RBt4 t4_a t4 1k

* chip
XDUT vdda 0 clk iref ioutp ioutn cmp
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25
+ k0 k1 k2 k3 k4 k5 k6
+ cal sela selb pre stb en t0 t1 t2 t3 t4 kuscal
