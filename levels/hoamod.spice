.include $ROOT/levels/int1.spice
.include $ROOT/levels/int2.spice
.include $ROOT/levels/summer.spice
.include $ROOT/levels/quant.spice
.include $ROOT/build/ctrl/hoamod_ctrl.spice

* The analog core with its retiming latches; the control logic and DOUT sit in hoamod below.
.subckt modulator VDD VSS INP INN VREF CLK PD RST_INT T0 T1 T2 T3 T4 T5 T6

* BIAS
xbias VDD VSS VREF PD vg vcasn vbp vcasp ib1 ib2 ibs iladder bias

* LOOP FILTER
xint1 VDD VSS INP INN x1p x1n VREF ib1 PD RST_INT vgp vgn int1
xint2 VDD VSS x1p x1n x2p x2n VREF ib2 PD RST_INT int2
xsummer VDD VSS INP INN x1p x1n x2p x2n yp yn ladder_centre ibs PD summer

* QUANTIZER
xquant VDD VSS clk_quant yp yn iladder ladder_centre
+ q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 quant

* DAC
xdriver0 VDD VSS clk_dac q0 qb0 d0 db0 T0 dac_driver
xdriver1 VDD VSS clk_dac q1 qb1 d1 db1 T1 dac_driver
xdriver2 VDD VSS clk_dac q2 qb2 d2 db2 T2 dac_driver
xdriver3 VDD VSS clk_dac q3 qb3 d3 db3 T3 dac_driver
xdriver4 VDD VSS clk_dac q4 qb4 d4 db4 T4 dac_driver
xdriver5 VDD VSS clk_dac q5 qb5 d5 db5 T5 dac_driver
xdriver6 VDD VSS clk_dac q6 qb6 d6 db6 T6 dac_driver
xdac VDD VSS vgp vgn d0 db0 d1 db1 d2 db2 d3 db3 d4 db4 d5 db5 d6 db6 vg vcasn vbp vcasp dac_array

* CLOCK BUFFERS
xclk_quant CLK VSS VSS VDD VDD clk_quant sky130_fd_sc_hd__clkbuf_4
xclk_dac CLK VSS VSS VDD VDD clk_dac sky130_fd_sc_hd__clkbuf_4

* WIRE LOADS
* The quantizer, integrator and DAC levels carry the loads of their own routes.
cwire_clk_dac clk_dac VSS 60f $ clock along the seven drivers beside the DAC array
.ends modulator

.subckt hoamod VDD VSS INP INN VREF CLK PD DOUT2 DOUT1 DOUT0 DV
xcore VDD VSS INP INN VREF CLK PD rst_int t0 t1 t2 t3 t4 t5 t6 modulator

* CONTROL
xctrl VDD VSS clk_ctrl PD t0 t1 t2 t3 t4 t5 t6 rst_int DOUT0 DOUT1 DOUT2 DV hoamod_ctrl
xclk_ctrl CLK VSS VSS VDD VDD clk_ctrl sky130_fd_sc_hd__clkbuf_1
cwire_clk_ctrl clk_ctrl VSS 20f $ clock to the control logic
.ends hoamod
