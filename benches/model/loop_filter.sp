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

* ONE DIE
* ngspice draws each device's mismatch in the order of the netlist, so every model deck lists the bias
* block, the DAC array, INT1, INT2, the summer and the quantizer first, in that order, and the block runs
* of one seed see one die.

* BIAS BLOCK
xbias vdd 0 vref pd vg vcasn vbp vcasp ib1 ib2 ibs ilad bias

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

* DC SERVOS ACROSS C1 AND C2
* Each servo senses the integrator's differential output and steers a floating current between its two
* virtual grounds, so the operating point holds the outputs near zero under mismatch and closes the
* differential mode only: the common mode of the virtual grounds is set by the input resistors and the
* DAC's sources, as in the running loop. (Inductors straight across C1 and C2 forced the inputs to the
* output common mode and left no operating point at some ss_cold seeds.) The 1e12 H inductor and 1 ohm
* leave the servo a corner near 1e-13 Hz, so every ac and noise run above 0.5 Hz sees the open
* capacitors, and the 1 ohm is noiseless. Each servo has 10 mS around zero, so the 1 uA it steers at
* code 3 leaves 0.1 mV across the integrator's outputs (x1_op_v below), and it steers at most 20 uA:
* an unbounded servo, asked to hold a level past the swing, pushed the outputs outside the rails.
eservo1 servo1_sense 0 x1p x1_target 1
lservo1 servo1_sense servo1 1e12
rservo1 servo1 0 1 noisy=0
bservo1 vgp vgn i = 20u * tanh(500 * v(servo1))
eservo2 servo2_sense 0 x2p x2_target 1
lservo2 servo2_sense servo2 1e12
rservo2 servo2 0 1 noisy=0
bservo2 xint2.vgp xint2.vgn i = 20u * tanh(500 * v(servo2))
* Level at which both servos hold their integrator's differential output: zero but in the swing runs.
vtarget target_level 0 0
etarget1 x1_target x1n target_level 0 1
etarget2 x2_target x2n target_level 0 1

.control
set num_threads=1

* ONE OPERATING POINT FOR EACH STATE
* keepopinfo leaves the operating point of every ac run in the plot before it, so the static figures
* come from the ac runs' own operating points and no plain op repeats one.
option keepopinfo

* OPEN-LOOP GAINS IN PLACE, CODE 3
ac dec 10 1 1g
let ota1_gain = abs((v(x1p) - v(x1n))/(v(vgp) - v(vgn)))
let ota2_gain = abs((v(x2p) - v(x2n))/(v(xint2.vgp) - v(xint2.vgn)))
wrdata ota_gain.txt ota1_gain ota2_gain
let half_gain1 = 0.5 * ota1_gain[30]
let half_gain2 = 0.5 * ota2_gain[30]
set half_gain1 = "$&half_gain1"
set half_gain2 = "$&half_gain2"

* STATIC OFFSET, CODES 3 AND 4
* The net current that the servo steers between the virtual grounds is what the loop must cancel: it
* takes the servo current out of VGP and gives it to VGN, so the net current into VGN less that into
* VGP is twice the servo current.
setplot previous
let level = v(vdd)
set vdd_level = "$&level"
let net_code3_a = 2 * 20u * tanh(500 * v(servo1))
let ota1_vos_v = v(vgp) - v(vgn)
let x1_op_v = v(x1p) - v(x1n)
let x2_op_v = v(x2p) - v(x2n)
print net_code3_a ota1_vos_v x1_op_v x2_op_v
alter vd3 dc = $vdd_level
alter vdb3 dc = 0
op
let net_code4_a = 2 * 20u * tanh(500 * v(servo1))
print net_code4_a
alter vd3 dc = 0
alter vdb3 dc = $vdd_level

* INPUT-REFERRED NOISE OF INT1 AND THE DAC AT CODES 3, 0 AND 7
* Noise common to every unit (bias amplifier, R_b, gate and cascode lines) enters with the DAC level,
* once at code 3 and seven times at codes 0 and 7, so the three runs separate it from the rest.
noise v(x1p, x1n) vinp dec 20 0.5 10k
let noise_code3_v = inoise_total
print noise_code3_v
foreach unit 0 1 2
  alter vd$unit dc = 0
  alter vdb$unit dc = $vdd_level
end
noise v(x1p, x1n) vinp dec 20 0.5 10k
let noise_code0_v = inoise_total
print noise_code0_v
foreach unit 0 1 2 3 4 5 6
  alter vd$unit dc = $vdd_level
  alter vdb$unit dc = 0
end
noise v(x1p, x1n) vinp dec 20 0.5 10k
let noise_code7_v = inoise_total
print noise_code7_v
foreach unit 3 4 5 6
  alter vd$unit dc = 0
  alter vdb$unit dc = $vdd_level
end

* SWING: OTA GAINS IN PLACE WITH BOTH INTEGRATORS HELD AWAY FROM ZERO
* The servos hold x1 and x2 at each level in turn; the model clips an integrator where its OTA's gain
* in place has fallen to half of its gain at 1 kHz and zero output. That point lies between 1.2 and
* 1.6 V at every corner (1.28 to 1.51 V), so each side holds 1.4 V first and then only the neighbour
* that brackets it: 1.2 V where a gain has already halved at 1.4 V, 1.6 V where one has not. A gain
* that has halved at 1.2 V or still holds at 1.6 V stops the model bench.
foreach side 1 -1
  set below = 0
  set above = 0
  foreach magnitude 1.4 1.2 1.6
    if ($magnitude = 1.4) | ($magnitude = 1.2 & $below) | ($magnitude = 1.6 & $above)
      let target = $side * $magnitude
      set level = "$&target"
      alter vtarget dc = $level
      ac lin 1 1k 1k
      let held_gain1 = abs((v(x1p) - v(x1n))/(v(vgp) - v(vgn)))
      let held_gain2 = abs((v(x2p) - v(x2n))/(v(xint2.vgp) - v(xint2.vgn)))
      set gain1 = "$&held_gain1"
      set gain2 = "$&held_gain2"
      setplot previous
      let held_x1 = v(x1p) - v(x1n)
      let held_x2 = v(x2p) - v(x2n)
      echo swing_held $level $&held_x1 $&held_x2
      echo swing_gain $level $gain1 $gain2
      if $magnitude = 1.4
        let halved = ($gain1 lt $half_gain1) | ($gain2 lt $half_gain2)
        let holding = ($gain1 ge $half_gain1) | ($gain2 ge $half_gain2)
        set below = "$&halved"
        set above = "$&holding"
      end
    end
  end
end

.endc
