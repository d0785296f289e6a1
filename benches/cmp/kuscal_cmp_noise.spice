* kuscal_cmp preamp noise

.include ../../spice/kuscal_cmp.spice

* supply
vdd vdd 0 {vdd}

* block with the bus idle and the latch in reset
rpre 0 pre 100
rsela 0 sela 100
rselb 0 selb 100
rstb 0 stb 100
ren vdd en 100
cdac calbus 0 500f
xdut calbus sela selb pre stb en cmp vdd 0 kuscal_cmp

* integrator probes
* The sources tie straight onto the block's own INTA and INTB nodes, which
* ngspice names xdut.inta and xdut.intb after flattening.
vlevel xdut.intb 0 {vdd-0.2}
vin xdut.inta xdut.intb dc 0 ac 1

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* report the preamp bias
let bias_v = v(xdut.vbn)
let bias_ua = 1e6*@r.xdut.xrbias.rbody[i]
echo "bias_v = $&bias_v"
echo "bias_ua = $&bias_ua"
set count = 0

* sweep the integrator level
* The noise analysis leaves two plots per run, the spectra and then the
* totals, so both are addressed by their running number.
foreach drop 20 220 420
  let level = $supply - $drop/1000
  alter vlevel dc = $&level
  echo "progress: noise with the integrators $drop mV below VDD"
  noise v(xdut.d2a,xdut.d2b) vin dec 20 1k 10g
  let spectra = 2*$count + 1
  let totals = 2*$count + 2
  set spectra = "noise$&spectra"
  set totals = "noise$&totals"
  let gain = {$spectra}.onoise_spectrum[0]/{$spectra}.inoise_spectrum[0]
  let noise_uv = 1e6*{$totals}.onoise_total/gain
  echo "preamp_gain = $&gain"
  echo "input_noise_uv = $&noise_uv"
  ac dec 20 1k 10g
  let response = mag(v(xdut.d2a) - v(xdut.d2b))
  let corner = response[0]/sqrt(2)
  meas ac m_bandwidth when response=$&corner fall=1
  let bandwidth_mhz = m_bandwidth/1e6
  echo "preamp_bandwidth_mhz = $&bandwidth_mhz"
  let count = $count + 1
  set count = "$&count"
end
.endc
.end
