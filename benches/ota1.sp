* OTA1 loop gain in place, INT1 with its real loads

.param vinj=0 iinj=0 cinj=0 jinj=0 pdlevel=0 noiseac=0

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vota vdda 0 {vdd}
vreference vrefsrc 0 {vref}
rreference vrefsrc vcm 1k
vload vl 0 {vref}
vpd pdsrc 0 {pdlevel*vdd}
rpd pdsrc pd 100
vrst rst 0 0

* BIAS BLOCK
* OTA1 takes ib1 from the bias block as in the circuit, so its current follows VREF over R_b at every corner.
* The DAC array at a fixed code with held virtual grounds is the gate-line load of the bias amplifier, the
* ladder output feeds the real ladder, and ib2 and ibs feed copies of the bias diode of ota2 and ota_sum.
* The bias block's cell carries the route capacitance of each output.
xbias vdd 0 vcm pd vg vcasn vbp vcasp ib1 ib2 ibs ilad bias
vib ib1 ib 0 $ senses the bias current of OTA1
xdac vdd 0 iop ion vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vg vcasn vbp vcasp dac_array
vhold_p iop 0 {vref}
vhold_n ion 0 {vref}
xload_ib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of the ota2 bias diode
xload_ibs ibs ibs 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of the ota_sum bias diode
xladder 0 ilad lad0 lad1 lad2 lad3 lad4 lad5 lad6 ladder

* INPUT SOURCE
vinp srcp 0 dc {vref} ac {noiseac}
vinn srcn 0 {vref}
rsrcp srcp inp 100
rsrcn srcn inn 100

* DEVICE UNDER TEST
.include $ROOT/levels/int1.spice
xint vdda 0 inp inn x1p x1n vcm ib pd rst vgp vgn int1

* DAC ARRAY OUTPUT
cdacp vgp 0 1p $ dac_array output capacitance
cdacn vgn 0 1p $ dac_array output capacitance

* INT2 AND SUMMER INPUTS
xr2p x1p vl 0 sky130_fd_pr__res_high_po w=1.41 l=867.23 $ R2 of INT2
xr2n x1n vl 0 sky130_fd_pr__res_high_po w=1.41 l=867.23 $ R2 of INT2
xrc1p x1p vl 0 sky130_fd_pr__res_high_po w=1.41 l=693.54 $ R_c1 of the summer, 8 segments in one
xrc1n x1n vl 0 sky130_fd_pr__res_high_po w=1.41 l=693.54 $ R_c1 of the summer, 8 segments in one

* DIFFERENTIAL BREAK AT C1
* Tian's voltage injection in series with C1 is applied as its Norton equivalent, a current
* of vinj times the admittance of a replica of C1, because C1 sits inside the int1 level.
vcrep crp 0 dc 0 ac 1
xcrep0 crp crm sky130_fd_pr__cap_mim_m3_1 w=57 l=57 $ replica of C1
xcrep1 crp crm sky130_fd_pr__cap_mim_m3_1 w=57 l=57 $ replica of C1
vcamp crm 0 dc 0
fbreakp x1n vgp vcamp {vinj}
fbreakn x1p vgn vcamp {-vinj}
iinjp 0 vgp dc 0 ac {iinj}
iinjn 0 vgn dc 0 ac {-iinj}

* COMMON-MODE BREAK AT THE SENSE NETWORK
* The same Norton form breaks the CMFB loop inside the OTA, between both sense branches and cmsense.
vsrep srp 0 dc 0 ac 1
xrsrep srp srm 0 sky130_fd_pr__res_high_po w=0.35 l=200.05 $ replica of the sense resistor
xcsrep srp srm sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97 $ replica of the sense capacitor
vsamp srm 0 dc 0
fcmp x1p xint.xota.cmsense vsamp {cinj}
fcmn x1n xint.xota.cmsense vsamp {cinj}
icm 0 xint.xota.cmsense dc 0 ac {jinj}

* TAIL MARGIN
* A copy of the tail device, with its gate and drain voltages copied by sources, gives the tail's Vdsat
* without naming the device, whose name an extracted OTA1 does not keep, and loads no node of the circuit.
bgatecopy gatecopy 0 v = v(ib)
bdraincopy draincopy 0 v = v(xint.xota.tail)
xtailcopy draincopy gatecopy 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ copy of the ota1 tail

