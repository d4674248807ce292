//-----------------------------------------------------------------------
// vescar_bist.sv : March C- self-test controller of the register file
//-----------------------------------------------------------------------

module vescar_bist (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       start,
    output logic       done,
    output logic       fail,
    output logic [3:0] fail_address,
    output logic [2:0] fail_bit,

    output logic       wclk,
    output logic       wen,
    output logic [3:0] waddr,
    output logic [7:0] wdata,
    output logic       rclk,
    output logic [3:0] raddr,
    input  logic [7:0] rdata
);

    //-------------------------------------------------------------------
    // March C- elements
    //-------------------------------------------------------------------

    typedef struct packed {
        logic       descending;
        logic       reads;
        logic       read_value;
        logic       writes;
        logic       write_value;
        logic [3:0] first;
        logic [3:0] last;
    } element_t;

    localparam logic [2:0] LAST_ELEMENT = 3'd5;

    function automatic element_t march_element(input logic [2:0] index);
        case (index)
            //                down  reads value writes value first  last
            3'd0:    return {1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 4'd0,  4'd15};  // up w0
            3'd1:    return {1'b0, 1'b1, 1'b0, 1'b1, 1'b1, 4'd0,  4'd15};  // up r0 w1
            3'd2:    return {1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 4'd0,  4'd15};  // up r1 w0
            3'd3:    return {1'b1, 1'b1, 1'b0, 1'b1, 1'b1, 4'd15, 4'd0};   // down r0 w1
            3'd4:    return {1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 4'd15, 4'd0};   // down r1 w0
            default: return {1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 4'd0,  4'd15};  // up r0
        endcase
    endfunction

    //-------------------------------------------------------------------
    // Slot phases
    //-------------------------------------------------------------------

    // One macro operation takes six system clocks. Address and data
    // change at the end of phase 0, the port clock is high in phases 2
    // to 4 and low in phases 5, 0 and 1, and RDATA is taken as RCLK
    // falls. At a 2.5 ns system clock that is 7.5 ns high and 7.5 ns low.
    localparam logic [2:0] PHASE_INPUTS  = 3'd0;
    localparam logic [2:0] PHASE_RISE    = 3'd1;
    localparam logic [2:0] PHASE_FALL    = 3'd4;
    localparam logic [2:0] PHASE_ADVANCE = 3'd5;

    //-------------------------------------------------------------------
    // Reset synchroniser
    //-------------------------------------------------------------------

    // Reset is asynchronous so that every output, WCLK and RCLK among
    // them, is defined while the system clock is stopped.

    logic [1:0] reset_pipe;
    logic       reset_sync_n;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) reset_pipe <= 2'b00;
        else          reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_sync_n = reset_pipe[1];

    //-------------------------------------------------------------------
    // Current operation
    //-------------------------------------------------------------------

    logic       running;
    logic [2:0] phase;
    logic       background;
    logic [2:0] element;
    logic [3:0] address;
    logic       writing;
    logic [1:0] start_sync;
    logic       start_previous;
    logic [3:0] port_address;
    logic [7:0] read_sample;

    element_t   opening;
    element_t   current;
    element_t   following;
    logic       operation_write;
    logic       operation_last;
    logic       operation_value;
    logic [7:0] pattern;
    logic [2:0] first_bit;

    assign opening         = march_element(3'd0);
    assign current         = march_element(element);
    assign following       = march_element(element + 3'd1);
    assign operation_write = writing | ~current.reads;
    assign operation_last  = operation_write | ~current.writes;
    assign operation_value = operation_write ? current.write_value : current.read_value;

    // Checkerboard: 55 on even words, AA on odd words, for a 0
    assign pattern = {8{operation_value}}
                   ^ (background ? (address[0] ? 8'hAA : 8'h55) : 8'h00);

    // Lowest bit read wrong. The compares are written as 'if equal, else'
    // on purpose: an unknown bit in simulation then counts as wrong.
    always_comb begin
        first_bit = 3'd0;
        for (int bit_index = 7; bit_index >= 0; bit_index--)
            if (read_sample[bit_index] == wdata[bit_index]) ;
            else first_bit = 3'(bit_index);
    end

    //-------------------------------------------------------------------
    // Sequencer
    //-------------------------------------------------------------------

    always_ff @(posedge clock or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            running        <= 1'b0;
            phase          <= PHASE_INPUTS;
            background     <= 1'b0;
            element        <= 3'd0;
            address        <= 4'd0;
            writing        <= 1'b0;
            start_sync     <= 2'b00;
            start_previous <= 1'b0;
            done           <= 1'b0;
            fail           <= 1'b0;
            fail_address   <= 4'd0;
            fail_bit       <= 3'd0;
            wclk           <= 1'b0;
            rclk           <= 1'b0;
            wen            <= 1'b0;
            port_address   <= 4'd0;
            wdata          <= 8'h00;
            read_sample    <= 8'h00;
        end else begin
            // start passes two flip-flops, so that it may come from
            // another clock domain and stays out of the sequencer's paths.
            start_sync     <= {start_sync[0], start};
            start_previous <= start_sync[1];

            // Start on a rising edge of start
            if (!running) begin
                if (start_sync[1] && !start_previous) begin
                    running      <= 1'b1;
                    phase        <= PHASE_INPUTS;
                    background   <= 1'b0;
                    element      <= 3'd0;
                    address      <= opening.first;
                    writing      <= 1'b0;
                    done         <= 1'b0;
                    fail         <= 1'b0;
                    fail_address <= 4'd0;
                    fail_bit     <= 3'd0;
                end
            end else begin
                phase <= (phase == PHASE_ADVANCE) ? PHASE_INPUTS : phase + 3'd1;

                case (phase)
                    // Macro inputs while both clocks are low
                    PHASE_INPUTS: begin
                        port_address <= address;
                        wdata        <= pattern;
                        wen          <= operation_write;
                    end

                    // Port clock rise
                    PHASE_RISE: begin
                        wclk <= operation_write;
                        rclk <= ~operation_write;
                    end

                    // Port clock fall and read capture
                    PHASE_FALL: begin
                        wclk <= 1'b0;
                        rclk <= 1'b0;
                        if (rclk) read_sample <= rdata;
                    end

                    // Read check, then the next operation
                    PHASE_ADVANCE: begin
                        if (operation_write || read_sample == wdata) begin
                            if (!operation_last) begin
                                writing <= 1'b1;
                            end else begin
                                writing <= 1'b0;
                                if (address != current.last) begin
                                    address <= current.descending ? address - 4'd1 : address + 4'd1;
                                end else if (element != LAST_ELEMENT) begin
                                    element <= element + 3'd1;
                                    address <= following.first;
                                end else if (!background) begin
                                    background <= 1'b1;
                                    element    <= 3'd0;
                                    address    <= opening.first;
                                end else begin
                                    running <= 1'b0;
                                    done    <= 1'b1;
                                end
                            end
                        end else begin
                            running      <= 1'b0;
                            done         <= 1'b1;
                            fail         <= 1'b1;
                            fail_address <= address;
                            fail_bit     <= first_bit;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    assign waddr = port_address;
    assign raddr = port_address;

endmodule
