* MSB transition hold

.include ../spice/kuscal.spice
.include harness.spice
.model logic d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/cosim/kuscal_hold.vvp"]

* the command benches' tolerances
* They hold the outputs within 5 nA (0.001 LSB) of a run at reltol 1e-4.
.option reltol=1e-3 abstol=1e-11 vntol=1e-6
.save v(clk) i(VLOADP) i(VLOADN)
.tran 50p 1740n 0 1n

.control
set num_threads=1
run
wrdata hold_waves.txt i(VLOADP) i(VLOADN) v(clk)
.endc
.end
