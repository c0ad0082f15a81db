HOAMOD -6 dBFS 1 kHz tone on the whole macro from PD release, 2560 coherent codes after DV, DOUT from the control logic
.include $ROOT/levels/hoamod.spice
.include $ROOT/benches/drive.spice
.param tclk = 390.625n
.param tpd = 1u
.param tpd_again = 1
.param tclock_stop = 1
.include $ROOT/benches/whole.spice

* 0.4 V differential peak, half of full scale
vinp inp_source 0 sin({vref} 0.2 1k)
vinn inn_source 0 sin({vref} -0.2 1k)

.control
save v(dout2) v(dout1) v(dout0) v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.x2p) v(xdut.xcore.x2n)
save i(vprobe_bottom) i(vprobe_plate)
tran 48.828125n 1017.5u 0 200n
wrdata record.txt v(dout2) v(dout1) v(dout0) v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.x2p) v(xdut.xcore.x2n)

* R_IN AND C1 AT THIS CORNER
meas tran probe_current find i(vprobe_bottom) at=0.5u
meas tran probe_charging find i(vprobe_plate) at=0.5u
let rin_kohm = 1e-4/probe_current
let c1_pf = 1e6*probe_charging
echo rin_kohm = $&rin_kohm
echo c1_pf = $&c1_pf
rusage all
.endc
.end
