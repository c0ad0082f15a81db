HOAMOD DAC array unit currents and stack headroom, driven by the bias block

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1k
vpd pd 0 0

* BIAS BLOCK
xbias vdd 0 vref pd vg vcasn vbp vcasp ib1 ib2 ibs ilad bias
xload_ib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of the OTA bias diode
xload_ib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of the OTA bias diode
xload_ibs ibs ibs 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of the OTA bias diode
xload_ilad ilad 0 0 sky130_fd_pr__res_high_po w=1.41 l=259

* STEERING CODE, ALL UNITS TO ION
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

* DAC ARRAY, VIRTUAL GROUNDS HELD
xdac vdd 0 iop ion d0 db0 d1 db1 d2 db2 d3 db3 d4 db4 d5 db5 d6 db6 vg vcasn vbp vcasp dac_array
vhold_p iop 0 {vref}
vhold_n ion 0 {vref}

* HEADROOM PROBES
* Each probe copies one array device, and the control block sets the probe's drain and source to that
* device's node voltages. The extraction renumbers the array's devices, so their own Vdsat cannot be read there.
xprobe_sink0 probe_sink_drain0 vg probe_sink_source0 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58
vprobe_sink_drain0 probe_sink_drain0 0 0
vprobe_sink_source0 probe_sink_source0 0 0
xprobe_casn0 probe_casn_drain0 vcasn probe_casn_source0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
vprobe_casn_drain0 probe_casn_drain0 0 0
vprobe_casn_source0 probe_casn_source0 0 0
xprobe_switch0 probe_switch_drain0 d0 probe_switch_source0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
vprobe_switch_drain0 probe_switch_drain0 0 0
vprobe_switch_source0 probe_switch_source0 0 0
xprobe_sink1 probe_sink_drain1 vg probe_sink_source1 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58
vprobe_sink_drain1 probe_sink_drain1 0 0
vprobe_sink_source1 probe_sink_source1 0 0
xprobe_casn1 probe_casn_drain1 vcasn probe_casn_source1 0 sky130_fd_pr__nfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
vprobe_casn_drain1 probe_casn_drain1 0 0
vprobe_casn_source1 probe_casn_source1 0 0
xprobe_switch1 probe_switch_drain1 d1 probe_switch_source1 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
vprobe_switch_drain1 probe_switch_drain1 0 0
vprobe_switch_source1 probe_switch_source1 0 0
xprobe_sink2 probe_sink_drain2 vg probe_sink_source2 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58
vprobe_sink_drain2 probe_sink_drain2 0 0
vprobe_sink_source2 probe_sink_source2 0 0
xprobe_casn2 probe_casn_drain2 vcasn probe_casn_source2 0 sky130_fd_pr__nfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
vprobe_casn_drain2 probe_casn_drain2 0 0
vprobe_casn_source2 probe_casn_source2 0 0
xprobe_switch2 probe_switch_drain2 d2 probe_switch_source2 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
vprobe_switch_drain2 probe_switch_drain2 0 0
vprobe_switch_source2 probe_switch_source2 0 0
xprobe_sink3 probe_sink_drain3 vg probe_sink_source3 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58
vprobe_sink_drain3 probe_sink_drain3 0 0
vprobe_sink_source3 probe_sink_source3 0 0
xprobe_casn3 probe_casn_drain3 vcasn probe_casn_source3 0 sky130_fd_pr__nfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
vprobe_casn_drain3 probe_casn_drain3 0 0
vprobe_casn_source3 probe_casn_source3 0 0
xprobe_switch3 probe_switch_drain3 d3 probe_switch_source3 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
vprobe_switch_drain3 probe_switch_drain3 0 0
vprobe_switch_source3 probe_switch_source3 0 0
xprobe_sink4 probe_sink_drain4 vg probe_sink_source4 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58
vprobe_sink_drain4 probe_sink_drain4 0 0
vprobe_sink_source4 probe_sink_source4 0 0
xprobe_casn4 probe_casn_drain4 vcasn probe_casn_source4 0 sky130_fd_pr__nfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
vprobe_casn_drain4 probe_casn_drain4 0 0
vprobe_casn_source4 probe_casn_source4 0 0
xprobe_switch4 probe_switch_drain4 d4 probe_switch_source4 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
vprobe_switch_drain4 probe_switch_drain4 0 0
vprobe_switch_source4 probe_switch_source4 0 0
xprobe_sink5 probe_sink_drain5 vg probe_sink_source5 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58
vprobe_sink_drain5 probe_sink_drain5 0 0
vprobe_sink_source5 probe_sink_source5 0 0
xprobe_casn5 probe_casn_drain5 vcasn probe_casn_source5 0 sky130_fd_pr__nfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
vprobe_casn_drain5 probe_casn_drain5 0 0
vprobe_casn_source5 probe_casn_source5 0 0
xprobe_switch5 probe_switch_drain5 d5 probe_switch_source5 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
vprobe_switch_drain5 probe_switch_drain5 0 0
vprobe_switch_source5 probe_switch_source5 0 0
xprobe_sink6 probe_sink_drain6 vg probe_sink_source6 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58
vprobe_sink_drain6 probe_sink_drain6 0 0
vprobe_sink_source6 probe_sink_source6 0 0
xprobe_casn6 probe_casn_drain6 vcasn probe_casn_source6 0 sky130_fd_pr__nfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
vprobe_casn_drain6 probe_casn_drain6 0 0
vprobe_casn_source6 probe_casn_source6 0 0
xprobe_switch6 probe_switch_drain6 d6 probe_switch_source6 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
vprobe_switch_drain6 probe_switch_drain6 0 0
vprobe_switch_source6 probe_switch_source6 0 0
xprobe_source_iop probe_psrc_drain_iop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=16 as=29 ad=29 ps=200.58 pd=200.58
vprobe_psrc_drain_iop probe_psrc_drain_iop 0 0
xprobe_cascode_iop probe_pcas_drain_iop vcasp probe_pcas_source_iop vdd sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
vprobe_pcas_drain_iop probe_pcas_drain_iop 0 0
vprobe_pcas_source_iop probe_pcas_source_iop 0 0
xprobe_source_ion probe_psrc_drain_ion vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=16 as=29 ad=29 ps=200.58 pd=200.58
vprobe_psrc_drain_ion probe_psrc_drain_ion 0 0
xprobe_cascode_ion probe_pcas_drain_ion vcasp probe_pcas_source_ion vdd sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
vprobe_pcas_drain_ion probe_pcas_drain_ion 0 0
vprobe_pcas_source_ion probe_pcas_source_ion 0 0

