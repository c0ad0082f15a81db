HOAMOD input-referred offset, zero input, 800 codes after the integrators' release and settling
.param tclk = 390.625n
.param trelease = {4.5*tclk}
.param record_end = {23.5*tclk + 801*tclk}
.include $ROOT/benches/modulator.spice

vinp inp_source 0 {vref}
vinn inn_source 0 {vref}
.end
