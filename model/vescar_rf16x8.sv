//-----------------------------------------------------------------------
// vescar_rf16x8.sv : timed behavioural model of the register file
//-----------------------------------------------------------------------

`timescale 1ns/1ps

module vescar_rf16x8 #(
    // Defaults: the ss_hot figures of benches/model.tcl
    // (signoff sim signoff/vescar.toml model --corner ss_hot).

    // read path stages (architecture section 5), ns
    parameter real t_rclk_rwl         = 1.386,  // RCLK input, register, predecode, read enable, NAND2, RWL driver
    parameter real t_rwl_so           = 1.219,  // RBL discharge through 16 ports and the keeper, struck-read filter, SO
    parameter real t_so_rdata         = 0.259,  // output latch to RDATA with its load

    // write path, ns
    parameter real t_wclk_wwl         = 1.595,  // WCLK input, register, predecode, write enable, WWL driver
    parameter real t_write_settle     = 0.850,  // WWL rise to all nine nodes in band

    // upset, ns
    parameter real t_recovery         = 1.284,  // strike onset to every node back in band, worst strike

    // collision window around RCLK rise, ns; the whole read evaluation
    // until a transistor sweep of a same-word write sets them
    parameter real t_collision_before = 1.000,
    parameter real t_collision_after  = 4.000
) (
    input  logic       WCLK, WEN, input logic [3:0] WADDR, input logic [7:0] WDATA,
    input  logic       RCLK,      input logic [3:0] RADDR,
    output logic [7:0] RDATA);

    // Stored words; benches reach this array by name to inject faults
    logic [7:0] word [0:15];

    localparam real t_access = t_rclk_rwl + t_rwl_so + t_so_rdata;
    localparam real t_write  = t_wclk_wwl + t_write_settle;

    //-------------------------------------------------------------------
    // Bit cell nodes
    //-------------------------------------------------------------------

    // Node order in every mask: N1..N7 on bits 0..6, X3 on 7, X5 on 8.
    localparam int NODES = 9;

    // Nodes that a strike holds wrong, per bit
    logic [NODES-1:0] upset [0:15][0:7];

    // Strike calls refused for bad arguments
    int strike_rejects;

    // Levels of the nine nodes of one bit: a on N2, N4, N6, X3, X5
    function automatic logic [NODES-1:0] node_levels(input int address, input int column);
        logic a;
        a = word[address][column];
        return {a, a, ~a, a, ~a, a, ~a, a, ~a} ^ upset[address][column];
    endfunction

    function automatic int node_index(input string name);
        string names [NODES] = '{"N1", "N2", "N3", "N4", "N5", "N6", "N7", "X3", "X5"};
        for (int i = 0; i < NODES; i++) if (name == names[i]) return i;
        return -1;
    endfunction

    // Strike one or two nodes of a bit, such as strike(15, 7, "N5 N7"). The
    // nodes are wrong for t_recovery and then restored. RDATA keeps the
    // stored value, because N1, the read node, is restored within the
    // read's filter time by design. The task returns after the recovery.
    task automatic strike(input int address, input int column, input string nodes);
        logic [NODES-1:0] mask;
        string            name;
        int               count;
        int               index;
        byte              c;

        // node names from the list
        mask  = '0;
        count = 0;
        name  = "";
        for (int i = 0; i <= nodes.len(); i++) begin
            c = (i == nodes.len()) ? " " : nodes[i];
            if (c != " ") begin
                name = {name, string'(c)};
                continue;
            end
            if (name == "") continue;
            index = node_index(name);
            if (index < 0 || mask[index]) begin
                $error("strike: '%s' is not one node of N1..N7, X3, X5 named once", name);
                strike_rejects++;
                return;
            end
            mask[index] = 1'b1;
            count++;
            name = "";
        end

        // argument checks
        if (count < 1 || count > 2) begin
            $error("strike: %0d nodes given, one or two expected", count);
            strike_rejects++;
            return;
        end
        if (address < 0 || address > 15 || column < 0 || column > 7) begin
            $error("strike: no bit at word %0d column %0d", address, column);
            strike_rejects++;
            return;
        end

        // nodes wrong, then restored
        upset[address][column] = upset[address][column] | mask;
        #(t_recovery);
        upset[address][column] = upset[address][column] & ~mask;
    endtask

    initial begin
        strike_rejects = 0;
        for (int address = 0; address < 16; address++) begin
            word[address] = 'x;
            for (int column = 0; column < 8; column++) upset[address][column] = '0;
        end
    end

    //-------------------------------------------------------------------
    // Write port
    //-------------------------------------------------------------------

    // Last write wordline of each word, for collisions
    real        wordline_rise [0:15];
    real        wordline_fall [0:15];
    logic [7:0] wordline_change [0:15];
    logic       wordline_high [0:15];

    // Read in its collision window, from the read port
    logic       read_open;
    logic [3:0] read_address;
    logic [7:0] read_collision;
    logic       read_presented;

    initial begin
        for (int address = 0; address < 16; address++) begin
            wordline_rise[address]   = -1.0e9;
            wordline_fall[address]   = -1.0e9;
            wordline_change[address] = '0;
            wordline_high[address]   = 1'b0;
        end
    end

    // Bits that change, or may: any X counts as a change
    function automatic logic [7:0] changing(input logic [7:0] old_value, input logic [7:0] new_value);
        logic [7:0] mask;
        for (int b = 0; b < 8; b++) begin
            mask[b] = !(old_value[b] === new_value[b] && (old_value[b] === 1'b0 || old_value[b] === 1'b1));
        end
        return mask;
    endfunction

    function automatic logic [7:0] with_unknown(input logic [7:0] value, input logic [7:0] mask);
        for (int b = 0; b < 8; b++) if (mask[b]) value[b] = 1'bx;
        return value;
    endfunction

    // A write that the read of the same word overlaps: its changing bits go X
    function automatic void collide(input int address, input logic [7:0] change);
        read_collision = read_collision | change;
        if (read_presented) RDATA = with_unknown(RDATA, change);
    endfunction

    task automatic write(input logic enable, input logic [3:0] address, input logic [7:0] data);
        logic [7:0] change;
        #(t_wclk_wwl);
        if (WCLK !== 1'b1) return;  // enable never rose

        // enable or address unknown: every word it may reach is lost
        if (enable !== 1'b1 || $isunknown(address)) begin
            for (int a = 0; a < 16; a++) begin
                if (may_match(a[3:0], address)) word[a] = 'x;
            end
            return;
        end

        // wordline rises
        change = changing(word[address], data);
        wordline_rise[address]   = $realtime;
        wordline_high[address]   = 1'b1;
        wordline_change[address] = change;
        if (read_open && read_address === address) collide(address, change);

        // nodes settle; a wordline cut short leaves the word unknown
        fork
            begin
                #(t_write_settle);
                word[address] = wordline_high[address] ? data : 8'hxx;
            end
            begin
                wait (WCLK !== 1'b1);
                wordline_high[address] = 1'b0;
                wordline_fall[address] = $realtime;
            end
        join
    endtask

    function automatic logic may_match(input logic [3:0] a, input logic [3:0] address);
        for (int b = 0; b < 4; b++) begin
            if ((address[b] === 1'b0 || address[b] === 1'b1) && address[b] !== a[b]) return 1'b0;
        end
        return 1'b1;
    endfunction

    always @(posedge WCLK) begin
        if (WEN !== 1'b0) begin
            fork
                write(WEN, WADDR, WDATA);
            join_none
        end
    end

    //-------------------------------------------------------------------
    // Read port
    //-------------------------------------------------------------------

    int read_count;

    initial begin
        read_count     = 0;
        read_open      = 1'b0;
        read_presented = 1'b0;
        read_collision = '0;
        read_address   = 'x;
        RDATA          = 'x;
    end

    task automatic present(input int serial, input logic [3:0] address);
        #(t_access);
        if (serial != read_count || RCLK !== 1'b1) return;
        RDATA = $isunknown(address) ? 8'hxx : with_unknown(word[address], read_collision);
        read_presented = 1'b1;
    endtask

    task automatic close_window(input int serial);
        #(t_collision_after);
        if (serial == read_count) read_open = 1'b0;
    endtask

    // RDATA goes X at RCLK rise: the output latch reopens onto the
    // precharged sense output, so the old word is not held.
    always @(posedge RCLK) begin
        read_count++;
        read_address   = RADDR;
        read_presented = 1'b0;
        read_collision = '0;
        read_open      = 1'b1;
        RDATA          = 'x;

        // a write wordline high within t_collision_before of the rise
        if (!$isunknown(RADDR)) begin
            if (wordline_high[RADDR] ||
                ($realtime - wordline_fall[RADDR] <= t_collision_before &&
                 wordline_fall[RADDR] >= wordline_rise[RADDR])) begin
                read_collision = wordline_change[RADDR];
            end
        end

        fork
            present(read_count, RADDR);
            close_window(read_count);
        join_none
    end

endmodule
