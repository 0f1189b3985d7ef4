// boostif control for ngspice d_cosim

`timescale 1ns/1ps

// Pack every port into one vector each way, because vlnggen and ivlng reorder separate ports.
module boostif_ctrl_cosim (
    input  wire [13:0] ctrl_in,
    output wire [21:0] ctrl_out
);

    wire [14:0] tap_sel;
    wire        tap15_n;
    wire [4:0]  trim_mag;
    wire        trim_sign;

    boostif_ctrl ctrl (
        .clk       (ctrl_in[12]),
        .rst_n     (ctrl_in[13]),
        .load_gain (ctrl_in[11]),
        .load_trim (ctrl_in[10]),
        .gain      (ctrl_in[9:6]),
        .trim      (ctrl_in[5:0]),
        .tap_sel   (tap_sel),
        .tap15_n   (tap15_n),
        .trim_mag  (trim_mag),
        .trim_sign (trim_sign)
    );

    assign ctrl_out = {tap_sel, tap15_n, trim_mag, trim_sign};

endmodule
