// =============================================================================
// sdo_stage.sv: falling-edge retiming of the chain output
// =============================================================================

// sdo changes on the falling edge, half a period before the next channel
// samples it, which gives the hop hold margin against sclk skew.
module sdo_stage #(
    parameter logic RESET = 1'b0
) (
    input  logic sclk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

    always_ff @(negedge sclk or negedge rst_n) begin
        if (!rst_n)
            q <= RESET;
        else
            q <= d;
    end

endmodule
