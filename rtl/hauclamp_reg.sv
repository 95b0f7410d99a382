// =============================================================================
// hauclamp_reg.sv: control register of one hauclamp channel
// =============================================================================
//
// Frame, 40 bits, bit 39 shifted in first and out first
//
//   bits     field        contents
//   39:34    sync         6'b101100
//   33       range        range
//   32:27    comp[5:0]    comp5 at 32, comp0 (LSB) at 27
//   26:21    lag[5:0]     lag5 at 26, lag0 (LSB) at 21
//   20:15    leak[5:0]    leak5 at 20, leak0 (LSB) at 15
//   14:8     cfast[6:0]   cfast6 at 14, cfast0 (LSB) at 8
//   7:0      crc[7:0]     CRC-8 of bits 39:8, crc7 at 7
//
// CRC-8: polynomial 0x2F (x^8 + x^5 + x^3 + x^2 + x + 1), initial value
// 0xFF, fed bit 39 first, no reflection and no final XOR.
//
// Read-back frame, loaded into the shift register by every load
//
//   bits     field        contents
//   39:35    reply        5'b01001
//   34       error        sticky error flag after the load
//   33:8     codes        the shadow after the load, as in the frame
//   7:0      crc[7:0]     CRC-8 of bits 39:8, as in the frame
//
// The reply field differs from the sync field, so a read-back frame that
// reaches the next channel is always refused there.

module hauclamp_reg (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       load,
    input  logic       rst_n,
    output logic       sdo,
    output logic       range,
    output logic [5:0] comp,
    output logic [5:0] lag,
    output logic [5:0] leak,
    output logic [6:0] cfast,
    output logic       frame_error,
    output logic       load_passed
);

    // -------------------------------------------------------------------------
    // Frame map
    // -------------------------------------------------------------------------

    localparam int         LENGTH = 40;
    localparam int         CODES  = 26;
    localparam logic [5:0] SYNC   = 6'b101100;
    localparam logic [4:0] REPLY  = 5'b01001;
    localparam logic [7:0] POLY   = 8'h2F;
    localparam logic [7:0] INIT   = 8'hFF;

    function automatic logic [7:0] crc8(input logic [LENGTH-9:0] data);
        logic [7:0] state;
        state = INIT;
        for (int i = LENGTH - 9; i >= 0; i--)
            state = {state[6:0], 1'b0} ^ ((state[7] ^ data[i]) ? POLY : 8'h00);
        return state;
    endfunction

    localparam logic [LENGTH-9:0] QUIET_BODY = {REPLY, 1'b0, {CODES{1'b0}}};
    localparam logic [LENGTH-1:0] QUIET      = {QUIET_BODY, crc8(QUIET_BODY)};

    // -------------------------------------------------------------------------
    // Frame check and read-back
    // -------------------------------------------------------------------------

    logic [LENGTH-1:0]  shift;
    logic [CODES-1:0]   shadow;
    logic               taken;
    logic               passed;

    logic               frame_ok;
    logic               strobe;
    logic [CODES-1:0]   next_shadow;
    logic               next_error;
    logic [LENGTH-9:0]  reply_body;

    assign frame_ok    = shift[39:34] == SYNC && crc8(shift[39:8]) == shift[7:0];
    assign strobe      = load && !taken;
    assign next_shadow = frame_ok ? shift[33:8] : shadow;
    assign next_error  = frame_error || !frame_ok;
    assign reply_body  = {REPLY, next_error, next_shadow};

    // -------------------------------------------------------------------------
    // Shift, shadow and flag
    // -------------------------------------------------------------------------

    // load is sampled on the rising edge of sclk, and only its first edge
    // high is a load. That edge copies the read-back in place of a shift, and
    // later edges with load still high shift as usual.
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift       <= QUIET;
            shadow      <= '0;
            frame_error <= 1'b0;
            taken       <= 1'b0;
            passed      <= 1'b0;
        end else begin
            taken  <= load;
            passed <= strobe && frame_ok;
            if (strobe) begin
                shadow      <= next_shadow;
                frame_error <= next_error;
                shift       <= {reply_body, crc8(reply_body)};
            end else begin
                shift <= {shift[LENGTH-2:0], sdi};
            end
        end
    end

    assign {range, comp, lag, leak, cfast} = shadow;

    // load_passed is gated by load so that flops that power up set cannot
    // raise it while load idles low. It lasts from the load edge until load
    // falls or the next sclk edge.
    assign load_passed = passed && load;

    // -------------------------------------------------------------------------
    // Chain output
    // -------------------------------------------------------------------------

    sdo_stage #(.RESET(QUIET[LENGTH-1])) output_stage (
        .sclk  (sclk),
        .rst_n (rst_n),
        .d     (shift[LENGTH-1]),
        .q     (sdo)
    );

endmodule
