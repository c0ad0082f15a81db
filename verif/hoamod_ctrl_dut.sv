// The control logic under test, as RTL or as the gate netlist with its split ports.
module hoamod_ctrl_dut (
    input  logic       clk,
    input  logic       pd,
    input  logic [6:0] therm,
    output logic       rst_int,
    output logic [2:0] dout,
    output logic       dv
);

`ifdef GATE_LEVEL
    hoamod_ctrl ctrl (
        .clk(clk), .pd(pd),
        .\therm[0] (therm[0]), .\therm[1] (therm[1]), .\therm[2] (therm[2]), .\therm[3] (therm[3]),
        .\therm[4] (therm[4]), .\therm[5] (therm[5]), .\therm[6] (therm[6]),
        .rst_int(rst_int),
        .\dout[0] (dout[0]), .\dout[1] (dout[1]), .\dout[2] (dout[2]),
        .dv(dv)
    );
`else
    hoamod_ctrl ctrl (.clk, .pd, .therm, .rst_int, .dout, .dv);
`endif

endmodule