.control
set num_threads=1
save i(vhold_p) i(vhold_n) v(vdd)
save v(xdac.xunit0.drain) v(xdac.xunit0.s1) v(xdac.xunit0.tail)
save v(xdac.xunit1.drain) v(xdac.xunit1.s1) v(xdac.xunit1.tail)
save v(xdac.xunit2.drain) v(xdac.xunit2.s1) v(xdac.xunit2.tail)
save v(xdac.xunit3.drain) v(xdac.xunit3.s1) v(xdac.xunit3.tail)
save v(xdac.xunit4.drain) v(xdac.xunit4.s1) v(xdac.xunit4.tail)
save v(xdac.xunit5.drain) v(xdac.xunit5.s1) v(xdac.xunit5.tail)
save v(xdac.xunit6.drain) v(xdac.xunit6.s1) v(xdac.xunit6.tail)
save v(xdac.iop_casc) v(xdac.ion_casc)

* UNIT CURRENTS, ONE UNIT AT A TIME INTO IOP
op
let level = v(vdd)
set vdd_level = "$&level"
let into_iop = -i(vhold_p)
set base = "$&into_iop"
foreach unit 0 1 2 3 4 5 6
  alter vd$unit dc = $vdd_level
  alter vdb$unit dc = 0
  op
  let into_iop = -i(vhold_p) - $base
  set current$unit = "$&into_iop"
  alter vd$unit dc = 0
  alter vdb$unit dc = $vdd_level
end

* HEADROOM, ALL UNITS TO IOP, VIRTUAL GROUNDS MOVED BY 50 MV
foreach unit 0 1 2 3 4 5 6
  alter vd$unit dc = $vdd_level
  alter vdb$unit dc = 0
