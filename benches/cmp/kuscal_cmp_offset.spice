* kuscal_cmp input offset

.include ../../spice/kuscal_cmp.spice

.param tr=100p
.param ia=100u ib={ia-2u} ramp=1.3u

* supply
vdd vdd 0 {vdd}

* control sequence
* Window B stays open after its 15 cycles. A small current then walks INTB
* down through INTA by about 0.2 mV a cycle while STB fires every cycle, so
* the cycle where CMP falls brackets the offset.
vpre pre_drive 0 pwl(0 {vdd} 10n {vdd} {10n+tr} 0)
vsela sela_drive 0 pwl(0 0 10n 0 {10n+tr} {vdd} 160n {vdd} {160n+tr} 0)
vselb selb_drive 0 pwl(0 0 170n 0 {170n+tr} {vdd})
vstb stb_drive 0 pulse(0 {vdd} 330n {tr} {tr} {5n-tr} 10n)
rpre pre_drive pre 100
rsela sela_drive sela 100
rselb selb_drive selb 100
rstb stb_drive stb 100
ren vdd en 100
cdac calbus 0 500f
iba calbus 0 pwl(0 0 10n 0 {10n+tr} {ia} 160n {ia} {160n+tr} 0)
ibb calbus 0 pwl(0 0 170n 0 {170n+tr} {ib} 320n {ib} {320n+tr} {ramp})
cload cmp 0 20f
xdut calbus sela selb pre stb en cmp vdd 0 kuscal_cmp

.ic v(xdut.q)={vdd} v(xdut.qn)=0

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(xdut.inta) v(xdut.intb) v(cmp) v(vdd)
echo "progress: offset walk of 45 strobes"
tran 0.5n 780n
let cycles = 45
let half = v(vdd)[0]/2
let vin = v(xdut.inta) - v(xdut.intb)
let inputs = vector(cycles)
let outputs = vector(cycles)

* sample the input at each STB edge and CMP 4 ns later
let k = 0
while k < cycles
  let edge = 330.05e-9 + k*10e-9
  meas tran m_vin find vin at=$&edge
  let edge = edge + 4e-9
  meas tran m_cmp find v(cmp) at=$&edge
  let inputs[k] = m_vin
  let outputs[k] = m_cmp
  let k = k + 1
end

* count the decisions that flip
* A clean walk gives CMP = 1 up to one strobe and 0 after it, so exactly one
* flip. Any other count means the offset lies outside the walk or the
* latch chattered.
let flips = 0
let first = -1
let k = 1
while k < cycles
  if (outputs[k] < half) & (outputs[k - 1] > half)
    let flips = flips + 1
    let first = k
  end
  if (outputs[k] > half) & (outputs[k - 1] < half)
    let flips = flips + 1
  end
  let k = k + 1
end
echo "offset_flips = $&flips"

* take the midpoint of the last 1 and the first 0
if (flips = 1) & (first > 0)
  let offset_mv = 1e3*(inputs[first] + inputs[first - 1])/2
  echo "offset_mv = $&offset_mv"
else
  echo "offset_mv = nan"
end
.endc
.end
