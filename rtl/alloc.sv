// ------------------------------------------------------------------------------
// alloc.sv : IQ-sharing code allocator
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module alloc (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [6:0]  code_i,
    input  logic [6:0]  code_q,
    output logic        sign_i,
    output logic        sign_q,
    output logic [62:0] en_i,
    output logic [62:0] en_q
);

    localparam int CELLS = 63;

    // Magnitude of a two's complement code; -64 saturates to 63
    function automatic logic [5:0] magnitude(input logic [6:0] code);
        logic [6:0] absolute;
        absolute = code[6] ? 7'(-code) : code;
        return absolute[6] ? 6'(CELLS) : absolute[5:0];
    endfunction

    logic [5:0] magnitude_i, magnitude_q;
    logic [5:0] kept_i, kept_q;
    logic [62:0] thermometer_i, thermometer_q;

    assign magnitude_i = magnitude(code_i);
    assign magnitude_q = magnitude(code_q);

    // Sharing rule: keep the smaller magnitude, cut the larger to fit; a tie cuts Q
    always_comb begin
        kept_i = magnitude_i;
        kept_q = magnitude_q;
        if (7'(magnitude_i) + 7'(magnitude_q) > 7'(CELLS)) begin
            if (magnitude_i < magnitude_q)
                kept_q = 6'(CELLS) - magnitude_i;
            else if (magnitude_q < magnitude_i)
                kept_i = 6'(CELLS) - magnitude_q;
            else
                kept_q = 6'(CELLS) - magnitude_i;
        end
    end

    // Thermometer enables, I from cell 0 and Q from cell 62
    always_comb begin
        for (int k = 0; k < CELLS; k++) begin
            thermometer_i[k] = k < int'(kept_i);
            thermometer_q[k] = k >= CELLS - int'(kept_q);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sign_i <= 1'b0;
            sign_q <= 1'b0;
            en_i   <= '0;
            en_q   <= '0;
        end else begin
            sign_i <= code_i[6];
            sign_q <= code_q[6];
            en_i   <= thermometer_i;
            en_q   <= thermometer_q;
        end
    end

endmodule
