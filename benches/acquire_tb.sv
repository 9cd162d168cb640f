// Start-up search testbench
`timescale 1ns / 1ps

module acquire_tb;

    localparam int FRAMES = 100;
    localparam int RECENTRE = 4;
    localparam int MAX_LATENCY = 64;

    // Decision latency in steps: a base, a rise in hundredths of a step for each code that
    // the count rests below the trip before the window, and a ceiling. After a short one,
    // they follow the latency testbench at slow_cold, typ, fast_hot, ss_hot_low and
    // ff_hot_wcs; the last goes past the latency rows' limits.
    localparam int PROFILES = 7;
    int base_steps [PROFILES] = '{4, 12, 15, 18, 21, 23, 19};
    int rise_hundredths [PROFILES] = '{0, 0, 40, 50, 44, 29, 65};
    int ceiling_steps [PROFILES] = '{4, 15, 38, 39, 54, 48, 60};

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        cal = 1'b0;
    logic        slow_search = 1'b0;
    logic        win = 1'b1;
    logic        acq = 1'b0;

    logic [15:0] sel;
    logic [3:0]  ibsec;
    logic        ota_en, acq_en, phi_b, int_rst, int_en, cmp_en;
    logic [11:0] count;
    logic        ramp_sel;
    logic [9:0]  code;
    logic        code_valid;
    logic [3:0]  pixel;
    logic        miss, over, under, search_req, frame_start;

    rajir_seq dut (
        .clk(clk), .rst_n(rst_n), .cal(cal), .run(1'b0), .ibsec_in(2'd0),
        .pedestal(32'h74706e6f), .win(win), .slow_search(slow_search),
        .conv_lo(10'd0), .conv_hi(10'd1023), .under_lim(10'd8),
        .pixel_mask(16'hffff), .load(1'b0), .load_pixel(4'd0), .load_code(12'd0),
        .acq(acq), .cmp(1'b0),
        .sel(sel), .ibsec(ibsec), .ota_en(ota_en), .acq_en(acq_en), .phi_b(phi_b),
        .int_rst(int_rst), .int_en(int_en), .cmp_en(cmp_en), .count(count),
        .ramp_sel(ramp_sel), .code(code), .code_valid(code_valid), .pixel(pixel),
        .miss(miss), .over(over), .under(under), .search_req(search_req),
        .frame_start(frame_start)
    );

    always #125 clk = !clk;

    // Cell model: while enabled, acq is high when the count that the selected pixel saw
    // `latency` steps ago had reached its trip. The latency is set when acq_en rises, from
    // how far the count then rests below the trip.
    int          trip [16];
    int          last_latency [16];
    int          profile = 0;
    int          latency = 0;
    logic        enabled = 1'b0;
    logic [11:0] seen_count [MAX_LATENCY + 1];

    always @(negedge clk) begin
        int below;
        for (int age = MAX_LATENCY; age > 0; age--)
            seen_count[age] = seen_count[age - 1];
        seen_count[0] = count;

        if (acq_en && !enabled) begin
            below = trip[pixel] > int'(count) ? trip[pixel] - int'(count) : 0;
            latency = base_steps[profile] + rise_hundredths[profile] * below / 100;
            if (latency > ceiling_steps[profile])
                latency = ceiling_steps[profile];
            last_latency[pixel] = latency;
        end
        enabled = acq_en;

        acq = acq_en && sel[pixel] && int'(seen_count[latency]) >= trip[pixel];
    end

    int cases = 0;
    int unacquired = 0;

    // Count frames until every pixel holds a valid code, or the budget runs out
    task automatic search_frames(output int frames);
        frames = 0;
        cal = 1'b1;
        while (frames < FRAMES) begin
            do @(posedge clk); while (!frame_start);
            frames++;
            if (frames > 1 && !search_req)
                break;
        end
        cal = 1'b0;
    endtask

    // Check every pixel's code against its trip plus its last latency in codes
    task automatic check_codes(input string label, input int frames);
        int expected;
        for (int index = 0; index < 16; index++) begin
            cases++;
            expected = trip[index] + (slow_search ? (last_latency[index] + 1) / 2
                                                  : last_latency[index]);
            if (!dut.bias_valid[index]) begin
                unacquired++;
                $display("acquire: %s pixel %0d trip %0d: no valid code after %0d frames (code %0d)",
                         label, index, trip[index], frames, dut.bias_code[index]);
            end else if (int'(dut.bias_code[index]) > expected + RECENTRE + 1 ||
                         int'(dut.bias_code[index]) < expected - RECENTRE - 1) begin
                unacquired++;
                $display("acquire: %s pixel %0d trip %0d: code %0d, expected %0d",
                         label, index, trip[index], dut.bias_code[index], expected);
            end
        end
    endtask

    // Acquire sixteen trips from reset, then move them past their windows and acquire again
    task automatic run_case(input string name, input int shift);
        string label;
        int frames;
        label = $sformatf("%s %s latency %0d+%0d/100 to %0d%s", name,
                          slow_search ? "slow" : "fast", base_steps[profile],
                          rise_hundredths[profile], ceiling_steps[profile], win ? "" : " in slots");
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        search_frames(frames);
        $display("acquire: %s from reset, %0d frames", label, frames);
        check_codes({label, " from reset"}, frames);

        if (shift != 0) begin
            for (int index = 0; index < 16; index++)
                trip[index] += shift;
            search_frames(frames);
            $display("acquire: %s after a move of %0d codes, %0d frames", label, shift, frames);
            check_codes($sformatf("%s after a move of %0d codes", label, shift), frames);
        end
    endtask

    initial begin
        for (int age = 0; age <= MAX_LATENCY; age++)
            seen_count[age] = '0;

        for (int speed = 0; speed < 2; speed++) begin
            slow_search = speed[0];
            for (profile = 0; profile < PROFILES; profile++) begin
                // Trips spaced 90 codes apart
                for (int index = 0; index < 16; index++)
                    trip[index] = 1150 + 90 * index;
                run_case("spaced", 70);

                // Trips in the last 16 codes below a multiple of 64
                for (int index = 0; index < 16; index++)
                    trip[index] = 64 * (6 + 3 * index) + 48 + index;
                run_case("below 64", -70);

                // Sixteen trips 3 codes apart, across any boundary of the window grid
                for (int index = 0; index < 16; index++)
                    trip[index] = 1000 + 3 * index;
                run_case("consecutive", 0);
            end
        end

        // Repeat the consecutive trips in full slots with the ss_hot_low latency
        win = 1'b0;
        profile = 4;
        for (int speed = 0; speed < 2; speed++) begin
            slow_search = speed[0];
            for (int index = 0; index < 16; index++)
                trip[index] = 1000 + 3 * index;
            run_case("consecutive", 0);
        end

        $display("cases = %0d", cases);
        $display("unacquired = %0d", unacquired);
        $finish;
    end

endmodule
