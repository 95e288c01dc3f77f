// ------------------------------------------------------------------------------
// alloc_cosim.sv : code sequence and allocator for d_cosim
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps the first node of each bracket list in the deck to the most
// significant bit of the first port. Icarus passes at most 32 bits of a port,
// so the 128 outputs leave in four words.
module alloc_cosim (
    input  logic [1:0]  bench_in,
    output logic [31:0] word_3,
    output logic [31:0] word_2,
    output logic [31:0] word_1,
    output logic [31:0] word_0
);

    // Code pair as {I, Q}, 7 bits each
    function automatic logic [13:0] pair(input int code_i, input int code_q);
        return {7'(code_i), 7'(code_q)};
    endfunction

    `include `SEQUENCE

    logic symclk, rst_n;
    logic [6:0] code_i, code_q;
    logic sign_i, sign_q;
    logic [62:0] en_i, en_q;
    logic [127:0] bench_out;
    int step;

    assign {symclk, rst_n} = bench_in;

    // Step advances on the same edge that registers its code, so the first
    // rising edge after reset takes the first pair; the last pair is held
    assign {code_i, code_q} = sequence_code(step);

    always_ff @(posedge symclk or negedge rst_n) begin
        if (!rst_n)
            step <= 0;
        else if (step < SEQUENCE_LENGTH - 1)
            step <= step + 1;
    end

    alloc allocator (
        .clk    (symclk),
        .rst_n  (rst_n),
        .code_i (code_i),
        .code_q (code_q),
        .sign_i (sign_i),
        .sign_q (sign_q),
        .en_i   (en_i),
        .en_q   (en_q)
    );

    // Deck order: SGNI SGNQ ENI0..ENI62 ENQ0..ENQ62
    always_comb begin
        bench_out[127] = sign_i;
        bench_out[126] = sign_q;
        for (int k = 0; k < 63; k++) begin
            bench_out[125 - k] = en_i[k];
            bench_out[62 - k]  = en_q[k];
        end
    end

    assign {word_3, word_2, word_1, word_0} = bench_out;

endmodule
