* Model block run: DAC units, passives, summer, ladder taps and comparator noise, all fed by the bias block

.include $ROOT/levels/int1.spice
.include $ROOT/levels/int2.spice
.include $ROOT/levels/summer.spice
.include $ROOT/levels/quant.spice

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1k
vpd pd_source 0 0
rpd pd_source pd 100

* ONE DIE
* The bias block, the DAC array, INT1, INT2, the summer and the quantizer ahead of every other device, as
* in the other model decks (see loop_filter.sp).

* BIAS BLOCK
xbias vdd 0 vref pd vg vcasn vbp vcasp ib1 ib2 ibs ilad bias

* DAC ARRAY, VIRTUAL GROUNDS HELD
* Every unit starts steered to ION. The control block moves one unit at a time to IOP.
vd0 d0 0 0
vdb0 db0 0 {vdd}
vd1 d1 0 0
vdb1 db1 0 {vdd}
vd2 d2 0 0
vdb2 db2 0 {vdd}
vd3 d3 0 0
vdb3 db3 0 {vdd}
vd4 d4 0 0
vdb4 db4 0 {vdd}
vd5 d5 0 0
vdb5 db5 0 {vdd}
vd6 d6 0 0
vdb6 db6 0 {vdd}
xdac vdd 0 iop ion d0 db0 d1 db1 d2 db2 d3 db3 d4 db4 d5 db5 d6 db6 vg vcasn vbp vcasp dac_array
vhold_p iop 0 {vref}
vhold_n ion 0 {vref}

* INTEGRATORS, POWERED DOWN
* They only hold their places on the die: PD high, in reset, inputs at VREF.
vint_pd int_pd 0 {vdd}
vint_input int_input 0 {vref}
xint1 vdd 0 int_input int_input int_x1p int_x1n vref ib1 int_pd int_pd int_vgp int_vgn int1
xint2 vdd 0 int_x1p int_x1n int_x2p int_x2n vref ib2 int_pd int_pd int2

* SUMMER AT ZERO INPUT
* Sources stand for the input pins and the integrator outputs, each through 100 Ohm.
vu_p usrcp 0 dc {vref} ac 0
vu_n usrcn 0 dc {vref} ac 0
vx1_p x1srcp 0 dc {vref} ac 0
vx1_n x1srcn 0 dc {vref} ac 0
vx2_p x2srcp 0 dc {vref} ac 0
vx2_n x2srcn 0 dc {vref} ac 0
rup usrcp inp 100
run usrcn inn 100
rx1p x1srcp x1p 100
rx1n x1srcn x1n 100
rx2p x2srcp x2p 100
rx2n x2srcn x2n 100
xsummer vdd 0 inp inn x1p x1n x2p x2n yp yn t3 ibs pd summer

* QUANTIZER AS THE SUMMER LOAD
* Its clock is held low, so every comparator tracks and the summer sees all seven sampling networks.
* Comparator 3 also gives the sampled noise of its held gates.
vquant_clock quant_clock 0 0
xquant vdd 0 quant_clock yp yn ilad t3 q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 quant

* BIAS LOADS
* The OTAs' bias inputs, which are off here.
xload_ib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ ota1 bias input
xload_ib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ ota2 bias input

* COMPARATOR INPUT STAGE IN ITS INTEGRATION PHASE
* A copy of the comparator's pairs and tail, taken from the netlist, with the tail on and the drains
* held near VDD through inductors, so that .noise sees the pairs as they integrate after the edge.
.include probes.spice
vstage_drain stage_drain 0 {vdd - 0.2}
lstage_l stage_drain stage_dl 1e6
lstage_r stage_drain stage_dr 1e6
rstage_l stage_dl 0 100k
rstage_r stage_dr 0 100k
vstage_inp stage_inp 0 dc {vref} ac 1
vstage_ref stage_ref 0 {vref}
xstage stage_dl stage_dr stage_inp stage_ref stage_ref stage_ref vdd 0 comparator_input_stage

