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

* DAC CURRENT PROBE
* The extracted array renumbers its devices, so their currents cannot be probed. A copy of each unit's
* bottom sink device sees that unit's own gate and drain voltages, and the seven copies carry the DAC current.
eprobe_gate probe_gate 0 xdut.vg 0 1
eprobe_drain0 probe_drain0 0 xdut.xdac.xunit0.s7 0 1
eprobe_drain1 probe_drain1 0 xdut.xdac.xunit1.s7 0 1
eprobe_drain2 probe_drain2 0 xdut.xdac.xunit2.s7 0 1
eprobe_drain3 probe_drain3 0 xdut.xdac.xunit3.s7 0 1
eprobe_drain4 probe_drain4 0 xdut.xdac.xunit4.s7 0 1
eprobe_drain5 probe_drain5 0 xdut.xdac.xunit5.s7 0 1
eprobe_drain6 probe_drain6 0 xdut.xdac.xunit6.s7 0 1
vsense0 probe_drain0 sense0 0
vsense1 probe_drain1 sense1 0
vsense2 probe_drain2 sense2 0
vsense3 probe_drain3 sense3 0
vsense4 probe_drain4 sense4 0
vsense5 probe_drain5 sense5 0
vsense6 probe_drain6 sense6 0
xcopy0 sense0 probe_gate 0 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ bottom device of a unit sink
xcopy1 sense1 probe_gate 0 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ bottom device of a unit sink
xcopy2 sense2 probe_gate 0 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ bottom device of a unit sink
xcopy3 sense3 probe_gate 0 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ bottom device of a unit sink
xcopy4 sense4 probe_gate 0 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ bottom device of a unit sink
xcopy5 sense5 probe_gate 0 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ bottom device of a unit sink
xcopy6 sense6 probe_gate 0 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ bottom device of a unit sink

.control
save v(dv) v(xdut.rst_int) v(vddb) i(vdd)
save i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6)
tran 12.20703125n 42u 0 200n

let idac = i(vsense0) + i(vsense1) + i(vsense2) + i(vsense3) + i(vsense4) + i(vsense5) + i(vsense6)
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
