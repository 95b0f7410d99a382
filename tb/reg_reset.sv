// =============================================================================
// reg_reset.sv: reset of the gate netlist from unknown flops
// =============================================================================

`timescale 1ns / 1ps

module reg_reset;

    localparam real PERIOD = 100.0;
    localparam int  OUTPUTS = 29;

    logic        sclk  = 1'b0;
    logic        sdi   = 1'b0;
    logic        load  = 1'b0;
    logic        rst_n = 1'b1;
    wire         sdo;
    wire         range;
    wire  [5:0]  comp;
    wire  [5:0]  lag;
    wire  [5:0]  leak;
    wire  [6:0]  cfast;
    wire         frame_error;
    wire         load_passed;

    hauclamp_reg dut (
        .sclk        (sclk),
        .sdi         (sdi),
        .load        (load),
        .rst_n       (rst_n),
        .sdo         (sdo),
        .range       (range),
        .comp        (comp),
        .lag         (lag),
        .leak        (leak),
        .cfast       (cfast),
        .frame_error (frame_error),
        .load_passed (load_passed)
    );

    wire [OUTPUTS-1:0] outputs = {sdo, range, comp, lag, leak, cfast, frame_error, load_passed};

    // -------------------------------------------------------------------------
    // Unknown output bits
    // -------------------------------------------------------------------------

    logic [OUTPUTS-1:0] seen = '0;
    int                 checks = 0;
    integer             seed = 4111;

    function automatic int count_unknown(input logic [OUTPUTS-1:0] value);
        int count;
        count = 0;
        for (int i = 0; i < OUTPUTS; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                count++;
        return count;
    endfunction

    function automatic string output_name(input int index);
        int place;
        place = OUTPUTS - 1 - index;
        if (place == 0)  return "sdo";
        if (place == 1)  return "range";
        if (place < 8)   return $sformatf("comp[%0d]", 7 - place);
        if (place < 14)  return $sformatf("lag[%0d]", 13 - place);
        if (place < 20)  return $sformatf("leak[%0d]", 19 - place);
        if (place < 27)  return $sformatf("cfast[%0d]", 26 - place);
        if (place == 27) return "frame_error";
        return "load_passed";
    endfunction

    task automatic check_outputs();
        checks++;
        for (int i = 0; i < OUTPUTS; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                seen[i] = 1'b1;
    endtask

    // Outputs are checked a quarter period after each edge
    task automatic clock_cycle(input logic toggle_load);
        sdi = $random(seed);
        if (toggle_load)
            load = $random(seed);
        #(PERIOD / 4);
        check_outputs();
        #(PERIOD / 4);
        sclk = 1'b1;
        #(PERIOD / 4);
        check_outputs();
        #(PERIOD / 4);
        sclk = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        // Flops start unknown with rst_n high and sclk running
        for (int i = 0; i < 4; i++) begin
            sdi = $random(seed);
            #(PERIOD / 2) sclk = 1'b1;
            #(PERIOD / 2) sclk = 1'b0;
        end
        $display("unknown_before_reset = %0d", count_unknown(outputs));

        // rst_n falls in the high phase, with sclk, sdi and load still moving
        #(PERIOD / 2) sclk = 1'b1;
        #(PERIOD / 4) rst_n = 1'b0;
        #(PERIOD / 4) sclk = 1'b0;
        for (int i = 0; i < 8; i++)
            clock_cycle(1'b1);

        // Release with sclk low, then shift and load once
        load = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        #(PERIOD / 4);
        check_outputs();
        for (int i = 0; i < 48; i++)
            clock_cycle(1'b0);
        load = 1'b1;
        clock_cycle(1'b0);
        load = 1'b0;
        for (int i = 0; i < 8; i++)
            clock_cycle(1'b0);

        for (int i = 0; i < OUTPUTS; i++)
            if (seen[i])
                $display("unknown output %s", output_name(i));
        $display("reg_reset: %0d checks of %0d outputs", checks, OUTPUTS);
        $display("unknown_outputs = %0d", $countones(seen));
        $finish;
    end

endmodule