end
set sink_margin = 10
set casn_margin = 10
set switch_margin = 10
set psrc_margin = 10
set pcas_margin = 10
foreach ground 0.85 0.9 0.95
  alter vhold_p dc = $ground
  alter vhold_n dc = $ground
  op

  * Array node voltages onto the probes
  let node = v(xdac.xunit0.drain)
  set drain0 = "$&node"
  let node = v(xdac.xunit0.s1)
  set sink_source0 = "$&node"
  let node = v(xdac.xunit0.tail)
  set tail0 = "$&node"
  let node = v(xdac.xunit1.drain)
  set drain1 = "$&node"
  let node = v(xdac.xunit1.s1)
  set sink_source1 = "$&node"
  let node = v(xdac.xunit1.tail)
  set tail1 = "$&node"
  let node = v(xdac.xunit2.drain)
  set drain2 = "$&node"
  let node = v(xdac.xunit2.s1)
  set sink_source2 = "$&node"
  let node = v(xdac.xunit2.tail)
  set tail2 = "$&node"
  let node = v(xdac.xunit3.drain)
  set drain3 = "$&node"
  let node = v(xdac.xunit3.s1)
  set sink_source3 = "$&node"
  let node = v(xdac.xunit3.tail)
  set tail3 = "$&node"
  let node = v(xdac.xunit4.drain)
  set drain4 = "$&node"
  let node = v(xdac.xunit4.s1)
  set sink_source4 = "$&node"
  let node = v(xdac.xunit4.tail)
  set tail4 = "$&node"
  let node = v(xdac.xunit5.drain)
  set drain5 = "$&node"
  let node = v(xdac.xunit5.s1)
  set sink_source5 = "$&node"
  let node = v(xdac.xunit5.tail)
  set tail5 = "$&node"
  let node = v(xdac.xunit6.drain)
  set drain6 = "$&node"
  let node = v(xdac.xunit6.s1)
  set sink_source6 = "$&node"
  let node = v(xdac.xunit6.tail)
  set tail6 = "$&node"
  let node = v(xdac.iop_casc)
  set iop_casc = "$&node"
  let node = v(xdac.ion_casc)
  set ion_casc = "$&node"
  alter vprobe_sink_drain0 dc = $drain0
  alter vprobe_sink_source0 dc = $sink_source0
  alter vprobe_casn_drain0 dc = $tail0
  alter vprobe_casn_source0 dc = $drain0
  alter vprobe_switch_drain0 dc = $ground
  alter vprobe_switch_source0 dc = $tail0
  alter vprobe_sink_drain1 dc = $drain1
  alter vprobe_sink_source1 dc = $sink_source1
  alter vprobe_casn_drain1 dc = $tail1
  alter vprobe_casn_source1 dc = $drain1
  alter vprobe_switch_drain1 dc = $ground
  alter vprobe_switch_source1 dc = $tail1
  alter vprobe_sink_drain2 dc = $drain2
  alter vprobe_sink_source2 dc = $sink_source2
  alter vprobe_casn_drain2 dc = $tail2
  alter vprobe_casn_source2 dc = $drain2
  alter vprobe_switch_drain2 dc = $ground
  alter vprobe_switch_source2 dc = $tail2
  alter vprobe_sink_drain3 dc = $drain3
  alter vprobe_sink_source3 dc = $sink_source3
  alter vprobe_casn_drain3 dc = $tail3
  alter vprobe_casn_source3 dc = $drain3
  alter vprobe_switch_drain3 dc = $ground
  alter vprobe_switch_source3 dc = $tail3
  alter vprobe_sink_drain4 dc = $drain4
  alter vprobe_sink_source4 dc = $sink_source4
  alter vprobe_casn_drain4 dc = $tail4
  alter vprobe_casn_source4 dc = $drain4
  alter vprobe_switch_drain4 dc = $ground
  alter vprobe_switch_source4 dc = $tail4
  alter vprobe_sink_drain5 dc = $drain5
  alter vprobe_sink_source5 dc = $sink_source5
  alter vprobe_casn_drain5 dc = $tail5
  alter vprobe_casn_source5 dc = $drain5
  alter vprobe_switch_drain5 dc = $ground
  alter vprobe_switch_source5 dc = $tail5
  alter vprobe_sink_drain6 dc = $drain6
  alter vprobe_sink_source6 dc = $sink_source6
  alter vprobe_casn_drain6 dc = $tail6
  alter vprobe_casn_source6 dc = $drain6
  alter vprobe_switch_drain6 dc = $ground
  alter vprobe_switch_source6 dc = $tail6
  alter vprobe_psrc_drain_iop dc = $iop_casc
  alter vprobe_pcas_drain_iop dc = $ground
  alter vprobe_pcas_source_iop dc = $iop_casc
  alter vprobe_psrc_drain_ion dc = $ion_casc
  alter vprobe_pcas_drain_ion dc = $ground
  alter vprobe_pcas_source_ion dc = $ion_casc
  op

  * Smallest VDS - Vdsat of each kind
  let margin = @m.xprobe_sink0.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_sink0.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $sink_margin
    set sink_margin = "$&margin"
  end
  let margin = @m.xprobe_casn0.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_casn0.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $casn_margin
    set casn_margin = "$&margin"
  end
  let margin = @m.xprobe_switch0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xprobe_switch0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if margin lt $switch_margin
    set switch_margin = "$&margin"
  end
  let margin = @m.xprobe_sink1.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_sink1.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $sink_margin
    set sink_margin = "$&margin"
  end
  let margin = @m.xprobe_casn1.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_casn1.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $casn_margin
    set casn_margin = "$&margin"
  end
  let margin = @m.xprobe_switch1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xprobe_switch1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if margin lt $switch_margin
    set switch_margin = "$&margin"
  end
  let margin = @m.xprobe_sink2.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_sink2.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $sink_margin
    set sink_margin = "$&margin"
  end
  let margin = @m.xprobe_casn2.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_casn2.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $casn_margin
    set casn_margin = "$&margin"
  end
  let margin = @m.xprobe_switch2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xprobe_switch2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if margin lt $switch_margin
    set switch_margin = "$&margin"
  end
  let margin = @m.xprobe_sink3.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_sink3.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $sink_margin
    set sink_margin = "$&margin"
  end
  let margin = @m.xprobe_casn3.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_casn3.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $casn_margin
    set casn_margin = "$&margin"
  end
  let margin = @m.xprobe_switch3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xprobe_switch3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if margin lt $switch_margin
    set switch_margin = "$&margin"
  end
  let margin = @m.xprobe_sink4.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_sink4.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $sink_margin
    set sink_margin = "$&margin"
  end
  let margin = @m.xprobe_casn4.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_casn4.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $casn_margin
    set casn_margin = "$&margin"
  end
  let margin = @m.xprobe_switch4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xprobe_switch4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if margin lt $switch_margin
    set switch_margin = "$&margin"
  end
  let margin = @m.xprobe_sink5.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_sink5.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $sink_margin
    set sink_margin = "$&margin"
  end
  let margin = @m.xprobe_casn5.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_casn5.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $casn_margin
    set casn_margin = "$&margin"
  end
  let margin = @m.xprobe_switch5.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xprobe_switch5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if margin lt $switch_margin
    set switch_margin = "$&margin"
  end
  let margin = @m.xprobe_sink6.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_sink6.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $sink_margin
    set sink_margin = "$&margin"
  end
  let margin = @m.xprobe_casn6.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_casn6.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $casn_margin
    set casn_margin = "$&margin"
  end
  let margin = @m.xprobe_switch6.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xprobe_switch6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if margin lt $switch_margin
    set switch_margin = "$&margin"
  end
  let margin = @m.xprobe_source_iop.msky130_fd_pr__pfet_01v8[vds] - @m.xprobe_source_iop.msky130_fd_pr__pfet_01v8[vdsat]
  if margin lt $psrc_margin
    set psrc_margin = "$&margin"
  end
  let margin = @m.xprobe_cascode_iop.msky130_fd_pr__pfet_01v8[vds] - @m.xprobe_cascode_iop.msky130_fd_pr__pfet_01v8[vdsat]
  if margin lt $pcas_margin
    set pcas_margin = "$&margin"
  end
  let margin = @m.xprobe_source_ion.msky130_fd_pr__pfet_01v8[vds] - @m.xprobe_source_ion.msky130_fd_pr__pfet_01v8[vdsat]
  if margin lt $psrc_margin
    set psrc_margin = "$&margin"
  end
  let margin = @m.xprobe_cascode_ion.msky130_fd_pr__pfet_01v8[vds] - @m.xprobe_cascode_ion.msky130_fd_pr__pfet_01v8[vdsat]
  if margin lt $pcas_margin
    set pcas_margin = "$&margin"
  end
