// The trim decoder turns the 5-bit two's complement trim code into the one-hot select of the
// divider's 32-way tap multiplexer, so code c in -16..15 asserts sel[c + 16] alone and a code of 0
// (pins tied to gnd) selects tap 16, the untrimmed divider. Adding 16 to the code only inverts its
// sign bit, and the tap index {~trim[4], trim[3:0]} is decoded in two groups whose lines are ANDed,
// which keeps the block to about 50 cells.

module ldo_trim (
    input  logic [4:0]  trim,
    output logic [31:0] sel
);

    logic [1:0] upper_index;
    logic [2:0] lower_index;
    logic [3:0] upper;
    logic [7:0] lower;

    assign upper_index = {~trim[4], trim[3]};
    assign lower_index = trim[2:0];

    always_comb begin
        upper = '0;
        upper[upper_index] = 1'b1;

        lower = '0;
        lower[lower_index] = 1'b1;

        for (int i = 0; i < 4; i++)
            for (int j = 0; j < 8; j++)
                sel[8 * i + j] = upper[i] & lower[j];
    end

endmodule
