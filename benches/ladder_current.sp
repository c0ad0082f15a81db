HOAMOD bias block, ladder current and centre tap with the real ladder as load

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1k

* POWER-DOWN, RELEASED AT 5 US
vpd_drive pd_in 0 PWL(0 0 5u 0 5.05u {vdd})
xpd_driver pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2

* BIAS BLOCK
xbias vdd 0 vref pd vg vcasn vbp vcasp ib1 ib2 ibs ilad bias

* LADDER
vladder ilad itop 0
xladder 0 itop t0 t1 t2 t3 t4 t5 t6 ladder

* OTA BIAS LOADS
xload_ib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xload_ib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xload_ibs ibs ibs 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* DAC ARRAY AT CODE 7, VIRTUAL GROUNDS HELD
xdac vdd 0 iop ion vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vg vcasn vbp vcasp dac_array
vhold_p iop 0 {vref}
vhold_n ion 0 {vref}

.control
set num_threads=1
save i(vladder) i(vhold_n) t3

* The bias loop has a zero-current state, so the figures come from a start-up transient and never from an operating point.
tran 10n 25u 0 20n
meas tran ilad avg i(vladder) from=20u to=25u
meas tran tap3 avg v(t3) from=20u to=25u
meas tran hold_n avg i(vhold_n) from=20u to=25u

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
