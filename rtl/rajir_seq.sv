// Rajir sequencer
`timescale 1ns / 1ps

module rajir_seq #(
    parameter int SLOT_STEPS   = 8320,
    parameter int SEARCH_MID   = 360,
    parameter int ACQ_LEAD     = 16,
    parameter int OTA_LEAD     = 16,
    parameter int SETTLE_STEPS = 280,
    parameter int XFER_DWELL   = 8,
    parameter int ACQ_LATENCY  = 25,
    parameter int INTEG_STEPS  = 160,
    parameter int CONV_LEAD    = 8,
    parameter int RECENTRE     = 4,
    parameter int SEARCH_STEP  = 56,
    parameter int ACQ_TAIL     = 64
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        cal,
    input  logic        run,
    input  logic [1:0]  ibsec_in,
    input  logic [31:0] pedestal,
    input  logic        win,
    input  logic        slow_search,
    input  logic [9:0]  conv_lo,
    input  logic [9:0]  conv_hi,
    input  logic [9:0]  under_lim,
    input  logic [15:0] pixel_mask,
    input  logic        load,
    input  logic [3:0]  load_pixel,
    input  logic [11:0] load_code,

    input  logic        acq,
    input  logic        cmp,

    output logic [15:0] sel,
    output logic [3:0]  ibsec,
    output logic        ota_en,
    output logic        acq_en,
    output logic        phi_b,
    output logic        int_rst,
    output logic        int_en,
    output logic        cmp_en,

    output logic [11:0] count,
    output logic        ramp_sel,

    output logic [9:0]  code,
    output logic        code_valid,
    output logic [3:0]  pixel,
    output logic        miss,
    output logic        over,
    output logic        under,
    output logic        search_req,
    output logic        frame_start
);

    typedef enum logic [3:0] {
        IDLE, START, SEARCH, XFER, SETTLE, INTEG, CONV, DONE
    } phase_t;

    localparam int CODES = 64;
    localparam int TOP_CENTRE = 4096 - CODES / 2;

    // Per-pixel state
    logic [11:0] bias_code [16];
    logic [1:0]  bias_sec  [16];
    logic [15:0] bias_valid;

    phase_t      phase;
    logic [13:0] slot_step;
    logic [12:0] step;
    logic [1:0]  sec_slot;
    logic [12:0] target;
    logic [11:0] win_lo;
    logic        first_sample;
    logic        found;
    logic        stepped_miss;

    // Synchronisers and the count they lag
    logic [1:0]  acq_sync, cmp_sync;
    logic [11:0] count_d1, count_d2;
    logic        sample, sample_d1, sample_d2;
    logic        phi_b_q;

    // Window geometry
    logic [12:0] win_steps;
    logic [12:0] win_start;
    assign win_steps = slow_search ? 13'd128 : 13'd64;
    assign win_start = slow_search ? 13'(SEARCH_MID - 64) : 13'(SEARCH_MID - 32);

    // Steps of the search whose count is sampled
    logic        in_window;
    assign in_window = (step >= win_start) && (step < win_start + win_steps);

    // Steps after the window in which a late decision still counts, the count resting on
    // the window's last code
    logic        in_tail;
    assign in_tail = (step >= win_start + win_steps) &&
                     (step < win_start + win_steps + 13'(ACQ_TAIL));

    // Next enabled pixel, wrapping at the end of the frame
    logic [3:0]  next_pixel;
    logic        next_wraps;
    always_comb begin
        next_pixel = pixel;
        next_wraps = 1'b1;
        for (int offset = 15; offset >= 1; offset--) begin
            if (pixel_mask[4'(pixel + 4'(offset))]) begin
                next_pixel = 4'(pixel + 4'(offset));
                next_wraps = (32'(pixel) + offset) > 15;
            end
        end
        if (!win) begin
            next_pixel = 4'(pixel + 4'd1);
            next_wraps = (pixel == 4'd15);
        end
    end

    // Search request: an enabled pixel without a code for this section
    always_comb begin
        search_req = 1'b0;
        for (int index = 0; index < 16; index++)
            if (pixel_mask[index] && !(bias_valid[index] && bias_sec[index] == ibsec_in))
                search_req = 1'b1;
    end

    // Search window step to code
    logic [12:0] win_index;
    logic [11:0] win_code;
    assign win_index = step - win_start;
    assign win_code = win_lo + (slow_search ? 12'(win_index[12:1]) : 12'(win_index));

    // A decision so far in this search, counting the one judged in this step
    logic        decided;
    assign decided = found || (sample_d2 && acq_sync[1]);

    // Next window up; windows overlap by CODES - SEARCH_STEP codes, so a trip on a boundary
    // is crossed by both
    logic [12:0] step_up;
    assign step_up = 13'(win_lo) + 13'(CODES / 2 + SEARCH_STEP);

    // Signed distance of a trip from the window centre
    logic signed [13:0] trip_offset;
    assign trip_offset = $signed({2'b00, count_d2}) - $signed({2'b00, win_lo}) - 14'sd32;

    // Next centre after an off-centre decision: three quarters of the way to it, because
    // a full move changes the latency and overshoots where the latency rises steeply with
    // the count's distance below the trip. A decision on the window's last code (in its
    // tail) moves the centre there.
    logic               centred;
    logic signed [13:0] centre_move;
    logic [11:0]        recentred;
    assign centred = (trip_offset <= 14'(RECENTRE)) && (trip_offset >= -14'(RECENTRE));
    assign centre_move = (trip_offset * 14'sd3) / 14'sd4;
    assign recentred = (count_d2 == win_lo + 12'(CODES - 1)) ? count_d2 :
                       12'($signed({2'b00, win_lo}) + 14'sd32 + centre_move);

    // Next pixel, and this slot's transfer target and window
    logic [3:0]  upcoming;
    logic [12:0] slot_target;
    logic [11:0] slot_win_lo;
    assign upcoming = (phase == IDLE) ? 4'd0 : next_pixel;
    // The search decides late by about ACQ_LATENCY codes, so the transfer takes them back
    assign slot_target = 13'(bias_code[pixel]) + 13'(pedestal[8*ibsec_in +: 8]) - 13'(ACQ_LATENCY);
    assign slot_win_lo = (bias_code[pixel] < 12'd32) ? 12'd0 :
                         (bias_code[pixel] > 12'(4096 - CODES + 32)) ? 12'(4096 - CODES) :
                         bias_code[pixel] - 12'd32;

    // Conversion length, guarded against an inverted window
    logic [9:0]  conv_span;
    assign conv_span = (conv_hi >= conv_lo) ? conv_hi - conv_lo : 10'd0;

    // Slot end
    logic slot_over;
    assign slot_over = win ? (phase == DONE) : (slot_step == 14'(SLOT_STEPS - 1));

    // Turn every block of the cell off and park the ramps
    task automatic release_cell();
        sel      <= '0;
        ibsec    <= '0;
        ota_en   <= 1'b0;
        acq_en   <= 1'b0;
        phi_b_q  <= 1'b0;
        int_rst  <= 1'b0;
        int_en   <= 1'b0;
        cmp_en   <= 1'b0;
        count    <= '0;
        ramp_sel <= 1'b0;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int index = 0; index < 16; index++) begin
                bias_code[index] <= 12'd32;
                bias_sec[index]  <= 2'd0;
            end
            bias_valid   <= '0;
            phase        <= IDLE;
            slot_step    <= '0;
            step         <= '0;
            sec_slot     <= '0;
            target       <= '0;
            win_lo       <= '0;
            first_sample <= 1'b0;
            found        <= 1'b0;
            stepped_miss <= 1'b0;
            acq_sync     <= '0;
            cmp_sync     <= '0;
            count_d1     <= '0;
            count_d2     <= '0;
            sample       <= 1'b0;
            sample_d1    <= 1'b0;
            sample_d2    <= 1'b0;
            phi_b_q      <= 1'b0;
            sel          <= '0;
            ibsec        <= '0;
            ota_en       <= 1'b0;
            acq_en       <= 1'b0;
            int_rst      <= 1'b0;
            int_en       <= 1'b0;
            cmp_en       <= 1'b0;
            count        <= '0;
            ramp_sel     <= 1'b0;
            code         <= '0;
            code_valid   <= 1'b0;
            pixel        <= 4'd15;
            miss         <= 1'b0;
            over         <= 1'b0;
            under        <= 1'b0;
            frame_start  <= 1'b0;
        end else begin
            // Sample the analog decisions with the count they saw
            acq_sync  <= {acq_sync[0], acq};
            cmp_sync  <= {cmp_sync[0], cmp};
            count_d1  <= count;
            count_d2  <= count_d1;
            sample_d2 <= sample_d1;
            sample_d1 <= sample;
            sample    <= 1'b0;

            slot_step   <= slot_step + 14'd1;
            step        <= step + 13'd1;
            frame_start <= 1'b0;

            // Warm-start hint from the host
            if (load) begin
                bias_code[load_pixel]  <= load_code;
                bias_valid[load_pixel] <= 1'b0;
            end

            case (phase)
                IDLE, DONE: release_cell();

                START: begin
                    // Decide the slot from the mode, section and stored code
                    step     <= '0;
                    sec_slot <= ibsec_in;
                    target   <= slot_target;
                    win_lo   <= slot_win_lo;
                    if (!pixel_mask[pixel] || !(cal || run)) begin
                        phase <= DONE;
                    end else if (cal) begin
                        phase <= SEARCH;
                    end else if (!(bias_valid[pixel] && bias_sec[pixel] == ibsec_in)) begin
                        // No code for this section: skip the transfer
                        phase <= DONE;
                    end else if (slot_target > 13'd4095 || slot_target < 13'(OTA_LEAD)) begin
                        miss  <= 1'b1;
                        phase <= DONE;
                    end else begin
                        phase <= XFER;
                        step  <= win ? slot_target - 13'(OTA_LEAD) : '0;
                    end
                end

                SEARCH: begin
                    // Keep the window slot-shaped so heating matches a slot
                    sel[pixel] <= 1'b1;
                    ibsec      <= 4'b0001 << sec_slot;
                    ota_en     <= 1'b1;
                    phi_b_q    <= 1'b1;
                    acq_en     <= in_window || in_tail || (step < win_start &&
                                                               step + 13'(ACQ_LEAD) >= win_start);
                    count      <= (step < win_start) ? win_lo :
                                  in_window ? win_code : win_lo + 12'(CODES - 1);
                    sample     <= in_window || in_tail;

                    // Judge each sampled step of the window and its tail
                    if (sample_d2 && !found) begin
                        if (acq_sync[1]) begin
                            found <= 1'b1;
                            if (first_sample) begin
                                // Trip before the window: step down
                                bias_valid[pixel] <= 1'b0;
                                bias_code[pixel]  <= (win_lo >= 12'(SEARCH_STEP)) ?
                                                     win_lo + 12'd32 - 12'(SEARCH_STEP) : 12'd32;
                                stepped_miss      <= bias_valid[pixel] || win_lo == 12'd0;
                            end else begin
                                bias_code[pixel]  <= centred ? count_d2 : recentred;
                                bias_sec[pixel]   <= sec_slot;
                                bias_valid[pixel] <= centred;
                            end
                        end
                        first_sample <= 1'b0;
                    end

                    // End after the window once decided, or else after the tail
                    if ((step >= win_start + win_steps + 13'd2 && decided) ||
                        step == win_start + win_steps + 13'(ACQ_TAIL) + 13'd2) begin
                        if (!decided) begin
                            // No trip in the window or its tail: step up
                            bias_valid[pixel] <= 1'b0;
                            bias_code[pixel]  <= (step_up > 13'(TOP_CENTRE)) ? 12'(TOP_CENTRE)
                                                                             : step_up[11:0];
                            miss <= bias_valid[pixel] || win_lo >= 12'(4096 - CODES);
                        end else begin
                            miss <= stepped_miss;
                        end
                        phase <= DONE;
                    end
                end

                XFER: begin
                    // Sample the bias ramp at code + pedestal. A windowed transfer holds the
                    // count on the target for a dwell, so the hold settles through a weak switch.
                    ramp_sel <= 1'b0;
                    sel      <= '0;
                    ibsec    <= '0;
                    count    <= (win && step > target) ? target[11:0] : step[11:0];
                    phi_b_q  <= win ? (step < target + 13'(XFER_DWELL)) : (step < target);
                    ota_en   <= (step + 13'(OTA_LEAD) >= target);
                    if ((win && step == target + 13'(XFER_DWELL)) || step == 13'd4095) begin
                        step  <= '0;
                        phase <= SETTLE;
                    end
                end

                SETTLE: begin
                    phi_b_q    <= 1'b0;
                    count      <= '0;
                    sel[pixel] <= 1'b1;
                    ibsec      <= 4'b0001 << sec_slot;
                    ota_en     <= 1'b1;
                    int_rst    <= 1'b1;
                    int_en     <= 1'b0;
                    if (step == 13'(SETTLE_STEPS - 1)) begin
                        step  <= '0;
                        phase <= INTEG;
                    end
                end

                INTEG: begin
                    int_rst <= 1'b0;
                    int_en  <= 1'b1;
                    if (step == 13'(INTEG_STEPS - 1)) begin
                        step  <= '0;
                        phase <= CONV;
                    end
                end

                CONV: begin
                    // Hold CINT and run the single-slope count
                    sel      <= '0;
                    ibsec    <= '0;
                    ota_en   <= 1'b0;
                    int_en   <= 1'b0;
                    int_rst  <= 1'b0;
                    ramp_sel <= 1'b1;
                    cmp_en   <= !found;
                    if (step < 13'(CONV_LEAD)) begin
                        count <= {2'b00, conv_lo};
                    end else if (step - 13'(CONV_LEAD) <= 13'(conv_span)) begin
                        count     <= 12'(step - 13'(CONV_LEAD)) + {2'b00, conv_lo};
                        sample    <= 1'b1;
                    end else begin
                        count <= {2'b00, conv_lo + conv_span};
                    end

                    if (sample_d2 && !found && cmp_sync[1]) begin
                        found      <= 1'b1;
                        code       <= count_d2[9:0];
                        code_valid <= !(first_sample && conv_lo != 10'd0);
                        miss       <= first_sample && conv_lo != 10'd0;
                        under      <= count_d2[9:0] <= under_lim;
                        // Windowed slots end with the code; the shared ramp runs on in a real slot
                        if (win) begin
                            cmp_en <= 1'b0;
                            phase  <= DONE;
                        end
                    end
                    if (sample_d2)
                        first_sample <= 1'b0;

                    if (step == 13'(CONV_LEAD) + 13'(conv_span) + 13'd3) begin
                        if (!found && !(sample_d2 && cmp_sync[1])) begin
                            code       <= 10'd1023;
                            code_valid <= 1'b1;
                            over       <= 1'b1;
                        end
                        cmp_en <= 1'b0;
                        phase  <= DONE;
                    end
                end

                default: phase <= IDLE;
            endcase

            // Slot boundary: move to the next pixel
            if (slot_over || phase == IDLE) begin
                pixel        <= upcoming;
                frame_start  <= (phase == IDLE) || next_wraps;
                sample       <= 1'b0;
                sample_d1    <= 1'b0;
                sample_d2    <= 1'b0;
                slot_step    <= '0;
                step         <= '0;
                first_sample <= 1'b1;
                found        <= 1'b0;
                stepped_miss <= 1'b0;
                code         <= '0;
                code_valid   <= 1'b0;
                miss         <= 1'b0;
                over         <= 1'b0;
                under        <= 1'b0;
                release_cell();
                phase        <= START;
            end
        end
    end

    // Release the hold switch half a step after the sample code appears, so the ramp's next
    // step never reaches CB
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            phi_b <= 1'b0;
        else
            phi_b <= phi_b_q;
    end

endmodule
