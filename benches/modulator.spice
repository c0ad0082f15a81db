* Harness of the modulator without its control logic, for the long records. The deck sets tclk, trelease
* (RST_INT falls) and record_end, and drives inp_source and inn_source.
.include $ROOT/levels/hoamod.spice
.include $ROOT/benches/drive.spice
.include $ROOT/benches/sources.spice

* CLOCK AND INTEGRATOR RESET
* PD is low throughout, so the operating point holds the bias block, the common-mode loops and the DAC
* lines settled. RST_INT holds the integrators in reset, as the sequencer does, and falls just after
* the rising edge at trelease, timed as the sequencer's reset flop releases it.
vclk clk_source 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
vrst rst_source 0 pwl(0 0 {trelease} 0 {trelease + 1n} {vdd})
xdrive vddb clk_source rst_source clk rst_int t0 t1 t2 t3 t4 t5 t6 modulator_drive

xdut vdd 0 inp inn vref clk 0 rst_int t0 t1 t2 t3 t4 t5 t6 modulator

* SOLVER
* Breakpoints just after every clock edge keep the step short while the comparators, their SR latches
* and the retiming latches switch. Without them the step grew across the start of a decision, and the
* trapezoidal rule left comparators that disagreed with their neighbours (34 bubbles in the tt tone).
vbreak breakpoints 0 pulse(0 1 {tclk/2 + 0.3n} 0.3n 0.3n 1n {tclk/2})
rbreak breakpoints 0 1k
.options klu

* RECORD
* The codes are read from the thermometer outputs of the retiming latches, which the sequencer
* registers into DOUT at the next rising edge.
.csparam record_end = {record_end}
.control
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
save i(vprobe_bottom) i(vprobe_plate)
tran 48.828125n $&record_end 0 200n
wrdata record.txt v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

* R_IN AND C1 AT THIS CORNER
meas tran probe_current find i(vprobe_bottom) at=0.5u
meas tran probe_charging find i(vprobe_plate) at=0.5u
let rin_kohm = 1e-4/probe_current
let c1_pf = 1e6*probe_charging
echo rin_kohm = $&rin_kohm
echo c1_pf = $&c1_pf
rusage all
.endc
