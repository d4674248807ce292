//-----------------------------------------------------------------------
// vescar_rf16x8.sv : timed behavioural model of the register file
//-----------------------------------------------------------------------

`timescale 1ns/1ps

module vescar_rf16x8 #(
    // Stage times, ns, of the model bench at ss_hot (runs/model_ss_hot.txt),
    // written by benches/model_times_gen.tcl: edit the generator, not here

    // read path stages (architecture section 5)
    parameter real t_rclk_rwl     = 1.4059,  // RCLK input, register, predecode, read enable, NAND2, RWL driver
    parameter real t_rwl_so       = 1.1837,  // RBL discharge through 16 ports and the keeper, struck-read filter, SO
    parameter real t_so_rdata     = 0.2591,  // output latch to RDATA with its load

    // write path
    parameter real t_wclk_wwl     = 1.6915,  // WCLK input, register, predecode, write enable, WWL driver
    parameter real t_write_settle = 1.1101,  // WWL rise to all nine nodes in band

    // upset
    parameter real t_recovery     = 0.8779,  // strike onset to every node back in band, worst strike

    // end of the generated stage times

    // A read collides with a write of its word whose wordline fell less
    // than this before RCLK rise (ns): the model's wordline falls with
    // WCLK, the macro's a decoder delay later.
    parameter real t_collision_before = 1.000
) (
    input  logic       WCLK, WEN, input logic [3:0] WADDR, input logic [7:0] WDATA,
    input  logic       RCLK,      input logic [3:0] RADDR,
    output logic [7:0] RDATA);

    // Stored words; benches reach this array by name to inject faults
    logic [7:0] word [0:15];

    localparam real t_access = t_rclk_rwl + t_rwl_so + t_so_rdata;

    //-------------------------------------------------------------------
    // Port timing (VESCAR section 2, Ports and timing)
    //-------------------------------------------------------------------

    // minimums, ns
    localparam real t_wclk_high = 3.0;   // enable delay plus the write
    localparam real t_wclk_low  = 2.0;   // wordline off before new data reaches the bitlines
    localparam real t_rclk_high = 4.0;   // slowest read, a struck one included, before the latch closes
    localparam real t_rclk_low  = 2.0;   // PRE_N delay and the bitline precharge
    localparam real t_hold      = 0.4;   // inputs after their clock's rise

    // Times round to the 1 ps precision, so a width drawn at its limit
    // can come out a fraction of a picosecond short; half a step of
    // slack keeps it legal.
    localparam real t_slack     = 0.0005;
    localparam real t_never     = -1.0e9;

    // Violations of each name since time 0, for benches to read
    int wclk_high_count     = 0;  // WCLK high shorter than t_wclk_high
    int wclk_low_count      = 0;  // WCLK low shorter than t_wclk_low
    int rclk_high_count     = 0;  // RCLK high shorter than t_rclk_high
    int rclk_low_count      = 0;  // RCLK low shorter than t_rclk_low
    int write_hold_count    = 0;  // WEN, WADDR or WDATA moved within t_hold of WCLK rise
    int read_hold_count     = 0;  // RADDR moved within t_hold of RCLK rise
    int wclk_unknown_count  = 0;  // WCLK X or Z where a write may start or end
    int wen_unknown_count   = 0;  // WEN X or Z at WCLK rise
    int waddr_unknown_count = 0;  // WADDR X or Z at WCLK rise of a write
    int violation_count     = 0;  // all of the above

    function automatic logic shorter(input real width, input real minimum);
        return width < minimum - t_slack;
    endfunction

    function automatic void violation(input string name, input string detail);
        if      (name == "wclk_high")     wclk_high_count++;
        else if (name == "wclk_low")      wclk_low_count++;
        else if (name == "rclk_high")     rclk_high_count++;
        else if (name == "rclk_low")      rclk_low_count++;
        else if (name == "write_hold")    write_hold_count++;
        else if (name == "read_hold")     read_hold_count++;
        else if (name == "wclk_unknown")  wclk_unknown_count++;
        else if (name == "wen_unknown")   wen_unknown_count++;
        else if (name == "waddr_unknown") waddr_unknown_count++;
        else $fatal(1, "vescar_rf16x8: no violation named %s", name);
        violation_count++;
        $error("vescar_rf16x8 %s at %0.3f ns: %s", name, $realtime, detail);
    endfunction

    // Bits that differ, or are unknown in either value, become X
    function automatic logic [12:0] merged(input logic [12:0] first, input logic [12:0] second);
        logic [12:0] value;
        for (int b = 0; b < 13; b++) value[b] = (first[b] === second[b]) ? first[b] : 1'bx;
        return value;
    endfunction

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
    // stored value, as the read port must; the transistors still miss
    // that for N1 with N2 or N4, and for N2 with N4, struck late in a
    // read (upset_read_errors on the pending list). The task returns
    // after the recovery.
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
    // Collisions
    //-------------------------------------------------------------------

    // Last write wordline of each word
    real        wordline_rise [0:15];
    real        wordline_fall [0:15];
    logic [7:0] wordline_change [0:15];
    logic       wordline_high [0:15];

    // The read whose window is open, from RCLK rise to RCLK fall, while
    // the output latch passes SO
    logic       read_open;
    logic [3:0] read_address;
    logic [7:0] read_collision;
    logic       read_presented;

    initial begin
        for (int address = 0; address < 16; address++) begin
            wordline_rise[address]   = t_never;
            wordline_fall[address]   = t_never;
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

    function automatic logic may_match(input logic [3:0] a, input logic [3:0] address);
        for (int b = 0; b < 4; b++) begin
            if ((address[b] === 1'b0 || address[b] === 1'b1) && address[b] !== a[b]) return 1'b0;
        end
        return 1'b1;
    endfunction

    // Every word that ADDRESS may reach (all of them when it is unknown)
    // becomes X, and so do its bits in an open read of it.
    function automatic void lose(input logic [3:0] address);
        for (int a = 0; a < 16; a++) begin
            if (may_match(a[3:0], address)) begin
                word[a] = 'x;
                if (read_open && read_address === a[3:0]) collide(a, 8'hFF);
            end
        end
    endfunction

    //-------------------------------------------------------------------
    // Write port
    //-------------------------------------------------------------------

    // Clean edges of WCLK; widths are timed between clean edges only
    logic wclk_level   = 1'b0;
    real  wclk_rise_at = t_never;
    real  wclk_fall_at = t_never;

    // The write taken at the last clean rise
    logic       write_enable   = 1'b0;
    logic [3:0] write_address  = '0;
    logic [7:0] write_data     = '0;
    int         write_serial   = 0;     // counts clean rises
    logic       write_pending  = 1'b0;  // launched, neither landed nor lost
    logic       write_wordline = 1'b0;  // its wordline is up
    logic       write_held     = 1'b1;  // no hold violation yet in this cycle

    // Inputs as last seen, and before the changes of the last time step
    logic [12:0] inputs_seen      = 'x;
    logic [12:0] inputs_before    = 'x;
    real         inputs_change_at = t_never;

    // one write: wordline up after t_wclk_wwl, word set t_write_settle later
    task automatic write_flight(input int serial);
        logic [7:0] change;
        #(t_wclk_wwl);
        if (serial != write_serial || !write_pending) return;

        // wordline rises
        change = changing(word[write_address], write_data);
        wordline_rise[write_address]   = $realtime;
        wordline_high[write_address]   = 1'b1;
        wordline_change[write_address] = change;
        write_wordline                 = 1'b1;
        if (read_open && read_address === write_address) collide(write_address, change);

        // nodes settle
        #(t_write_settle);
        if (serial != write_serial || !write_pending) return;
        word[write_address] = write_data;
        write_pending       = 1'b0;
    endtask

    // wordline down with WCLK, or with an unknown WCLK
    function automatic void wordline_down();
        if (!write_wordline) return;
        wordline_high[write_address] = 1'b0;
        wordline_fall[write_address] = $realtime;
        write_wordline               = 1'b0;
    endfunction

    // Inputs that move within t_hold of the rise may be taken either way
    function automatic void write_hold(input logic [12:0] taken, input logic [12:0] inputs);
        if (write_held) violation("write_hold", "WEN, WADDR or WDATA moved within 0.4 ns of WCLK rise");
        write_held = 1'b0;
        {write_enable, write_address, write_data} = merged(taken, inputs);
        write_pending = 1'b0;
        if (write_enable !== 1'b0) lose(write_address);
    endfunction

    task automatic write_rise();
        logic       last_enable;
        logic [3:0] last_address;
        logic       spoilt;

        last_enable  = write_enable;
        last_address = write_address;
        {write_enable, write_address, write_data} = {WEN, WADDR, WDATA};
        write_serial++;
        write_pending = 1'b0;
        write_held    = 1'b1;
        spoilt        = 1'b0;

        // low time: the last write's wordline may meet the new data
        if (shorter($realtime - wclk_fall_at, t_wclk_low)) begin
            violation("wclk_low", $sformatf("WCLK low %0.3f ns, at least %0.1f", $realtime - wclk_fall_at, t_wclk_low));
            if (last_enable !== 1'b0) lose(last_address);
            spoilt = 1'b1;
        end
        wclk_rise_at = $realtime;

        // unknown enable, or unknown address of a write
        if (WEN !== 1'b0 && WEN !== 1'b1) begin
            violation("wen_unknown", $sformatf("WEN %b at WCLK rise", WEN));
            spoilt = 1'b1;
        end
        if (WEN !== 1'b0 && $isunknown(WADDR)) begin
            violation("waddr_unknown", $sformatf("WADDR %b at WCLK rise with WEN %b", WADDR, WEN));
            spoilt = 1'b1;
        end

        // inputs that moved in this time step, before the rise
        if (inputs_change_at == $realtime) begin
            write_hold(inputs_before, inputs_seen);
            spoilt = 1'b1;
        end

        // launch
        if (write_enable === 1'b0) return;
        if (spoilt) begin
            lose(write_address);
            return;
        end
        write_pending = 1'b1;
        fork
            write_flight(write_serial);
        join_none
    endtask

    task automatic write_fall();
        // a wordline cut short leaves the word unknown
        if (write_pending && write_wordline) lose(write_address);
        write_pending = 1'b0;
        wordline_down();

        if (shorter($realtime - wclk_rise_at, t_wclk_high)) begin
            violation("wclk_high", $sformatf("WCLK high %0.3f ns, at least %0.1f", $realtime - wclk_rise_at, t_wclk_high));
            if (write_enable !== 1'b0) lose(write_address);
        end
        wclk_fall_at = $realtime;
    endtask

    // An unknown WCLK may start a write with the inputs as they are, or
    // end the one under way; either loses the words it may reach. It is
    // counted once from entering X or Z to the next clean level.
    logic wclk_unknown_told = 1'b0;

    task automatic write_clock_unknown(input logic was_high);
        logic under_way;
        logic starting;
        under_way = was_high && write_pending;
        starting  = WEN !== 1'b0;
        if ((under_way || starting) && !wclk_unknown_told) begin
            violation("wclk_unknown", $sformatf("WCLK %b with WEN %b", WCLK, WEN));
            wclk_unknown_told = 1'b1;
        end
        if (under_way) lose(write_address);
        if (starting)  lose(WADDR);
        write_serial++;
        write_pending = 1'b0;
        wordline_down();
        wclk_rise_at = t_never;
        wclk_fall_at = t_never;
    endtask

    // Clocks start low
    always @(WCLK) begin
        if      (WCLK === 1'b1 && wclk_level === 1'b0) write_rise();
        else if (WCLK === 1'b0 && wclk_level === 1'b1) write_fall();
        else if ($isunknown(WCLK) && !$isunknown(wclk_level)) write_clock_unknown(wclk_level === 1'b1);
        else if (WCLK === 1'b1) write_clock_unknown(1'b0);
        if (!$isunknown(WCLK)) wclk_unknown_told = 1'b0;
        wclk_level = WCLK;
    end

    always @(WEN, WADDR, WDATA) begin
        if ($realtime != inputs_change_at) inputs_before = inputs_seen;
        inputs_seen      = {WEN, WADDR, WDATA};
        inputs_change_at = $realtime;
        if (wclk_level === 1'b1 && WCLK === 1'b1 && shorter($realtime - wclk_rise_at, t_hold)) begin
            write_hold({write_enable, write_address, write_data}, inputs_seen);
        end
    end

    //-------------------------------------------------------------------
    // Read port
    //-------------------------------------------------------------------

    // An unknown RCLK or RADDR makes RDATA X and loses nothing, so it is
    // not counted as a violation.

    // Clean edges of RCLK
    logic rclk_level   = 1'b0;
    real  rclk_rise_at = t_never;
    real  rclk_fall_at = t_never;

    int   read_count      = 0;
    logic read_lost       = 1'b0;   // RDATA of this read stays X
    logic read_held       = 1'b1;   // no hold violation yet in this read
    real  raddr_change_at = t_never;

    initial begin
        read_open      = 1'b0;
        read_presented = 1'b0;
        read_collision = '0;
        read_address   = 'x;
        RDATA          = 'x;
    end

    task automatic present(input int serial);
        #(t_access);
        if (serial != read_count || RCLK !== 1'b1 || read_lost) return;
        RDATA = $isunknown(read_address) ? 8'hxx : with_unknown(word[read_address], read_collision);
        read_presented = 1'b1;
    endtask

    function automatic void read_spoil();
        read_lost = 1'b1;
        RDATA     = 'x;
    endfunction

    // RDATA goes X at RCLK rise: the output latch reopens onto the
    // precharged sense output, so the old word is not held.
    task automatic read_rise();
        read_count++;
        read_address   = RADDR;
        read_presented = 1'b0;
        read_collision = '0;
        read_open      = 1'b1;
        read_lost      = 1'b0;
        read_held      = 1'b1;
        RDATA          = 'x;

        // low time and an address that moved at the rise
        if (shorter($realtime - rclk_fall_at, t_rclk_low)) begin
            violation("rclk_low", $sformatf("RCLK low %0.3f ns, at least %0.1f", $realtime - rclk_fall_at, t_rclk_low));
            read_spoil();
        end
        if (raddr_change_at == $realtime) begin
            violation("read_hold", "RADDR moved within 0.4 ns of RCLK rise");
            read_held = 1'b0;
            read_spoil();
        end
        rclk_rise_at = $realtime;

        // a write wordline high within t_collision_before of the rise
        if (!$isunknown(RADDR)) begin
            if (wordline_high[RADDR] ||
                ($realtime - wordline_fall[RADDR] <= t_collision_before &&
                 wordline_fall[RADDR] >= wordline_rise[RADDR])) begin
                read_collision = wordline_change[RADDR];
            end
        end

        fork
            present(read_count);
        join_none
    endtask

    // The output latch closes at RCLK fall
    task automatic read_fall();
        read_open = 1'b0;
        if (shorter($realtime - rclk_rise_at, t_rclk_high)) begin
            violation("rclk_high", $sformatf("RCLK high %0.3f ns, at least %0.1f", $realtime - rclk_rise_at, t_rclk_high));
            read_spoil();
        end
        rclk_fall_at = $realtime;
    endtask

    // Clocks start low
    always @(RCLK) begin
        if      (RCLK === 1'b1 && rclk_level === 1'b0) read_rise();
        else if (RCLK === 1'b0 && rclk_level === 1'b1) read_fall();
        else if ($isunknown(RCLK) || RCLK === 1'b1) begin
            read_open    = 1'b0;
            rclk_rise_at = t_never;
            rclk_fall_at = t_never;
            read_spoil();
        end
        rclk_level = RCLK;
    end

    always @(RADDR) begin
        raddr_change_at = $realtime;
        if (rclk_level === 1'b1 && RCLK === 1'b1 && shorter($realtime - rclk_rise_at, t_hold)) begin
            if (read_held) violation("read_hold", "RADDR moved within 0.4 ns of RCLK rise");
            read_held = 1'b0;
            read_spoil();
        end
    end

endmodule
