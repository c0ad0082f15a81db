// Reset test of the HOAMOD control logic: every output bit is known once PD has been high.
`timescale 1ns / 1fs

module hoamod_ctrl_reset_tb;

    localparam realtime PERIOD = 390.625;

    logic       clk = 1'b0;
    logic       pd = 1'bx;
    logic [6:0] therm = 'x;

    logic       rst_int, dv;
    logic [2:0] dout;

    hoamod_ctrl_dut dut (.clk, .pd, .therm, .rst_int, .dout, .dv);

    int samples = 0;
    int unknown = 0;

    task automatic sample(input string when);
        logic [4:0] outputs;
        outputs = {rst_int, dv, dout};
        foreach (outputs[index]) begin
            samples++;
            if ($isunknown(outputs[index])) unknown++;
        end
        if ($isunknown(outputs))
            $display("UNKNOWN %0.1f ns %s: rst_int=%b dv=%b dout=%b", $realtime, when, rst_int, dv, dout);
    endtask

    task automatic cycle;
        #(PERIOD / 4) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
        #(PERIOD / 4);
    endtask

    // PD is high while VDD ramps, with the clock stopped and THERM unknown.
    initial begin
        #(PERIOD / 8) pd = 1'b1;
        #(PERIOD / 8) sample("PD high, clock stopped");

        repeat (4) cycle();
        sample("PD high, clock running");

        therm = 7'b0000111;
        #(PERIOD / 8) pd = 1'b0;
        cycle();
        sample("first rising edge after PD release");

        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
