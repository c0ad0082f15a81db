* Bench drivers and output loads run from their own supply, so that VDD carries the macro alone.
.subckt drive VDDB CLKSRC PDSRC CLK PD DOUT2 DOUT1 DOUT0 DV
xclk CLKSRC 0 0 VDDB VDDB CLK sky130_fd_sc_hd__inv_2
xpd PDSRC 0 0 VDDB VDDB PD sky130_fd_sc_hd__inv_2
xload2 DOUT2 0 0 VDDB VDDB load2 sky130_fd_sc_hd__buf_1
xload1 DOUT1 0 0 VDDB VDDB load1 sky130_fd_sc_hd__buf_1
xload0 DOUT0 0 0 VDDB VDDB load0 sky130_fd_sc_hd__buf_1
xloaddv DV 0 0 VDDB VDDB loaddv sky130_fd_sc_hd__buf_1
.ends drive
