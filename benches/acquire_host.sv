// Start-up search testbench host
`timescale 1ns / 1ps

// Four pixels share one bolometer resistance, and their first windows end 0, 3, 6 and 9
// codes above the testbench's setting. As in the cell testbench's host, everything happens
// on the testbench's clock and settings arrive as static input bits.
module acquire_host (
    input  logic [17:0] din,
    output logic [21:0] dout
);

    localparam int PIXELS = 4;
    localparam int SEARCH_FRAMES = 6;
    localparam int SPREAD = 3;

    wire        clk         = din[0];
    wire        acq         = din[1];
    wire        resume      = din[2];
    wire [1:0]  section     = din[4:3];
    wire [11:0] first_end   = din[16:5];
    wire        slow_search = din[17];

    logic        rst_n = 1'b0;
    logic        cal = 1'b0;
    logic        load = 1'b0;
    logic [3:0]  load_pixel = 4'd0;
    logic [11:0] load_code = 12'd0;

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
        .clk(clk), .rst_n(rst_n), .cal(cal), .run(1'b0), .ibsec_in(section),
        .pedestal(32'h74706e6f), .win(1'b1), .slow_search(slow_search),
        .conv_lo(10'd0), .conv_hi(10'd1023), .under_lim(10'd8),
        .pixel_mask(16'((1 << PIXELS) - 1)), .load(load), .load_pixel(load_pixel),
        .load_code(load_code), .acq(acq), .cmp(1'b0),
        .sel(sel), .ibsec(ibsec), .ota_en(ota_en), .acq_en(acq_en), .phi_b(phi_b),
        .int_rst(int_rst), .int_en(int_en), .cmp_en(cmp_en), .count(count),
        .ramp_sel(ramp_sel), .code(code), .code_valid(code_valid), .pixel(pixel),
        .miss(miss), .over(over), .under(under), .search_req(search_req),
        .frame_start(frame_start)
    );

    logic pause = 1'b0;
    logic done = 1'b0;
    int   edges = 0;
    int   frames = 0;
    logic [11:0] window_end [PIXELS];

    assign dout = {done, pause, count, phi_b, acq_en, ota_en, |ibsec, sel[PIXELS - 1:0]};

    // Report each pixel's stored code and the pixels left without one
    task automatic report();
        int lost;
        lost = 0;
        for (int index = 0; index < PIXELS; index++) begin
            $display("acquire_host: pixel %0d first window ends at %0d, code %0d, %s", index,
                     window_end[index], sequencer.bias_code[index],
                     sequencer.bias_valid[index] ? "valid" : "not valid");
            if (!sequencer.bias_valid[index])
                lost++;
        end
        $display("search_frames = %0d", frames);
        $display("lost_pixels = %0d", lost);
        done = 1'b1;
    endtask

    // Act half a step after each sequencer edge: reset, first windows, frames and pauses
    always @(negedge clk) begin
        edges++;
        if (resume && !done)
            pause = 1'b0;

        if (edges == 4) begin
            rst_n = 1'b1;
            $display("section = %0d", section);
            $display("first_window_end = %0d", first_end);
        end

        // Load each pixel's code so that its first window ends at its point of the spread
        load = edges >= 4 && edges < 4 + PIXELS;
        load_pixel = 4'(edges - 4);
        load_code = 12'(int'(first_end) - 31 + SPREAD * (edges - 4));
        if (load)
            window_end[edges - 4] = 12'(int'(load_code) + 31);

        // Start the search at the first frame after the loads, and pause between frames
        if (rst_n && frame_start && !done && edges >= 4 + PIXELS) begin
            if (cal) begin
                frames++;
                $display("acquire_host: search frame %0d ends, %s", frames,
                         search_req ? "a pixel has no code" : "every pixel has a code");
                for (int index = 0; index < PIXELS; index++)
                    $display("acquire_host:   pixel %0d code %0d%s", index,
                             sequencer.bias_code[index],
                             sequencer.bias_valid[index] ? " valid" : "");
            end
            if (cal && (!search_req || frames == SEARCH_FRAMES)) begin
                report();
                pause = 1'b1;
            end else begin
                pause = cal;
                cal = 1'b1;
            end
        end
    end

endmodule
