* kuscal_cmp decisions

.include ../../spice/kuscal_cmp.spice

.param tr=100p
.param full=156u low=10u small=0.2u large=1u

* supply
vdd vdd 0 {vdd}

* control sequence
* Every 340 ns: PRE for one cycle, window A for 15 cycles, one idle cycle,
* window B for 15 cycles, one settling cycle, then STB for half a cycle.
vpre pre_drive 0 pulse({vdd} 0 10n {tr} {tr} {330n-tr} 340n)
vsela sela_drive 0 pulse(0 {vdd} 10n {tr} {tr} {150n-tr} 340n)
vselb selb_drive 0 pulse(0 {vdd} 170n {tr} {tr} {150n-tr} 340n)
vstb stb_drive 0 pulse(0 {vdd} 330n {tr} {tr} {5n-tr} 340n)
ven en_drive 0 {vdd}
vdis dis_drive 0 0

* one block with its own drivers, DAC current and supply probe
* The first comparison has I_A - I_B = +delta and the second -delta, so CMP
* must toggle twice.
.subckt bench_block en_drive pre_drive sela_drive selb_drive stb_drive vdd
+ base=156u delta=0.2u
rpre pre_drive pre 100
rsela sela_drive sela 100
rselb selb_drive selb 100
rstb stb_drive stb 100
ren en_drive en 100
vsup vdd vdd_block 0
cdac calbus 0 500f
ia calbus 0 pwl(0 0 10n 0 {10n+tr} {base} 160n {base} {160n+tr} 0
+ 350n 0 {350n+tr} {base} 500n {base} {500n+tr} 0)
ib calbus 0 pwl(0 0 170n 0 {170n+tr} {base-delta} 320n {base-delta} {320n+tr} 0
+ 510n 0 {510n+tr} {base+delta} 660n {base+delta} {660n+tr} 0)
cload cmp 0 20f
xdut calbus sela selb pre stb en cmp vdd_block 0 kuscal_cmp
.ends bench_block

xi156_d0u2 en_drive pre_drive sela_drive selb_drive stb_drive vdd bench_block
+ base={full} delta={small}
xi156_d1u en_drive pre_drive sela_drive selb_drive stb_drive vdd bench_block
+ base={full} delta={large}
xi10_d0u2 en_drive pre_drive sela_drive selb_drive stb_drive vdd bench_block
+ base={low} delta={small}
xi10_d1u en_drive pre_drive sela_drive selb_drive stb_drive vdd bench_block
+ base={low} delta={large}
xdisabled dis_drive pre_drive sela_drive selb_drive stb_drive vdd bench_block
+ base={full} delta={large}

* start state
* INTA starts 0.42 V below INTB, as left by a previous step, so the first
* PRE cycle must remove the whole difference. CMP starts at 0.
.ic v(xi156_d0u2.xdut.inta)={vdd-0.42} v(xi156_d0u2.xdut.q)=0 v(xi156_d0u2.xdut.qn)={vdd}
.ic v(xi156_d1u.xdut.inta)={vdd-0.42} v(xi156_d1u.xdut.q)=0 v(xi156_d1u.xdut.qn)={vdd}
.ic v(xi10_d0u2.xdut.inta)={vdd-0.42} v(xi10_d0u2.xdut.q)=0 v(xi10_d0u2.xdut.qn)={vdd}
.ic v(xi10_d1u.xdut.inta)={vdd-0.42} v(xi10_d1u.xdut.q)=0 v(xi10_d1u.xdut.qn)={vdd}

.option method=gear reltol=1e-4

.control
set num_threads=1
save all @r.xi156_d0u2.xdut.xrbias.rbody[i]
echo "progress: transient of 680 ns with five blocks"
tran 0.5n 680n
let half = v(vdd)[0]/2

