//-----------------------------------------------------------------------
// bist_tb.sv : March C- controller against the macro model
//-----------------------------------------------------------------------

`timescale 1ns/1ps

module bist_tb;

    //===================================================================
    // Settings
    //===================================================================

    localparam real PERIOD        = 2.5;    // system clock, ns
    localparam int  OPERATIONS    = 320;    // 10 a word, 16 words, two backgrounds
    localparam int  RUN_CYCLES    = 6 * OPERATIONS;
    localparam int  WAIT_CYCLES   = 2 * RUN_CYCLES;
    localparam int  HOLD_CYCLES   = 50;

    // Macro clock and data rules
    localparam real WCLK_HIGH_MIN = 3.0;
    localparam real WCLK_LOW_MIN  = 2.0;
    localparam real RCLK_HIGH_MIN = 4.0;
    localparam real RCLK_LOW_MIN  = 2.0;
    localparam real RDATA_VALID   = 3.5;

    //===================================================================
    // Controller, model and clock
    //===================================================================

    logic       clock = 1'b0;
    logic       reset_n;
    logic       start;
    logic       done, fail;
    logic [3:0] fail_address;
    logic [2:0] fail_bit;
    logic       wclk, wen, rclk;
    logic [3:0] waddr, raddr;
    logic [7:0] wdata, rdata_model, rdata;

    always #(PERIOD / 2) clock = ~clock;

    vescar_bist dut (
        .clock, .reset_n, .start, .done, .fail, .fail_address, .fail_bit,
        .wclk, .wen, .waddr, .wdata, .rclk, .raddr, .rdata);

    vescar_rf16x8 memory (
        .WCLK(wclk), .WEN(wen), .WADDR(waddr), .WDATA(wdata),
        .RCLK(rclk), .RADDR(raddr), .RDATA(rdata_model));

    // RDATA is passed only from 3.5 ns after RCLK rise until the next
    // rise, so a controller that samples outside that window reads X.
    logic rdata_valid = 1'b0;

    always @(posedge rclk) begin
        rdata_valid = 1'b0;
        #(RDATA_VALID) rdata_valid = 1'b1;
    end

    assign rdata = rdata_valid ? rdata_model : 8'hxx;

    //===================================================================
    // Stored words of the model
    //===================================================================

    // The only place that names the model's array
    function automatic logic [7:0] stored(input int index);
        return memory.word[index];
    endfunction

    task automatic store_bit(input int index, input int position, input logic value);
        logic [7:0] contents;
        contents           = memory.word[index];
        contents[position] = value;
        memory.word[index] = contents;
    endtask

    //===================================================================
    // Fault injection
    //===================================================================

    typedef enum {FAULT_NONE, FAULT_STUCK, FAULT_NO_RISE, FAULT_NO_FALL,
                  FAULT_COUPLE_SET, FAULT_COUPLE_FLIP, FAULT_BRIDGE} fault_kind_t;

    fault_kind_t fault_kind     = FAULT_NONE;
    int          victim_word    = 0;
    int          victim_bit     = 0;
    logic        victim_value   = 1'b0;   // stuck-at value, or the value a coupling sets
    int          aggressor_word = 0;
    int          aggressor_bit  = 0;
    logic        aggressor_rise = 1'b0;   // coupling on a rise of the aggressor, else a fall

    int          written_word;
    logic        written_enable;
    logic [7:0]  written_before;

    // The fault acts once the write window has closed: the controller
    // never reads in the same window, so the result is the same as a
    // faulty cell.
    always @(posedge wclk) begin
        written_enable = wen;
        written_word   = waddr;
        written_before = stored(waddr);
    end

    always @(negedge wclk) begin
        #0.5;
        if (written_enable === 1'b1) inject(written_word, written_before, stored(written_word));
    end

    task automatic inject(input int index, input logic [7:0] old_value, input logic [7:0] new_value);
        logic       rose, fell;
        logic [7:0] victim;
        case (fault_kind)
            FAULT_STUCK:
                if (index == victim_word) store_bit(victim_word, victim_bit, victim_value);
            FAULT_NO_RISE:
                if (index == victim_word && old_value[victim_bit] === 1'b0 && new_value[victim_bit] === 1'b1)
                    store_bit(victim_word, victim_bit, 1'b0);
            FAULT_NO_FALL:
                if (index == victim_word && old_value[victim_bit] === 1'b1 && new_value[victim_bit] === 1'b0)
                    store_bit(victim_word, victim_bit, 1'b1);
            FAULT_COUPLE_SET, FAULT_COUPLE_FLIP: begin
                rose = old_value[aggressor_bit] === 1'b0 && new_value[aggressor_bit] === 1'b1;
                fell = old_value[aggressor_bit] === 1'b1 && new_value[aggressor_bit] === 1'b0;
                if (index == aggressor_word && (aggressor_rise ? rose : fell)) begin
                    if (fault_kind == FAULT_COUPLE_SET)
                        store_bit(victim_word, victim_bit, victim_value);
                    else begin
                        victim = stored(victim_word);
                        store_bit(victim_word, victim_bit, ~victim[victim_bit]);
                    end
                end
            end
            FAULT_BRIDGE:
                if (index == victim_word) store_bit(victim_word, victim_bit, new_value[aggressor_bit]);
            default: ;
        endcase
    endtask

    //===================================================================
    // Expected operations
    //===================================================================

    logic       expect_write   [OPERATIONS];
    logic [3:0] expect_address [OPERATIONS];
    logic [7:0] expect_data    [OPERATIONS];

    function automatic logic [7:0] pattern(input int background, input int index, input logic value);
        logic [7:0] base;
        base = (background == 0) ? 8'h00 : (index % 2 == 0) ? 8'h55 : 8'hAA;
        return base ^ {8{value}};
    endfunction

    // March C-, one element a string, read and write ops in order
    string march [6];

    initial begin : sequence_table
        int count;
        march = '{"up w0", "up r0 w1", "up r1 w0", "down r0 w1", "down r1 w0", "up r0"};
        count = 0;
        for (int background = 0; background < 2; background++)
            foreach (march[element])
                for (int step = 0; step < 16; step++) begin
                    string text;
                    int    index;
                    text  = march[element];
                    index = step;
                    if (text.substr(0, 3) == "down") index = 15 - step;
                    for (int position = 0; position + 1 < text.len(); position++) begin
                        byte operation, value;
                        operation = text[position];
                        value     = text[position + 1];
                        if ((operation == "r" || operation == "w") && (value == "0" || value == "1")) begin
                            if (count < OPERATIONS) begin
                                expect_write[count]   = (operation == "w");
                                expect_address[count] = 4'(index);
                                expect_data[count]    = pattern(background, index, value == "1");
                            end
                            count++;
                        end
                    end
                end
        if (count != OPERATIONS) $fatal(1, "sequence table holds %0d operations", count);
    end

    //===================================================================
    // Monitors
    //===================================================================

    int    operations_seen;    // in the current case
    int    errors;             // sequence and timing errors in the current case
    string first_error;

    task automatic error(input string message);
        if (errors == 0) first_error = message;
        errors++;
    endtask

    function automatic string kind(input logic write);
        if (write) return "write";
        return "read";
    endfunction

    // Operation order, address and write data
    task automatic check_operation(input logic write);
        int         index;
        logic [3:0] address;
        index   = operations_seen;
        address = write ? waddr : raddr;
        operations_seen++;
        if (index >= OPERATIONS)
            error($sformatf("operation %0d beyond the end of the test", index));
        else if (write !== expect_write[index] || address !== expect_address[index])
            error($sformatf("operation %0d: %s of word %0d, expected %s of word %0d", index,
                            kind(write), address, kind(expect_write[index]), expect_address[index]));
        else if (write && (wen !== 1'b1 || wdata !== expect_data[index]))
            error($sformatf("operation %0d: write of %h with WEN %b, expected %h", index,
                            wdata, wen, expect_data[index]));
    endtask

    always @(posedge wclk) begin
        if (rclk !== 1'b0) error("WCLK rose while RCLK was high");
        check_operation(1'b1);
    end

    always @(posedge rclk) begin
        if (wclk !== 1'b0) error("RCLK rose while WCLK was high");
        check_operation(1'b0);
    end

    // Clock phases and input changes. Each edge is checked 1 ps later,
    // after every event of its own time step, so that an input changing
    // at the edge itself is caught whatever the order of evaluation.
    realtime wclk_rise = -1.0e9, wclk_fall = -1.0e9, write_change = -1.0e9;
    realtime rclk_rise = -1.0e9, rclk_fall = -1.0e9, read_change  = -1.0e9;

    always @(wen or waddr or wdata) write_change = $realtime;
    always @(raddr)                 read_change  = $realtime;

    always @(posedge wclk) begin
        realtime now;
        now = $realtime;
        #0.001;
        if (now - wclk_fall < WCLK_LOW_MIN)
            error($sformatf("WCLK low for %0.3f ns at %0.3f ns", now - wclk_fall, now));
        wclk_rise = now;
    end

    always @(negedge wclk) begin
        realtime now;
        now = $realtime;
        #0.001;
        if (now - wclk_rise < WCLK_HIGH_MIN)
            error($sformatf("WCLK high for %0.3f ns at %0.3f ns", now - wclk_rise, now));
        if (write_change >= wclk_rise)
            error($sformatf("write inputs changed at %0.3f ns while WCLK was high", write_change));
        wclk_fall = now;
    end

    always @(posedge rclk) begin
        realtime now;
        now = $realtime;
        #0.001;
        if (now - rclk_fall < RCLK_LOW_MIN)
            error($sformatf("RCLK low for %0.3f ns at %0.3f ns", now - rclk_fall, now));
        rclk_rise = now;
    end

    always @(negedge rclk) begin
        realtime now;
        now = $realtime;
        #0.001;
        if (now - rclk_rise < RCLK_HIGH_MIN)
            error($sformatf("RCLK high for %0.3f ns at %0.3f ns", now - rclk_rise, now));
        if (read_change >= rclk_rise)
            error($sformatf("RADDR changed at %0.3f ns while RCLK was high", read_change));
        rclk_fall = now;
    end

    //===================================================================
    // Cases
    //===================================================================

    int failures = 0;

    task automatic set_fault(input fault_kind_t kind,
                             input int word = 0, input int position = 0, input logic value = 1'b0,
                             input int source_word = 0, input int source_bit = 0,
                             input logic source_rise = 1'b0);
        fault_kind     = kind;
        victim_word    = word;
        victim_bit     = position;
        victim_value   = value;
        aggressor_word = source_word;
        aggressor_bit  = source_bit;
        aggressor_rise = source_rise;
    endtask

    // One run from start to done, judged against the expected result
    task automatic run_case(input string name, input logic expect_fail,
                            input int expect_word = 0, input int expect_bit = 0);
        int         cycles;
        logic [8:0] result;
        string      got, wanted;

        errors          = 0;
        first_error     = "";
        operations_seen = 0;

        // Start pulse, results cleared once it has passed the synchroniser
        @(negedge clock) start = 1'b1;
        repeat (2) @(negedge clock);
        start = 1'b0;
        repeat (3) @(negedge clock);
        if (done !== 1'b0 || fail !== 1'b0) error("start did not clear done and fail");

        // Done within a bounded count of cycles
        cycles = 0;
        while (done !== 1'b1 && cycles < WAIT_CYCLES) begin
            @(negedge clock);
            cycles++;
        end

        wanted = "pass";
        if (expect_fail) wanted = $sformatf("fail at word %0d bit %0d", expect_word, expect_bit);
        if (done !== 1'b1) begin
            got = $sformatf("no done after %0d cycles", WAIT_CYCLES);
            error(got);
        end else begin
            if (fail === 1'b0)      got = "pass";
            else if (fail === 1'b1) got = $sformatf("fail at word %0d bit %0d", fail_address, fail_bit);
            else                    got = $sformatf("fail is %b", fail);
            if (got != wanted) error("wrong result");

            // Every operation when passing; a read of the failing word last when failing
            if (!expect_fail && operations_seen != OPERATIONS)
                error($sformatf("%0d operations, expected %0d", operations_seen, OPERATIONS));
            if (expect_fail && (operations_seen < 1 || operations_seen > OPERATIONS ||
                                expect_write[operations_seen - 1] !== 1'b0 ||
                                expect_address[operations_seen - 1] != expect_word))
                error($sformatf("stopped after operation %0d, not on a read of word %0d",
                                operations_seen, expect_word));

            // Results held until the next start
            result = {fail, fail_address, fail_bit, done};
            cycles = operations_seen;
            repeat (HOLD_CYCLES) @(negedge clock);
            if ({fail, fail_address, fail_bit, done} !== result || operations_seen != cycles)
                error("results or macro port moved after done");
        end

        if (errors != 0) failures++;
        $display("case %-22s expected %-22s got %-22s %s%s", name, wanted, got,
                 errors == 0 ? "ok" : "FAILED: ", first_error);
    endtask

    //===================================================================
    // Reset test
    //===================================================================

    // A second controller with every input driven by the bench: all X
    // old_value and during reset, defined from the release on.
    logic        test_clock, test_reset_n, test_start;
    logic [7:0]  test_rdata;
    logic [27:0] test_outputs;
    logic [27:0] unknown_mask = '0;

    vescar_bist reset_dut (
        .clock(test_clock), .reset_n(test_reset_n), .start(test_start), .rdata(test_rdata),
        .done(test_outputs[27]), .fail(test_outputs[26]), .fail_address(test_outputs[25:22]),
        .fail_bit(test_outputs[21:19]), .wclk(test_outputs[18]), .wen(test_outputs[17]),
        .waddr(test_outputs[16:13]), .wdata(test_outputs[12:5]), .rclk(test_outputs[4]),
        .raddr(test_outputs[3:0]));

    task automatic note_unknown();
        for (int index = 0; index < 28; index++)
            if ($isunknown(test_outputs[index])) unknown_mask[index] = 1'b1;
    endtask

    task automatic reset_test();
        test_clock   = 1'bx;
        test_reset_n = 1'bx;
        test_start   = 1'bx;
        test_rdata   = 8'hxx;
        #5;
        test_reset_n = 1'b0;
        #5;
        note_unknown();

        // Defined inputs, then release
        test_start = 1'b0;
        test_rdata = 8'h00;
        test_clock = 1'b0;
        repeat (3) begin
            #(PERIOD / 2) test_clock = 1'b1;
            #(PERIOD / 2) test_clock = 1'b0;
        end
        test_reset_n = 1'b1;
        repeat (20) begin
            #(PERIOD / 2) test_clock = 1'b1;
            #(PERIOD / 2) test_clock = 1'b0;
            note_unknown();
        end
    endtask

    //===================================================================
    // Run
    //===================================================================

    int unknown_outputs;

    initial begin
        reset_n = 1'b0;
        start   = 1'b0;

        reset_test();
        unknown_outputs = $countones(unknown_mask);
        $display("reset test: %0d of 28 output bits unknown after X inputs and reset (mask %b)",
                 unknown_outputs, unknown_mask);

        repeat (4) @(negedge clock);
        reset_n = 1'b1;
        repeat (4) @(negedge clock);

        run_case("fault_free",         1'b0);
        set_fault(FAULT_STUCK, 5, 2, 1'b1);
        run_case("stuck_at_1",         1'b1, 5, 2);
        set_fault(FAULT_STUCK, 10, 6, 1'b0);
        run_case("stuck_at_0",         1'b1, 10, 6);
        set_fault(FAULT_NO_RISE, 3, 0);
        run_case("no_rise",            1'b1, 3, 0);
        set_fault(FAULT_NO_FALL, 12, 4);
        run_case("no_fall",            1'b1, 12, 4);
        set_fault(FAULT_COUPLE_SET, 4, 5, 1'b1, 9, 3, 1'b1);
        run_case("rise_sets_word_4",   1'b1, 4, 5);
        set_fault(FAULT_COUPLE_FLIP, 13, 2, 1'b0, 1, 7, 1'b0);
        run_case("fall_flips_word_13", 1'b1, 13, 2);
        set_fault(FAULT_BRIDGE, 6, 1, 1'b0, 6, 0);
        run_case("bridge_in_word_6",   1'b1, 6, 1);
        set_fault(FAULT_STUCK, 15, 7, 1'b1);
        run_case("last_stuck_at_1",    1'b1, 15, 7);
        // Seen by the final up r0 alone, in both backgrounds
        set_fault(FAULT_COUPLE_SET, 15, 0, 1'b1, 14, 7, 1'b0);
        run_case("last_set_by_word_14", 1'b1, 15, 0);
        set_fault(FAULT_NONE);
        run_case("fault_free_again",   1'b0);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
