//-----------------------------------------------------------------------
// model_read.sv : the timed model under a transistor bench's stimulus
//-----------------------------------------------------------------------

// benches/model.tcl writes the stimulus from a deck's PWL sources and
// initial conditions, one event a line: "TIME_NS NAME INDEX VALUE", with
// NAME a macro input (INDEX its bit), WORD (INDEX = row * 8 + column) or
// STOP. The trace holds RCLK and RDATA, a row a time step, times in s.

`timescale 1ns/1ps

module model_read #(
    parameter real t_rclk_rwl     = 1.0,
    parameter real t_rwl_so       = 1.0,
    parameter real t_so_rdata     = 1.0,
    parameter real t_wclk_wwl     = 1.0,
    parameter real t_write_settle = 1.0,
    parameter real t_recovery     = 1.0
);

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
    ) macro (.*);

    // ---------------------------------------------------------------- trace

    int  trace;
    real last_row = -1.0;
    real seconds;

    // $fstrobe takes plain signals only
    wire rdata0 = RDATA[0], rdata1 = RDATA[1], rdata2 = RDATA[2], rdata3 = RDATA[3];
    wire rdata4 = RDATA[4], rdata5 = RDATA[5], rdata6 = RDATA[6], rdata7 = RDATA[7];

    // one row a time step, with the levels at its end
    task automatic row;
        if ($realtime != last_row) begin
            last_row = $realtime;
            seconds  = $realtime * 1e-9;
            $fstrobe(trace, "%e %b %b %b %b %b %b %b %b %b", seconds, RCLK,
                     rdata0, rdata1, rdata2, rdata3, rdata4, rdata5, rdata6, rdata7);
        end
    endtask

    always @(RCLK, RDATA) row();

    // ---------------------------------------------------------------- stimulus

    int    stimulus;
    string stimulus_path;
    string trace_path;
    real   at;
    string name;
    int    index;
    int    value;
    int    fields;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("trace=%s", trace_path)) begin
            $fatal(1, "model_read: +stimulus=FILE and +trace=FILE are required");
        end
        stimulus = $fopen(stimulus_path, "r");
        trace    = $fopen(trace_path, "w");
        if (stimulus == 0 || trace == 0) begin
            $fatal(1, "model_read: cannot open %s or %s", stimulus_path, trace_path);
        end
        $fdisplay(trace, "time rclk rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7");
        row();

        forever begin
            fields = $fscanf(stimulus, "%f %s %d %d\n", at, name, index, value);
            if (fields != 4) $fatal(1, "model_read: a stimulus line has %0d fields, not 4", fields);
            if (at < $realtime) $fatal(1, "model_read: event at %f ns is in the past", at);
            #(at - $realtime);
            if      (name == "WCLK")  WCLK         = value;
            else if (name == "WEN")   WEN          = value;
            else if (name == "RCLK")  RCLK         = value;
            else if (name == "WADDR") WADDR[index] = value;
            else if (name == "WDATA") WDATA[index] = value;
            else if (name == "RADDR") RADDR[index] = value;
            else if (name == "WORD")  macro.word[index / 8][index % 8] = value;
            else if (name == "STOP") begin
                // a last row at the stop time, written at the end of its step
                row();
                #0.001 $fclose(trace);
                $display("model_read: %0d port timing violations", macro.violation_count);
                $display("model_read: done at %0.3f ns", $realtime);
                $finish;
            end
            else $fatal(1, "model_read: unknown stimulus name %s", name);
        end
    end

endmodule
