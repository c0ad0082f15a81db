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
* The extracted array renumbers its devices and renames its inner nets, so no unit current can be
* probed. A replica unit (the bias block's own) sees the array's gate and cascode lines with its drain
* held at the virtual-ground common mode, so it carries one unit current while no mismatch is simulated.
* Edges on those lines move charge in and out of its drain within a period, which the post script
* averages out.
eprobe_gate probe_gate 0 xdut.xcore.vg 0 1
eprobe_cascode probe_cascode 0 xdut.xcore.vcasn 0 1
vprobe_drain probe_drain 0 {vref}
xreplica vdd 0 probe_gate probe_cascode probe_drain bias_unit

.control
save v(dv) v(xdut.rst_int) v(vddb) i(vdd)
save i(vprobe_drain)
save v(dout2) v(dout1) v(dout0) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6)
tran 12.20703125n 42u 0 200n

let idac = -7*i(vprobe_drain)
wrdata wake.txt v(dv) idac

* DOUT AGAINST THE THERMOMETER CODE
* The long records read the retiming latches instead of DOUT, so the codes after DV are compared here.
wrdata codes.txt v(dout2) v(dout1) v(dout0) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6)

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
