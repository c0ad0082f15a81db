* Bench drivers and output loads run from their own supply, so that VDD carries the macro alone.
.subckt drive VDDB CLKSRC PDSRC CLK PD DOUT2 DOUT1 DOUT0 DV
xclk CLKSRC 0 0 VDDB VDDB CLK sky130_fd_sc_hd__inv_2
xpd PDSRC 0 0 VDDB VDDB PD sky130_fd_sc_hd__inv_2
xload2 DOUT2 0 0 VDDB VDDB load2 sky130_fd_sc_hd__buf_1
xload1 DOUT1 0 0 VDDB VDDB load1 sky130_fd_sc_hd__buf_1
xload0 DOUT0 0 0 VDDB VDDB load0 sky130_fd_sc_hd__buf_1
xloaddv DV 0 0 VDDB VDDB loaddv sky130_fd_sc_hd__buf_1
.ends drive

* The modulator without its control logic: clock, integrator reset, and a gate load on each
* thermometer output where the control logic's inputs would be.
.subckt modulator_drive VDDB CLKSRC RSTSRC CLK RST_INT T0 T1 T2 T3 T4 T5 T6
xclk CLKSRC 0 0 VDDB VDDB CLK sky130_fd_sc_hd__inv_2
xrst RSTSRC 0 0 VDDB VDDB RST_INT sky130_fd_sc_hd__inv_2
xload0 T0 0 0 VDDB VDDB load0 sky130_fd_sc_hd__buf_1
xload1 T1 0 0 VDDB VDDB load1 sky130_fd_sc_hd__buf_1
xload2 T2 0 0 VDDB VDDB load2 sky130_fd_sc_hd__buf_1
xload3 T3 0 0 VDDB VDDB load3 sky130_fd_sc_hd__buf_1
xload4 T4 0 0 VDDB VDDB load4 sky130_fd_sc_hd__buf_1
xload5 T5 0 0 VDDB VDDB load5 sky130_fd_sc_hd__buf_1
xload6 T6 0 0 VDDB VDDB load6 sky130_fd_sc_hd__buf_1
.ends modulator_drive
