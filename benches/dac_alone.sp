HOAMOD DAC array alone, unit currents with bench biases and held virtual grounds

* SUPPLY
vsupply vdd 0 {vdd}

* GATE LINE FROM A DIODE-CONNECTED COPY OF THE UNIT STACK
iunit vdd vg_diode 2.29u
xcopy0 vg_diode vg_diode copy1 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58
xcopy1 copy1 vg_diode copy2 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58
xcopy2 copy2 vg_diode copy3 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58
xcopy3 copy3 vg_diode copy4 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58
xcopy4 copy4 vg_diode copy5 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58
xcopy5 copy5 vg_diode copy6 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58
xcopy6 copy6 vg_diode copy7 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58
xcopy7 copy7 vg_diode 0 0 sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58
rgate vg_diode vg 1k

* CASCODE GATE LINES
icasn vdd vcasn_diode 2.29u
xcasn_diode1 vcasn_diode vcasn_diode casn_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=11 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcasn_diode2 casn_mid vcasn_diode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=11 as=0.29 ad=0.29 ps=2.58 pd=2.58
rcasn vcasn_diode vcasn 10k
icasp vcasp_diode 0 2.29u
xcasp_diode vcasp_diode vcasp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
rcasp vcasp_diode vcasp 10k

* COMMON-MODE SOURCE LINE, 3.5 UNITS
ivbp vbp_diode 0 8.015u
xvbp_source vbp_mid vbp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=16 as=29 ad=29 ps=200.58 pd=200.58
xvbp_cascode vbp_diode vcasp vbp_mid vdd sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
rvbp vbp_diode vbp 10k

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
foreach unit 0 1 2 3 4 5 6
  alter vd$unit dc = $vdd_level
  alter vdb$unit dc = 0
  op
  let into_iop = -i(vhold_p) - $base
  set current$unit = "$&into_iop"
  alter vd$unit dc = 0
  alter vdb$unit dc = $vdd_level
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
.endc
.end
