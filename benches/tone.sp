HOAMOD -6 dBFS 1 kHz tone, 2560 coherent codes after the integrators' release and settling
.param tclk = 390.625n
.param trelease = {4.5*tclk}
.param record_end = {23.5*tclk + 2561*tclk}
.include $ROOT/benches/modulator.spice

* 0.4 V differential peak, half of full scale
vinp inp_source 0 sin({vref} 0.2 1k)
vinn inn_source 0 sin({vref} -0.2 1k)
.end
