* Full-scale current

.include ../spice/kuscal.spice
.include harness.spice
.model logic d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/cosim/kuscal_dc.vvp"]
.option reltol=1e-4

* code 0 from 35 ns, code 1023 from 85 ns, at the outputs
.tran 50p 130n 0 1n
.meas tran ip_low avg i(VLOADP) from=55n to=75n
.meas tran ip_high avg i(VLOADP) from=105n to=125n
.meas tran ifs_ma param='(ip_high - ip_low)*1e3'
.end
