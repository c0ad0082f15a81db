HOAMOD bias block, ladder current and centre tap with the real ladder as load

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1k

* POWER-DOWN
* Low at the operating point. The start-up transient holds it high and releases it at 5 us.
vpd_drive pd_in 0 dc {vdd} pwl(0 0 5u 0 5.05u {vdd})
xpd_driver pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2

* BIAS BLOCK
xbias vdd 0 vref pd vg vcasn vbp vcasp ib1 ib2 ibs ilad bias

* LADDER
vladder ilad itop 0
xladder 0 itop t0 t1 t2 t3 t4 t5 t6 ladder

* OTA BIAS LOADS
xload_ib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of the OTA bias diode
xload_ib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of the OTA bias diode
xload_ibs ibs ibs 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of the OTA bias diode

* DAC ARRAY AT CODE 7, VIRTUAL GROUNDS HELD
xdac vdd 0 iop ion vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vg vcasn vbp vcasp dac_array
vhold_p iop 0 {vref}
vhold_n ion 0 {vref}

.control
set num_threads=1
save i(vladder) i(vhold_n) t3 vref xbias.sense

* REGULATED STATE
* The bias loop also has a zero-current state. The figures are taken from the operating point only when
* the loop regulates there (R_b sense within 20 mV of VREF, ladder current above half its value), and
* otherwise from a start-up transient after a power-down release, as the settled state of the circuit.
op
let ilad = i(vladder)
let tap3 = v(t3)
let hold_n = i(vhold_n)
let sense_error = abs(v(xbias.sense) - v(vref))
if (sense_error gt 0.02) or (ilad lt 8u)
  echo operating point not regulated, start-up transient instead
  tran 10n 25u 0 20n
  meas tran ilad avg i(vladder) from=20u to=25u
  meas tran tap3 avg v(t3) from=20u to=25u
  meas tran hold_n avg i(vhold_n) from=20u to=25u
end

* FIGURES
* ION takes only its common-mode source at code 7, so its hold current is that source's current.
let ilad_ua_out = ilad*1e6
let ilad_err_out = 100*(ilad/16u - 1)
let t3_out = tap3
let source_ua_out = hold_n*1e6
echo ilad_ua = $&ilad_ua_out
echo ilad_err_pct = $&ilad_err_out
echo t3_v = $&t3_out
echo source_ua = $&source_ua_out
.endc
.end