* integrator and switches
let drop = v(vdd) - v(xi156_d0u2.xdut.inta)
let switch = v(xi156_d0u2.xdut.inta) - v(xi156_d0u2.calbus)
let residual = v(xi156_d0u2.xdut.inta) - v(xi156_d0u2.xdut.intb)
meas tran m_drop find drop at=165n
meas tran m_switch find switch at=150n
meas tran m_residual find residual at=10n
meas tran m_peak max i(v.xi156_d0u2.vsup) from=0 to=10n
let inta_drop_156u = m_drop
let bus_switch_drop_mv = 1e3*m_switch
let precharge_residual_uv = 1e6*m_residual
let precharge_peak_ma = 1e3*m_peak
echo "inta_drop_156u = $&inta_drop_156u"
echo "bus_switch_drop_mv = $&bus_switch_drop_mv"
echo "precharge_residual_uv = $&precharge_residual_uv"
echo "precharge_peak_ma = $&precharge_peak_ma"

* decisions and resolve times
* CMP is read 4 ns after STB rises, which is the resolve budget. A block
* whose CMP never moves leaves m_up or m_down unmeasured, and that voids
* the run.
let wrong = 0
foreach case i156_d0u2 i156_d1u i10_d0u2 i10_d1u
  let vin = v(x{$case}.xdut.inta) - v(x{$case}.xdut.intb)
  let vout = v(x{$case}.xdut.d2a) - v(x{$case}.xdut.d2b)
  meas tran m_vin1 find vin at=329.9n
  meas tran m_vin2 find vin at=669.9n
  meas tran m_out1 find vout at=329.9n
  meas tran m_out0 find vout at=327.9n
  meas tran m_cmp1 find v(x{$case}.cmp) at=334.1n
  meas tran m_cmp2 find v(x{$case}.cmp) at=674.1n
  meas tran m_stb1 when v(x{$case}.stb)=$&half rise=1
  meas tran m_stb2 when v(x{$case}.stb)=$&half rise=2
  meas tran m_up when v(x{$case}.cmp)=$&half rise=1
  meas tran m_down when v(x{$case}.cmp)=$&half fall=1
  let input_mv = 1e3*m_vin1
  echo "input_mv_{$case}_pos = $&input_mv"
  let input_mv = 1e3*m_vin2
  echo "input_mv_{$case}_neg = $&input_mv"
  let wrong = wrong + (m_cmp1 lt half) + (m_cmp2 gt half)
  let resolve_ns = 1e9*(m_up - m_stb1)
  echo "resolve_ns = $&resolve_ns"
  let resolve_ns = 1e9*(m_down - m_stb2)
  echo "resolve_ns = $&resolve_ns"
  let preamp_gain = m_out1/m_vin1
  echo "preamp_gain = $&preamp_gain"
  let drift_uv = 1e6*(m_out1 - m_out0)/preamp_gain
  echo "preamp_drift_uv = $&drift_uv"
end
echo "decisions_wrong = $&wrong"

* supply current in a quiet cycle
meas tran m_on avg i(v.xi156_d0u2.vsup) from=163n to=168n
meas tran m_off avg i(v.xdisabled.vsup) from=163n to=168n
let supply_ua_en1 = 1e6*m_on
let supply_na_en0 = 1e9*m_off
echo "supply_ua_en1 = $&supply_ua_en1"
echo "supply_na_en0 = $&supply_na_en0"

* preamp bias in the same cycle
meas tran m_bias_v avg v(xi156_d0u2.xdut.vbn) from=163n to=168n
meas tran m_bias_i avg @r.xi156_d0u2.xdut.xrbias.rbody[i] from=163n to=168n
meas tran m_bias_off avg v(xdisabled.xdut.vbn) from=163n to=168n
let bias_v_en1 = m_bias_v
let bias_ua_en1 = 1e6*m_bias_i
let bias_mv_en0 = 1e3*m_bias_off
echo "bias_v_en1 = $&bias_v_en1"
echo "bias_ua_en1 = $&bias_ua_en1"
echo "bias_mv_en0 = $&bias_mv_en0"
.endc
.end
