// Behavioural model of the HOAMOD wake-up sequencer and thermometer-to-binary encoder.
module hoamod_ctrl_model (
    input  logic       clk,
    input  logic       pd,
    input  logic [6:0] therm,
    output logic       rst_int,
    output logic [2:0] dout,
    output logic       dout_valid,   // DOUT registered since PD fell
    output logic       dv
);

    localparam int SYNC_EDGES = 2;
    localparam int RESET_EDGES = SYNC_EDGES + 20;
    localparam int DV_EDGES = RESET_EDGES + 16;

    int edges = 0;   // rising edges since PD fell, counted up to DV_EDGES

    always @(posedge clk or posedge pd)
        if (pd) edges <= 0;
        else if (edges < DV_EDGES) edges <= edges + 1;

    assign rst_int = pd !== 1'b0 || edges < RESET_EDGES;
    assign dv = pd === 1'b0 && edges >= DV_EDGES;

    always @(posedge clk or posedge pd)
        if (pd) begin
            dout_valid <= 1'b0;
        end else begin
            dout <= $countones(therm);
            dout_valid <= 1'b1;
        end

    initial dout_valid = 1'b0;

endmodule
