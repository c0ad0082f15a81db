HOAMOD mean code at a DC input of vin_fs full scale, 200 codes after DV
.include $ROOT/levels/hoamod.spice
.include $ROOT/benches/drive.spice
.param tclk = 390.625n
.param tpd = 1u
.param tpd_again = 1
.param tclock_stop = 1
.include $ROOT/benches/whole.spice

vinp inp_source 0 {vref + 0.4*vin_fs}
vinn inn_source 0 {vref - 0.4*vin_fs}

.control
save v(dout2) v(dout1) v(dout0) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vprobe_bottom) i(vprobe_plate)
tran 48.828125n 95.6u 0 200n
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
