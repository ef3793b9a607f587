`timescale 1ns / 1ps

module band_select_reset_tb;

    localparam real CLK_NS   = 31.25;
    localparam real DIV16_NS = 6.557;  // 2440 MHz / 16
    localparam int  OUTPUTS  = 10;

    logic        clk_ref = 1'bx;
    logic        rst_n = 1'bx;
    logic        start = 1'bx;
    logic [11:0] chan_mhz = 'x;
    logic        div16 = 1'bx;
    logic [2:0]  gate, bias;
    logic        hold_vtune, busy, done, error;

    band_select dut (.*);

    bit clocks_on = 1'b0;
    int seed = 7;

    always begin
        wait (clocks_on);
        #(CLK_NS / 2) clk_ref = clk_ref === 1'b1 ? 1'b0 : 1'b1;
    end

    always begin
        wait (clocks_on);
        #(DIV16_NS / 2) div16 = div16 === 1'b1 ? 1'b0 : 1'b1;
    end

    // UNKNOWN OUTPUTS
    // Each output bit counts once in a step, however often it is seen unknown there.
    int                 unknowns = 0;
    logic [OUTPUTS-1:0] seen;
    string              names [OUTPUTS] = '{"gate[2]", "gate[1]", "gate[0]", "bias[2]", "bias[1]", "bias[0]",
                                            "hold_vtune", "busy", "done", "error"};

    task automatic look();
        logic [OUTPUTS-1:0] now;

        now = {gate, bias, hold_vtune, busy, done, error};
        for (int i = 0; i < OUTPUTS; i++)
            if (now[OUTPUTS-1-i] !== 1'b0 && now[OUTPUTS-1-i] !== 1'b1) seen[i] = 1'b1;
    endtask

    task automatic close_step(string step);
        for (int i = 0; i < OUTPUTS; i++)
            if (seen[i]) begin
                unknowns++;
                $display("unknown: %s %s", names[i], step);
            end
        seen = '0;
    endtask

    always @(negedge clk_ref) look();

    // RUN
    initial begin
        seen = '0;

        // Reset with every input unknown and no clock
        #5 rst_n = 1'b0;
        #1 look();
        close_step("in reset with every input unknown");

        // Reset with the clocks running and the other inputs toggling or unknown
        clocks_on = 1'b1;
        repeat (16) begin
            @(posedge clk_ref);
            start    = 1'($random(seed));
            chan_mhz = 12'($random(seed));
            @(posedge clk_ref);
            start    = 1'bx;
            chan_mhz = 'x;
        end
        close_step("in reset with toggling inputs");

        // Released with the channel unknown, and start low to keep the search idle
        start = 1'b0;
        @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (64) @(negedge clk_ref);
        close_step("after release with the channel unknown");

        // A search, then a reset in its second window with the inputs unknown again
        chan_mhz = 12'd2440;
        start    = 1'b1;
        repeat (4) @(negedge clk_ref);
        start = 1'b0;
        repeat (2) @(posedge dut.window);
        #1000;
        close_step("in a search");
        start    = 1'bx;
        chan_mhz = 'x;
        rst_n    = 1'b0;
        #1 look();
        repeat (8) @(negedge clk_ref);
        close_step("in reset during a search");
        start = 1'b0;
        @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (64) @(negedge clk_ref);
        close_step("after release from a search");

        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
