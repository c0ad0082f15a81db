* Summer wake-up from VSS with its inputs ramping after power-down release

* SUPPLIES
vsupply vdd 0 {vdd}
vota vdda 0 {vdd}

* POWER DOWN
* PD falls at 1 us, the bias current follows within 1 us, and the inputs ramp from VSS to the
* common mode over the next 2 us.
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
rpd pdsrc pd 100

* BIAS CURRENT
iref pbias 0 pwl(0 0 1u 0 2u 10u)
xmref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ bias block mirror stand-in
xmmirror ib pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to xmref
cwire_ib ib 0 0.2p $ bias route

* LADDER CENTRE AS VCM
* The ladder current follows the bias ramp, built as in the bias block from VREF across a copy of R_b.
vreference reference 0 pwl(0 0 1u 0 2u {vref})
vsense reference rb0 0
xrb0 rb0 rb1 0 sky130_fd_pr__res_high_po w=1.41 l=25.93 $ R_in unit segment, 6.25 kOhm
xrb1 rb1 rb2 0 sky130_fd_pr__res_high_po w=1.41 l=25.93 $ R_in unit segment, 6.25 kOhm
xrb2 rb2 rb3 0 sky130_fd_pr__res_high_po w=1.41 l=25.93 $ R_in unit segment, 6.25 kOhm
xrb3 rb3 rb4 0 sky130_fd_pr__res_high_po w=1.41 l=25.93 $ R_in unit segment, 6.25 kOhm
xrb4 rb4 rb5 0 sky130_fd_pr__res_high_po w=1.41 l=25.93 $ R_in unit segment, 6.25 kOhm
xrb5 rb5 rb6 0 sky130_fd_pr__res_high_po w=1.41 l=25.93 $ R_in unit segment, 6.25 kOhm
xrb6 rb6 rb7 0 sky130_fd_pr__res_high_po w=1.41 l=25.93 $ R_in unit segment, 6.25 kOhm
xrb7 rb7 0 0 sky130_fd_pr__res_high_po w=1.41 l=25.93 $ R_in unit segment, 6.25 kOhm
fladder vdd feed vsense 0.888889
xladder_feed itop 0 feed vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ output device of the bias block's ladder mirror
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
save vcm yp yn inp inn xsum.sump xsum.sumn i(vota)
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
let wake = (t_ycm - 1u)*1e6
let gain_err = 100*((y_after - y_before)/(0.5*(u_after - u_before)) - 1)
let idd = -1e6*idd_end
let cm_err = 1000*(ycm_settled - vcm_settled)
let idd_pd_na = -1e9*idd_pd
echo "ycm_start_v = $&ycm_start"
echo "ycm_v = $&ycm_end"
echo "ycm_wake_us = $&wake"
echo "cm_err_mv = $&cm_err"
echo "ydiff_gain_err_pct = $&gain_err"
echo "idd_ua = $&idd"
echo "idd_pd_na = $&idd_pd_na"
.endc
.end
