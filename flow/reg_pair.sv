// =============================================================================
// reg_pair.sv: two chained control registers for hop timing
// =============================================================================

module hauclamp_reg_pair (
    input  logic            sclk,
    input  logic            sdi,
    input  logic            load,
    input  logic            rst_n,
    output logic            sdo,
    output logic [1:0]      range,
    output logic [1:0][5:0] comp,
    output logic [1:0][5:0] lag,
    output logic [1:0][5:0] leak,
    output logic [1:0][6:0] cfast,
    output logic [1:0]      frame_error,
    output logic [1:0]      load_passed
);

    logic hop;

    hauclamp_reg first (
        .sclk        (sclk),
        .sdi         (sdi),
        .load        (load),
        .rst_n       (rst_n),
        .sdo         (hop),
        .range       (range[0]),
        .comp        (comp[0]),
        .lag         (lag[0]),
        .leak        (leak[0]),
        .cfast       (cfast[0]),
        .frame_error (frame_error[0]),
        .load_passed (load_passed[0])
    );

    hauclamp_reg second (
        .sclk        (sclk),
        .sdi         (hop),
        .load        (load),
        .rst_n       (rst_n),
        .sdo         (sdo),
        .range       (range[1]),
        .comp        (comp[1]),
        .lag         (lag[1]),
        .leak        (leak[1]),
        .cfast       (cfast[1]),
        .frame_error (frame_error[1]),
        .load_passed (load_passed[1])
    );

endmodule
