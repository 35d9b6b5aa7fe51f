`timescale 1ns/1ps

// The host's side of one amplifier's trim pins, run inside ngspice through
// d_cosim. Code k (bits 6k+5 down to 6k of CODES, sign-magnitude) is shifted
// in from LEAD_NS ahead of its load edge at FIRST_NS + k WINDOW_NS, so that
// the pins hold the previous code while the chain moves.
module trim_host #(
    parameter int COUNT = 1,
    parameter bit [95:0] CODES = 96'd5,
    parameter int FIRST_NS = 5000,
    parameter int WINDOW_NS = 20000,
    parameter int LEAD_NS = 2000,
    parameter int PERIOD_NS = 100,
    parameter int RESET_NS = 500
) (
    output logic [5:0] pins
);

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic sdi = 1'b0;
    logic shift = 1'b0;
    logic load = 1'b0;
    logic capture = 1'b0;
    logic sdo;
    logic ts;
    logic [4:0] tm;

    trim_reg #(.AMPS(1)) register (
        .clk(clk), .rst_n(rst_n), .sdi(sdi), .shift(shift), .load(load), .capture(capture),
        .sdo(sdo), .ts(ts), .tm(tm)
    );

    assign pins = {ts, tm};

    // one rising edge PERIOD_NS / 2 after the inputs are set
    task automatic pulse();
        #(PERIOD_NS / 2) clk = 1'b1;
        #(PERIOD_NS / 2) clk = 1'b0;
    endtask

    initial begin
        #(RESET_NS / 2) rst_n = 1'b0;
        #(RESET_NS / 2) rst_n = 1'b1;
        for (int index = 0; index < COUNT; index++) begin
            #(FIRST_NS + index * WINDOW_NS - LEAD_NS - $time);
            for (int place = 5; place >= 0; place--) begin
                sdi = CODES[6 * index + place];
                shift = 1'b1;
                pulse();
            end
            shift = 1'b0;
            sdi = 1'b0;
            #(LEAD_NS - 6 * PERIOD_NS - PERIOD_NS / 2);
            load = 1'b1;
            pulse();
            load = 1'b0;
        end
    end

endmodule
