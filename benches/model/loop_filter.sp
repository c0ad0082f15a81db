* Model block run: INT1, INT2 and the summer in place, with the DAC array in INT1's virtual ground

.include $ROOT/levels/int1.spice
.include $ROOT/levels/int2.spice
.include $ROOT/levels/summer.spice
.include $ROOT/levels/quant.spice

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1k
vpd pd_source 0 0
rpd pd_source pd 100
vrst rst 0 0

* BIAS BLOCK
xbias vdd 0 vref pd vg vcasn vbp vcasp ib1 ib2 ibs ilad bias

* INPUT SOURCE
vinp srcp 0 dc {vref} ac 1
vinn srcn 0 {vref}
rsrcp srcp inp 100
rsrcn srcn inn 100

* LOOP FILTER
xint1 vdd 0 inp inn x1p x1n vref ib1 pd rst vgp vgn int1
xint2 vdd 0 x1p x1n x2p x2n vref ib2 pd rst int2
xsummer vdd 0 inp inn x1p x1n x2p x2n yp yn t3 ibs pd summer
vquant_clock quant_clock 0 0
xquant vdd 0 quant_clock yp yn ilad t3 q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 quant

* DAC ARRAY AT CODE 3
* D_i high sinks unit i from VGP. The control block moves unit 3 as well for code 4.
vd0 d0 0 {vdd}
vdb0 db0 0 0
vd1 d1 0 {vdd}
vdb1 db1 0 0
vd2 d2 0 {vdd}
vdb2 db2 0 0
vd3 d3 0 0
vdb3 db3 0 {vdd}
vd4 d4 0 0
vdb4 db4 0 {vdd}
vd5 d5 0 0
vdb5 db5 0 {vdd}
vd6 d6 0 0
vdb6 db6 0 {vdd}
xdac vdd 0 vgp vgn d0 db0 d1 db1 d2 db2 d3 db3 d4 db4 d5 db5 d6 db6 vg vcasn vbp vcasp dac_array

* DC PATHS ACROSS C1 AND C2
* Inductors close each integrator at DC only, so the operating point holds the outputs near the common
* mode under mismatch while every ac and noise run above 0.5 Hz sees the open capacitors.
ldc1p x1n vgp 1e12
ldc1n x1p vgn 1e12
ldc2p x2n xint2.vgp 1e12
ldc2n x2p xint2.vgn 1e12

.control
set num_threads=1

* STATIC OFFSET, CODES 3 AND 4
* The net current that the inductors carry out of the virtual grounds is what the loop must cancel.
op
let level = v(vdd)
set vdd_level = "$&level"
let net_code3_a = i(ldc1n) - i(ldc1p)
let ota1_vos_v = v(vgp) - v(vgn)
let x1_op_v = v(x1p) - v(x1n)
let x2_op_v = v(x2p) - v(x2n)
print net_code3_a ota1_vos_v x1_op_v x2_op_v
alter vd3 dc = $vdd_level
alter vdb3 dc = 0
op
let net_code4_a = i(ldc1n) - i(ldc1p)
print net_code4_a
alter vd3 dc = 0
alter vdb3 dc = $vdd_level

* OPEN-LOOP GAINS IN PLACE
op
ac dec 10 1 1g
let ota1_gain = abs((v(x1p) - v(x1n))/(v(vgp) - v(vgn)))
let ota2_gain = abs((v(x2p) - v(x2n))/(v(xint2.vgp) - v(xint2.vgn)))
wrdata ota_gain.txt ota1_gain ota2_gain

* INPUT-REFERRED NOISE OF INT1 AND THE DAC
noise v(x1p, x1n) vinp dec 20 0.5 10k
let input_noise_v = inoise_total
print input_noise_v

.endc
