// Counting band search for the VCO bank: picks the code whose frequency at the held tuning voltage is nearest the channel.
module band_select #(
    parameter int SETTLE_CYCLES   = 256,   // 8 us of clk_ref for the tuning line to reach its hold value
    parameter int WINDOW_CYCLES   = 512,   // 16 us, so the div16 count is the frequency in MHz
    parameter int BIT_DELAY       = 4,     // 125 ns between bias and gate of a bit, three rhigh time constants
    parameter int GUARD_CYCLES    = 16,    // 500 ns for the core to settle on a new code
    parameter int DRAIN_CYCLES    = 8,     // the div16 counter has frozen by then
    parameter int COUNT_FLOOR_MHZ = 2000   // every band lies above about 2300 MHz at every corner, a dead core counts 0
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] chan_mhz,
    input  logic        div16,
    output logic [2:0]  gate,
    output logic [2:0]  bias,
    output logic        hold_vtune,
    output logic        busy,
    output logic        done,
    output logic        error
);

    typedef enum logic [2:0] {
        IDLE, SETTLE, SWITCH, GUARD, COUNT, DRAIN, DECIDE
    } state_t;

    localparam logic [2:0] RESET_CODE = 3'd7;

    state_t      state;
    logic [9:0]  timer;
    logic [2:0]  code;       // code under trial or being applied
    logic [2:0]  result;     // bits kept by the search so far
    logic [2:0]  origin;     // code applied when the search started
    logic [1:0]  bit_index;
    logic        last_trial;  // the window just counted is the extra one on code 0
    logic        final_step;  // the code being applied is the answer
    logic        dead_core;   // a window counted below the floor, so origin is being put back
    logic        switch_half;
    logic        start_seen;

    logic [11:0] count_above;  // last trial at or above the channel (the kept code)
    logic [11:0] count_below;  // last trial below the channel (kept code + 1)
    logic        have_above;
    logic        have_below;

    logic        window;
    logic [11:0] count_ref;

    // DIV16 DOMAIN
    // The window enable crosses by two flops. The count stops within two div16
    // periods of the window closing and is read DRAIN_CYCLES of clk_ref later,
    // when it no longer moves. Each window that opens here flips
    // window_toggle, so that a dead div16 reads as a count of 0 rather than
    // as the last window's count.
    logic        window_s1, window_s2, window_s3;
    logic        window_toggle;
    logic [11:0] count_div;

    always_ff @(posedge div16 or negedge rst_n) begin
        if (!rst_n) begin
            window_s1     <= 1'b0;
            window_s2     <= 1'b0;
            window_s3     <= 1'b0;
            window_toggle <= 1'b0;
            count_div     <= '0;
        end else begin
            window_s1 <= window;
            window_s2 <= window_s1;
            window_s3 <= window_s2;
            if (window_s2 && !window_s3) begin
                count_div     <= 12'd1;
                window_toggle <= !window_toggle;
            end else if (window_s2 && count_div != 12'hfff)
                count_div <= count_div + 12'd1;
        end
    end

    // CLK_REF DOMAIN
    logic toggle_s1, toggle_s2, toggle_before;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            toggle_s1     <= 1'b0;
            toggle_s2     <= 1'b0;
            toggle_before <= 1'b0;
            count_ref     <= '0;
        end else begin
            toggle_s1 <= window_toggle;
            toggle_s2 <= toggle_s1;
            if (state == GUARD && timer == 10'd0)
                toggle_before <= toggle_s2;
            if (state == DRAIN && timer == 10'd0)
                count_ref <= toggle_s2 != toggle_before ? count_div : 12'd0;
        end
    end

    // DECISION ON THE COUNTED WINDOW
    logic        above_now;
    logic [2:0]  kept_next;
    logic [11:0] above_next, below_next;
    logic        have_above_next, have_below_next;
    logic [2:0]  nearer_code;
    logic        too_low;

    assign too_low         = count_ref < 12'(COUNT_FLOOR_MHZ);
    assign above_now       = count_ref >= chan_mhz;
    assign kept_next       = above_now && !last_trial ? code : result;
    assign above_next      = above_now ? count_ref : count_above;
    assign below_next      = above_now ? count_below : count_ref;
    assign have_above_next = have_above || above_now;
    assign have_below_next = have_below || !above_now;

    // kept_next is the highest code counted at or above the channel, and
    // kept_next + 1 the last one counted below it
    assign nearer_code = (!have_below_next || kept_next == 3'd7) ? kept_next :
                         (chan_mhz - below_next < above_next - chan_mhz) ? kept_next + 3'd1 : kept_next;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            code        <= RESET_CODE;
            result      <= '0;
            origin      <= RESET_CODE;
            bit_index   <= '0;
            last_trial  <= 1'b0;
            final_step  <= 1'b0;
            dead_core   <= 1'b0;
            switch_half <= 1'b0;
            start_seen  <= 1'b0;
            count_above <= '0;
            count_below <= '0;
            have_above  <= 1'b0;
            have_below  <= 1'b0;
            window      <= 1'b0;
            gate        <= RESET_CODE;
            bias        <= ~RESET_CODE;
            hold_vtune  <= 1'b0;
            busy        <= 1'b0;
            done        <= 1'b0;
            error       <= 1'b0;
        end else begin
            start_seen <= start;

            case (state)
                IDLE: begin
                    if (start && !start_seen) begin
                        hold_vtune <= 1'b1;
                        busy       <= 1'b1;
                        done       <= 1'b0;
                        error      <= 1'b0;
                        result     <= '0;
                        origin     <= code;
                        bit_index  <= 2'd2;
                        have_above <= 1'b0;
                        have_below <= 1'b0;
                        last_trial <= 1'b0;
                        final_step <= 1'b0;
                        dead_core  <= 1'b0;
                        timer      <= 10'(SETTLE_CYCLES - 1);
                        state      <= SETTLE;
                    end
                end

                SETTLE: begin
                    if (timer != 0)
                        timer <= timer - 10'd1;
                    else begin
                        code        <= 3'b100;
                        switch_half <= 1'b0;
                        state       <= SWITCH;
                    end
                end

                // Bits that turn off take bias high with the gate still on, and
                // bits that turn on take the gate high first. BIT_DELAY later the
                // gates and biases take their final values.
                SWITCH: begin
                    if (!switch_half) begin
                        bias        <= bias | (gate & ~code);
                        gate        <= gate | code;
                        switch_half <= 1'b1;
                        timer       <= 10'(BIT_DELAY - 1);
                    end else if (timer != 0)
                        timer <= timer - 10'd1;
                    else begin
                        gate  <= code;
                        bias  <= ~code;
                        timer <= 10'(GUARD_CYCLES - 1);
                        if (final_step) begin
                            hold_vtune <= 1'b0;
                            busy       <= 1'b0;
                            done       <= !dead_core;
                            error      <= dead_core;
                            state      <= IDLE;
                        end else
                            state <= GUARD;
                    end
                end

                GUARD: begin
                    if (timer != 0)
                        timer <= timer - 10'd1;
                    else begin
                        window <= 1'b1;
                        timer  <= 10'(WINDOW_CYCLES - 1);
                        state  <= COUNT;
                    end
                end

                COUNT: begin
                    if (timer != 0)
                        timer <= timer - 10'd1;
                    else begin
                        window <= 1'b0;
                        timer  <= 10'(DRAIN_CYCLES - 1);
                        state  <= DRAIN;
                    end
                end

                DRAIN: begin
                    if (timer != 0)
                        timer <= timer - 10'd1;
                    else
                        state <= DECIDE;
                end

                // Frequency falls as code rises, so a trial bit is kept while
                // the count stays at or above the channel.
                DECIDE: begin
                    count_above <= above_next;
                    count_below <= below_next;
                    have_above  <= have_above_next;
                    have_below  <= have_below_next;
                    result      <= kept_next;
                    switch_half <= 1'b0;
                    state       <= SWITCH;

                    if (too_low) begin
                        // dead core, back to the starting code
                        code       <= origin;
                        dead_core  <= 1'b1;
                        final_step <= 1'b1;
                    end else if (!last_trial && bit_index != 2'd0) begin
                        code      <= kept_next | (3'b001 << (bit_index - 2'd1));
                        bit_index <= bit_index - 2'd1;
                    end else if (!have_above_next && !last_trial) begin
                        // nothing kept, so code 0 gets one more window
                        code       <= 3'd0;
                        last_trial <= 1'b1;
                    end else begin
                        code       <= have_above_next ? nearer_code : 3'd0;
                        final_step <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
