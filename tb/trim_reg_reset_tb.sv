`timescale 1ns/1ps

// Every register starts unknown. The reset alone must make every output
// known and 0, while the other inputs are still unknown and the clock runs.
module trim_reg_reset_tb;

    parameter int AMPS = 1;

    localparam int BITS = 6 * AMPS;
    localparam real HALF = 50.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic sdi = 1'bx;
    logic shift = 1'bx;
    logic load = 1'bx;
    logic capture = 1'bx;
    logic sdo;
    logic [AMPS-1:0] ts;
    logic [5*AMPS-1:0] tm;

    int unknown = 0;
    int failures = 0;
    int checks = 0;

    // sign-magnitude code +21 in every amplifier
    localparam bit [5:0] CODE = 6'b010101;

    trim_reg #(.AMPS(AMPS)) dut (
        .clk(clk), .rst_n(rst_n), .sdi(sdi), .shift(shift), .load(load), .capture(capture),
        .sdo(sdo), .ts(ts), .tm(tm)
    );

    // unknown output bits, and the pins against the code expected
    task automatic check(string where, bit [5:0] code);
        logic [BITS:0] outputs;
        checks++;
        outputs = {sdo, ts, tm};
        for (int place = 0; place <= BITS; place++) begin
            if (outputs[place] === 1'bx || outputs[place] === 1'bz) begin
                unknown++;
                $display("UNKNOWN at %0t ps: %s: outputs %b %b %b", $time, where, sdo, ts, tm);
            end
        end
        for (int amp = 0; amp < AMPS; amp++) begin
            if ({ts[amp], tm[5*amp +: 5]} !== code) begin
                failures++;
                $display("FAIL at %0t ps: %s: amplifier %0d pins %b %b, expected %b", $time, where, amp, ts[amp], tm[5*amp +: 5], code);
            end
        end
    endtask

    task automatic tick();
        #(HALF) clk = 1'b1;
        #(HALF) clk = 1'b0;
    endtask

    initial begin
        // reset with the clock stopped
        #20 rst_n = 1'b0;
        #1 check("reset, clock stopped", 6'b000000);

        // unknown inputs and a running clock while reset is held
        repeat (4) begin
            tick();
            check("reset, unknown inputs", 6'b000000);
        end

        // release between edges, then shift and load the code
        sdi = 1'b0;
        shift = 1'b0;
        load = 1'b0;
        capture = 1'b0;
        #(HALF / 2) rst_n = 1'b1;
        #1 check("reset released", 6'b000000);
        for (int amp = 0; amp < AMPS; amp++) begin
            for (int place = 5; place >= 0; place--) begin
                sdi = CODE[place];
                shift = 1'b1;
                tick();
                check("shift", 6'b000000);
            end
        end
        shift = 1'b0;
        load = 1'b1;
        tick();
        load = 1'b0;
        check("load", CODE);

        // read back through the chain
        capture = 1'b1;
        tick();
        capture = 1'b0;
        shift = 1'b1;
        repeat (BITS) begin
            tick();
            check("read back", CODE);
        end

        $display("RESULT unknown_outputs %0d failures %0d checks %0d", unknown, failures, checks);
        $finish;
    end

endmodule
