* Full-scale step

.include ../spice/kuscal.spice
.include harness.spice
.model logic d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/cosim/kuscal_step.vvp"]

.option reltol=1e-4
.save v(ioutp) v(ioutn) v(clk)
* The 1 ns step limit keeps the 1.3 us run short, and the simulator still
* takes picosecond steps at every clock and code edge.
.tran 10p 1300n 0 1n

.control
set num_threads=1
run
let out = v(ioutp) - v(ioutn)
wrdata step_waves.txt out v(clk)
.endc
.end
