//-----------------------------------------------------------------------
// vescar_rf16x8_tb.sv : self-checking Icarus bench of the timed model
//-----------------------------------------------------------------------

`timescale 1ns/1ps

module vescar_rf16x8_tb;

    // Round stage times, so that every expected time below is exact
    localparam real t_rclk_rwl     = 1.0;
    localparam real t_rwl_so       = 1.0;
    localparam real t_so_rdata     = 0.5;
    localparam real t_access       = 2.5;
    localparam real t_wclk_wwl     = 0.4;
    localparam real t_write_settle = 0.6;
    localparam real t_recovery     = 1.0;

    logic       WCLK = 0, WEN = 0, RCLK = 0;
    logic [3:0] WADDR = 0, RADDR = 0;
    logic [7:0] WDATA = 0;
    logic [7:0] RDATA;

    vescar_rf16x8 #(
        .t_rclk_rwl         (t_rclk_rwl),
        .t_rwl_so           (t_rwl_so),
        .t_so_rdata         (t_so_rdata),
        .t_wclk_wwl         (t_wclk_wwl),
        .t_write_settle     (t_write_settle),
        .t_recovery         (t_recovery),
        .t_collision_before (1.0)
    ) dut (.*);

    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input logic ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // ---------------------------------------------------------------- ports

    // WCLK high 3 ns with inputs set 1 ns before the rise
    task automatic write_word(input logic [3:0] address, input logic [7:0] data);
        WEN   = 1;
        WADDR = address;
        WDATA = data;
        #1 WCLK = 1;
        #3 WCLK = 0;
        WEN = 0;
        #1;
    endtask

    // RCLK rise after the address is set; returns at the rise
    task automatic read_rise(input logic [3:0] address);
        RADDR = address;
        #1 RCLK = 1;
    endtask

    // ---------------------------------------------------------------- tests

    logic [8:0] levels;
    real        rise;
    logic       unknown;
    logic       steady;
    int         rejects_start;

    initial begin
        // power-up: every word X, and so is a read of one
        begin
            unknown = 1;
            for (int a = 0; a < 16; a++) unknown &= (dut.word[a] === 8'hxx);
            check("powerup_x", unknown, "a word is not X after power-up");
        end
        read_rise(9);
        #(t_access + 0.1);
        check("powerup_read_x", RDATA === 8'hxx, $sformatf("RDATA %b", RDATA));
        #(4.0 - t_access - 0.1) RCLK = 0;
        #2;

        // write: old value until t_wclk_wwl + t_write_settle, new after
        dut.word[5] = 8'h00;
        WEN = 1; WADDR = 5; WDATA = 8'hA5;
        #1 WCLK = 1;
        #(t_wclk_wwl + t_write_settle - 0.05);
        check("write_not_before_settle", dut.word[5] === 8'h00, $sformatf("word %h", dut.word[5]));
        #0.1;
        check("write_after_settle", dut.word[5] === 8'hA5, $sformatf("word %h", dut.word[5]));
        #(3.0 - t_wclk_wwl - t_write_settle - 0.05) WCLK = 0;
        WEN = 0;
        #2;

        // read: X until t_access, the word after, held until the next rise
        read_rise(5);
        rise = $realtime;
        #(t_access - 0.05);
        check("read_not_before_access", RDATA === 8'hxx, $sformatf("RDATA %b at %0.3f ns", RDATA, $realtime - rise));
        #0.1;
        check("read_at_access", RDATA === 8'hA5, $sformatf("RDATA %h at %0.3f ns", RDATA, $realtime - rise));
        #(4.0 - t_access - 0.05) RCLK = 0;
        #1.9;
        check("read_held_low_phase", RDATA === 8'hA5, $sformatf("RDATA %h", RDATA));
        #0.1;

        // a read whose clock falls before t_access gives no data
        read_rise(5);
        #(t_access - 0.5) RCLK = 0;
        #2;
        check("read_short_clock_x", RDATA === 8'hxx, $sformatf("RDATA %b", RDATA));

        // collision: 0F written with 3C while read, changing bits 33 X
        write_word(3, 8'h0F);
        fork
            begin
                read_rise(3);
                #4 RCLK = 0;
            end
            begin
                #1.5 write_word(3, 8'h3C);
            end
        join
        check("collision_changing_bits_x", RDATA === 8'b00xx11xx, $sformatf("RDATA %b", RDATA));
        check("collision_word_written", dut.word[3] === 8'h3C, $sformatf("word %h", dut.word[3]));
        #2;

        // the next read of the same word, alone, is clean
        read_rise(3);
        #4 RCLK = 0;
        check("after_collision_clean", RDATA === 8'h3C, $sformatf("RDATA %b", RDATA));
        #2;

        // a write to another word does not collide
        fork
            begin
                read_rise(3);
                #4 RCLK = 0;
            end
            begin
                #1.5 write_word(4, 8'hFF);
            end
        join
        check("other_word_no_collision", RDATA === 8'h3C, $sformatf("RDATA %b", RDATA));
        #2;

        // strike while RDATA is valid: nodes wrong for t_recovery, RDATA unchanged
        fork
            begin
                read_rise(5);
                #4 RCLK = 0;
            end
            begin
                #(1.0 + t_access + 0.1) dut.strike(5, 0, "N1 N2");
            end
            begin
                #(1.0 + t_access + 0.6);
                levels = dut.node_levels(5, 0);
            end
            begin
                steady = 1;
                #(1.0 + t_access + 0.05);
                repeat (14) begin
                    if (RDATA !== 8'hA5) steady = 0;
                    #0.1;
                end
                check("strike_rdata_unchanged", steady, "RDATA moved during the strike");
            end
        join
        // A5 holds 1 in bit 0: N1 low and N2 high, both flipped
        check("strike_nodes_wrong", levels === 9'b110101001, $sformatf("nodes %b", levels));
        check("strike_nodes_restored", dut.node_levels(5, 0) === 9'b110101010,
              $sformatf("nodes %b", dut.node_levels(5, 0)));
        check("strike_word_kept", dut.word[5] === 8'hA5, $sformatf("word %h", dut.word[5]));
        #2;

        // bad strike arguments: each refused, nothing struck
        begin
            rejects_start = dut.strike_rejects;
            dut.strike(5, 0, "N1 N1");
            dut.strike(5, 0, "N8");
            dut.strike(5, 0, "");
            dut.strike(5, 0, "N1 N2 N3");
            dut.strike(16, 0, "N1");
            dut.strike(5, 8, "X3");
            check("strike_bad_rejected", dut.strike_rejects - rejects_start == 6,
                  $sformatf("%0d of 6 refused", dut.strike_rejects - rejects_start));
            check("strike_bad_no_upset", dut.node_levels(5, 0) === 9'b110101010,
                  $sformatf("nodes %b", dut.node_levels(5, 0)));
        end

        // a good single strike is taken
        begin
            rejects_start = dut.strike_rejects;
            dut.strike(0, 7, "X5");
            check("strike_single_taken", dut.strike_rejects == rejects_start, "a single-node strike was refused");
        end

        // a write cut short leaves the whole word unknown, never mixed
        WEN = 1; WADDR = 6; WDATA = 8'hFF;
        dut.word[6] = 8'h00;
        #1 WCLK = 1;
        #(t_wclk_wwl + t_write_settle / 2) WCLK = 0;
        WEN = 0;
        #2;
        check("write_cut_short_x", dut.word[6] === 8'hxx, $sformatf("word %b", dut.word[6]));

        $display("model checks: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
