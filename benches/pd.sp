HOAMOD power-down current with the clock stopped, after running
.include $ROOT/levels/hoamod.spice
.include $ROOT/benches/drive.spice
.param tclk = 390.625n
.param tpd = 1u
.param tpd_again = 14u
.param tclock_stop = 14.38u
.include $ROOT/benches/whole.spice

vinp inp_source 0 {vref}
vinn inn_source 0 {vref}

.control
save v(dv) i(vdd)
tran 50n 44u 0 200n
meas tran idd_avg avg i(vdd) from=34u to=44u
let idd_ua = -1e6*idd_avg
echo idd_ua = $&idd_ua
meas tran dv_level find v(dv) at=44u
echo dv_v = $&dv_level
.endc
.end
