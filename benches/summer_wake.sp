* Summer wake-up from VSS with its inputs ramping after power-down release

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vota vdda 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source reference 1k

* POWER DOWN
* PD falls at 1 us and the bias block starts from power-down as in the circuit. The inputs ramp from VSS
* to the common mode over the next 2 us.
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
rpd pdsrc pd 100

* BIAS BLOCK AND LADDER
* The summer takes ibs from the bias block, and its common mode from the centre tap of the real ladder, which
* the bias block's ladder output feeds, so both follow the start-up of the bias block. The DAC array at a
* fixed code with held virtual grounds is the gate-line load of the bias amplifier, and ib1 and ib2 feed
* copies of the bias diode of ota1 and ota2. The bias block's cell carries the route capacitance of each output.
xbias vdd 0 reference pd vg vcasn vbp vcasp ib1 ib2 ibs ilad bias
vib ibs ib 0 $ senses the bias current of ota_sum
xdac vdd 0 iop ion vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vg vcasn vbp vcasp dac_array
vhold_p iop 0 {vref}
vhold_n ion 0 {vref}
xload_ib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of the ota1 bias diode
xload_ib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of the ota2 bias diode
vladder ilad itop 0 $ senses the ladder current
xladder 0 itop tap0 tap1 tap2 vcm tap4 tap5 tap6 ladder

* INPUT AND INTEGRATOR SOURCES
* A 0.2 V differential step on u at 12 us checks the gain once the summer is running.
vu_p usrcp 0 pwl(0 0 1u 0 3u {vref} 12u {vref} 12.1u {vref+0.1})
vu_n usrcn 0 pwl(0 0 1u 0 3u {vref} 12u {vref} 12.1u {vref-0.1})
vx1_p x1srcp 0 pwl(0 0 1u 0 3u {vref})
vx1_n x1srcn 0 pwl(0 0 1u 0 3u {vref})
vx2_p x2srcp 0 pwl(0 0 1u 0 3u {vref})
vx2_n x2srcn 0 pwl(0 0 1u 0 3u {vref})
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

.control
set num_threads=1
save vcm yp yn inp inn xsum.sump xsum.sumn i(vota) i(vib) i(vladder)
tran 5n 20u 0 5n
let ycm = (v(yp) + v(yn))/2
let ydiff = v(yp) - v(yn)
let udiff = v(inp) - v(inn)
meas tran ycm_start find ycm at=1u
meas tran ycm_end find ycm at=11.9u
meas tran ycm_settled find ycm at=19.9u
meas tran vcm_settled find v(vcm) at=19.9u
meas tran t_ycm when ycm=0.8 rise=1
meas tran y_before find ydiff at=11.9u
meas tran y_after find ydiff at=19.9u
meas tran u_before find udiff at=11.9u
meas tran u_after find udiff at=19.9u
meas tran idd_end find i(vota) at=19.9u
meas tran idd_pd avg i(vota) from=0.5u to=0.95u
meas tran ibias_end find i(vib) at=11.9u
meas tran ilad_end find i(vladder) at=11.9u
let wake = (t_ycm - 1u)*1e6
let gain_err = 100*((y_after - y_before)/(0.5*(u_after - u_before)) - 1)
let idd = -1e6*idd_end
let cm_err = 1000*(ycm_settled - vcm_settled)
let idd_pd_na = -1e9*idd_pd
let ibias = 1e6*ibias_end
let iladder = 1e6*ilad_end
echo "ycm_start_v = $&ycm_start"
echo "ycm_v = $&ycm_end"
echo "ycm_wake_us = $&wake"
echo "cm_err_mv = $&cm_err"
echo "ydiff_gain_err_pct = $&gain_err"
echo "idd_ua = $&idd"
echo "idd_pd_na = $&idd_pd_na"
echo "ibias_ua = $&ibias"
echo "ilad_ua = $&iladder"
.endc
.end
