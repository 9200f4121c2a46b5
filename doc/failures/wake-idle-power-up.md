# Wake bench stopped in its idle power-up

The first deck of the wake bench, the whole lane with `bias_en` low from power-up and the 8 GHz clock held, stopped at 0.24 ns at tt with "Timestep too small" in `xc_k.xq2`, the clock's CML to CMOS converter. The supplies were still ramping. An attempt to start from the idle operating point instead of the ramp failed in the clock buffer (`xclk.xqa1`), as the lane's operating point does.

Cause: the held clock leaves the converter's pair still while its supply and tail line rise within 0.3 ns, and the trapezoidal rule rings on that step. The lane bench's running clock never gives the same start.

Fix: the wake deck integrates with gear from the first step, as `run_ngspice` does on its second try, and writes ngspice's own time points, so its first step is 1 ps. The run then passes the ramp at every corner.
