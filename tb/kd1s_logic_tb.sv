`timescale 1ns / 1ps

module kd1s_logic_tb;

    localparam int MAX_FRAMES = 8192;
    localparam int MAX_CYCLES = 8 * MAX_FRAMES;
    localparam int START_EDGE = 3;
    localparam int CODE_LATENCY = 2;
    localparam int WAIT_FRAMES = 16;
    localparam int SUM_FRAMES = 1024;
    localparam int TOTAL_BITS = 14;
    localparam int REPORT_LIMIT = 10;

    // shift of a total for one trim code, 1024 * 8 * 2.25 mV / 0.9 V
    localparam real COUNTS_PER_TRIM = 20.48;

    logic clk = 0;
    logic rst_n;
    logic test = 0;
    logic [4:0] trim = 5'd16;
    real vin = 0.45;
    logic [7:0] d;
    logic ck100;
    logic [3:0] code;
    logic sdo;
    logic sdo_valid;

    kd1s_model model (
        .clk(clk), .rst_n(rst_n), .test(test), .trim(trim), .vin(vin), .d(d), .ck100(ck100)
    );

    kd1s_logic dut (
        .CK100(ck100), .RST_N(rst_n), .TEST(test), .D(d),
        .CODE(code), .SDO(sdo), .SDO_VALID(sdo_valid)
    );

    int frame = -1;
    int checks = 0;
    int failures = 0;
    int cycles = 0;
    int expected_code [MAX_FRAMES];
    int trim_of_frame [MAX_FRAMES];
    bit test_of_frame [MAX_FRAMES];
    bit valid_window [MAX_FRAMES];
    bit sdo_of_frame [MAX_FRAMES];
    logic [7:0] decisions [MAX_FRAMES];
    int totals [$];

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("fail at frame %0d: %s", frame, message);
    endtask

    task automatic check(input bit good, input string message);
        checks++;
        if (!good)
            fail(message);
    endtask

    task automatic finish;
        $display("frames = %0d", frame);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // bench clock, 800 MHz
    always #0.625 clk = ~clk;

    always @(posedge clk) begin
        cycles++;
        if (cycles > MAX_CYCLES) begin
            fail("the run did not end within its cycle count");
            finish();
        end
    end

    // path decisions sampled 4 ns after their strobes
    // Path k strobes 3.75 + 1.25 k ns after the rise of CK100 and holds D[k] for one frame, so paths 2 to 7
    // of a frame are sampled after the next rise.
    initial begin
        int n;
        logic [7:0] word;
        forever begin
            @(posedge ck100);
            frame++;
            n = frame;
            if (n >= MAX_FRAMES) begin
                fail("the plan needs more frames than the bench records");
                finish();
            end
            decisions[n] = 8'h00;

            #0.25;
            if (n >= START_EDGE)
                check(code === 4'(expected_code[n - CODE_LATENCY]),
                      $sformatf("CODE %0d, the decisions give %0d", code, expected_code[n - CODE_LATENCY]));
            check(sdo_valid === valid_window[n], $sformatf("SDO_VALID %b where %b is due", sdo_valid, valid_window[n]));
            check(!$isunknown(sdo), "SDO unknown");
            sdo_of_frame[n] = sdo;
            if (n > 0)
                decisions[n - 1][2] = d[2];

            #1.25;
            if (n > 0)
                decisions[n - 1][3] = d[3];
            for (int k = 4; k < 8; k++) begin
                #1.25;
                if (n > 0)
                    decisions[n - 1][k] = d[k];
            end
            // count a copy, since Icarus 13 miscounted $countones of an array word after a long task
            if (n > 0) begin
                word = decisions[n - 1];
                expected_code[n - 1] = $countones(word);
            end

            #1.25;
            decisions[n][0] = d[0];
            trim_of_frame[n] = int'(trim);
            test_of_frame[n] = test;
            #1.25;
            decisions[n][1] = d[1];
        end
    end

    // stimulus steps, each aligned to the middle of a frame
    task automatic frames(input int count);
        repeat (count) @(posedge ck100);
        #3.0;
    endtask

    task automatic set_test(input logic level, output int start);
        test = level;
        start = frame + START_EDGE;
        if (level)
            for (int k = 0; k < TOTAL_BITS; k++)
                if (start + WAIT_FRAMES + SUM_FRAMES + k < MAX_FRAMES)
                    valid_window[start + WAIT_FRAMES + SUM_FRAMES + k] = 1'b1;
    endtask

    // one trim reading, from the rise of TEST to the frame after the last bit
    task automatic reading(output int total);
        int start, first, sum, received;
        set_test(1'b1, start);
        frames(START_EDGE + WAIT_FRAMES + SUM_FRAMES + TOTAL_BITS);

        first = start + WAIT_FRAMES - CODE_LATENCY;
        sum = 0;
        for (int n = first; n < first + SUM_FRAMES; n++) begin
            sum += expected_code[n];
            check(test_of_frame[n] === 1'b1 && trim_of_frame[n] == int'(trim),
                  $sformatf("frame %0d of the total was converted with TEST %b and TRIM %0d", n, test_of_frame[n],
                            trim_of_frame[n]));
        end

        received = 0;
        for (int k = 0; k < TOTAL_BITS; k++)
            received = 2 * received + int'(sdo_of_frame[start + WAIT_FRAMES + SUM_FRAMES + k]);
        check(received == sum, $sformatf("total %0d, the codes of frames %0d to %0d add up to %0d", received, first,
                                         first + SUM_FRAMES - 1, sum));
        $display("total at trim %0d = %0d (frames %0d to %0d)", trim, received, first, first + SUM_FRAMES - 1);
        total = received;
    endtask

    task automatic check_shift(input int old_total, input int new_total, input int codes);
        real shift;
        shift = real'(new_total - old_total);
        if (shift < 0.0)
            shift = -shift;
        check(shift >= 0.9 * COUNTS_PER_TRIM * codes && shift <= 1.1 * COUNTS_PER_TRIM * codes,
              $sformatf("totals %0d and %0d differ by %0.0f for a trim step of %0d codes", old_total, new_total, shift, codes));
    endtask

    initial begin
        int start, first_total, second_total, third_total;

        // reset
        rst_n = 1'bx;
        #0.1 rst_n = 1'b0;
        #20.0 rst_n = 1'b1;
        frames(4);

        // dc points and a slow ramp
        vin = 0.15;
        frames(200);
        vin = 0.45;
        frames(200);
        vin = 0.75;
        frames(200);
        for (int n = 0; n < 700; n++) begin
            vin = 0.1 + 0.001 * n;
            frames(1);
        end
        vin = 0.45;
        frames(8);

        // first total at code 16, then test held high while trim moves
        reading(first_total);
        frames(500);
        trim = 5'd24;
        frames(600);

        // second total at code 24 after test has been low
        set_test(1'b0, start);
        frames(4);
        reading(second_total);
        check_shift(first_total, second_total, 8);

        // a reading abandoned when test drops, then one at code 8
        set_test(1'b0, start);
        trim = 5'd8;
        frames(4);
        set_test(1'b1, start);
        frames(400);
        for (int k = 0; k < TOTAL_BITS; k++)
            valid_window[start + WAIT_FRAMES + SUM_FRAMES + k] = 1'b0;
        set_test(1'b0, start);
        frames(4);
        reading(third_total);
        check_shift(third_total, second_total, 16);

        set_test(1'b0, start);
        frames(20);
        finish();
    end

endmodule
