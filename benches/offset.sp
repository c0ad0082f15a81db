HOAMOD input-referred offset, zero input, 200 codes after DV
.include $ROOT/levels/hoamod.spice
.include $ROOT/benches/drive.spice
.param tclk = 390.625n
.param tpd = 1u
.param tpd_again = 1
.param tclock_stop = 1
.include $ROOT/benches/whole.spice

vinp inp_source 0 {vref}
vinn inn_source 0 {vref}

.control
save v(dout2) v(dout1) v(dout0) v(xdut.x1p) v(xdut.x1n)
tran 48.828125n 95.6u 0 200n
wrdata record.txt v(dout2) v(dout1) v(dout0) v(xdut.x1p) v(xdut.x1n)
.endc
.end
