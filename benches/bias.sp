HOAMOD bias block, regulation loop gain and start-up with the DAC array as load

* SUPPLY, RAMPED OVER 10 US
vsupply vdd 0 PWL(0 0 10u {vdd})
vbias_supply vdd vdd_bias 0
vdac_supply vdd vdd_dac 0

* REFERENCE THROUGH 1 KOHM
vreference vref_source 0 {vref}
rreference vref_source vref 1k

* POWER-DOWN, HIGH FROM 30 US TO 40 US
vpd_drive pd_in 0 PWL(0 0 10u {vdd} 30u {vdd} 30.05u 0 40u 0 40.05u {vdd})
xpd_driver pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2

* BIAS BLOCK
xbias vdd_bias 0 vref pd vg vcasn vbp vcasp ib1 ib2 ibs ilad bias

* DAC ARRAY AT CODE 7, VIRTUAL GROUNDS HELD
xdac vdd_dac dac_ground iop ion vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vg vcasn vbp vcasp dac_array
vsink dac_ground 0 0
vhold_p iop 0 {vref}
vhold_n ion 0 {vref}

* CURRENT LOADS
vload_ib1 ib1 ib1_diode 0
xload_ib1 ib1_diode ib1_diode 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of the OTA bias diode
vload_ib2 ib2 ib2_diode 0
xload_ib2 ib2_diode ib2_diode 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of the OTA bias diode
vload_ibs ibs ibs_diode 0
xload_ibs ibs_diode ibs_diode 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of the OTA bias diode
vload_ilad ilad ilad_top 0
xload_ilad ilad_top 0 0 sky130_fd_pr__res_high_po w=1.41 l=259

* LOOP BROKEN AT THE AMPLIFIER INPUT, SAME BLOCKS AND LOAD
vsupply_ac vdd_ac 0 {vdd}
vreference_ac vref_source_ac 0 {vref}
rreference_ac vref_source_ac vref_ac 1k
xamp_ac vdd_ac 0 vref_ac loop_amp vga_ac ngate_ac bias_amp
xcore_ac vdd_ac 0 vref_ac 0 vg_ac vga_ac loop_core ngate_ac vcasn_ac vbp_ac vcasp_ac ib1_ac ib2_ac ibs_ac ilad_ac bias_core
vinject loop_amp loop_core dc 0 ac 1
xdac_ac vdd_ac 0 iop_ac ion_ac vdd_ac 0 vdd_ac 0 vdd_ac 0 vdd_ac 0 0 vdd_ac 0 vdd_ac 0 vdd_ac vg_ac vcasn_ac vbp_ac vcasp_ac dac_array
vhold_p_ac iop_ac 0 {vref}
vhold_n_ac ion_ac 0 {vref}
xload_ib1_ac ib1_ac ib1_ac 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of the OTA bias diode
xload_ib2_ac ib2_ac ib2_ac 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of the OTA bias diode
xload_ibs_ac ibs_ac ibs_ac 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of the OTA bias diode
xload_ilad_ac ilad_ac 0 0 sky130_fd_pr__res_high_po w=1.41 l=259

.control
set num_threads=1
save vg vg_ac pd loop_amp loop_core i(vdac_supply) i(vhold_p) i(vhold_n) i(vbias_supply) i(vload_ib1) i(vload_ib2) i(vload_ibs) i(vload_ilad) v(xbias.sense)

* LOOP GAIN
ac dec 40 100 100meg
let loop = -v(loop_core)/v(loop_amp)
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_hz when loop_mag=1 fall=1
meas ac phase_ugf find loop_phase at=ugf_hz
let pm = 180 + phase_ugf
meas ac dc_gain find loop_mag at=100
let dc_gain_db = 20*log10(dc_gain)
let ugf_khz_out = ugf_hz/1e3
echo pm_deg = $&pm
echo ugf_khz = $&ugf_khz_out
echo loop_gain_db = $&dc_gain_db

* START-UP
tran 10n 60u 0 20n
let iu = (i(vhold_n) - i(vhold_p))/7
meas tran iu_ramp find iu at=29.9u
meas tran iu_final find iu at=59.9u
meas tran t_pd_fall when v(pd)=0.9 fall=last
let out_ramp = (abs(iu/iu_ramp - 1) gt 0.005) * (time ge 10u) * (time le 30u)
let out_pd = (abs(iu/iu_final - 1) gt 0.005) * (time ge t_pd_fall)
let settle_ramp = vecmax(out_ramp*time) - 10u
let settle_pd = vecmax(out_pd*time) - t_pd_fall
if settle_ramp lt 0
  let settle_ramp = 0
end
if settle_pd lt 0
  let settle_pd = 0
end
let settle = settle_ramp
if settle_pd gt settle_ramp
  let settle = settle_pd
end

* CURRENTS
meas tran ib1 avg i(vload_ib1) from=55u to=60u
meas tran ib2 avg i(vload_ib2) from=55u to=60u
meas tran ibs avg i(vload_ibs) from=55u to=60u
meas tran ilad avg i(vload_ilad) from=55u to=60u
meas tran idd_total avg i(vbias_supply) from=55u to=60u
meas tran idd_pd avg i(vbias_supply) from=38u to=40u
meas tran vg_final find v(vg) at=59.9u
meas tran sense_final find v(xbias.sense) at=59.9u
let idd = idd_total - ib1 - ib2 - ibs - ilad

let settle_us_out = settle*1e6
let settle_ramp_us_out = settle_ramp*1e6
let settle_pd_us_out = settle_pd*1e6
let iu_ua_out = iu_final*1e6
let idd_ua_out = idd*1e6
let pd_idd_na_out = idd_pd*1e9
let ib1_ua_out = ib1*1e6
let ib2_ua_out = ib2*1e6
let ibs_ua_out = ibs*1e6
let ilad_ua_out = ilad*1e6
echo settle_us = $&settle_us_out
echo settle_ramp_us = $&settle_ramp_us_out
echo settle_pd_us = $&settle_pd_us_out
echo iu_ua = $&iu_ua_out
echo idd_ua = $&idd_ua_out
echo pd_idd_na = $&pd_idd_na_out
echo ib1_ua = $&ib1_ua_out
echo ib2_ua = $&ib2_ua_out
echo ibs_ua = $&ibs_ua_out
echo ilad_ua = $&ilad_ua_out
echo vg_v = $&vg_final
echo sense_v = $&sense_final
.endc
.end
