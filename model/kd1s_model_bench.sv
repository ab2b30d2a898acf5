`timescale 1ns / 1ps

module kd1s_model_harness #(parameter int PATHS = 8);

    logic clk = 0;
    logic rst_n = 0;
    logic test = 0;
    logic [4:0] trim = 5'd16;
    real vin = 0.45;
    logic [PATHS-1:0] d;
    logic ck100;

    kd1s_model #(.PATHS(PATHS)) dut (.*);

    real period_ns = 1.25;
    real vdc = 0.45;
    real amplitude = 0.0;
    real tone_cycles = 0.0;
    real tone_phase = 0.0;
    int frames = 64;
    int settle_frames = 16;
    int trim_code = 16;
    int test_mode = 0;
    string out = "codes.txt";
    int file;
    int frame = 0;
    int early = 0;
    real start_time = 0.0;

    initial begin
        if ($test$plusargs("sixteen") == (PATHS == 16)) begin
            void'($value$plusargs("period_ns=%f", period_ns));
            void'($value$plusargs("vdc=%f", vdc));
            void'($value$plusargs("amplitude=%f", amplitude));
            void'($value$plusargs("tone_cycles=%f", tone_cycles));
            void'($value$plusargs("tone_phase=%f", tone_phase));
            void'($value$plusargs("frames=%d", frames));
            void'($value$plusargs("settle_frames=%d", settle_frames));
            void'($value$plusargs("trim=%d", trim_code));
            void'($value$plusargs("test=%d", test_mode));
            void'($value$plusargs("out=%s", out));
            trim = trim_code[4:0];
            test = test_mode != 0;
            file = $fopen(out, "w");
            if (file == 0) begin
                $display("cannot write %s", out);
                $finish;
            end
            vin = vdc + amplitude * $sin(tone_phase);
            #(2.0 * period_ns) rst_n = 1;
            forever #(period_ns / 2.0) clk = ~clk;
        end
    end

    // the tone is timed from the first recorded frame, so a record holds whole cycles
    always @(negedge clk) begin
        if (rst_n)
            vin = vdc + amplitude * $sin(2.0 * 3.14159265358979 * tone_cycles * ($realtime - start_time)
                                          / (period_ns * PATHS * frames) + tone_phase);
    end

    // path-sum code as the logic forms it, and the integrator once the frame's transfers have settled
    always @(posedge ck100) early = $countones(d[PATHS/2-1:0]);

    always @(negedge ck100) begin
        if (rst_n) begin
            if (frame == settle_frames - 1)
                start_time = $realtime;
            if (frame >= settle_frames)
                $fwrite(file, "%0d %.9f\n", early + $countones(d[PATHS-1:PATHS/2]), dut.frame_int);
            frame = frame + 1;
            if (frame >= settle_frames + frames) begin
                $fclose(file);
                $finish;
            end
        end
    end

endmodule

// +sixteen selects the 16-path harness, which runs alone
module kd1s_model_bench;
    kd1s_model_harness #(.PATHS(8)) eight_paths ();
    kd1s_model_harness #(.PATHS(16)) sixteen_paths ();
endmodule
