// Self-checking testbench for ldo_trim, on the RTL or on the routed netlist (USE_POWER_PINS)
`timescale 1ns / 1ps

module ldo_trim_tb;

    localparam int SETTLE_NS = 20;

    logic [4:0]  trim;
    logic [31:0] sel;
    int          failures = 0;
    int          unknowns = 0;
    int          codes = 0;

`ifdef USE_POWER_PINS
    logic supply = 1'b0;
    wire  vdd;
    wire  vss;
    assign vdd = supply;
    assign vss = 1'b0;
    ldo_trim dut (.trim(trim), .sel(sel), .VDD(vdd), .VSS(vss));
`else
    ldo_trim dut (.trim(trim), .sel(sel));
`endif

    // reference model
    function automatic logic [31:0] expected(input int code);
        logic [31:0] onehot;
        onehot = '0;
        onehot[code + 16] = 1'b1;
        return onehot;
    endfunction

    initial begin
        // power-up with the pins tied to gnd, as an untrimmed part
        trim = 5'b00000;
`ifdef USE_POWER_PINS
        #(SETTLE_NS) supply = 1'b1;
`endif
        #(SETTLE_NS);
        for (int bit_index = 0; bit_index < 32; bit_index++)
            if (sel[bit_index] !== 1'b0 && sel[bit_index] !== 1'b1) begin
                unknowns++;
                $display("unknown after power-up: sel[%0d] is %b", bit_index, sel[bit_index]);
            end

        // every code
        for (int code = -16; code < 16; code++) begin
            trim = 5'(code);
            #(SETTLE_NS);
            codes++;
            if (sel !== expected(code)) begin
                failures++;
                $display("code %0d: sel is %b, expected %b", code, sel, expected(code));
            end
        end

        $display("ldo_trim_tb: codes %0d failures %0d unknowns %0d", codes, failures, unknowns);
        $finish;
    end

endmodule
