// Serial test register testbench

`timescale 1ns / 1ps

module test_register_tb;

    localparam real HALF_PERIOD = 10.0;
    localparam int RANDOM_FRAMES = 400;

    logic       rst_n = 1'b1;
    logic       sck = 1'b0;
    logic       csb = 1'b1;
    logic       sdi = 1'b0;
    logic [2:0] fuse_code = 3'd4;
    wire        sdo;
    wire  [2:0] code;
    wire        test_en;

    test_register register (
        .rst_n    (rst_n),
        .sck      (sck),
        .csb      (csb),
        .sdi      (sdi),
        .fuse_code(fuse_code),
        .sdo      (sdo),
        .code     (code),
        .test_en  (test_en)
    );

    // Model the frame
    logic [3:0] model_shift;
    logic [3:0] model_frame;
    logic       model_loaded;

    int failures = 0;
    int checks = 0;
    integer seed = 20250;

    // Compare one output with its expected value
    task automatic expect_bit(input string name, input logic got, input logic want, input string label);
        checks++;
        if (got !== want) begin
            failures++;
            $display("mismatch at %0t ns, %s: %s = %b, expected %b", $time, label, name, got, want);
        end
    endtask

    // Compare every output with the model
    task automatic check_outputs(input string label);
        logic [2:0] want_code;
        want_code = model_loaded ? model_frame[2:0] : fuse_code;
        for (int bit_index = 0; bit_index < 3; bit_index++)
            expect_bit($sformatf("code[%0d]", bit_index), code[bit_index], want_code[bit_index], label);
        expect_bit("test_en", test_en, model_frame[3], label);
        expect_bit("sdo", sdo, model_shift[3], label);
    endtask

    // Apply the asynchronous reset while sck and csb hold
    task automatic pulse_reset(input string label);
        rst_n = 1'b0;
        model_shift = 4'b0100;
        model_frame = 4'b0100;
        model_loaded = 1'b0;
        #1 check_outputs({label, ", reset asserted"});
        #4 rst_n = 1'b1;
        #1 check_outputs({label, ", reset released"});
    endtask

    // Give one sck period, sdi set while sck is low
    task automatic clock_bit(input logic value, input string label);
        sdi = value;
        #(HALF_PERIOD) sck = 1'b1;
        if (!csb)
            model_shift = {model_shift[2:0], value};
        #1 check_outputs(label);
        #(HALF_PERIOD - 1) sck = 1'b0;
    endtask

    // Give one sck period and read sdo just ahead of the rising edge
    task automatic clock_read(input logic value, input logic want_sdo, input string label);
        sdi = value;
        #(HALF_PERIOD - 1) expect_bit("sdo read back", sdo, want_sdo, label);
        #1 sck = 1'b1;
        if (!csb)
            model_shift = {model_shift[2:0], value};
        #1 check_outputs(label);
        #(HALF_PERIOD - 1) sck = 1'b0;
    endtask

    // Shift a frame of any length, MSB first, then load it on rising csb
    task automatic send_frame(input logic [15:0] bits, input int count, input string label);
        #(HALF_PERIOD) csb = 1'b0;
        #1 check_outputs({label, ", csb fell"});
        for (int index = count - 1; index >= 0; index--)
            clock_bit(bits[index], label);
        #(HALF_PERIOD) csb = 1'b1;
        model_frame = model_shift;
        model_loaded = 1'b1;
        #1 check_outputs({label, ", csb rose"});
        #(HALF_PERIOD - 1);
    endtask

    // Shift a frame and read the previous four bits back on sdo, MSB first
    task automatic read_back(input logic [3:0] bits, input logic [3:0] previous, input string label);
        #(HALF_PERIOD) csb = 1'b0;
        for (int index = 3; index >= 0; index--)
            clock_read(bits[index], previous[index], $sformatf("%s, bit %0d", label, index));
        #(HALF_PERIOD) csb = 1'b1;
        model_frame = model_shift;
        model_loaded = 1'b1;
        #1 check_outputs({label, ", csb rose"});
        #(HALF_PERIOD - 1);
    endtask

    // Report one group of checks
    task automatic report(input string group, input int checks_before, input int failures_before);
        $display("%s: %0d checks, %0d mismatches", group, checks - checks_before, failures - failures_before);
    endtask

    initial begin
        int checks_before;
        int failures_before;
        logic [15:0] bits;
        int count;

        $display("test_register_tb: sck period %0.1f ns, random seed %0d", 2 * HALF_PERIOD, seed);

        // Follow fuse_code from reset until a frame
        checks_before = checks;
        failures_before = failures;
        for (int fused = 0; fused < 8; fused++) begin
            fuse_code = fused[2:0];
            #5 pulse_reset($sformatf("fused code %0d", fused));
            for (int changed = 0; changed < 8; changed++) begin
                fuse_code = changed[2:0];
                #1 check_outputs($sformatf("fuse_code %0d to %0d without a frame", fused, changed));
            end
            clock_bit(1'b1, "sck with csb high");
            fuse_code = fused[2:0];
            #1 check_outputs($sformatf("fused code %0d after idle sck", fused));
        end
        report("fused codes", checks_before, failures_before);

        // Load every code with test_en low and high
        checks_before = checks;
        failures_before = failures;
        fuse_code = 3'd4;
        pulse_reset("before every code");
        for (int frame = 0; frame < 16; frame++) begin
            send_frame(16'(frame), 4, $sformatf("frame %04b", frame[3:0]));
            for (int changed = 0; changed < 8; changed++) begin
                fuse_code = changed[2:0];
                #1 check_outputs($sformatf("fuse_code %0d after frame %04b", changed, frame[3:0]));
            end
        end
        report("every code and test_en", checks_before, failures_before);

        // Read back on sdo, bit by bit
        checks_before = checks;
        failures_before = failures;
        pulse_reset("before read-back");
        send_frame(16'b1010, 4, "read-back first frame");
        bits = 16'b1010;
        for (int frame = 0; frame < 16; frame++) begin
            read_back(4'(frame ^ 4'b0110), bits[3:0], $sformatf("read-back after %04b", bits[3:0]));
            bits = 16'(frame ^ 4'b0110);
        end
        report("read-back on sdo", checks_before, failures_before);

        // Cut frames short and run them long
        checks_before = checks;
        failures_before = failures;
        pulse_reset("before short frames");
        for (count = 0; count < 4; count++) begin
            send_frame(16'b1011, 4, "full frame before a short one");
            send_frame(16'b0110, count, $sformatf("short frame of %0d bits", count));
        end
        for (count = 5; count <= 12; count++) begin
            send_frame(16'hA5C3, count, $sformatf("long frame of %0d bits", count));
        end
        report("short and long frames", checks_before, failures_before);

        // Reset in mid-frame
        checks_before = checks;
        failures_before = failures;
        for (count = 0; count <= 4; count++) begin
            fuse_code = 3'(count + 1);
            send_frame(16'b1111, 4, "frame before the reset");
            #(HALF_PERIOD) csb = 1'b0;
            for (int index = 0; index < count; index++)
                clock_bit(1'b1, $sformatf("bit %0d before the reset", index));
            pulse_reset($sformatf("reset after %0d bits", count));
            for (int index = 0; index < count; index++)
                clock_bit(index[0], $sformatf("bit %0d after the reset", index));
            #(HALF_PERIOD) csb = 1'b1;
            model_frame = model_shift;
            model_loaded = 1'b1;
            #1 check_outputs($sformatf("frame cut by a reset after %0d bits", count));
            #(HALF_PERIOD - 1);
        end
        send_frame(16'b1001, 4, "frame before a reset with sck high");
        #(HALF_PERIOD) csb = 1'b0;
        clock_bit(1'b0, "bit before a reset with sck high");
        #(HALF_PERIOD) sck = 1'b1;
        model_shift = {model_shift[2:0], sdi};
        #2 pulse_reset("reset with sck high");
        sck = 1'b0;
        #(HALF_PERIOD) csb = 1'b1;
        model_frame = model_shift;
        model_loaded = 1'b1;
        #1 check_outputs("frame after a reset with sck high");
        report("reset in mid-frame", checks_before, failures_before);

        // Send seeded random frames
        checks_before = checks;
        failures_before = failures;
        pulse_reset("before random frames");
        for (int frame = 0; frame < RANDOM_FRAMES; frame++) begin
            bits = 16'($random(seed));
            count = $unsigned($random(seed)) % 10;
            if ($unsigned($random(seed)) % 4 == 0)
                fuse_code = 3'($random(seed));
            if ($unsigned($random(seed)) % 16 == 0)
                pulse_reset($sformatf("random frame %0d, reset", frame));
            if ($unsigned($random(seed)) % 8 == 0)
                clock_bit(bits[0], $sformatf("random frame %0d, idle sck", frame));
            send_frame(bits, count, $sformatf("random frame %0d of %0d bits", frame, count));
        end
        report("random frames", checks_before, failures_before);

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
