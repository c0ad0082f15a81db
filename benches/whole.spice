* Harness of the whole macro, control logic included. The deck sets tclk, tpd (PD falls), tpd_again
* (PD rises again) and tclock_stop (CLK held low from then on), and drives inp_source and inn_source.
.include $ROOT/benches/sources.spice

* CLOCK AND POWER-DOWN
* CLK rises half a period after PD falls. The clock is stopped where its source is high, so CLK stops low without a glitch.
vclk clk_raw 0 pulse({vdd} 0 {tpd + tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
bclk clk_source 0 v = time < {tclock_stop} ? v(clk_raw) : {vdd}
vpd pd_source 0 pwl(0 0 {tpd} 0 {tpd + 1n} {vdd} {tpd_again} {vdd} {tpd_again + 1n} 0)
xdrive vddb clk_source pd_source clk pd dout2 dout1 dout0 dv drive

xdut vdd 0 inp inn vref clk pd dout2 dout1 dout0 dv hoamod

* SOLVER
* Breakpoints just after every clock edge keep the step short while the kit flip-flops switch. With long
* steps there, the trapezoidal rule flipped counter and reset flops that should have held. The falling
* edges need them too: without them DV rose after 18 edges at ff_hot.
vbreak breakpoints 0 pulse(0 1 {tpd + tclk/2 + 0.3n} 0.3n 0.3n 1n {tclk/2})
rbreak breakpoints 0 1k
.options klu
