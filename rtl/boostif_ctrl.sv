// boostif gain and trim control

`timescale 1ns/1ps

module boostif_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load_gain,
    input  logic        load_trim,
    input  logic [3:0]  gain,
    input  logic [5:0]  trim,
    output logic [14:0] tap_sel,
    output logic        tap15_n,
    output logic [4:0]  trim_mag,
    output logic        trim_sign
);

    logic [3:0]  gain_code;
    logic [5:0]  trim_code;
    logic [15:0] tap_one_hot;

    // Hold the gain code, minimum gain out of reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            gain_code <= 4'd15;
        else if (load_gain)
            gain_code <= gain;
    end

    // Hold the trim code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim_code <= 6'd0;
        else if (load_trim)
            trim_code <= trim;
    end

    // Decode the gain code to one tap
    always_comb begin
        tap_one_hot = 16'd0;
        tap_one_hot[gain_code] = 1'b1;
    end

    // Tap 15 is driven active low so that an unpowered level shifter still selects it.
    assign tap_sel   = tap_one_hot[14:0];
    assign tap15_n   = ~tap_one_hot[15];
    assign trim_mag  = trim_code[4:0];
    assign trim_sign = trim_code[5];

endmodule
