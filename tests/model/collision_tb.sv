//-----------------------------------------------------------------------
// collision_tb.sv : the model under the collision bench's stimulus
//-----------------------------------------------------------------------

`timescale 1ns/1ps

// Same clocks as benches/collision.sp: word 15 read at every RCLK rise
// (1, 7, ... 37 ns, high 4 ns), writes of FF and then 00 to it with their
// WCLK rise at +offset from the reads at 7 and 25 ns, WCLK high 3 ns.
// Prints each read as the reader's flip-flop takes it, 0.1 ns before the
// next RCLK rise.
module collision_tb;

    // Stage times, set by tests/collision_model.test for each corner
    parameter real t_rclk_rwl     = 1.0;
    parameter real t_rwl_so       = 1.0;
    parameter real t_so_rdata     = 1.0;
    parameter real t_wclk_wwl     = 1.0;
    parameter real t_write_settle = 1.0;

    localparam real period     = 6.0;
    localparam real rclk_rise  = 1.0;
    localparam real rclk_high  = 4.0;
    localparam real wclk_high  = 3.0;
    localparam int  reads      = 7;

    logic       WCLK = 0, WEN = 1, RCLK = 0;
    logic [3:0] WADDR = 4'd15, RADDR = 4'd15;
    logic [7:0] WDATA = 8'hFF;
    logic [7:0] RDATA;
    real        offset;

    vescar_rf16x8 #(
        .t_rclk_rwl     (t_rclk_rwl),
        .t_rwl_so       (t_rwl_so),
        .t_so_rdata     (t_so_rdata),
        .t_wclk_wwl     (t_wclk_wwl),
        .t_write_settle (t_write_settle)
    ) dut (.*);

    // The transistor bench starts with every word at 00 (.ic).
    initial #0.001 dut.word[15] = 8'h00;

    // read clock
    initial begin
        for (int index = 0; index < reads; index++) begin
            #(index * period + rclk_rise - $realtime) RCLK = 1;
            #(rclk_high) RCLK = 0;
        end
    end

    // write clock and data, shifted by the offset
    initial begin
        if (!$value$plusargs("offset=%f", offset)) begin
            $display("ERROR no +offset=NS");
            $finish;
        end
        fork
            begin
                #(7.0 + offset) WCLK = 1;
                #(wclk_high)    WCLK = 0;
                #(25.0 + offset - $realtime) WCLK = 1;
                #(wclk_high)    WCLK = 0;
            end
            begin
                #(16.0 + offset) WDATA = 8'h00;
            end
        join
    end

    // samples
    initial begin
        for (int index = 0; index < reads; index++) begin
            #(index * period + rclk_rise + period - 0.1 - $realtime);
            $display("READ %0d %b", index, RDATA);
        end
        $finish;
    end

endmodule
