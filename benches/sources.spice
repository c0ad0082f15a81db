* Supplies, reference, input source and RC probe shared by the whole-circuit harnesses. The deck drives
* inp_source and inn_source.

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 1k

* INPUT SOURCE IMPEDANCE
rinp inp_source inp 100
rinn inn_source inn 100

* RC PROBE
* A spare R_in string and C1 at the corner of the run. The input estimate converts INT1's charge
* change with their own R_in C1 rather than the nominal 500 ns.
vprobe_top probe_top 0 {vref + 0.1}
vprobe_bottom probe_bottom 0 {vref}
xprobe_resistor probe_top probe_bottom 0 int1_resistor
vprobe_ramp probe_ramp 0 pwl(0 {vref} 1u {vref + 1})
vprobe_plate probe_plate 0 {vref}
xprobe_capacitor probe_ramp probe_plate int1_capacitor
