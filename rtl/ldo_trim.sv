// The trim decoder turns the 5-bit two's complement trim code into the one-hot select of the
// divider's 32-way tap multiplexer. Code c in -16..15 asserts sel[c + 16] alone, so a code of 0
// (every pin tied to gnd) selects tap 16, the untrimmed divider. Adding 16 to a 5-bit two's
// complement number only inverts its sign bit, so the index is {~trim[4], trim[3:0]}.

module ldo_trim (
    input  logic [4:0]  trim,
    output logic [31:0] sel
);

    logic [4:0] index;

    assign index = {~trim[4], trim[3:0]};

    always_comb begin
        sel = '0;
        sel[index] = 1'b1;
    end

endmodule
