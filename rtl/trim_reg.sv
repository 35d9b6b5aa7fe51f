module trim_reg #(
    parameter int AMPS = 1
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                sdi,
    input  logic                shift,
    input  logic                load,
    input  logic                capture,
    output logic                sdo,
    output logic [AMPS-1:0]     ts,
    output logic [5*AMPS-1:0]   tm
);

    localparam int BITS = 6 * AMPS;

    logic [BITS-1:0] chain;
    logic [BITS-1:0] code;

    // shift chain, capture wins over shift
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            chain <= '0;
        end else if (capture) begin
            chain <= code;
        end else if (shift) begin
            chain <= {chain[BITS-2:0], sdi};
        end
    end

    // applied code, every pin from one edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= '0;
        end else if (load) begin
            code <= chain;
        end
    end

    assign sdo = chain[BITS-1];

    // amplifier k holds its sign in bit 6k+5 and its magnitude in bits 6k+4..6k,
    // so the first bit shifted in is the sign of the highest amplifier
    always_comb begin
        for (int amp = 0; amp < AMPS; amp++) begin
            ts[amp] = code[6*amp+5];
            tm[5*amp +: 5] = code[6*amp +: 5];
        end
    end

endmodule
