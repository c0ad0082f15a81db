HOAMOD DAC array unit currents and stack headroom, driven by the bias block

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1k
vpd pd 0 0

* BIAS BLOCK
xbias vdd 0 vref pd vg vcasn vbp vcasp ib1 ib2 ibs ilad bias
xload_ib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xload_ib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xload_ibs ibs ibs 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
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

.control
set num_threads=1
save i(vhold_p) i(vhold_n) v(vdd)

* UNIT CURRENTS, ONE UNIT AT A TIME INTO IOP
op
let level = v(vdd)
set vdd_level = "$&level"
let into_iop = -i(vhold_p)
set base = "$&into_iop"
alter vd0 dc = $vdd_level
alter vdb0 dc = 0
op
let into_iop = -i(vhold_p) - $base
set current0 = "$&into_iop"
alter vd0 dc = 0
alter vdb0 dc = $vdd_level
alter vd1 dc = $vdd_level
alter vdb1 dc = 0
op
let into_iop = -i(vhold_p) - $base
set current1 = "$&into_iop"
alter vd1 dc = 0
alter vdb1 dc = $vdd_level
alter vd2 dc = $vdd_level
alter vdb2 dc = 0
op
let into_iop = -i(vhold_p) - $base
set current2 = "$&into_iop"
alter vd2 dc = 0
alter vdb2 dc = $vdd_level
alter vd3 dc = $vdd_level
alter vdb3 dc = 0
op
let into_iop = -i(vhold_p) - $base
set current3 = "$&into_iop"
alter vd3 dc = 0
alter vdb3 dc = $vdd_level
alter vd4 dc = $vdd_level
alter vdb4 dc = 0
op
let into_iop = -i(vhold_p) - $base
set current4 = "$&into_iop"
alter vd4 dc = 0
alter vdb4 dc = $vdd_level
alter vd5 dc = $vdd_level
alter vdb5 dc = 0
op
let into_iop = -i(vhold_p) - $base
set current5 = "$&into_iop"
alter vd5 dc = 0
alter vdb5 dc = $vdd_level
alter vd6 dc = $vdd_level
alter vdb6 dc = 0
op
let into_iop = -i(vhold_p) - $base
set current6 = "$&into_iop"
alter vd6 dc = 0
alter vdb6 dc = $vdd_level

* HEADROOM, ALL UNITS TO IOP, VIRTUAL GROUNDS MOVED BY 50 MV
alter vd0 dc = $vdd_level
alter vdb0 dc = 0
alter vd1 dc = $vdd_level
alter vdb1 dc = 0
alter vd2 dc = $vdd_level
alter vdb2 dc = 0
alter vd3 dc = $vdd_level
alter vdb3 dc = 0
alter vd4 dc = $vdd_level
alter vdb4 dc = 0
alter vd5 dc = $vdd_level
alter vdb5 dc = 0
alter vd6 dc = $vdd_level
alter vdb6 dc = 0
set sink_margin = 10
set casn_margin = 10
set switch_margin = 10
set psrc_margin = 10
set pcas_margin = 10
foreach ground 0.85 0.9 0.95
  alter vhold_p dc = $ground
  alter vhold_n dc = $ground
  op
  let margin = @m.xdac.xunit0.xsink0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xunit0.xsink0.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $sink_margin
    set sink_margin = "$&margin"
  end
  let margin = @m.xdac.xunit0.xcascode.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xunit0.xcascode.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $casn_margin
    set casn_margin = "$&margin"
  end
  let margin = @m.xdac.xunit0.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdac.xunit0.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if margin lt $switch_margin
    set switch_margin = "$&margin"
  end
  let margin = @m.xdac.xunit1.xsink0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xunit1.xsink0.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $sink_margin
    set sink_margin = "$&margin"
  end
  let margin = @m.xdac.xunit1.xcascode.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xunit1.xcascode.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $casn_margin
    set casn_margin = "$&margin"
  end
  let margin = @m.xdac.xunit1.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdac.xunit1.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if margin lt $switch_margin
    set switch_margin = "$&margin"
  end
  let margin = @m.xdac.xunit2.xsink0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xunit2.xsink0.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $sink_margin
    set sink_margin = "$&margin"
  end
  let margin = @m.xdac.xunit2.xcascode.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xunit2.xcascode.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $casn_margin
    set casn_margin = "$&margin"
  end
  let margin = @m.xdac.xunit2.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdac.xunit2.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if margin lt $switch_margin
    set switch_margin = "$&margin"
  end
  let margin = @m.xdac.xunit3.xsink0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xunit3.xsink0.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $sink_margin
    set sink_margin = "$&margin"
  end
  let margin = @m.xdac.xunit3.xcascode.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xunit3.xcascode.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $casn_margin
    set casn_margin = "$&margin"
  end
  let margin = @m.xdac.xunit3.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdac.xunit3.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if margin lt $switch_margin
    set switch_margin = "$&margin"
  end
  let margin = @m.xdac.xunit4.xsink0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xunit4.xsink0.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $sink_margin
    set sink_margin = "$&margin"
  end
  let margin = @m.xdac.xunit4.xcascode.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xunit4.xcascode.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $casn_margin
    set casn_margin = "$&margin"
  end
  let margin = @m.xdac.xunit4.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdac.xunit4.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if margin lt $switch_margin
    set switch_margin = "$&margin"
  end
  let margin = @m.xdac.xunit5.xsink0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xunit5.xsink0.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $sink_margin
    set sink_margin = "$&margin"
  end
  let margin = @m.xdac.xunit5.xcascode.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xunit5.xcascode.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $casn_margin
    set casn_margin = "$&margin"
  end
  let margin = @m.xdac.xunit5.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdac.xunit5.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if margin lt $switch_margin
    set switch_margin = "$&margin"
  end
  let margin = @m.xdac.xunit6.xsink0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xunit6.xsink0.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $sink_margin
    set sink_margin = "$&margin"
  end
  let margin = @m.xdac.xunit6.xcascode.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xunit6.xcascode.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt $casn_margin
    set casn_margin = "$&margin"
  end
  let margin = @m.xdac.xunit6.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdac.xunit6.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if margin lt $switch_margin
    set switch_margin = "$&margin"
  end
  let margin = @m.xdac.xsource_iop.msky130_fd_pr__pfet_01v8[vds] - @m.xdac.xsource_iop.msky130_fd_pr__pfet_01v8[vdsat]
  if margin lt $psrc_margin
    set psrc_margin = "$&margin"
  end
  let margin = @m.xdac.xcascode_iop.msky130_fd_pr__pfet_01v8[vds] - @m.xdac.xcascode_iop.msky130_fd_pr__pfet_01v8[vdsat]
  if margin lt $pcas_margin
    set pcas_margin = "$&margin"
  end
  let margin = @m.xdac.xsource_ion.msky130_fd_pr__pfet_01v8[vds] - @m.xdac.xsource_ion.msky130_fd_pr__pfet_01v8[vdsat]
  if margin lt $psrc_margin
    set psrc_margin = "$&margin"
  end
  let margin = @m.xdac.xcascode_ion.msky130_fd_pr__pfet_01v8[vds] - @m.xdac.xcascode_ion.msky130_fd_pr__pfet_01v8[vdsat]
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
