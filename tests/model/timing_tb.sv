//-----------------------------------------------------------------------
// timing_tb.sv : port timing checks of the timed model, case by case
//-----------------------------------------------------------------------

`timescale 1ns/1ps

// Each case drives the ports from a known fill of the words and states
// its own answer: the words and RDATA that it must leave, and the one
// violation counter that must rise by one (none for a clean case).
module timing_tb;

    // Round stage times: the write lands 1.0 ns after WCLK rise, RDATA
    // is valid 2.5 ns after RCLK rise.
    localparam real t_rclk_rwl     = 1.0;
    localparam real t_rwl_so       = 1.0;
    localparam real t_so_rdata     = 0.5;
    localparam real t_wclk_wwl     = 0.4;
    localparam real t_write_settle = 0.6;
    localparam real t_recovery     = 1.0;

    // RDATA is sampled this long after RCLK fall
    localparam real t_sample       = 0.5;

    logic       WCLK = 0, WEN = 0, RCLK = 0;
    logic [3:0] WADDR = 0, RADDR = 0;
    logic [7:0] WDATA = 0;
    logic [7:0] RDATA;

    vescar_rf16x8 #(
        .t_rclk_rwl     (t_rclk_rwl),
        .t_rwl_so       (t_rwl_so),
        .t_so_rdata     (t_so_rdata),
        .t_wclk_wwl     (t_wclk_wwl),
        .t_write_settle (t_write_settle),
        .t_recovery     (t_recovery)
    ) dut (.*);

    //===================================================================
    // Ports
    //===================================================================

    // Inputs are set at least this long before their clock's rise
    localparam real t_setup = 1.0;

    real wclk_fell = 0.0;
    real rclk_fell = 0.0;

    function automatic real later(input real first, input real second);
        return (first > second) ? first : second;
    endfunction

    // A negative delay wraps the simulation time in Icarus, so every
    // wait for an instant goes through here.
    task automatic wait_until(input real at);
        if (at > $realtime) #(at - $realtime);
    endtask

    // Clock rise LOW ns after its last fall, and t_setup after now at
    // the earliest; clock fall, returning once the model has taken it
    task automatic wclk_rise(input real low);
        wait_until(later(wclk_fell + low, $realtime + t_setup));
        WCLK = 1'b1;
    endtask

    task automatic wclk_fall();
        WCLK      = 1'b0;
        wclk_fell = $realtime;
        #0.1;
    endtask

    task automatic rclk_rise(input real low);
        wait_until(later(rclk_fell + low, $realtime + t_setup));
        RCLK = 1'b1;
    endtask

    task automatic rclk_fall();
        RCLK      = 1'b0;
        rclk_fell = $realtime;
    endtask

    // Write of DATA to ADDRESS, WCLK low LOW ns before and high HIGH ns
    task automatic write(input logic [3:0] address, input logic [7:0] data, input real high, input real low);
        WEN   = 1'b1;
        WADDR = address;
        WDATA = data;
        wclk_rise(low);
        #(high) wclk_fall();
        WEN = 1'b0;
    endtask

    // Write of DATA to ADDRESS with its WCLK rise at AT, high HIGH ns
    task automatic write_at(input logic [3:0] address, input logic [7:0] data, input real at, input real high);
        WEN   = 1'b1;
        WADDR = address;
        WDATA = data;
        wait_until(at);
        WCLK = 1'b1;
        #(high) wclk_fall();
        WEN = 1'b0;
    endtask

    // Read of ADDRESS, RCLK low LOW ns before and high HIGH ns; returns
    // RDATA t_sample after the fall
    task automatic read(input logic [3:0] address, input real high, input real low, output logic [7:0] data);
        RADDR = address;
        rclk_rise(low);
        #(high) rclk_fall();
        #(t_sample) data = RDATA;
    endtask

    // Every word 10 + its address, written at the port minimums
    function automatic logic [7:0] filled(input int address);
        return 8'h10 + 8'(address);
    endfunction

    task automatic fill();
        for (int address = 0; address < 16; address++) write(address[3:0], filled(address), 3.0, 2.0);
    endtask

    function automatic logic kept(input int from, input int to);
        for (int address = from; address <= to; address++) begin
            if (dut.word[address] !== filled(address)) return 1'b0;
        end
        return 1'b1;
    endfunction

    //===================================================================
    // Violation counters
    //===================================================================

    localparam int NAMES = 9;
    string names [NAMES] = '{"wclk_high", "wclk_low", "rclk_high", "rclk_low", "write_hold",
                             "read_hold", "wclk_unknown", "wen_unknown", "waddr_unknown"};

    function automatic int count(input int index);
        case (index)
            0: return dut.wclk_high_count;
            1: return dut.wclk_low_count;
            2: return dut.rclk_high_count;
            3: return dut.rclk_low_count;
            4: return dut.write_hold_count;
            5: return dut.read_hold_count;
            6: return dut.wclk_unknown_count;
            7: return dut.wen_unknown_count;
            8: return dut.waddr_unknown_count;
            default: return -1;
        endcase
    endfunction

    int at_start [NAMES];
    int total_before;

    // Ports quiet for longer than t_collision_before, counters noted
    task automatic start_case();
        #2;
        for (int index = 0; index < NAMES; index++) at_start[index] = count(index);
        total_before = dut.violation_count;
    endtask

    // Counters moved in the case, as "name +n" items; empty for none
    function automatic string moved();
        string text;
        text = "";
        for (int index = 0; index < NAMES; index++) begin
            if (count(index) != at_start[index])
                text = {text, $sformatf(" %s +%0d", names[index], count(index) - at_start[index])};
        end
        if (dut.violation_count - total_before != 0)
            text = {text, $sformatf(" (total +%0d)", dut.violation_count - total_before)};
        return text;
    endfunction

    //===================================================================
    // Verdicts
    //===================================================================

    int passed = 0;
    int failed = 0;

    // A case passes when OK holds and only the counter VIOLATION moved,
    // by one; VIOLATION "" is a clean case, where none may move.
    task automatic finish_case(input string name, input string violation, input logic ok, input string detail);
        string wanted;
        string got;
        wanted = "";
        if (violation != "") wanted = $sformatf(" %s +1 (total +1)", violation);
        got    = moved();
        if (ok === 1'b1 && got == wanted) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            if (got == "")    got    = " none";
            if (wanted == "") wanted = " none";
            $display("FAIL %s: %s; counters moved:%s, expected:%s", name, detail, got, wanted);
        end
    endtask

    //===================================================================
    // Cases
    //===================================================================

    logic [7:0] data;
    logic [7:0] first;
    real        rise;

    initial begin
        fill();

        // clean_minimums: write of 5A to word 1 at WCLK high 3.0 and low
        // 2.0, inputs moved exactly 0.4 ns after the rise, then, past
        // t_collision_before, a read at RCLK high 4.0 and low 2.0, RADDR
        // moved exactly 0.4 ns after the rise: RDATA 5A, words 0 and
        // 2..15 kept, no violation.
        start_case();
        WEN = 1; WADDR = 1; WDATA = 8'h5A;
        wclk_rise(2.0);
        #0.4 WADDR = 2; WDATA = 8'hFF;
        #2.6 wclk_fall();
        WEN = 0;
        #2 RADDR = 1;
        rclk_rise(2.0);
        #0.4 RADDR = 3;
        #3.6 rclk_fall();
        #(t_sample) data = RDATA;
        finish_case("clean_minimums", "",
                    data === 8'h5A && dut.word[1] === 8'h5A && kept(0, 0) && kept(2, 15),
                    $sformatf("RDATA %b, word 1 %h", data, dut.word[1]));
        write(1, filled(1), 3.0, 2.0);

        // clean_back_to_back: writes of A3 and C4 to words 3 and 4, then
        // reads of them, each at the minimums: RDATA A3 then C4, no
        // violation.
        start_case();
        write(3, 8'hA3, 3.0, 2.0);
        write(4, 8'hC4, 3.0, 2.0);
        read(3, 4.0, 2.0, first);
        read(4, 4.0, 2.0, data);
        finish_case("clean_back_to_back", "", first === 8'hA3 && data === 8'hC4,
                    $sformatf("RDATA %b then %b", first, data));
        write(3, filled(3), 3.0, 2.0);
        write(4, filled(4), 3.0, 2.0);

        // clean_long_read: RCLK high 7.5 ns, as the self-test holds it,
        // over word 5: RDATA 15, no violation.
        start_case();
        read(5, 7.5, 2.0, data);
        finish_case("clean_long_read", "", data === 8'h15, $sformatf("RDATA %b", data));

        // clean_unknown_wclk_no_write: WCLK 0, X for 1 ns, 0 again, with
        // WEN low: every word kept, no violation.
        start_case();
        WEN = 0; WADDR = 6;
        #1 WCLK = 1'bx;
        #1 wclk_fall();
        #2;
        finish_case("clean_unknown_wclk_no_write", "", kept(0, 15), $sformatf("word 6 %h", dut.word[6]));

        // collision_until_rclk_fall: RCLK high 7.5 ns over word 13 (1D),
        // a write of 12 to it with WCLK rising 5.0 ns after RCLK rise,
        // its wordline 5.4 ns after: the window is open until RCLK fall,
        // so RDATA is 0001xxxx, word 13 takes 12, no violation.
        start_case();
        rise = later(rclk_fell + 2.0, $realtime + t_setup);
        fork
            read(13, 7.5, 2.0, data);
            write_at(13, 8'h12, rise + 5.0, 3.0);
        join
        finish_case("collision_until_rclk_fall", "", data === 8'b0001xxxx && dut.word[13] === 8'h12,
                    $sformatf("RDATA %b, word 13 %h", data, dut.word[13]));
        write(13, filled(13), 3.0, 2.0);

        // clean_write_after_rclk_fall: RCLK high 4.0 ns over word 13 (1D),
        // a write of 12 to it with WCLK rising at RCLK fall, its wordline
        // 0.4 ns after:
        // RDATA 1D, word 13 takes 12, no violation.
        start_case();
        rise = later(rclk_fell + 2.0, $realtime + t_setup);
        fork
            read(13, 4.0, 2.0, data);
            write_at(13, 8'h12, rise + 4.0, 3.0);
        join
        finish_case("clean_write_after_rclk_fall", "", data === 8'h1D && dut.word[13] === 8'h12,
                    $sformatf("RDATA %b, word 13 %h", data, dut.word[13]));
        write(13, filled(13), 3.0, 2.0);

        // wclk_high: write of A5 to word 2 with WCLK high 2.5 ns, which
        // lands in the model's 1.0 ns: word 2 X, the others kept, one
        // wclk_high.
        start_case();
        write(2, 8'hA5, 2.5, 2.0);
        finish_case("wclk_high", "wclk_high", dut.word[2] === 8'hxx && kept(0, 1) && kept(3, 15),
                    $sformatf("word 2 %b", dut.word[2]));
        write(2, filled(2), 3.0, 2.0);

        // wclk_low: writes of 55 to word 5 and then 66 to word 6 with WCLK
        // low 1.5 ns between them: words 5 and 6 X, the others kept, one
        // wclk_low.
        start_case();
        write(5, 8'h55, 3.0, 2.0);
        write(6, 8'h66, 3.0, 1.5);
        finish_case("wclk_low", "wclk_low",
                    dut.word[5] === 8'hxx && dut.word[6] === 8'hxx && kept(0, 4) && kept(7, 15),
                    $sformatf("words 5, 6: %b %b", dut.word[5], dut.word[6]));
        write(5, filled(5), 3.0, 2.0);
        write(6, filled(6), 3.0, 2.0);

        // rclk_high: read of word 1 (11) with RCLK high 3.5 ns, past the
        // model's 2.5 ns access: RDATA X after the fall, words kept, one
        // rclk_high.
        start_case();
        read(1, 3.5, 2.0, data);
        finish_case("rclk_high", "rclk_high", data === 8'hxx && kept(0, 15), $sformatf("RDATA %b", data));

        // rclk_low: reads of word 1 (11) with RCLK low 1.5 ns between them:
        // the first RDATA 11, the second X, one rclk_low.
        start_case();
        read(1, 4.0, 2.0, first);
        read(1, 4.0, 1.5, data);
        finish_case("rclk_low", "rclk_low", first === 8'h11 && data === 8'hxx,
                    $sformatf("RDATA %b then %b", first, data));

        // write_hold: write of 88 to word 8 whose WADDR moves to 9 0.2 ns
        // after WCLK rise: words 8 and 9 X (either address may be taken),
        // the others kept, one write_hold.
        start_case();
        WEN = 1; WADDR = 8; WDATA = 8'h88;
        wclk_rise(2.0);
        #0.2 WADDR = 9;
        #2.8 wclk_fall();
        WEN = 0;
        finish_case("write_hold", "write_hold",
                    dut.word[8] === 8'hxx && dut.word[9] === 8'hxx && kept(0, 7) && kept(10, 15),
                    $sformatf("words 8, 9: %b %b", dut.word[8], dut.word[9]));
        write(8, filled(8), 3.0, 2.0);
        write(9, filled(9), 3.0, 2.0);

        // read_hold: read of word 1 (11) whose RADDR moves to 2 0.2 ns
        // after RCLK rise: RDATA X, words kept, one read_hold.
        start_case();
        RADDR = 1;
        rclk_rise(2.0);
        #0.2 RADDR = 2;
        #3.8 rclk_fall();
        #(t_sample) data = RDATA;
        finish_case("read_hold", "read_hold", data === 8'hxx && kept(0, 15), $sformatf("RDATA %b", data));

        // wclk_unknown: WEN high over word 11, WCLK 0, X for 1 ns, 0 again:
        // word 11 X, the others kept, one wclk_unknown.
        start_case();
        WEN = 1; WADDR = 11; WDATA = 8'hBB;
        wait_until(later(wclk_fell + 2.0, $realtime + t_setup));
        WCLK = 1'bx;
        #1 wclk_fall();
        WEN = 0;
        #2;
        finish_case("wclk_unknown", "wclk_unknown",
                    dut.word[11] === 8'hxx && kept(0, 10) && kept(12, 15),
                    $sformatf("word 11 %b", dut.word[11]));
        write(11, filled(11), 3.0, 2.0);

        // wclk_unknown_high: write of EE to word 14 whose WCLK goes X
        // 0.2 ns after its rise, before the wordline, and 0 after 1 ns:
        // word 14 X, the others kept, one wclk_unknown.
        start_case();
        WEN = 1; WADDR = 14; WDATA = 8'hEE;
        wclk_rise(2.0);
        #0.2 WCLK = 1'bx;
        #1 wclk_fall();
        WEN = 0;
        #2;
        finish_case("wclk_unknown_high", "wclk_unknown",
                    dut.word[14] === 8'hxx && kept(0, 13) && kept(15, 15),
                    $sformatf("word 14 %b", dut.word[14]));
        write(14, filled(14), 3.0, 2.0);

        // wen_unknown: WEN X at a clean WCLK pulse over word 12: word 12
        // X, the others kept, one wen_unknown.
        start_case();
        WEN = 1'bx; WADDR = 12; WDATA = 8'hCC;
        wclk_rise(2.0);
        #3 wclk_fall();
        WEN = 0;
        finish_case("wen_unknown", "wen_unknown",
                    dut.word[12] === 8'hxx && kept(0, 11) && kept(13, 15),
                    $sformatf("word 12 %b", dut.word[12]));

        // waddr_unknown: write of 77 with WEN high and WADDR X: every
        // word X, one waddr_unknown.
        start_case();
        WEN = 1; WADDR = 4'bxxxx; WDATA = 8'h77;
        wclk_rise(2.0);
        #3 wclk_fall();
        WEN = 0;
        begin
            logic every;
            every = 1'b1;
            for (int address = 0; address < 16; address++) every &= (dut.word[address] === 8'hxx);
            finish_case("waddr_unknown", "waddr_unknown", every, "a word is not X");
        end

        $display("timing checks: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
