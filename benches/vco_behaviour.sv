`timescale 1ns / 1fs

module vco_behaviour #(
    parameter real TAU_NS = 1500.0,  // the tuning driver's time constant
    parameter real HOLD_V = 0.6
) (
    input  logic [2:0] gate,
    input  logic [2:0] bias,
    input  logic       hold_vtune,
    output logic       div16
);

    localparam int  CODES  = 8;
    localparam int  POINTS = 25;
    localparam real STEP_V = 0.05;

    real     table_mhz [0:CODES*POINTS-1];
    bit      loaded = 1'b0;
    real     start_v = HOLD_V;  // tuning before the hold, set by the testbench for each search
    bit      dead = 1'b0;       // set by the testbench to stop div16, as a powered-down core would
    real     held_from_v;
    realtime hold_ns;

    // TABLE
    // Returns the number of faults found in the file, 0 when every point is there once.
    function automatic int load(string path);
        int  file, code, index, found, faults;
        real vtune, f_mhz;
        bit  seen [0:CODES*POINTS-1];

        faults = 0;
        foreach (seen[i]) seen[i] = 1'b0;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("table error: cannot open %s", path);
            return 1;
        end
        while (!$feof(file)) begin
            found = $fscanf(file, "%d %f %f\n", code, vtune, f_mhz);
            if (found != 3) begin
                if (!$feof(file) || found > 0) begin
                    $display("table error: unreadable line in %s", path);
                    faults++;
                end
                break;
            end
            index = $rtoi(vtune / STEP_V + 0.5);
            if (code < 0 || code >= CODES || index < 0 || index >= POINTS
                    || vtune - index * STEP_V > 1e-6 || index * STEP_V - vtune > 1e-6 || f_mhz <= 0.0) begin
                $display("table error: point %0d %f %f is off the grid", code, vtune, f_mhz);
                faults++;
            end else begin
                if (seen[code * POINTS + index]) faults++;
                seen[code * POINTS + index] = 1'b1;
                table_mhz[code * POINTS + index] = f_mhz;
            end
        end
        $fclose(file);
        foreach (seen[i])
            if (!seen[i]) begin
                $display("table error: code %0d has no point at %0.2f V", i / POINTS, (i % POINTS) * STEP_V);
                faults++;
            end
        loaded = faults == 0;
        return faults;
    endfunction

    function automatic real frequency_mhz(int code, real vtune);
        int  index;
        real share;

        if (vtune <= 0.0) return table_mhz[code * POINTS];
        if (vtune >= (POINTS - 1) * STEP_V) return table_mhz[code * POINTS + POINTS - 1];
        index = $rtoi(vtune / STEP_V);
        if (index > POINTS - 2) index = POINTS - 2;
        share = vtune / STEP_V - index;
        return (1.0 - share) * table_mhz[code * POINTS + index] + share * table_mhz[code * POINTS + index + 1];
    endfunction

    // BANK AND TUNING
    // A bit adds its capacitance only with its gate high and its bias low.
    function automatic int code_on();
        return int'(gate & ~bias);
    endfunction

    always @(posedge hold_vtune) begin
        held_from_v = start_v;
        hold_ns     = $realtime;
    end

    function automatic real tuning_v(realtime now);
        if (hold_vtune !== 1'b1) return start_v;
        return HOLD_V + (held_from_v - HOLD_V) * $exp(-(now - hold_ns) / TAU_NS);
    endfunction

    // PRESCALER OUTPUT
    function automatic real running_mhz(realtime now);
        return dead ? 0.0 : frequency_mhz(code_on(), tuning_v(now));
    endfunction

    // Each half period is taken at the frequency of its start, which the
    // tuning moves by far less than a count over a window. div16 holds its
    // level while the core is dead, and a half period in which the core died
    // ends without an edge.
    initial begin
        div16 = 1'b0;
        wait (loaded);
        forever begin
            wait (!dead);
            #(8000.0 / frequency_mhz(code_on(), tuning_v($realtime)));
            if (!dead) div16 = ~div16;
        end
    end

endmodule
