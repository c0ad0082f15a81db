HOAMOD wake-up from power-down with the clock stopped before PD falls, zero input
.include $ROOT/levels/hoamod.spice
.include $ROOT/benches/drive.spice
.param tclk = 390.625n
.param tpd = 1u
.param tpd_again = 1
.param tclock_stop = 1
.include $ROOT/benches/whole.spice

vinp inp_source 0 {vref}
vinn inn_source 0 {vref}

* The DAC current is the sum of the seven unit sinks' bottom devices, which the cascodes shield from the steering edges.
.control
save v(dv) v(xdut.rst_int) v(vddb) i(vdd)
save @m.xdut.xdac.xunit0.xsink7.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xdac.xunit1.xsink7.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xdac.xunit2.xsink7.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xdac.xunit3.xsink7.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xdac.xunit4.xsink7.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xdac.xunit5.xsink7.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xdac.xunit6.xsink7.msky130_fd_pr__nfet_01v8[id]
tran 12.20703125n 42u 0 200n

let idac = 0*v(dv)
let idac = idac + @m.xdut.xdac.xunit0.xsink7.msky130_fd_pr__nfet_01v8[id]
let idac = idac + @m.xdut.xdac.xunit1.xsink7.msky130_fd_pr__nfet_01v8[id]
let idac = idac + @m.xdut.xdac.xunit2.xsink7.msky130_fd_pr__nfet_01v8[id]
let idac = idac + @m.xdut.xdac.xunit3.xsink7.msky130_fd_pr__nfet_01v8[id]
let idac = idac + @m.xdut.xdac.xunit4.xsink7.msky130_fd_pr__nfet_01v8[id]
let idac = idac + @m.xdut.xdac.xunit5.xsink7.msky130_fd_pr__nfet_01v8[id]
let idac = idac + @m.xdut.xdac.xunit6.xsink7.msky130_fd_pr__nfet_01v8[id]
wrdata wake.txt v(dv) idac

let half = v(vddb)[0]/2
meas tran dv_time when v(dv)=$&half rise=1
let idd_from = dv_time
let idd_to = dv_time + 64*390.625n
meas tran idd_avg avg i(vdd) from=$&idd_from to=$&idd_to
let idd_ma = -1e3*idd_avg
echo idd_ma = $&idd_ma
meas tran idac_release find idac when v(xdut.rst_int)=$&half fall=1
let idac_release_ua = 1e6*idac_release
echo idac_release_ua = $&idac_release_ua
.endc
.end
