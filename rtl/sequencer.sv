// Start-up sequencer
`timescale 1ns/1ps

module sequencer #(
    // rows calibrated after reset; a bench may calibrate fewer to reach readout sooner
    parameter int CAL_ROWS = 16,
    // slices of an array, each with its own generator lines; one column has no cross pass
    parameter int COLUMNS = 1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        read,
    input  logic        cross_request,
    output logic [15:0] sel,
    output logic [15:0] sel_b,
    output logic [15:0] cal,
    output logic [15:0] cal_b,
    output logic [COLUMNS-1:0] hi,
    output logic [COLUMNS-1:0] hi_b,
    output logic        sh,
    output logic        sh_b,
    output logic [COLUMNS-1:0] park,
    output logic [COLUMNS-1:0] park_b,
    output logic [1:0]  ref_sel,
    output logic [1:0]  ref_sel_b,
    output logic        strobe,
    output logic        cal_done,
    output logic [4:0]  row,
    output logic [COLUMNS-1:0] xsel,
    output logic [COLUMNS-1:0] xsel_b,
    output logic        xref_sel,
    output logic        xref_sel_b,
    output logic        cross_done,
    output logic [3:0]  column
);

    // Clocks within a calibration row
    localparam int HI_WAIT = 32;
    localparam int HI_STROBES = 32;
    localparam int HI_PERIOD = 2;
    localparam int LO_WAIT = 200;
    localparam int LO_STROBES = 32;
    localparam int LO_PERIOD = 4;
    localparam int HI_END = HI_WAIT + HI_STROBES * HI_PERIOD;
    localparam int LO_START = HI_END + LO_WAIT;
    localparam int ROW_CLOCKS = LO_START + LO_STROBES * LO_PERIOD;

    // Readout slots
    localparam int SLOT_CLOCKS = 4;
    localparam int FRAME_SLOTS = 18;

    // Rows after the sixteen pixel rows, and the reference pixel's row code
    localparam int HI_REFERENCE_ROW = 16;
    localparam int LO_REFERENCE_ROW = 17;
    localparam int XREF_ROW = 18;

    // Clocks within the reference phase
    // The 1 nA reference row starves during every 1 nA point and takes about 40 us to recover,
    // which the wait covers. The rows are then read in pairs of readout slots, because selecting
    // the 1 nA row kicks its node and the baseline must see the same kick as a frame.
    localparam int REFERENCE_WAIT = 160;
    localparam int REFERENCE_PAIRS = 32;
    localparam int REFERENCE_SLOTS = 2 * REFERENCE_PAIRS;
    localparam int REFERENCE_CLOCKS = REFERENCE_WAIT + REFERENCE_SLOTS * SLOT_CLOCKS + 1;

    // Cross pass: one turn a slice on the reference pixel, timed as a calibration row, then the
    // wait that lets every slice's reference rows recover before frames resume
    localparam int TURN_CLOCKS = ROW_CLOCKS;
    localparam int CROSS_WAIT = REFERENCE_WAIT;
    localparam logic CROSS_PASS = COLUMNS > 1;

    typedef enum logic [2:0] {
        START,
        CALIBRATE,
        REFERENCE,
        IDLE,
        SCAN,
        CROSS,
        CROSS_WAIT_ROWS
    } state_t;

    logic [1:0] reset_sync;
    logic       reset_local_n;

    state_t     state, state_next;
    logic [8:0] tick, tick_next;
    logic [8:0] reference_tick, reference_tick_next;
    logic [4:0] row_count, row_next;
    logic       first_slot, first_slot_next;
    logic [3:0] turn, turn_next;
    logic       cross_last, request;
    logic       pending, pending_next, cross_done_next;

    logic [15:0] sel_next, cal_next;
    logic [1:0]  ref_sel_next;
    logic        hi_next, sh_next, strobe_next, done_next;
    logic        turn_on, xref_sel_next;
    logic [COLUMNS-1:0] turn_select, hi_lines_next, park_next, xsel_next;
    logic [3:0]  column_out_next;
    logic [4:0]  row_out_next, previous_row, select_row;
    logic        select_on;
    logic        odd_clock, fourth_clock;
    logic [8:0]  reference_select;
    logic        reference_lo_slot, reference_strobe_clock;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_local_n = reset_sync[1];

    // Take a rising edge of cross_request as one request; an array of one column has no pass
    assign request = CROSS_PASS && cross_request && !cross_last;
    assign odd_clock = tick_next[0];
    assign fourth_clock = &tick_next[1:0];

    // Count the reference slots a clock late, so that each strobe clock keeps the row before
    assign reference_select = reference_tick_next - 9'(REFERENCE_WAIT + 1);
    assign reference_lo_slot = reference_select[2];
    assign reference_strobe_clock = &reference_select[1:0];
    assign previous_row = row_next == '0 ? 5'(FRAME_SLOTS - 1) : row_next - 5'd1;

    // Step the row, reference and slot counters
    always_comb begin
        state_next = state;
        tick_next = tick;
        reference_tick_next = reference_tick;
        row_next = row_count;
        first_slot_next = first_slot;
        turn_next = turn;
        pending_next = pending || request;
        cross_done_next = cross_done && !request;

        case (state)
            // A bench without pixel rows goes straight to the reference phase
            START: begin
                tick_next = '0;
                row_next = '0;
                if (CAL_ROWS == 0) begin
                    state_next = REFERENCE;
                    reference_tick_next = '0;
                end else begin
                    state_next = CALIBRATE;
                end
            end

            CALIBRATE: begin
                if (tick == 9'(ROW_CLOCKS - 1)) begin
                    tick_next = '0;
                    if (row_count == 5'(CAL_ROWS - 1)) begin
                        state_next = REFERENCE;
                        reference_tick_next = '0;
                    end else begin
                        row_next = row_count + 5'd1;
                    end
                end else begin
                    tick_next = tick + 9'd1;
                end
            end

            REFERENCE: begin
                if (reference_tick == 9'(REFERENCE_CLOCKS - 1))
                    state_next = IDLE;
                else
                    reference_tick_next = reference_tick + 9'd1;
            end

            // read and cross_request have no synchroniser and must come from the clk domain.
            // A request on the clock that read rises is still taken in IDLE, so it holds off the
            // frame and the pass starts on the next clock.
            IDLE: begin
                if (pending) begin
                    state_next = CROSS;
                    tick_next = '0;
                    turn_next = '0;
                    pending_next = 1'b0;
                end else if (read && !request) begin
                    state_next = SCAN;
                    tick_next = '0;
                    row_next = '0;
                    first_slot_next = 1'b1;
                end
            end

            // A pending pass waits for the clock that strobes the last slot of the frame.
            SCAN: begin
                if (!read) begin
                    state_next = IDLE;
                end else if (pending && row_count == '0 && tick == '0 && !first_slot) begin
                    state_next = CROSS;
                    tick_next = '0;
                    turn_next = '0;
                    pending_next = 1'b0;
                end else if (tick == 9'(SLOT_CLOCKS - 1)) begin
                    tick_next = '0;
                    if (row_count == 5'(FRAME_SLOTS - 1))
                        row_next = '0;
                    else
                        row_next = row_count + 5'd1;
                    first_slot_next = 1'b0;
                end else begin
                    tick_next = tick + 9'd1;
                end
            end

            // A request during the pass is served by the pass that runs.
            CROSS: begin
                pending_next = 1'b0;
                if (tick == 9'(TURN_CLOCKS - 1)) begin
                    tick_next = '0;
                    if (turn == 4'(COLUMNS - 1))
                        state_next = CROSS_WAIT_ROWS;
                    else
                        turn_next = turn + 4'd1;
                end else begin
                    tick_next = tick + 9'd1;
                end
            end

            // Resume frames from row 0
            CROSS_WAIT_ROWS: begin
                pending_next = 1'b0;
                if (tick == 9'(CROSS_WAIT - 1)) begin
                    cross_done_next = 1'b1;
                    tick_next = '0;
                    row_next = '0;
                    first_slot_next = 1'b1;
                    if (read)
                        state_next = SCAN;
                    else
                        state_next = IDLE;
                end else begin
                    tick_next = tick + 9'd1;
                end
            end

            default: state_next = START;
        endcase
    end

    // Decode the outputs of the next clock
    always_comb begin
        cal_next = '0;
        hi_next = 1'b1;
        strobe_next = 1'b0;
        done_next = 1'b0;
        row_out_next = row;
        column_out_next = column;
        select_on = 1'b0;
        select_row = row_next;
        turn_on = 1'b0;

        case (state_next)
            CALIBRATE: begin
                select_on = 1'b1;
                cal_next = 16'd1 << row_next;
                if (tick_next < 9'(HI_END)) begin
                    strobe_next = tick_next >= 9'(HI_WAIT) && odd_clock;
                end else begin
                    hi_next = 1'b0;
                    strobe_next = tick_next >= 9'(LO_START) && fourth_clock;
                end
            end

            // One slice's generator into the reference pixel, timed as a calibration row
            CROSS: begin
                done_next = 1'b1;
                turn_on = 1'b1;
                select_row = 5'(XREF_ROW);
                if (tick_next < 9'(HI_END)) begin
                    strobe_next = tick_next >= 9'(HI_WAIT) && odd_clock;
                end else begin
                    hi_next = 1'b0;
                    strobe_next = tick_next >= 9'(LO_START) && fourth_clock;
                end
            end

            CROSS_WAIT_ROWS: done_next = 1'b1;

            // Wait on the 100 nA row, then pairs of slots, 100 nA row first
            REFERENCE: begin
                select_on = 1'b1;
                select_row = 5'(HI_REFERENCE_ROW);
                if (reference_tick_next > 9'(REFERENCE_WAIT)) begin
                    select_row = reference_lo_slot ? 5'(LO_REFERENCE_ROW) : 5'(HI_REFERENCE_ROW);
                    strobe_next = reference_strobe_clock;
                end
            end

            IDLE: done_next = 1'b1;

            // The first clock of a slot holds and strobes the row selected before, which stays
            // selected through the hold so that the column cannot move before the switch opens.
            SCAN: begin
                done_next = 1'b1;
                strobe_next = tick_next == '0 && !first_slot_next;
                select_on = tick_next != '0 || strobe_next;
                if (tick_next == '0)
                    select_row = previous_row;
            end

            default: ;
        endcase

        if (strobe_next) begin
            row_out_next = select_row;
            column_out_next = turn_on ? turn_next : 4'd0;
        end

        // Select a pixel row or one of the two reference rows
        {ref_sel_next, sel_next} = select_on ? 18'd1 << select_row : '0;

        // Steer the turn's slice alone; every other slice keeps its reference rows fed
        turn_select = turn_on ? COLUMNS'(1) << turn_next : '0;
        hi_lines_next = hi_next ? '1 : turn_on ? ~turn_select : '0;
        park_next = cal_next == '0 ? ~turn_select : '0;
        xsel_next = turn_select;
        xref_sel_next = turn_on;

        sh_next = !strobe_next;
    end

    // Register state and outputs
    always_ff @(posedge clk or negedge reset_local_n) begin
        if (!reset_local_n) begin
            state <= START;
            tick <= '0;
            reference_tick <= '0;
            row_count <= '0;
            first_slot <= 1'b0;
            turn <= '0;
            cross_last <= 1'b0;
            pending <= 1'b0;
            cross_done <= 1'b0;
            xsel <= '0;
            xsel_b <= '1;
            xref_sel <= 1'b0;
            xref_sel_b <= 1'b1;
            column <= '0;
            sel <= '0;
            sel_b <= '1;
            cal <= '0;
            cal_b <= '1;
            hi <= '1;
            hi_b <= '0;
            sh <= 1'b1;
            sh_b <= 1'b0;
            park <= '1;
            park_b <= '0;
            ref_sel <= '0;
            ref_sel_b <= '1;
            strobe <= 1'b0;
            cal_done <= 1'b0;
            row <= '0;
        end else begin
            state <= state_next;
            tick <= tick_next;
            reference_tick <= reference_tick_next;
            row_count <= row_next;
            first_slot <= first_slot_next;
            turn <= turn_next;
            cross_last <= cross_request;
            pending <= pending_next;
            cross_done <= cross_done_next;
            xsel <= xsel_next;
            xsel_b <= ~xsel_next;
            xref_sel <= xref_sel_next;
            xref_sel_b <= !xref_sel_next;
            column <= column_out_next;
            sel <= sel_next;
            sel_b <= ~sel_next;
            cal <= cal_next;
            cal_b <= ~cal_next;
            hi <= hi_lines_next;
            hi_b <= ~hi_lines_next;
            sh <= sh_next;
            sh_b <= !sh_next;
            park <= park_next;
            park_b <= ~park_next;
            ref_sel <= ref_sel_next;
            ref_sel_b <= ~ref_sel_next;
            strobe <= strobe_next;
            cal_done <= done_next;
            row <= row_out_next;
        end
    end

endmodule