end

* FIGURES
let mean_current = ($current0 + $current1 + $current2 + $current3 + $current4 + $current5 + $current6)/7
let iu_out = mean_current*1e6
echo iu_ua = $&iu_out

* The mean holds the unit itself, which shrinks the spread of each deviation by sqrt(6/7).
* The sqrt(7/6) factor undoes that, so the sigma over seeds estimates the unit sigma.
let spread = sqrt(7/6)
let dev_out = spread*(100*$current0/mean_current - 100)
echo dev_pct = $&dev_out
let dev2_out = spread*(100*$current1/mean_current - 100)
echo dev2_pct = $&dev2_out
let dev3_out = spread*(100*$current2/mean_current - 100)
echo dev3_pct = $&dev3_out
let dev4_out = spread*(100*$current3/mean_current - 100)
echo dev4_pct = $&dev4_out
let dev5_out = spread*(100*$current4/mean_current - 100)
echo dev5_pct = $&dev5_out
let dev6_out = spread*(100*$current5/mean_current - 100)
echo dev6_pct = $&dev6_out
let dev7_out = spread*(100*$current6/mean_current - 100)
echo dev7_pct = $&dev7_out
let sink_out = 1000*$sink_margin
echo sink_margin_mv = $&sink_out
let casn_out = 1000*$casn_margin
echo casn_margin_mv = $&casn_out
let switch_out = 1000*$switch_margin
echo switch_margin_mv = $&switch_out
let psrc_out = 1000*$psrc_margin
echo psrc_margin_mv = $&psrc_out
let pcas_out = 1000*$pcas_margin
echo pcas_margin_mv = $&pcas_out
.endc
.end
