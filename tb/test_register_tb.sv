// Serial test register testbench

`timescale 1ns / 1ps

module test_register_tb;

    localparam int FRAME_BITS = 7;

    localparam real HALF_PERIOD = 10.0;
    localparam int OUTPUT_BITS = 8;
    localparam int LONGEST_FRAME = 2 * FRAME_BITS + 4;
    localparam int RANDOM_FRAMES = 400;

    logic       rst_n = 1'b1;
    logic       sck = 1'b0;
    logic       csb = 1'b1;
    logic       sdi = 1'b0;
    logic [2:0] fuse_code = 3'd4;
    wire        sdo;
    wire  [2:0] code;
    wire  [1:0] gain;
    wire        q_en;
    wire        test_en;

    test_register register (
        .rst_n    (rst_n),
        .sck      (sck),
        .csb      (csb),
        .sdi      (sdi),
        .fuse_code(fuse_code),
        .sdo      (sdo),
        .code     (code),
        .gain     (gain),
        .q_en     (q_en),
        .test_en  (test_en)
    );

    // Model the register
    logic [FRAME_BITS-1:0] model_shift;
    logic                  model_test_en;
    logic                  model_q_en;
    logic [1:0]            model_gain;
    logic [2:0]            model_code;
    logic                  model_loaded;

    int failures = 0;
    int checks = 0;
    integer seed = 20250;

    // Clear the model as rst_n does
    task automatic model_reset();
        model_shift = '0;
        model_test_en = 1'b0;
        model_q_en = 1'b0;
        model_gain = 2'b00;
        model_code = 3'd0;
        model_loaded = 1'b0;
    endtask

    // Load the model's frame, the code only from a test frame
    task automatic model_load();
        model_test_en = model_shift[FRAME_BITS-1];
        model_q_en = model_shift[5];
        model_gain = model_shift[4:3];
        if (model_shift[FRAME_BITS-1]) begin
            model_code = model_shift[2:0];
            model_loaded = 1'b1;
        end
    endtask

    // Compare one output with its expected value
    task automatic expect_bit(input string name, input logic got, input logic want, input string label);
        checks++;
        if (got !== want) begin
            failures++;
            $display("mismatch at %t, %s: %s = %b, expected %b", $realtime, label, name, got, want);
        end
    endtask

    // Compare every output with the model
    task automatic check_outputs(input string label);
        logic [2:0] want_code;
        want_code = model_loaded ? model_code : fuse_code;
        for (int bit_index = 0; bit_index < 3; bit_index++)
            expect_bit($sformatf("code[%0d]", bit_index), code[bit_index], want_code[bit_index], label);
        for (int bit_index = 0; bit_index < 2; bit_index++)
            expect_bit($sformatf("gain[%0d]", bit_index), gain[bit_index], model_gain[bit_index], label);
        expect_bit("test_en", test_en, model_test_en, label);
        expect_bit("q_en", q_en, model_q_en, label);
        expect_bit("sdo", sdo, model_shift[FRAME_BITS-1], label);
    endtask

    // Assert rst_n, with no other input moving
    task automatic assert_reset(input string label);
        rst_n = 1'b0;
        model_reset();
        #1 check_outputs({label, ", reset asserted"});
    endtask

    // Release rst_n, with no other input moving
    task automatic release_reset(input string label);
        rst_n = 1'b1;
        #1 check_outputs({label, ", reset released"});
    endtask

    // Pulse the asynchronous reset while sck and csb hold
    task automatic pulse_reset(input string label);
        assert_reset(label);
        #3 release_reset(label);
    endtask

    // Give one sck period, sdi set while sck is low
    task automatic clock_bit(input logic value, input string label);
        sdi = value;
        #(HALF_PERIOD) sck = 1'b1;
        if (!csb && rst_n)
            model_shift = {model_shift[FRAME_BITS-2:0], value};
        #1 check_outputs(label);
        #(HALF_PERIOD - 1) sck = 1'b0;
    endtask

    // Give one sck period and read sdo just ahead of the rising edge
    task automatic clock_read(input logic value, input logic want_sdo, input string label);
        sdi = value;
        #(HALF_PERIOD - 1) expect_bit("sdo read back", sdo, want_sdo, label);
        #1 sck = 1'b1;
        if (!csb && rst_n)
            model_shift = {model_shift[FRAME_BITS-2:0], value};
        #1 check_outputs(label);
        #(HALF_PERIOD - 1) sck = 1'b0;
    endtask

    // Drop csb to start a frame
    task automatic start_frame(input string label);
        #(HALF_PERIOD) csb = 1'b0;
        #1 check_outputs({label, ", csb fell"});
    endtask

    // Raise csb, which loads the frame unless rst_n is low
    task automatic end_frame(input string label);
        #(HALF_PERIOD) csb = 1'b1;
        if (rst_n)
            model_load();
        #1 check_outputs({label, ", csb rose"});
        #(HALF_PERIOD - 1);
    endtask

    // Shift a frame of any length, MSB first, then load it on rising csb
    task automatic send_frame(input logic [31:0] bits, input int count, input string label);
        start_frame(label);
        for (int index = count - 1; index >= 0; index--)
            clock_bit(bits[index], label);
        end_frame(label);
    endtask

    // Send a whole frame {test_en, q_en, gain, code}
    task automatic send_fields(input logic enable, input logic q_bit, input logic [1:0] gain_bits,
                               input logic [2:0] code_bits, input string label);
        logic [FRAME_BITS-1:0] frame;
        frame = '0;
        frame[FRAME_BITS-1] = enable;
        frame[5] = q_bit;
        frame[4:3] = gain_bits;
        frame[2:0] = code_bits;
        send_frame(32'(frame), FRAME_BITS, label);
    endtask

    // Shift a frame and read the previous one back on sdo, MSB first
    task automatic read_back(input logic [FRAME_BITS-1:0] bits, input logic [FRAME_BITS-1:0] previous,
                             input string label);
        #(HALF_PERIOD) csb = 1'b0;
        for (int index = FRAME_BITS - 1; index >= 0; index--)
            clock_read(bits[index], previous[index], $sformatf("%s, bit %0d", label, index));
        end_frame(label);
    endtask

    // Hold the fuse pins at each code in turn, then at the given one
    task automatic sweep_fuses(input logic [2:0] settle, input string label);
        for (int changed = 0; changed < 8; changed++) begin
            fuse_code = changed[2:0];
            #1 check_outputs($sformatf("%s, fuse_code %0d", label, changed));
        end
        fuse_code = settle;
        #1 check_outputs($sformatf("%s, fuse_code back at %0d", label, settle));
    endtask

    // Report one group, and fail it if it made fewer checks than its sequence must
    task automatic report(input string group, input int checks_before, input int failures_before,
                          input int required);
        int made;
        made = checks - checks_before;
        $display("%s: %0d checks, %0d mismatches", group, made, failures - failures_before);
        if (made < required) begin
            failures++;
            $display("too few checks in %s: %0d, at least %0d required", group, made, required);
        end
    endtask

    initial begin
        int checks_before;
        int failures_before;
        int required;
        logic [31:0] bits;
        logic [FRAME_BITS-1:0] previous;
        int count;

        $timeformat(-9, 3, " ns", 0);
        $display("test_register_tb: %0d-bit frame, sck period %0.1f ns, random seed %0d",
                 FRAME_BITS, 2 * HALF_PERIOD, seed);

        // Follow fuse_code from reset until a frame
        checks_before = checks;
        failures_before = failures;
        for (int fused = 0; fused < 8; fused++) begin
            fuse_code = fused[2:0];
            #5 pulse_reset($sformatf("fused code %0d", fused));
            sweep_fuses(fused[2:0], $sformatf("fused code %0d without a frame", fused));
            clock_bit(1'b1, "sck with csb high");
            send_frame(32'd0, 0, $sformatf("fused code %0d, frame of no bits", fused));
            sweep_fuses(fused[2:0], $sformatf("fused code %0d after a frame of no bits", fused));
        end
        required = 8 * OUTPUT_BITS * (2 + 9 + 1 + 2 + 9);
        report("fused codes", checks_before, failures_before, required);

        // Load every frame after a reset
        checks_before = checks;
        failures_before = failures;
        for (int frame = 0; frame < (1 << FRAME_BITS); frame++) begin
            fuse_code = 3'(frame * 3);
            pulse_reset($sformatf("before frame %0d", frame));
            send_frame(32'(frame), FRAME_BITS, $sformatf("frame %b after a reset", FRAME_BITS'(frame)));
            sweep_fuses(3'(frame * 5), $sformatf("after frame %b", FRAME_BITS'(frame)));
        end
        required = (1 << FRAME_BITS) * OUTPUT_BITS * (2 + FRAME_BITS + 2 + 9);
        report("every frame after a reset", checks_before, failures_before, required);

        // Load every frame in turn, test and mode frames mixed
        checks_before = checks;
        failures_before = failures;
        fuse_code = 3'd4;
        pulse_reset("before every frame in turn");
        for (int frame = 0; frame < (1 << FRAME_BITS); frame++) begin
            bits = 32'(frame ^ (frame << (FRAME_BITS - 1)));
            send_frame(bits, FRAME_BITS, $sformatf("frame %b in turn", FRAME_BITS'(bits)));
            sweep_fuses(3'(frame), $sformatf("after frame %b in turn", FRAME_BITS'(bits)));
        end
        required = OUTPUT_BITS * (2 + (1 << FRAME_BITS) * (FRAME_BITS + 2 + 9));
        report("every frame in turn", checks_before, failures_before, required);

        // Keep the fused code through mode frames, then hold a loaded one
        checks_before = checks;
        failures_before = failures;
        fuse_code = 3'd2;
        pulse_reset("fused code 2");
        send_fields(1'b0, 1'b1, 2'b00, 3'd4, "mode frame carrying code 4 after a reset");
        expect_bit("code is still the fused 2", code == 3'd2, 1'b1, "mode frame after a reset");
        for (int mode = 0; mode < 4; mode++)
            send_fields(1'b0, mode[0], 2'(mode), 3'(7 - mode), $sformatf("mode frame, gain %02b", 2'(mode)));
        expect_bit("code is still the fused 2", code == 3'd2, 1'b1, "mode frames after a reset");
        sweep_fuses(3'd2, "fuse pins after mode frames");
        send_fields(1'b1, 1'b1, 2'b01, 3'd5, "test frame with code 5");
        expect_bit("code is the loaded 5", code == 3'd5, 1'b1, "test frame");
        send_fields(1'b0, 1'b0, 2'b10, 3'd3, "mode frame carrying code 3");
        expect_bit("code is still the loaded 5", code == 3'd5, 1'b1, "mode frame after a test frame");
        sweep_fuses(3'd2, "fuse pins after a test frame");
        send_fields(1'b1, 1'b0, 2'b11, 3'd6, "second test frame with code 6");
        send_fields(1'b0, 1'b1, 2'b00, 3'd1, "mode frame carrying code 1");
        expect_bit("code is still the loaded 6", code == 3'd6, 1'b1, "second mode frame after a test frame");
        required = OUTPUT_BITS * (2 + 9 * (FRAME_BITS + 2) + 18) + 5;
        report("mode frames keep the code", checks_before, failures_before, required);

        // Read back on sdo, bit by bit
        checks_before = checks;
        failures_before = failures;
        pulse_reset("before read-back");
        previous = FRAME_BITS'(32'hAAAA_AAAA);
        send_frame(32'(previous), FRAME_BITS, "read-back first frame");
        for (int frame = 0; frame < (1 << FRAME_BITS); frame++) begin
            bits = 32'(frame ^ 'h19);
            read_back(FRAME_BITS'(bits), previous, $sformatf("read-back after %b", previous));
            previous = FRAME_BITS'(bits);
        end
        required = OUTPUT_BITS * (2 + FRAME_BITS + 2) + (1 << FRAME_BITS) * ((OUTPUT_BITS + 1) * FRAME_BITS + OUTPUT_BITS);
        report("read-back on sdo", checks_before, failures_before, required);

        // Cut frames short, send them exact and run them long
        checks_before = checks;
        failures_before = failures;
        pulse_reset("before short frames");
        for (count = 0; count < FRAME_BITS; count++) begin
            send_frame(32'h0000_002D, FRAME_BITS, "full frame before a short one");
            send_frame(32'h0000_0016, count, $sformatf("short frame of %0d bits", count));
            send_frame(32'h0000_0035, FRAME_BITS, "full frame before a short mode frame");
            send_frame(32'h0000_0009, count, $sformatf("short mode frame of %0d bits", count));
        end
        for (count = FRAME_BITS; count <= LONGEST_FRAME; count++) begin
            send_frame(32'hA5C3_96E1, count, $sformatf("frame of %0d bits", count));
            send_frame(32'h5A3C_6918, count, $sformatf("second frame of %0d bits", count));
        end
        required = OUTPUT_BITS * (2 + FRAME_BITS * (2 * (FRAME_BITS + 2) + 4) + FRAME_BITS * (FRAME_BITS - 1)
                                  + (LONGEST_FRAME - FRAME_BITS + 1) * 2 * 2);
        for (count = FRAME_BITS; count <= LONGEST_FRAME; count++)
            required += OUTPUT_BITS * 2 * count;
        report("short, exact and long frames", checks_before, failures_before, required);

        // Reset in mid-frame, with sck and csb still
        checks_before = checks;
        failures_before = failures;
        for (count = 0; count <= FRAME_BITS; count++) begin
            fuse_code = 3'(count + 1);
            send_frame(32'hFFFF_FFFF, FRAME_BITS, "frame before the reset");
            start_frame($sformatf("frame cut after %0d bits", count));
            for (int index = 0; index < count; index++)
                clock_bit(1'b1, $sformatf("bit %0d before the reset", index));
            pulse_reset($sformatf("reset after %0d bits", count));
            for (int index = 0; index < count; index++)
                clock_bit(index[0], $sformatf("bit %0d after the reset", index));
            end_frame($sformatf("frame cut by a reset after %0d bits", count));
        end
        send_frame(32'h0000_0027, FRAME_BITS, "frame before a reset with sck high");
        start_frame("frame with a reset while sck is high");
        clock_bit(1'b0, "bit before a reset with sck high");
        #(HALF_PERIOD) sck = 1'b1;
        model_shift = {model_shift[FRAME_BITS-2:0], sdi};
        #2 pulse_reset("reset with sck high");
        sck = 1'b0;
        end_frame("frame after a reset with sck high");
        required = OUTPUT_BITS * ((FRAME_BITS + 1) * (FRAME_BITS + 2 + 1 + 2 + 1) + FRAME_BITS * (FRAME_BITS + 1)
                                  + (FRAME_BITS + 2) + 1 + 1 + 2 + 1);
        report("reset in mid-frame", checks_before, failures_before, required);

        // Reset while sck runs and csb moves
        checks_before = checks;
        failures_before = failures;
        for (count = 0; count < FRAME_BITS; count++) begin
            fuse_code = 3'(6 - count);
            send_fields(1'b1, 1'b1, 2'(count), 3'(count), "test frame before a reset with sck running");
            start_frame($sformatf("frame with a reset after %0d bits, sck running", count));
            for (int index = 0; index < count; index++)
                clock_bit(1'b1, $sformatf("bit %0d before the reset", index));
            assert_reset($sformatf("sck running after %0d bits", count));
            for (int index = 0; index < 3; index++)
                clock_bit(1'b1, $sformatf("sck edge %0d during the reset", index));
            #(HALF_PERIOD / 2) release_reset($sformatf("sck running after %0d bits", count));
            for (int index = 0; index < FRAME_BITS - count; index++)
                clock_bit(index[0], $sformatf("bit %0d after the reset", index));
            end_frame($sformatf("frame finished after a reset with sck running, %0d bits before it", count));
        end
        required = FRAME_BITS * OUTPUT_BITS * ((FRAME_BITS + 2) + 1 + 1 + 3 + 1 + 1 + FRAME_BITS);
        for (int moves = 0; moves < 4; moves++) begin
            fuse_code = 3'(moves + 3);
            send_fields(1'b1, 1'b1, 2'b10, 3'(moves), "test frame before a reset with csb moving");
            start_frame("frame with csb moving through a reset");
            clock_bit(1'b1, "bit before the reset");
            assert_reset($sformatf("csb moving, case %0d", moves));
            for (int edge_index = 0; edge_index <= moves; edge_index++) begin
                #(HALF_PERIOD) csb = 1'b1;
                #1 check_outputs($sformatf("csb rose during the reset, case %0d", moves));
                clock_bit(1'b1, "sck with csb high during the reset");
                #(HALF_PERIOD) csb = 1'b0;
                #1 check_outputs($sformatf("csb fell during the reset, case %0d", moves));
                clock_bit(1'b1, "sck with csb low during the reset");
            end
            if (moves[0]) begin
                #(HALF_PERIOD) csb = 1'b1;
                #1 check_outputs("csb high ahead of the release");
            end
            release_reset($sformatf("csb moving, case %0d", moves));
            if (moves[0]) begin
                start_frame("frame after a reset released with csb high");
            end
            for (int index = 0; index < FRAME_BITS; index++)
                clock_bit(index[1], $sformatf("bit %0d after the reset", index));
            end_frame($sformatf("frame after a reset with csb moving, case %0d", moves));
            send_frame(32'd0, 0, "frame of no bits after the reset");
        end
        for (int moves = 0; moves < 4; moves++)
            required += OUTPUT_BITS * ((FRAME_BITS + 2) + 1 + 1 + 1 + 4 * (moves + 1) + 1 + FRAME_BITS + 1 + 2
                                       + (moves % 2) * 2);
        report("reset with sck running and csb moving", checks_before, failures_before, required);

        // Send seeded random frames
        checks_before = checks;
        failures_before = failures;
        pulse_reset("before random frames");
        for (int frame = 0; frame < RANDOM_FRAMES; frame++) begin
            bits = 32'($random(seed));
            count = $unsigned($random(seed)) % (LONGEST_FRAME + 1);
            if ($unsigned($random(seed)) % 4 == 0)
                fuse_code = 3'($random(seed));
            if ($unsigned($random(seed)) % 16 == 0)
                pulse_reset($sformatf("random frame %0d, reset", frame));
            if ($unsigned($random(seed)) % 8 == 0)
                clock_bit(bits[0], $sformatf("random frame %0d, idle sck", frame));
            send_frame(bits, count, $sformatf("random frame %0d of %0d bits", frame, count));
        end
        required = OUTPUT_BITS * (2 + 2 * RANDOM_FRAMES);
        report("random frames", checks_before, failures_before, required);

        $display("%0d checks in all", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #5ms;
        $display("test_register_tb: timed out");
        $finish;
    end

endmodule
