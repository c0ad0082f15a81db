HOAMOD -6 dBFS 1 kHz tone, 2560 coherent codes after DV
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
save v(dout2) v(dout1) v(dout0) v(xdut.x1p) v(xdut.x1n)
tran 48.828125n 1017.5u 0 200n
wrdata record.txt v(dout2) v(dout1) v(dout0) v(xdut.x1p) v(xdut.x1n)
rusage all
.endc
.end
