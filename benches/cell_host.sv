// Cell testbench host
`timescale 1ns / 1ps

// The host has no delays of its own: it acts only on the testbench's clock and inputs, so
// d_cosim never runs it ahead of ngspice. d_cosim passes at most 32 bits a port, so only
// the two pixels in use get select lines, and the testbench derives the phase markers
// from the controls. The testbench's settings arrive as static input bits, because file
// input crashes a Verilator model under d_cosim.
module cell_host (
    input  logic [30:0] din,
    output logic [31:0] dout
);

    localparam int SEARCH_FRAMES = 12;

    // Pedestal registers by section: 2 mV, 0.5 K of cooling and 20 us of self-heating
    localparam int PEDESTAL [4] = '{111, 110, 112, 116};

    typedef enum int {SEARCHING, RUN_ZERO, RUN_HOT, RUN_COLD, RUN_DARK, FINISHED} stage_t;

    wire        clk    = din[0];
    wire        acq    = din[1];
    wire        cmp    = din[2];
    wire        resume = din[3];
    wire [1:0]  section = din[5:4];
    wire        slow_search = din[6];
    wire [11:0] hint [2] = '{din[18:7], din[30:19]};

    // Sequencer inputs
    logic        rst_n = 1'b0;
    logic        cal = 1'b0;
    logic        run = 1'b0;
    logic [31:0] pedestal = {8'(PEDESTAL[3]), 8'(PEDESTAL[2]), 8'(PEDESTAL[1]), 8'(PEDESTAL[0])};
    logic        load = 1'b0;
    logic [3:0]  load_pixel = 4'd0;
    logic [11:0] load_code = 12'd0;

    // Sequencer outputs
    logic [15:0] sel;
    logic [3:0]  ibsec;
    logic        ota_en, acq_en, phi_b, int_rst, int_en, cmp_en;
    logic [11:0] count;
    logic        ramp_sel;
    logic [9:0]  code;
    logic        code_valid;
    logic [3:0]  pixel;
    logic        miss, over, under, search_req, frame_start;

    rajir_seq sequencer (
        .clk(clk), .rst_n(rst_n), .cal(cal), .run(run), .ibsec_in(section),
        .pedestal(pedestal), .win(1'b1), .slow_search(slow_search),
        .conv_lo(10'd0), .conv_hi(10'd1023), .under_lim(10'd8),
        .pixel_mask(16'h0003), .load(load), .load_pixel(load_pixel), .load_code(load_code),
        .acq(acq), .cmp(cmp),
        .sel(sel), .ibsec(ibsec), .ota_en(ota_en), .acq_en(acq_en), .phi_b(phi_b),
        .int_rst(int_rst), .int_en(int_en), .cmp_en(cmp_en), .count(count),
        .ramp_sel(ramp_sel), .code(code), .code_valid(code_valid), .pixel(pixel),
        .miss(miss), .over(over), .under(under), .search_req(search_req),
        .frame_start(frame_start)
    );

    // Host state
    stage_t      stage = SEARCHING;
    logic        scene_hot = 1'b0;
    logic        scene_cold = 1'b0;
    logic        pause = 1'b0;
    logic        done = 1'b0;
    logic        fail = 1'b0;
    int          edges = 0;
    int          frames = 0;
    int          misses = 0;
    int          overs = 0;
    int          unders = 0;
    int          results [3][2];
    logic [1:0]  seen [3];

    // Markers for the testbench's averages, told apart by the pixel's select line. IB is read
    // in a slot with the scene 3 K cold, where the injection device is cut off and the
    // bolometer carries IB alone, over the same steps as the 0 K slot's integration.
    logic mark_ib, mark_zero;
    assign mark_ib = (stage == RUN_DARK) && |sel[1:0] && int_en;
    assign mark_zero = (stage == RUN_ZERO) && |sel[1:0] && int_en;

    assign dout = {mark_zero, mark_ib, fail, done, pause, scene_cold, scene_hot, ramp_sel,
                   count, cmp_en, int_en, int_rst, phi_b, acq_en, ota_en, ibsec, sel[1:0]};

    // Clear the records
    initial begin
        for (int s = 0; s < 3; s++)
            seen[s] = 2'b00;
    end

    // Plan the next frame while the clock is paused
    task automatic plan_frame();
        frames++;
        case (stage)
            SEARCHING: begin
                if (frames > 1 && !search_req) begin
                    stage = RUN_ZERO;
                    cal = 1'b0;
                    run = 1'b1;
                end else if (frames > SEARCH_FRAMES) begin
                    $display("cell_host: no bias after %0d search frames", SEARCH_FRAMES);
                    fail = 1'b1;
                    stage = FINISHED;
                end else begin
                    cal = 1'b1;
                end
            end
            RUN_ZERO: begin
                stage = RUN_HOT;
                scene_hot = 1'b1;
            end
            RUN_HOT: begin
                stage = RUN_COLD;
                scene_hot = 1'b0;
                scene_cold = 1'b1;
            end
            RUN_COLD: begin
                // Both scene bits high: 3 K cold
                stage = RUN_DARK;
                scene_hot = 1'b1;
            end
            default: stage = FINISHED;
        endcase
    endtask

    // Report codes and failures
    task automatic report();
        string names [3] = '{"zero", "hot", "cold"};
        for (int s = 0; s < 3; s++)
            for (int p = 0; p < 2; p++)
                if (seen[s][p])
                    $display("code_p%0d_%s = %0d", p, names[s], results[s][p]);
                else begin
                    $display("cell_host: pixel %0d gave no %s code", p, names[s]);
                    fail = 1'b1;
                end
        for (int p = 0; p < 2; p++) begin
            if (seen[0][p] && seen[1][p] && results[1][p] <= results[0][p]) begin
                $display("cell_host: pixel %0d 1 K code is not above its 0 K code", p);
                fail = 1'b1;
            end
            if (seen[0][p] && seen[2][p] && results[2][p] >= results[0][p]) begin
                $display("cell_host: pixel %0d -0.5 K code is not below its 0 K code", p);
                fail = 1'b1;
            end
        end
        if (misses + overs + unders > 0)
            fail = 1'b1;
        $display("search_frames = %0d", frames - 5);
        $display("misses = %0d", misses);
        $display("overs = %0d", overs);
        $display("unders = %0d", unders);
        done = 1'b1;
    endtask

    // Act half a step after each sequencer edge: reset, hints, results, frames and pauses
    always @(negedge clk) begin
        edges++;
        if (resume && !done)
            pause = 1'b0;

        if (edges == 4) begin
            rst_n = 1'b1;
            $display("section = %0d", section);
            $display("pedestal_codes = %0d", PEDESTAL[section]);
            $display("hint_p0 = %0d", hint[0]);
            $display("hint_p1 = %0d", hint[1]);
        end
        load = (edges == 4 || edges == 5);
        load_pixel = (edges == 5) ? 4'd1 : 4'd0;
        load_code = hint[(edges == 5) ? 1 : 0];

        // The 3 K cold slot is expected to read under, so only a miss counts there
        if (rst_n && (code_valid || miss || over || under)) begin
            if (miss) misses++;
            if (over && stage != RUN_DARK) overs++;
            if (under && stage != RUN_DARK) unders++;
            if (stage >= RUN_ZERO && stage <= RUN_COLD && pixel < 2 && code_valid) begin
                results[stage - RUN_ZERO][pixel[0]] = int'(code);
                seen[stage - RUN_ZERO][pixel[0]] = 1'b1;
            end
        end

        if (rst_n && frame_start && !done) begin
            plan_frame();
            if (stage == FINISHED) begin
                report();
                pause = 1'b1;
            end else begin
                pause = frames > 1;
            end
        end
    end

endmodule
