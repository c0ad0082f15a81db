* Whole-circuit harness. The deck sets tclk, tpd (PD falls), tpd_again (PD rises again) and
* tclock_stop (CLK held low from then on), and drives inp_source and inn_source.

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 1k

* INPUT SOURCE IMPEDANCE
rinp inp_source inp 100
rinn inn_source inn 100

* CLOCK AND POWER-DOWN
* CLK rises half a period after PD falls. The clock is stopped where its source is high, so CLK stops low without a glitch.
vclk clk_raw 0 pulse({vdd} 0 {tpd + tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
bclk clk_source 0 v = time < {tclock_stop} ? v(clk_raw) : {vdd}
vpd pd_source 0 pwl(0 0 {tpd} 0 {tpd + 1n} {vdd} {tpd_again} {vdd} {tpd_again + 1n} 0)
xdrive vddb clk_source pd_source clk pd dout2 dout1 dout0 dv drive

xdut vdd 0 inp inn vref clk pd dout2 dout1 dout0 dv hoamod

* RC PROBE
* A spare R_in string and C1 at the corner of the run. The input estimate converts INT1's charge
* change with their own R_in C1 rather than the nominal 500 ns.
vprobe_top probe_top 0 {vref + 0.1}
vprobe_bottom probe_bottom 0 {vref}
xprobe_resistor probe_top probe_bottom 0 int1_resistor
vprobe_ramp probe_ramp 0 pwl(0 {vref} 1u {vref + 1})
vprobe_plate probe_plate 0 {vref}
xprobe_capacitor probe_ramp probe_plate int1_capacitor

* SOLVER
* Breakpoints just after every clock edge keep the step short while the kit flip-flops switch. With long
* steps there, the trapezoidal rule flipped counter and reset flops that should have held. The falling
* edges need them too: without them DV rose after 18 edges at ff_hot.
vbreak breakpoints 0 pulse(0 1 {tpd + tclk/2 + 0.3n} 0.3n 0.3n 1n {tclk/2})
rbreak breakpoints 0 1k
* Between edges the decks let the step grow to 200 ns, and vntol and abstol are ten times the defaults,
* which took a quarter off the CPU time of a cycle with the same codes. Device bypass skips the
* evaluation of devices whose terminals did not move, which took another quarter off. The decks write
* the simulator's own time points, because interpolated output overshot by volts across those long steps.
.options klu vntol=1e-5 abstol=1e-11 bypass=1