* PASSIVES AT THE CORNER, ONE SIDE EACH
vprobe_rin_top probe_rin_top 0 {vref + 0.1}
vprobe_rin_bottom probe_rin_bottom 0 {vref}
xprobe_rin probe_rin_top probe_rin_bottom 0 int1_resistor
vprobe_c1_drive probe_c1_drive 0 dc {vref} ac 1
vprobe_c1_plate probe_c1_plate 0 {vref}
xprobe_c1 probe_c1_drive probe_c1_plate int1_capacitor
vprobe_r2_top probe_r2_top 0 {vref + 0.1}
vprobe_r2_bottom probe_r2_bottom 0 {vref}
xprobe_r2 probe_r2_top probe_r2_bottom 0 model_r2
vprobe_c2_drive probe_c2_drive 0 dc {vref} ac 1
vprobe_c2_plate probe_c2_plate 0 {vref}
xprobe_c2 probe_c2_drive probe_c2_plate model_c2

.control
set num_threads=1

* OPERATING POINT
op
let level = v(vdd)
set vdd_level = "$&level"
let tap0_v = v(xquant.t0)
let tap1_v = v(xquant.t1)
let tap2_v = v(xquant.t2)
let tap3_v = v(t3)
let tap4_v = v(xquant.t4)
let tap5_v = v(xquant.t5)
let tap6_v = v(xquant.t6)
let ycm_v = (v(yp) + v(yn))/2
let yd_v = v(yp) - v(yn)
let rin_ohm = 0.1/i(vprobe_rin_bottom)
let r2_ohm = 0.1/i(vprobe_r2_bottom)
print tap0_v
print tap1_v
print tap2_v
print tap3_v
print tap4_v
print tap5_v
print tap6_v
print ycm_v
print yd_v
print rin_ohm
print r2_ohm

* DAC UNIT CURRENTS, ONE UNIT AT A TIME INTO IOP
* Each unit gets an operating point of its own, because a dc sweep, each point started from the one
* before, moved the unit currents by up to 2e-6 of their value.
let into_iop = -i(vhold_p)
set base = "$&into_iop"
foreach unit 0 1 2 3 4 5 6
  alter vd$unit dc = $vdd_level
  alter vdb$unit dc = 0
  op
  let unit{$unit}_a = -i(vhold_p) - $base
  print unit{$unit}_a
  alter vd$unit dc = 0
  alter vdb$unit dc = $vdd_level
end

* CAPACITORS AT 1 MHZ, SUMMER GAIN FROM U AT 1 HZ
alter @vu_p[acmag] = 0.5
alter @vu_n[acmag] = -0.5
ac lin 3 1 1meg
let c1_f = abs(i(vprobe_c1_plate)[2])/(2*pi*1e6)
let c2_f = abs(i(vprobe_c2_plate)[2])/(2*pi*1e6)
print c1_f
print c2_f
let gain_u = real(v(yp)[0] - v(yn)[0])
print gain_u
alter @vu_p[acmag] = 0
alter @vu_n[acmag] = 0

* SUMMER GAIN FROM X2
alter @vx2_p[acmag] = 0.5
alter @vx2_n[acmag] = -0.5
ac lin 1 1 1
let gain_x2 = real((v(yp) - v(yn)))
print gain_x2
alter @vx2_p[acmag] = 0
alter @vx2_n[acmag] = 0

* SUMMER GAIN AND BANDWIDTH FROM X1
alter @vx1_p[acmag] = 0.5
alter @vx1_n[acmag] = -0.5
ac dec 20 1 1g
let gain_x1 = real(v(yp)[0] - v(yn)[0])
print gain_x1
let edge = gain_x1/sqrt(2)
set summer_edge = "$&edge"
let summer_mag = abs(v(yp) - v(yn))
meas ac summer_bw_hz when summer_mag=$summer_edge fall=1
alter @vx1_p[acmag] = 0
alter @vx1_n[acmag] = 0

* COMPARATOR INPUT STAGE NOISE
* White density from a 1 MHz band at 10 MHz, well above the flicker corner
noise v(stage_dl, stage_dr) vstage_inp lin 11 9.5meg 10.5meg
let stage_density = inoise_total/1e3
print stage_density

* SAMPLED NOISE OF THE HELD GATES, COMPARATOR 3 TRACKING
noise v(xquant.xcomparator3.hold_refp, xquant.xcomparator3.hold_refn) vstage_inp dec 10 1 100g
let held_ref_v = onoise_total
print held_ref_v

.endc
