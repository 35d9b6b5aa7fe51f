`timescale 1ns/1ps

module trim_reg_tb;

    parameter int AMPS = 1;
    parameter int SEED = 1;
    parameter int CYCLES = 5000;

    localparam int BITS = 6 * AMPS;
    localparam real HALF = 50.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic sdi = 1'b0;
    logic shift = 1'b0;
    logic load = 1'b0;
    logic capture = 1'b0;
    logic sdo;
    logic [AMPS-1:0] ts;
    logic [5*AMPS-1:0] tm;

    int failures = 0;
    int checks = 0;
    int seed = SEED;
    bit started = 1'b0;
    time load_edge = -1;
    time reset_edge = -1;

    // codes to write and codes read back, sign-magnitude
    bit [5:0] written[AMPS];
    bit [5:0] readback[AMPS];

    trim_reg #(.AMPS(AMPS)) dut (
        .clk(clk), .rst_n(rst_n), .sdi(sdi), .shift(shift), .load(load), .capture(capture),
        .sdo(sdo), .ts(ts), .tm(tm)
    );

    trim_reg_model #(.AMPS(AMPS)) reference ();

    function automatic bit [5:0] field(int code);
        int magnitude;
        magnitude = code < 0 ? -code : code;
        return {code < 0, magnitude[4:0]};
    endfunction

    function automatic int value(bit [5:0] pins);
        return pins[5] ? -int'(pins[4:0]) : int'(pins[4:0]);
    endfunction

    function automatic bit [5:0] pins_of(int amp);
        return {ts[amp], tm[5*amp +: 5]};
    endfunction

    task automatic fail(string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // outputs against the reference model
    task automatic check(string where);
        checks++;
        if (sdo !== reference.sdo()) begin
            fail($sformatf("%s: sdo %b, model %b", where, sdo, reference.sdo()));
        end
        for (int amp = 0; amp < AMPS; amp++) begin
            if (pins_of(amp) !== reference.pins(amp)) begin
                fail($sformatf("%s: amplifier %0d pins %b, model %b", where, amp, pins_of(amp), reference.pins(amp)));
            end
        end
    endtask

    // pins against the codes written, independent of the model
    task automatic expect_written(string where);
        checks++;
        for (int amp = 0; amp < AMPS; amp++) begin
            if (pins_of(amp) !== written[amp]) begin
                fail($sformatf("%s: amplifier %0d code %0d, written %0d", where, amp, value(pins_of(amp)), value(written[amp])));
            end
        end
    endtask

    // the pins move only on a load edge or a reset
    always @(ts or tm) begin
        if (started && $time != load_edge && $time != reset_edge) begin
            fail($sformatf("pins moved to %b %b outside a load", ts, tm));
        end
    end

    always @(posedge clk) begin
        if (load && rst_n) begin
            load_edge = $time;
        end
    end

    // one clock from a falling edge: inputs set, rising edge, check, falling edge
    task automatic cycle(bit data, bit shifting, bit loading, bit capturing);
        sdi = data;
        shift = shifting;
        load = loading;
        capture = capturing;
        #(HALF - 1);
        check("before edge");
        #1 clk = 1'b1;
        if (rst_n) begin
            reference.clock(data, shifting, loading, capturing);
        end
        #1 check("after edge");
        #(HALF - 1) clk = 1'b0;
    endtask

    task automatic assert_reset(real offset);
        #(offset);
        rst_n = 1'b0;
        reset_edge = $time;
        reference.reset();
        #1 check("in reset");
    endtask

    task automatic release_reset();
        #5 rst_n = 1'b1;
        #1 check("reset released");
    endtask

    task automatic shift_in();
        for (int amp = AMPS - 1; amp >= 0; amp--) begin
            for (int place = 5; place >= 0; place--) begin
                cycle(written[amp][place], 1'b1, 1'b0, 1'b0);
            end
        end
    endtask

    // capture, then read sdo ahead of each shifting edge
    task automatic read_out();
        cycle(1'b0, 1'b0, 1'b0, 1'b1);
        for (int amp = AMPS - 1; amp >= 0; amp--) begin
            for (int place = 5; place >= 0; place--) begin
                readback[amp][place] = sdo;
                cycle(1'b0, 1'b1, 1'b0, 1'b0);
            end
        end
    endtask

    task automatic write_code(int first);
        for (int amp = 0; amp < AMPS; amp++) begin
            case (amp % 3)
                0: written[amp] = field(first);
                1: written[amp] = field(-first);
                default: written[amp] = field((first + 17 * amp + 31) % 63 - 31);
            endcase
        end
    endtask

    initial begin
        #10;
        assert_reset(0);
        started = 1'b1;
        release_reset();

        // every code, loaded and read back
        for (int code = -31; code <= 31; code++) begin
            write_code(code);
            shift_in();
            cycle(1'b0, 1'b0, 1'b1, 1'b0);
            expect_written($sformatf("code %0d loaded", code));
            read_out();
            for (int amp = 0; amp < AMPS; amp++) begin
                checks++;
                if (readback[amp] !== written[amp]) begin
                    fail($sformatf("code %0d: amplifier %0d read back %b, written %b", code, amp, readback[amp], written[amp]));
                end
            end
        end

        // negative zero is held as written
        for (int amp = 0; amp < AMPS; amp++) begin
            written[amp] = 6'b100000;
        end
        shift_in();
        cycle(1'b0, 1'b0, 1'b1, 1'b0);
        expect_written("negative zero loaded");

        // a load with no shift keeps the code
        write_code(-19);
        shift_in();
        cycle(1'b0, 1'b0, 1'b1, 1'b0);
        cycle(1'b0, 1'b0, 1'b1, 1'b0);
        cycle(1'b1, 1'b0, 1'b1, 1'b0);
        expect_written("load with no shift");

        // back-to-back loads, each with its shift, then loads on adjacent edges while shifting
        write_code(7);
        shift_in();
        cycle(1'b0, 1'b0, 1'b1, 1'b0);
        expect_written("first of two loads");
        write_code(-26);
        shift_in();
        cycle(1'b0, 1'b0, 1'b1, 1'b0);
        expect_written("second of two loads");
        write_code(13);
        shift_in();
        cycle(1'b1, 1'b1, 1'b1, 1'b0);
        expect_written("load while shifting");
        cycle(1'b0, 1'b1, 1'b1, 1'b0);
        cycle(1'b1, 1'b0, 1'b1, 1'b0);

        // reset in the middle of a shift, while the clock is high
        write_code(22);
        shift_in();
        cycle(1'b0, 1'b0, 1'b1, 1'b0);
        write_code(-5);
        for (int place = 5; place >= 3; place--) begin
            cycle(written[AMPS - 1][place], 1'b1, 1'b0, 1'b0);
        end
        sdi = 1'b1;
        shift = 1'b1;
        #(HALF) clk = 1'b1;
        reference.clock(1'b1, 1'b1, 1'b0, 1'b0);
        assert_reset(20);
        #(HALF - 21) clk = 1'b0;
        cycle(1'b1, 1'b1, 1'b0, 1'b0);
        cycle(1'b1, 1'b0, 1'b1, 1'b0);
        release_reset();
        cycle(1'b0, 1'b0, 1'b1, 1'b0);
        for (int amp = 0; amp < AMPS; amp++) begin
            written[amp] = 6'b000000;
        end
        expect_written("load after a reset in a shift");

        // seeded random sequence
        for (int count = 0; count < CYCLES; count++) begin
            if ($random(seed) % 199 == 0) begin
                assert_reset(($random(seed) & 32'h3f) + 1);
                repeat (1 + ($random(seed) & 3)) begin
                    cycle($random(seed), $random(seed), $random(seed), $random(seed));
                end
                release_reset();
                #(HALF - 6);
                clk = 1'b0;
            end
            cycle($random(seed), $random(seed), $random(seed), ($random(seed) & 7) == 0);
        end

        $display("RESULT failures %0d checks %0d", failures, checks);
        $finish;
    end

endmodule
