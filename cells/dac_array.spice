.subckt dac_array VDD VSS IOP ION D0 DB0 D1 DB1 D2 DB2 D3 DB3 D4 DB4 D5 DB5 D6 DB6 VG VCASN VBP VCASP

* UNIT SINKS
xunit0 VSS VG VCASN D0 DB0 IOP ION dac_unit
xunit1 VSS VG VCASN D1 DB1 IOP ION dac_unit
xunit2 VSS VG VCASN D2 DB2 IOP ION dac_unit
xunit3 VSS VG VCASN D3 DB3 IOP ION dac_unit
xunit4 VSS VG VCASN D4 DB4 IOP ION dac_unit
xunit5 VSS VG VCASN D5 DB5 IOP ION dac_unit
xunit6 VSS VG VCASN D6 DB6 IOP ION dac_unit

* DUMMY CELLS
xdummy0 VSS dac_dummy
xdummy1 VSS dac_dummy

* COMMON-MODE SOURCES
xsource_iop iop_casc VBP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=16 as=29 ad=29 ps=200.58 pd=200.58 $ 1600 um2 for offset and 1/f, W/L 6 for headroom
xsource_ion ion_casc VBP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=16 as=29 ad=29 ps=200.58 pd=200.58 $ 1600 um2 for offset and 1/f, W/L 6 for headroom
xcascode_iop IOP VCASP iop_casc VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ weak inversion, small Vdsat
xcascode_ion ION VCASP ion_casc VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ weak inversion, small Vdsat
.ends dac_array

.subckt dac_unit VSS VG VCASN D DB IOP ION
xsink0 drain VG s1 VSS sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ 8 x 13/19 = 1976 um2 for 0.04% at gm/Id 4
xsink1 s1 VG s2 VSS sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ 8 x 13/19 = 1976 um2 for 0.04% at gm/Id 4
xsink2 s2 VG s3 VSS sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ 8 x 13/19 = 1976 um2 for 0.04% at gm/Id 4
xsink3 s3 VG s4 VSS sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ 8 x 13/19 = 1976 um2 for 0.04% at gm/Id 4
xsink4 s4 VG s5 VSS sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ 8 x 13/19 = 1976 um2 for 0.04% at gm/Id 4
xsink5 s5 VG s6 VSS sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ 8 x 13/19 = 1976 um2 for 0.04% at gm/Id 4
xsink6 s6 VG s7 VSS sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ 8 x 13/19 = 1976 um2 for 0.04% at gm/Id 4
xsink7 s7 VG VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ 8 x 13/19 = 1976 um2 for 0.04% at gm/Id 4
xcascode tail VCASN drain VSS sky130_fd_pr__nfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ weak inversion, small Vdsat
xswitchp IOP D tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ low Vt for gate drive at ss_cold
xswitchn ION DB tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ low Vt for gate drive at ss_cold
.ends dac_unit

* DUMMY HALF CELL
.subckt dac_dummy VSS
xsink0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ edge of the unit array
xsink1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ edge of the unit array
xsink2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ edge of the unit array
xsink3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ edge of the unit array
.ends dac_dummy
