// =============================================================================
// reg_bench.sv: three chained control registers against a frame model
// =============================================================================

`timescale 1ns / 1ps

module reg_bench;

    // -------------------------------------------------------------------------
    // Frame model constants
    // -------------------------------------------------------------------------

    localparam int         COPIES       = 3;
    localparam int         LENGTH       = 40;
    localparam int         CHAIN        = COPIES * LENGTH;
    localparam int         CODES        = 26;
    localparam logic [8:0] GENERATOR    = 9'h12F;
    localparam logic [7:0] PRESET       = 8'hFF;
    localparam logic [5:0] SYNC         = 6'b101100;
    localparam logic [4:0] REPLY        = 5'b01001;
    localparam real        PERIOD       = 100.0;
    localparam int         RANDOM_LOADS = 200;

    // range 1, comp 24, lag 20, leak 8, cfast 0: the setting of the slip example
    localparam logic [CODES-1:0] COMP24 = {1'b1, 6'd24, 6'd20, 6'd8, 7'd0};

    typedef logic [COPIES-1:0][CODES-1:0] settings_t;
    typedef enum {TAKE, REFUSE} outcome_t;

    // -------------------------------------------------------------------------
    // Chain of three
    // -------------------------------------------------------------------------

    logic                         sclk  = 1'b0;
    logic                         sdi   = 1'b0;
    logic                         load  = 1'b0;
    logic                         rst_n = 1'b1;
    wire  [COPIES:0]              link;
    wire  [COPIES-1:0][CODES-1:0] codes;
    wire  [COPIES-1:0]            error;
    wire  [COPIES-1:0]            passed;

    assign link[0] = sdi;

    genvar g;
    generate
        for (g = 0; g < COPIES; g++) begin : copy
            hauclamp_reg dut (
                .sclk        (sclk),
                .sdi         (link[g]),
                .load        (load),
                .rst_n       (rst_n),
                .sdo         (link[g+1]),
                .range       (codes[g][25]),
                .comp        (codes[g][24:19]),
                .lag         (codes[g][18:13]),
                .leak        (codes[g][12:7]),
                .cfast       (codes[g][6:0]),
                .frame_error (error[g]),
                .load_passed (passed[g])
            );
        end
    endgenerate

    // -------------------------------------------------------------------------
    // Reference model
    // -------------------------------------------------------------------------

    logic [LENGTH-1:0] model_shift  [COPIES];
    logic [CODES-1:0]  model_shadow [COPIES];
    logic              model_error  [COPIES];
    logic              model_accept [COPIES];

    // Long division of the whole word by the generator
    function automatic logic [7:0] remainder(input logic [LENGTH-1:0] word);
        logic [LENGTH-1:0] rest;
        rest = word;
        for (int i = LENGTH - 1; i >= 8; i--)
            if (rest[i])
                rest[i -: 9] = rest[i -: 9] ^ GENERATOR;
        return rest[7:0];
    endfunction

    // The preset enters as an inversion of the first eight bits
    function automatic logic [LENGTH-1:0] seal(input logic [LENGTH-9:0] body);
        logic [LENGTH-1:0] word;
        word = {body, 8'h00};
        word[LENGTH-1 -: 8] = word[LENGTH-1 -: 8] ^ PRESET;
        return {body, remainder(word)};
    endfunction

    function automatic logic valid(input logic [LENGTH-1:0] frame);
        logic [LENGTH-1:0] word;
        word = frame;
        word[LENGTH-1 -: 8] = word[LENGTH-1 -: 8] ^ PRESET;
        return frame[LENGTH-1 -: 6] == SYNC && remainder(word) == 8'h00;
    endfunction

    function automatic logic [LENGTH-1:0] frame_of(input logic [CODES-1:0] setting);
        return seal({SYNC, setting});
    endfunction

    function automatic logic [LENGTH-1:0] reply_of(input logic [CODES-1:0] setting, input logic flag);
        return seal({REPLY, flag, setting});
    endfunction

    task automatic model_reset();
        for (int i = 0; i < COPIES; i++) begin
            model_shadow[i] = '0;
            model_error[i]  = 1'b0;
            model_accept[i] = 1'b0;
            model_shift[i]  = reply_of('0, 1'b0);
        end
    endtask

    task automatic model_shift_in(input logic value);
        for (int i = COPIES - 1; i > 0; i--)
            model_shift[i] = {model_shift[i][LENGTH-2:0], model_shift[i-1][LENGTH-1]};
        model_shift[0] = {model_shift[0][LENGTH-2:0], value};
    endtask

    task automatic model_load();
        for (int i = 0; i < COPIES; i++) begin
            model_accept[i] = valid(model_shift[i]);
            if (model_accept[i])
                model_shadow[i] = model_shift[i][LENGTH-7:8];
            model_error[i] = model_error[i] || !model_accept[i];
            model_shift[i] = reply_of(model_shadow[i], model_error[i]);
        end
    endtask

    // -------------------------------------------------------------------------
    // Cases and counts
    // -------------------------------------------------------------------------

    integer seed     = 1867;
    int     failures = 0;
    int     frames   = 0;
    int     cases    = 0;
    int     misses;
    int     strays;
    int     drifts;
    string  current;
    string  problems[$];
    logic   stream[$];

    task automatic begin_case(input string name);
        current = name;
        problems.delete();
    endtask

    task automatic note(input string problem);
        problems.push_back(problem);
    endtask

    task automatic end_case();
        cases++;
        if (problems.size() > 0) begin
            failures++;
            if (problems.size() > 1)
                $display("FAIL %s: %s (and %0d more)", current, problems[0], problems.size() - 1);
            else
                $display("FAIL %s: %s", current, problems[0]);
        end
    endtask

    function automatic logic [CODES-1:0] random_setting();
        return $random(seed);
    endfunction

    function automatic settings_t random_settings();
        settings_t chosen;
        for (int i = 0; i < COPIES; i++)
            chosen[i] = random_setting();
        return chosen;
    endfunction

    function automatic settings_t equal_settings(input logic [CODES-1:0] setting);
        settings_t chosen;
        for (int i = 0; i < COPIES; i++)
            chosen[i] = setting;
        return chosen;
    endfunction

    // -------------------------------------------------------------------------
    // Bus cycles
    // -------------------------------------------------------------------------

    // sdo is compared a quarter period before the rising edge, where the next
    // channel or the host samples it.
    task automatic clock_bit(input logic value);
        sdi = value;
        #(PERIOD / 4);
        if (link[COPIES] !== model_shift[COPIES-1][LENGTH-1])
            misses++;
        if (!load && passed !== '0)
            strays++;
        for (int i = 0; i < COPIES; i++)
            if (codes[i] !== model_shadow[i] || error[i] !== model_error[i])
                drifts++;
        #(PERIOD / 4);
        sclk = 1'b1;
        model_shift_in(value);
        #(PERIOD / 2);
        sclk = 1'b0;
    endtask

    task automatic push_frame(input logic [LENGTH-1:0] frame);
        for (int i = LENGTH - 1; i >= 0; i--)
            stream.push_back(frame[i]);
    endtask

    // Frames for the farthest copy go first
    task automatic push_settings(input settings_t chosen);
        for (int i = COPIES - 1; i >= 0; i--)
            push_frame(frame_of(chosen[i]));
    endtask

    task automatic send(input int count = -1);
        int total;
        total = count < 0 ? stream.size() : count;
        misses = 0;
        strays = 0;
        drifts = 0;
        for (int i = 0; i < total; i++)
            clock_bit(stream[i]);
        if (misses > 0)
            note($sformatf("read-back on sdo differs from the model in %0d of %0d bits", misses, total));
        if (strays > 0)
            note($sformatf("load_passed high with load low in %0d of %0d bits", strays, total));
        if (drifts > 0)
            note($sformatf("codes or error flag moved during a shift in %0d of %0d bits", drifts, total));
        stream.delete();
    endtask

    // load is sampled on the rising edge. With hold set it stays high for the
    // edges that follow, and the caller lowers it.
    task automatic strobe(input outcome_t outcome, input settings_t target, input logic hold = 1'b0);
        load = 1'b1;
        #(PERIOD / 2);
        sclk = 1'b1;
        model_load();
        #(PERIOD / 4);
        for (int i = 0; i < COPIES; i++) begin
            frames++;
            if (codes[i] !== model_shadow[i])
                note($sformatf("copy %0d applies %h where the model applies %h", i, codes[i], model_shadow[i]));
            if (error[i] !== model_error[i])
                note($sformatf("copy %0d error flag %b where the model has %b", i, error[i], model_error[i]));
            if (passed[i] !== model_accept[i])
                note($sformatf("copy %0d load_passed %b where the model has %b", i, passed[i], model_accept[i]));
            if (outcome == TAKE && (codes[i] !== target[i] || passed[i] !== 1'b1))
                note($sformatf("copy %0d did not take its frame (applies %h, sent %h)", i, codes[i], target[i]));
            if (outcome == REFUSE && model_accept[i])
                note($sformatf("copy %0d holds a frame that passes the model's check", i));
            if (outcome == REFUSE && (codes[i] !== target[i] || error[i] !== 1'b1 || passed[i] !== 1'b0))
                note($sformatf("copy %0d was not refused (applies %h, kept %h, error %b, load_passed %b)",
                               i, codes[i], target[i], error[i], passed[i]));
        end
        #(PERIOD / 4);
        sclk = 1'b0;
        if (!hold)
            load = 1'b0;
    endtask

    // Reset between edges, with sclk low
    task automatic reset_chain();
        #(PERIOD / 4);
        rst_n = 1'b0;
        #(PERIOD / 4);
        for (int i = 0; i < COPIES; i++)
            if (codes[i] !== '0 || error[i] !== 1'b0 || passed[i] !== 1'b0)
                note($sformatf("copy %0d in reset shows codes %h, error %b, load_passed %b",
                               i, codes[i], error[i], passed[i]));
        #(PERIOD / 4);
        rst_n = 1'b1;
        model_reset();
        #(PERIOD / 4);
    endtask

    // Every frame already shifted is read back by clocking zeros through
    task automatic read_back();
        for (int i = 0; i < CHAIN; i++)
            stream.push_back(1'b0);
        send();
    endtask

    // -------------------------------------------------------------------------
    // Refusal cases: a good load, the bad frames, and a good load after them
    // -------------------------------------------------------------------------

    settings_t kept;

    task automatic prepare(input string name);
        begin_case(name);
        reset_chain();
        kept = random_settings();
        push_settings(kept);
        send();
        strobe(TAKE, kept);
    endtask

    task automatic refuse_and_recover();
        settings_t next;
        strobe(REFUSE, kept);
        next = random_settings();
        push_settings(next);
        send();
        strobe(TAKE, next);
        for (int i = 0; i < COPIES; i++)
            if (error[i] !== 1'b1)
                note($sformatf("copy %0d cleared its error flag on a good load", i));
        read_back();
        end_case();
    endtask

    // Equal frames with extra bits taken from the frame itself, so that every
    // copy holds its frame rotated, or with the last bits missing.
    task automatic slip_case(input logic [CODES-1:0] setting, input int slip, input string label);
        logic [LENGTH-1:0] frame;
        prepare($sformatf("slip %s%0d %s", slip > 0 ? "+" : "-", slip > 0 ? slip : -slip, label));
        frame = frame_of(setting);
        for (int i = 0; i < CHAIN + slip; i++)
            stream.push_back(frame[LENGTH - 1 - (i % LENGTH)]);
        send();
        refuse_and_recover();
    endtask

    task automatic pad_case(input logic [CODES-1:0] setting, input int pad);
        prepare($sformatf("pad +%0d zeros", pad));
        push_settings(equal_settings(setting));
        for (int i = 0; i < pad; i++)
            stream.push_back(1'b0);
        send();
        refuse_and_recover();
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        settings_t chosen;
        logic [LENGTH-1:0] frame;
        int position;
        int cuts[$];
        string label;

        model_reset();

        // Reset and random settings
        for (int n = 0; n < RANDOM_LOADS; n++) begin
            begin_case($sformatf("random %0d", n));
            if (n == 0)
                reset_chain();
            chosen = random_settings();
            push_settings(chosen);
            send();
            strobe(TAKE, chosen);
            if (n == RANDOM_LOADS - 1)
                read_back();
            end_case();
        end

        // Equal frames slipped by 1 and by 4 bits
        for (int k = 0; k < 4; k++) begin
            chosen[0] = k == 0 ? COMP24 : random_setting();
            label = $sformatf("setting %0d", k);
            if (k == 0)
                label = "comp 24";
            slip_case(chosen[0], 1, label);
            slip_case(chosen[0], -1, label);
            slip_case(chosen[0], 4, label);
            slip_case(chosen[0], -4, label);
        end
        pad_case(COMP24, 1);
        pad_case(COMP24, 4);

        // Every other rotation of one frame
        chosen[0] = random_setting();
        for (int slip = 2; slip < LENGTH; slip++)
            if (slip != 4)
                slip_case(chosen[0], slip, "sweep");

        // sdi stuck high or low
        prepare("all ones");
        for (int i = 0; i < CHAIN; i++)
            stream.push_back(1'b1);
        send();
        refuse_and_recover();

        prepare("all zeros");
        for (int i = 0; i < CHAIN; i++)
            stream.push_back(1'b0);
        send();
        refuse_and_recover();

        // One CRC bit wrong in every copy
        for (int n = 0; n < 4; n++) begin
            prepare($sformatf("bad crc %0d", n));
            chosen = random_settings();
            for (int i = COPIES - 1; i >= 0; i--) begin
                frame = frame_of(chosen[i]);
                frame[{$random(seed)} % 8] ^= 1'b1;
                push_frame(frame);
            end
            send();
            refuse_and_recover();
        end

        // One bit anywhere wrong in every copy
        for (int n = 0; n < 4; n++) begin
            prepare($sformatf("flipped bit %0d", n));
            chosen = random_settings();
            for (int i = COPIES - 1; i >= 0; i--) begin
                frame = frame_of(chosen[i]);
                position = {$random(seed)} % LENGTH;
                frame[position] ^= 1'b1;
                push_frame(frame);
            end
            send();
            refuse_and_recover();
        end

        // Load in the middle of a shift
        cuts = '{1, 4, 20, 39, 41, 60, 100, 116, 119};
        foreach (cuts[i]) begin
            position = cuts[i];
            prepare($sformatf("load after %0d bits", position));
            push_settings(random_settings());
            send(position);
            refuse_and_recover();
        end

        // load held high for three edges loads once and then shifts
        begin_case("long load");
        reset_chain();
        chosen = random_settings();
        push_settings(chosen);
        send();
        strobe(TAKE, chosen, 1'b1);
        clock_bit(1'b0);
        clock_bit(1'b1);
        load = 1'b0;
        for (int i = 0; i < COPIES; i++)
            if (codes[i] !== chosen[i] || error[i] !== 1'b0)
                note($sformatf("copy %0d changed while load stayed high (applies %h, error %b)", i, codes[i], error[i]));
        read_back();
        end_case();

        // Reset in the middle of a frame
        begin_case("reset mid-frame");
        reset_chain();
        chosen = random_settings();
        push_settings(chosen);
        send();
        strobe(TAKE, chosen);
        push_settings(random_settings());
        send(50);
        reset_chain();
        chosen = random_settings();
        push_settings(chosen);
        send();
        strobe(TAKE, chosen);
        read_back();
        end_case();

        $display("reg_bench: %0d cases", cases);
        $display("failures = %0d", failures);
        $display("frames = %0d", frames);
        $finish;
    end

endmodule
