* Full-scale step

.include ../spice/kuscal.spice
.include harness.spice
.model logic d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/cosim/kuscal_step.vvp"]
.option reltol=1e-4

.tran 10p 150n 0 20p
.control
run
wrdata step_waves.txt v(ioutp) v(ioutn) v(clk)
.endc
.end