.control
set num_threads=1
save vgp vgn x1p x1n xint.xota.cmsense xint.xota.tail i(vota) i(vcamp) i(vsamp) i(vib)

* OPERATING POINT
op
let ibias = 1e6*i(vib)
echo "ibias_ua = $&ibias"
let tail_margin = 1000*(v(xint.xota.tail) - @m.xtailcopy.msky130_fd_pr__nfet_01v8[vdsat])
let idd = -1e6*i(vota)
let out_cm = (v(x1p) + v(x1n))/2
echo "tail_margin_mv = $&tail_margin"
echo "idd_ua = $&idd"
echo "out_cm_v = $&out_cm"

* DIFFERENTIAL LOOP
alterparam vinj=1
reset
ac dec 40 1 2g
let dm_v1 = (v(vgp) - v(vgn))/2
let dm_i1 = ((v(vgp) - 1 - v(x1n)) - (v(vgn) + 1 - v(x1p)))*i(vcamp)/2
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1 2g
let dm_v2 = (v(vgp) - v(vgn))/2
let dm_i2 = ((v(vgp) - v(x1n)) - (v(vgn) - v(x1p)))*i(vcamp)/2
let gain = (v(x1p) - v(x1n))/(v(vgp) - v(vgn))
let loop = -1/(1 - 1/(2*(ac1.dm_i1*dm_v2 - ac1.dm_v1*dm_i2) + ac1.dm_v1 + dm_i2))

* COMMON-MODE LOOP
alterparam iinj=0
alterparam cinj=1
reset
ac dec 40 1 2g
let cm_v1 = v(xint.xota.cmsense)
let cm_i1 = (2*(v(xint.xota.cmsense) - 1) - v(x1p) - v(x1n))*i(vsamp)
alterparam cinj=0
alterparam jinj=1
reset
ac dec 40 1 2g
let cm_v2 = v(xint.xota.cmsense)
let cm_i2 = (2*v(xint.xota.cmsense) - v(x1p) - v(x1n))*i(vsamp)
let cm_loop = -1/(1 - 1/(2*(ac3.cm_i1*cm_v2 - ac3.cm_v1*cm_i2) + ac3.cm_v1 + cm_i2))

* MARGINS
let loop_db = db(ac2.loop)
let loop_ph = 180/pi*ph(ac2.loop)
let cm_loop_db = db(cm_loop)
let cm_loop_ph = 180/pi*ph(cm_loop)
let gain_db = db(ac2.gain)
meas ac f_cross when loop_db=0 fall=last
meas ac ph_cross find loop_ph at=f_cross
meas ac f_cm_cross when cm_loop_db=0 fall=last
meas ac cm_ph_cross find cm_loop_ph at=f_cm_cross
meas ac gain_1mhz find gain_db at=1e6
meas ac a0 find gain_db at=10
* A principal phase above zero at the crossover is a lag beyond -180 deg, so it counts as a negative margin.
let pm = 180 + ph_cross - 360*(ph_cross gt 0)
let cm_pm = 180 + cm_ph_cross - 360*(cm_ph_cross gt 0)
let crossover = f_cross/1e6
let cm_crossover = f_cm_cross/1e6
let gbw = 10^(gain_1mhz/20)
echo "pm_deg = $&pm"
echo "crossover_mhz = $&crossover"
echo "cm_pm_deg = $&cm_pm"
echo "cm_crossover_mhz = $&cm_crossover"
echo "gbw_mhz = $&gbw"
echo "a0_db = $&a0"

* INPUT NOISE
alterparam cinj=0
alterparam jinj=0
alterparam noiseac=1
reset
noise v(x1p, x1n) vinp dec 20 0.5 10k
let noise_uv = 1e6*inoise_total
echo "in_noise_uv = $&noise_uv"

* POWER DOWN
alterparam cinj=0
alterparam noiseac=0
alterparam pdlevel=1
reset
tran 10n 2u
meas tran idd_pd avg i(vota) from=1.5u to=2u
let idd_pd_na = -1e9*idd_pd
echo "idd_pd_na = $&idd_pd_na"
.endc
.end
