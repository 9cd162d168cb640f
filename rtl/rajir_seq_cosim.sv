// Rajir sequencer for d_cosim
`timescale 1ns / 1ps

// ngspice's d_cosim passes at most 32 bits of a port, so the outputs take two vectors.
// Settings that stay fixed through a run are parameters.
module rajir_seq_cosim #(
    parameter logic [31:0] PEDESTAL    = {8'd116, 8'd112, 8'd110, 8'd111},
    parameter logic        WIN         = 1'b0,
    parameter logic        SLOW_SEARCH = 1'b0,
    parameter logic [9:0]  CONV_LO     = 10'd0,
    parameter logic [9:0]  CONV_HI     = 10'd1023,
    parameter logic [9:0]  UNDER_LIM   = 10'd8,
    parameter logic [15:0] PIXEL_MASK  = 16'hffff
) (
    input  logic [31:0] din,
    output logic [31:0] cell_out,
    output logic [31:0] result_out
);

    // din: 0 clk, 1 rst_n, 2 cal, 3 run, 5:4 ibsec_in, 6 acq, 7 cmp, 8 load,
    //      12:9 load_pixel, 24:13 load_code
    // cell_out: 15:0 sel, 19:16 ibsec, 20 ota_en, 21 acq_en, 22 phi_b, 23 int_rst,
    //      24 int_en, 25 cmp_en, 26 ramp_sel
    // result_out: 11:0 count, 21:12 code, 22 code_valid, 23 miss, 24 over, 25 under,
    //      26 search_req, 27 frame_start, 31:28 pixel

    rajir_seq sequencer (
        .clk         (din[0]),
        .rst_n       (din[1]),
        .cal         (din[2]),
        .run         (din[3]),
        .ibsec_in    (din[5:4]),
        .pedestal    (PEDESTAL),
        .win         (WIN),
        .slow_search (SLOW_SEARCH),
        .conv_lo     (CONV_LO),
        .conv_hi     (CONV_HI),
        .under_lim   (UNDER_LIM),
        .pixel_mask  (PIXEL_MASK),
        .load        (din[8]),
        .load_pixel  (din[12:9]),
        .load_code   (din[24:13]),
        .acq         (din[6]),
        .cmp         (din[7]),
        .sel         (cell_out[15:0]),
        .ibsec       (cell_out[19:16]),
        .ota_en      (cell_out[20]),
        .acq_en      (cell_out[21]),
        .phi_b       (cell_out[22]),
        .int_rst     (cell_out[23]),
        .int_en      (cell_out[24]),
        .cmp_en      (cell_out[25]),
        .ramp_sel    (cell_out[26]),
        .count       (result_out[11:0]),
        .code        (result_out[21:12]),
        .code_valid  (result_out[22]),
        .miss        (result_out[23]),
        .over        (result_out[24]),
        .under       (result_out[25]),
        .search_req  (result_out[26]),
        .frame_start (result_out[27]),
        .pixel       (result_out[31:28])
    );

    assign cell_out[31:27] = '0;

    wire unused = &{1'b0, din[31:25]};

endmodule
