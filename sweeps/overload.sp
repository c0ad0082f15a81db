HOAMOD overload of 1.2 full scale for 1 ms, then a -6 dBFS 1 kHz tone
.param tclk = 390.625n
.param trelease = {4.5*tclk}
.param toverload = {23.5*tclk + 2560*tclk}
.param record_end = {23.5*tclk + 3329*tclk}
.include $ROOT/benches/modulator.spice

* 0.96 V differential during the overload, then 0.4 V peak from its end
binp inp_source 0 v = time < {toverload} ? {vref + 0.48} : {vref} + 0.2*sin(6.283185307e3*(time - {toverload}))
binn inn_source 0 v = time < {toverload} ? {vref - 0.48} : {vref} - 0.2*sin(6.283185307e3*(time - {toverload}))
vbreak_overload overload_edge 0 pwl(0 0 {toverload} 0 {toverload + 1n} 1)
rbreak_overload overload_edge 0 1k
.end
