// Wake-up sequencer and thermometer-to-binary encoder of the HOAMOD modulator.
module hoamod_ctrl (
    input  logic       clk,
    input  logic       pd,        // power-down, asynchronous, active high
    input  logic [6:0] therm,     // retimed quantizer code, changes on the falling edge
    output logic       rst_int,   // integrator reset, active high
    output logic [2:0] dout,
    output logic       dv
);

    localparam int unsigned RESET_CYCLES = 20;
    localparam int unsigned SETTLE_CYCLES = 16;
    localparam int unsigned DONE = RESET_CYCLES + SETTLE_CYCLES;

    logic [1:0] sync;
    logic [5:0] count;
    logic       running;
    logic [2:0] code;
    logic       pd_n;

    // One shared inversion of PD feeds every active-low flop reset.
    assign pd_n = ~pd;
    assign running = sync[1];

    // PD RELEASE SYNCHRONISER
    always_ff @(posedge clk or negedge pd_n)
        if (!pd_n) sync <= 2'b00;
        else    sync <= {sync[0], 1'b1};

    // WAKE-UP COUNTER
    // The count stops at DONE, so the flops hold still once data is valid.
    always_ff @(posedge clk or negedge pd_n)
        if (!pd_n)                            count <= '0;
        else if (running && count != DONE) count <= count + 6'd1;

    always_ff @(posedge clk or negedge pd_n)
        if (!pd_n) begin
            rst_int <= 1'b1;
            dv      <= 1'b0;
        end else begin
            rst_int <= !(running && count >= RESET_CYCLES - 1);
            dv      <= running && count >= DONE - 1;
        end

    // THERMOMETER TO BINARY
    assign code[2] = therm[3];
    assign code[1] = (therm[1] & ~therm[3]) | therm[5];
    assign code[0] = (therm[0] & ~therm[1]) | (therm[2] & ~therm[3]) | (therm[4] & ~therm[5]) | therm[6];

    always_ff @(posedge clk or negedge pd_n)
        if (!pd_n) dout <= '0;
        else    dout <= code;

endmodule
