// Reference model of trim_reg, kept as a bit queue (oldest bit at the serial
// output) and one signed code an amplifier. The testbench calls its tasks at
// the moments it drives the register.
module trim_reg_model #(
    parameter int AMPS = 1
);

    localparam int BITS = 6 * AMPS;

    bit chain[$];
    bit previous[$];
    int code_now[AMPS];
    bit negative_now[AMPS];
    int code_was[AMPS];
    bit negative_was[AMPS];

    task automatic reset();
        chain.delete();
        repeat (BITS) chain.push_back(1'b0);
        for (int amp = 0; amp < AMPS; amp++) begin
            code_now[amp] = 0;
            negative_now[amp] = 1'b0;
        end
    endtask

    // queue index of bit 'place' of amplifier 'amp' (5 is the sign)
    function automatic int slot(int amp, int place);
        return BITS - 1 - (6 * amp + place);
    endfunction

    task automatic clock(bit sdi, bit shift, bit load, bit capture);
        int magnitude;

        previous = chain;
        for (int amp = 0; amp < AMPS; amp++) begin
            code_was[amp] = code_now[amp];
            negative_was[amp] = negative_now[amp];
        end

        if (load) begin
            for (int amp = 0; amp < AMPS; amp++) begin
                magnitude = 0;
                for (int place = 4; place >= 0; place--) begin
                    magnitude = 2 * magnitude + previous[slot(amp, place)];
                end
                negative_now[amp] = previous[slot(amp, 5)];
                code_now[amp] = negative_now[amp] ? -magnitude : magnitude;
            end
        end

        if (capture) begin
            for (int amp = 0; amp < AMPS; amp++) begin
                magnitude = code_was[amp] < 0 ? -code_was[amp] : code_was[amp];
                chain[slot(amp, 5)] = negative_was[amp];
                for (int place = 0; place < 5; place++) begin
                    chain[slot(amp, place)] = (magnitude >> place) & 1;
                end
            end
        end else if (shift) begin
            void'(chain.pop_front());
            chain.push_back(sdi);
        end
    endtask

    function automatic bit sdo();
        return chain[0];
    endfunction

    // the code that the amplifier sees, -0 read as 0
    function automatic int code(int amp);
        return code_now[amp];
    endfunction

    function automatic bit [5:0] pins(int amp);
        int magnitude;
        magnitude = code_now[amp] < 0 ? -code_now[amp] : code_now[amp];
        return {negative_now[amp], magnitude[4:0]};
    endfunction

endmodule
