// Self-checking testbench of the HOAMOD control logic against its behavioural model.
`timescale 1ns / 1fs

module hoamod_ctrl_tb;

    localparam realtime PERIOD = 390.625;
    localparam realtime HALF = PERIOD / 2;
    localparam int RESET_EDGES = 22;   // two synchroniser flops, then 20 cycles of RST_INT
    localparam int DV_EDGES = 38;      // 16 cycles more to DV
    localparam int NONE = -1;
    localparam int PRINTED_FAILURES = 20;

    logic       clk = 1'b0;
    logic       pd = 1'bx;
    logic [6:0] therm = '0;

    logic       rst_int, dv;
    logic [2:0] dout;
    logic       model_rst_int, model_dv, model_dout_valid;
    logic [2:0] model_dout;

    hoamod_ctrl_dut dut (.clk, .pd, .therm, .rst_int, .dout, .dv);

    hoamod_ctrl_model model (
        .clk, .pd, .therm,
        .rst_int(model_rst_int), .dout(model_dout), .dout_valid(model_dout_valid), .dv(model_dv)
    );

    int checks = 0;
    int failures = 0;
    int rises = 0;                     // rising edges driven since the start
    int seed = 1234;
    int code_index = 0;
    bit code_seen [8];
    string scenario = "power-up";

    // CHECKS

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= PRINTED_FAILURES)
                $display("FAIL %0.1f ns %s: %s (pd=%b clk=%b rst_int=%b dv=%b dout=%b, model rst_int=%b dv=%b dout=%b)",
                         $realtime, scenario, what, pd, clk, rst_int, dv, dout,
                         model_rst_int, model_dv, model_dout);
        end
    endtask

    // Outputs are compared in the middle of every half period, a quarter period away from
    // every clock edge, whether the clock runs or not.
    initial begin
        #(HALF / 2);
        forever begin
            check(rst_int === model_rst_int, "RST_INT");
            check(dv === model_dv, "DV");
            if (model_dout_valid) begin
                check(dout === model_dout, "DOUT");
                if (model_dv) code_seen[model_dout] = 1'b1;
            end
            #(HALF);
        end
    end

    // WAKE-UP COUNT
    int since_release = 0;
    int reset_edge = NONE;
    int dv_edge = NONE;

    always @(negedge pd) begin
        since_release = 0;
        reset_edge = NONE;
        dv_edge = NONE;
    end

    always @(posedge clk) if (pd === 1'b0) since_release++;
    always @(negedge rst_int) if (pd === 1'b0 && reset_edge == NONE) reset_edge = since_release;
    always @(posedge dv) if (dv_edge == NONE) dv_edge = since_release;

    task automatic expect_wake_up;
        check(reset_edge == RESET_EDGES, $sformatf("RST_INT fell after %0d edges", reset_edge));
        check(dv_edge == DV_EDGES, $sformatf("DV rose after %0d edges", dv_edge));
    endtask

    // STIMULUS

    function automatic logic [6:0] next_code;
        int ones;
        if (code_index < 8) ones = code_index;
        else if (code_index < 16) ones = 15 - code_index;
        else ones = $unsigned($random(seed)) % 8;
        code_index++;
        return 7'((1 << ones) - 1);
    endfunction

    // One half period: an optional clock edge at its start (THERM follows a falling edge),
    // and optional PD changes a quarter and three quarters of the way through it.
    task automatic slot(input bit toggle, input int pd_at_edge = NONE,
                        input int pd_early = NONE, input int pd_late = NONE);
        if (pd_at_edge != NONE) pd = pd_at_edge[0];
        if (toggle) begin
            clk = ~clk;
            if (clk) rises++;
            else therm = next_code();
        end
        #(HALF / 4);
        if (pd_early != NONE) pd = pd_early[0];
        #(HALF / 2);
        if (pd_late != NONE) pd = pd_late[0];
        #(HALF / 4);
    endtask

    task automatic cycles(input int count);
        repeat (2 * count) slot(1);
    endtask

    task automatic stopped(input int count);
        repeat (2 * count) slot(0);
    endtask

    task automatic to_level(input bit level);
        if (clk != level) slot(1);
    endtask

    // Wake up from power-down with the clock running and check the count.
    task automatic wake_up;
        to_level(1'b0);
        slot(1);
        slot(1, .pd_early(0));
        cycles(DV_EDGES + 2);
        expect_wake_up();
    endtask

    // PD ASSERTED IN EVERY STATE
    // PD is released, then asserted after 'edges' rising edges: in the high phase, in the low phase,
    // or together with the next rising edge.
    typedef enum int {HIGH, LOW, AT_EDGE} phase_t;

    task automatic interrupt(input int edges, input phase_t phase);
        int start;
        bit next_clk;
        int next_rises;
        scenario = $sformatf("PD after %0d edges, %s", edges, phase.name());
        to_level(phase == HIGH ? 1'b0 : 1'b1);

        if (phase != AT_EDGE && edges == 0) begin
            slot(1, .pd_early(0), .pd_late(1));
        end else begin
            slot(1, .pd_early(0));
            start = rises;
            while (1) begin
                next_clk = ~clk;
                next_rises = rises - start + int'(next_clk);
                if (phase == AT_EDGE && next_clk && next_rises == edges + 1) begin
                    slot(1, .pd_at_edge(1));
                    break;
                end
                if (phase != AT_EDGE && next_rises == edges && next_clk == (phase == HIGH)) begin
                    slot(1, .pd_late(1));
                    break;
                end
                slot(1);
            end
        end

        cycles(3);
        wake_up();
    endtask

    // CLOCK STOPPED ON THE PD EDGE
    // PD rises 'awake_edges' rising edges after its release, in the low phase, together with the next
    // rising edge, or in the high phase after it. The clock gives 'after' more rising edges and stops,
    // PD is released with the clock still stopped, and the clock restarts late.
    task automatic stop_on_power_down(input int awake_edges, input phase_t phase, input int after, input bit level);
        scenario = $sformatf("PD %0d edges after release, %s, clock stopped %0d edges later, %s",
                             awake_edges + (phase == HIGH), phase.name(), after, level ? "high" : "low");
        to_level(1'b1);
        slot(1);
        slot(1, .pd_early(0));
        cycles(awake_edges);

        case (phase)
            AT_EDGE: begin
                slot(1);
                slot(1, .pd_at_edge(1));
            end
            HIGH: begin
                slot(1);
                slot(1, .pd_early(1));
            end
            LOW: slot(1, .pd_early(1));
        endcase
        repeat (after) begin
            to_level(1'b0);
            slot(1);
        end
        if (after > 0) to_level(level);

        stopped(40);
        slot(0, .pd_early(0));
        stopped(10);
        cycles(DV_EDGES + 2);
        expect_wake_up();
    endtask

    // SEQUENCE
    // PD is asserted with DV high, in the synchroniser and in the settling count.
    int awake [3] = '{DV_EDGES + 4, 1, 30};

    initial begin
        slot(0, .pd_early(1));
        stopped(4);
        cycles(3);
        wake_up();

        scenario = "codes";
        cycles(40);

        for (int edges = 0; edges <= DV_EDGES + 2; edges++) begin
            interrupt(edges, HIGH);
            interrupt(edges, LOW);
            interrupt(edges, AT_EDGE);
        end

        foreach (awake[state]) begin
            int awake_edges;
            awake_edges = awake[state];
            stop_on_power_down(awake_edges, AT_EDGE, 0, 1'b1);
            stop_on_power_down(awake_edges, HIGH, 0, 1'b1);
            stop_on_power_down(awake_edges, LOW, 0, 1'b0);
            for (int after = 1; after <= 2; after++) begin
                stop_on_power_down(awake_edges, LOW, after, 1'b0);
                stop_on_power_down(awake_edges, LOW, after, 1'b1);
            end
        end

        scenario = "codes";
        cycles(10);
        for (int ones = 0; ones < 8; ones++)
            check(code_seen[ones], $sformatf("code %0d never checked", ones));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
