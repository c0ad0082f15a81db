HOAMOD overload of 1.2 full scale for 1 ms, then a -6 dBFS 1 kHz tone
.include $ROOT/levels/hoamod.spice
.include $ROOT/benches/drive.spice
.param tclk = 390.625n
.param tpd = 1u
.param tpd_again = 1
.param tclock_stop = 1
.param toverload = 1016.8203125u
.include $ROOT/benches/whole.spice

* 0.96 V differential during the overload, then 0.4 V peak from its end
binp inp_source 0 v = time < {toverload} ? {vref + 0.48} : {vref} + 0.2*sin(6.283185307e3*(time - {toverload}))
binn inn_source 0 v = time < {toverload} ? {vref - 0.48} : {vref} - 0.2*sin(6.283185307e3*(time - {toverload}))
vbreak_overload overload_edge 0 pwl(0 0 {toverload} 0 {toverload + 1n} 1)
rbreak_overload overload_edge 0 1k

.control
save v(dout2) v(dout1) v(dout0) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vprobe_bottom) i(vprobe_plate)
tran 48.828125n 1317.5u 0 200n
wrdata record.txt v(dout2) v(dout1) v(dout0) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

* R_IN AND C1 AT THIS CORNER
meas tran probe_current find i(vprobe_bottom) at=0.5u
meas tran probe_charging find i(vprobe_plate) at=0.5u
let rin_kohm = 1e-4/probe_current
let c1_pf = 1e6*probe_charging
echo rin_kohm = $&rin_kohm
echo c1_pf = $&c1_pf
.endc
.end
