// boostif control testbench

`timescale 1ns/1ps

module boostif_ctrl_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        load_gain = 1'b0;
    logic        load_trim = 1'b0;
    logic [3:0]  gain = 4'd0;
    logic [5:0]  trim = 6'd0;

    wire  [14:0] tap_sel;
    wire         tap15_n;
    wire  [4:0]  trim_mag;
    wire         trim_sign;
    wire  [21:0] cosim_out;
    wire  [21:0] outputs = {tap_sel, tap15_n, trim_mag, trim_sign};

    integer failures = 0;
    integer unknown_outputs = 0;

    boostif_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .load_gain (load_gain),
        .load_trim (load_trim),
        .gain      (gain),
        .trim      (trim),
        .tap_sel   (tap_sel),
        .tap15_n   (tap15_n),
        .trim_mag  (trim_mag),
        .trim_sign (trim_sign)
    );

    boostif_ctrl_cosim cosim (
        .ctrl_in  ({rst_n, clk, load_gain, load_trim, gain, trim}),
        .ctrl_out (cosim_out)
    );

    always #5 clk = ~clk;

    // Tap k is bit k, with tap 15 turned back to active high
    function automatic logic [15:0] taps();
        return {~tap15_n, tap_sel};
    endfunction

    function automatic logic [5:0] trim_out();
        return {trim_sign, trim_mag};
    endfunction

    task automatic check(input string name, input logic pass);
        if (pass === 1'b1) begin
            $display("PASS  %s", name);
        end else begin
            failures = failures + 1;
            $display("FAIL  %s (taps %b, trim %b)", name, taps(), trim_out());
        end
    endtask

    function automatic integer count_unknown();
        count_unknown = 0;
        for (int bit_index = 0; bit_index < 22; bit_index++)
            if ($isunknown(outputs[bit_index]))
                count_unknown = count_unknown + 1;
    endfunction

    task automatic write_gain(input logic [3:0] code);
        @(negedge clk);
        gain = code;
        load_gain = 1'b1;
        @(negedge clk);
        load_gain = 1'b0;
    endtask

    task automatic write_trim(input logic [5:0] code);
        @(negedge clk);
        trim = code;
        load_trim = 1'b1;
        @(negedge clk);
        load_trim = 1'b0;
    endtask

    task automatic check_state(input string name, input logic [3:0] code, input logic [5:0] trim_code);
        check(name, taps() === 16'd1 << code && trim_out() === trim_code
                    && cosim_out === outputs);
    endtask

    initial begin
        // Hold reset over two clock edges
        repeat (2) @(negedge clk);

        // Check outputs during reset
        check("no unknown output in reset", count_unknown() == 0);
        check("reset gain is 15", taps() === 16'h8000);
        check("reset tap15_n is low", tap15_n === 1'b0);
        check("reset trim is 0", trim_out() === 6'd0);

        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        // Check outputs after reset release
        unknown_outputs = count_unknown();
        check("no unknown output after reset", unknown_outputs == 0);
        check_state("reset state held after release", 4'd15, 6'd0);

        // Walk every gain code
        for (int code = 0; code < 16; code++) begin
            write_gain(code[3:0]);
            check_state($sformatf("gain code %0d decodes to tap %0d alone", code, code), code[3:0], 6'd0);
        end

        // Write trim, then gain, each keeping the other
        write_trim(6'd37);
        check_state("trim write 37 keeps gain 15", 4'd15, 6'd37);
        write_gain(4'd6);
        check_state("gain write 6 keeps trim 37", 4'd6, 6'd37);
        write_trim(6'd26);
        check_state("trim write 26 keeps gain 6", 4'd6, 6'd26);

        // Change the data with both strobes low
        @(negedge clk);
        gain = 4'd11;
        trim = 6'd63;
        repeat (3) @(negedge clk);
        check_state("loads ignored without their strobe", 4'd6, 6'd26);

        // Raise each strobe alone with both data words changed
        gain = 4'd2;
        trim = 6'd44;
        load_gain = 1'b1;
        @(negedge clk);
        load_gain = 1'b0;
        check_state("gain strobe alone leaves trim", 4'd2, 6'd26);
        gain = 4'd9;
        load_trim = 1'b1;
        @(negedge clk);
        load_trim = 1'b0;
        check_state("trim strobe alone leaves gain", 4'd2, 6'd44);

        // Reset between clock edges
        #2 rst_n = 1'b0;
        #1 check_state("asynchronous reset without a clock edge", 4'd15, 6'd0);
        @(negedge clk);
        rst_n = 1'b1;

        $display("reset_unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        if (failures > 0 || unknown_outputs > 0)
            $finish_and_return(1);
        $finish(0);
    end

endmodule
