* ota_sum loop gain in place, the summer with its comparator load

.param vinj=0 iinj=0 cinj=0 jinj=0 pdlevel=0 ladder_scale=1

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vota vdda 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source reference 1k
vload vl 0 {vref}
vpd pdsrc 0 {pdlevel*vdd}
rpd pdsrc pd 100

* BIAS BLOCK AND LADDER
* The summer takes ibs from the bias block as in the circuit, so its current follows VREF over R_b at every
* corner, and its common mode from the centre tap of the real ladder, which the bias block's ladder output
* feeds. fscale adds ladder_scale - 1 times that current to show that the output follows the centre tap.
* The DAC array at a fixed code with held virtual grounds is the gate-line load of the bias amplifier, and
* ib1 and ib2 feed copies of the bias diode of ota1 and ota2. The bias block's cell carries the route
* capacitance of each output.
xbias vdd 0 reference pd vg vcasn vbp vcasp ib1 ib2 ibs ilad bias
vib ibs ib 0 $ senses the bias current of ota_sum
xdac vdd 0 iop ion vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vg vcasn vbp vcasp dac_array
vhold_p iop 0 {vref}
vhold_n ion 0 {vref}
xload_ib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of the ota1 bias diode
xload_ib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of the ota2 bias diode
vladder ilad itop 0 $ senses the ladder current
fscale 0 itop vladder {ladder_scale - 1}
xladder 0 itop tap0 tap1 tap2 vcm tap4 tap5 tap6 ladder

* INPUT AND INTEGRATOR SOURCES
vu_p usrcp 0 {vref}
vu_n usrcn 0 {vref}
vx1_p x1srcp 0 {vref}
vx1_n x1srcn 0 {vref}
vx2_p x2srcp 0 {vref}
vx2_n x2srcn 0 {vref}
rup usrcp inp 100
run usrcn inn 100
rx1p x1srcp x1p 100
rx1n x1srcn x1n 100
rx2p x2srcp x2p 100
rx2n x2srcn x2n 100

* DEVICE UNDER TEST
.include $ROOT/levels/summer.spice
xsum vdda 0 inp inn x1p x1n x2p x2n yp yn vcm ib pd summer

* COMPARATOR INPUTS
cloadp yp 0 0.5p $ 7 x 2 x 4 um2 of comparator gate
cloadn yn 0 0.5p $ 7 x 2 x 4 um2 of comparator gate

* DIFFERENTIAL BREAK AT R_F
* Tian's voltage injection in series with the output segment of R_f is applied as its Norton
* equivalent, a current of vinj times the series admittance of a replica segment.
vfrep frp 0 dc 0 ac 1
xrfrep frp frm 0 sky130_fd_pr__res_high_po w=1.41 l=85.63 $ replica of one R_f segment
vfamp frm 0 dc 0
fbreakp yn xsum.rfp1 vfamp {vinj}
fbreakn yp xsum.rfn1 vfamp {-vinj}
iinjp 0 xsum.rfp1 dc 0 ac {iinj}
iinjn 0 xsum.rfn1 dc 0 ac {-iinj}

* COMMON-MODE BREAK AT THE SENSE NETWORK
* The same Norton form breaks the CMFB loop inside the OTA, between both sense branches and cmsense.
vsrep srp 0 dc 0 ac 1
xrsrep srp srm 0 sky130_fd_pr__res_high_po w=0.35 l=200.05 $ replica of the sense resistor
xcsrep srp srm sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ replica of the sense capacitor
vsamp srm 0 dc 0
fcmp yp xsum.xota.cmsense vsamp {cinj}
fcmn yn xsum.xota.cmsense vsamp {cinj}
icm 0 xsum.xota.cmsense dc 0 ac {jinj}

.control
set num_threads=1
save vcm xsum.rfp1 xsum.rfn1 xsum.sump xsum.sumn yp yn xsum.xota.cmsense xsum.xota.tail i(vota) i(vfamp) i(vsamp) i(vib) i(vladder)

* OPERATING POINT
op
let ibias = 1e6*i(vib)
let iladder = 1e6*i(vladder)
echo "ibias_ua = $&ibias"
echo "ilad_ua = $&iladder"
let tail_margin = 1000*(v(xsum.xota.tail) - @m.xsum.xota.xmtail.msky130_fd_pr__nfet_01v8[vdsat])
let idd = -1e6*i(vota)
let out_cm = (v(yp) + v(yn))/2
echo "tail_margin_mv = $&tail_margin"
echo "idd_ua = $&idd"
let cm_err = 1000*(out_cm - v(vcm))
echo "out_cm_v = $&out_cm"
echo "cm_err_mv = $&cm_err"

* DIFFERENTIAL LOOP
alterparam vinj=1
reset
ac dec 40 1 2g
let dm_v1 = (v(xsum.rfp1) - v(xsum.rfn1))/2
let dm_i1 = ((v(xsum.rfp1) - 1 - v(yn)) - (v(xsum.rfn1) + 1 - v(yp)))*i(vfamp)/2
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1 2g
let dm_v2 = (v(xsum.rfp1) - v(xsum.rfn1))/2
let dm_i2 = ((v(xsum.rfp1) - v(yn)) - (v(xsum.rfn1) - v(yp)))*i(vfamp)/2
let gain = (v(yp) - v(yn))/(v(xsum.sump) - v(xsum.sumn))
let loop = -1/(1 - 1/(2*(ac1.dm_i1*dm_v2 - ac1.dm_v1*dm_i2) + ac1.dm_v1 + dm_i2))

* COMMON-MODE LOOP
alterparam iinj=0
alterparam cinj=1
reset
ac dec 40 1 2g
let cm_v1 = v(xsum.xota.cmsense)
let cm_i1 = (2*(v(xsum.xota.cmsense) - 1) - v(yp) - v(yn))*i(vsamp)
alterparam cinj=0
alterparam jinj=1
reset
ac dec 40 1 2g
let cm_v2 = v(xsum.xota.cmsense)
let cm_i2 = (2*v(xsum.xota.cmsense) - v(yp) - v(yn))*i(vsamp)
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

* LADDER CURRENT 3 % LOW AND HIGH
alterparam cinj=0
alterparam jinj=0
alterparam ladder_scale=0.97
reset
op
let cm_err_low = 1000*((v(yp) + v(yn))/2 - v(vcm))
echo "cm_err_low_mv = $&cm_err_low"
alterparam ladder_scale=1.03
reset
op
let cm_err_high = 1000*((v(yp) + v(yn))/2 - v(vcm))
echo "cm_err_high_mv = $&cm_err_high"
alterparam ladder_scale=1

* POWER DOWN
alterparam pdlevel=1
reset
tran 10n 2u
meas tran idd_pd avg i(vota) from=1.5u to=2u
let idd_pd_na = -1e9*idd_pd
echo "idd_pd_na = $&idd_pd_na"
.endc
.end
