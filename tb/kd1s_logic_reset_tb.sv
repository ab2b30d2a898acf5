`timescale 1ns / 1ps

module kd1s_logic_reset_tb;

    localparam int REPORT_LIMIT = 10;

    logic ck100 = 0;
    logic rst_n;
    logic test;
    logic [7:0] d;
    logic [3:0] code;
    logic sdo;
    logic sdo_valid;

    kd1s_logic dut (
        .CK100(ck100), .RST_N(rst_n), .TEST(test), .D(d),
        .CODE(code), .SDO(sdo), .SDO_VALID(sdo_valid)
    );

    int checks = 0;
    int unknowns = 0;
    int valid_frames = 0;
    logic [15:0] lfsr = 16'hACE1;

    task automatic sample(input string when);
        checks++;
        if ($isunknown(code) || $isunknown(sdo) || $isunknown(sdo_valid)) begin
            unknowns += int'($isunknown(code)) + int'($isunknown(sdo)) + int'($isunknown(sdo_valid));
            if (unknowns <= REPORT_LIMIT)
                $display("unknown output %s at %0t ns: CODE %b SDO %b SDO_VALID %b", when, $time, code, sdo, sdo_valid);
        end
    endtask

    always #5.0 ck100 = ~ck100;

    // outputs are looked at just after every clock edge
    always @(ck100) begin
        #0.5;
        sample(rst_n === 1'b1 ? "after reset" : "in reset");
        if (ck100 && sdo_valid === 1'b1)
            valid_frames++;
    end

    // new decisions every frame, half a frame clear of both capture edges
    always @(posedge ck100) begin
        #2.5;
        if (rst_n === 1'b1) begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            d = lfsr[7:0];
        end
    end

    task automatic frames(input int count);
        repeat (count) @(posedge ck100);
        #3.0;
    endtask

    initial begin
        // inputs unknown while reset is asserted from the start
        test = 1'bx;
        d = 8'hxx;
        rst_n = 1'bx;
        #0.1 rst_n = 1'b0;
        #0.1 sample("as reset asserts");
        frames(5);

        test = 1'b0;
        d = 8'h00;
        frames(1);
        rst_n = 1'b1;
        frames(10);

        // one whole reading
        test = 1'b1;
        frames(1080);
        test = 1'b0;
        frames(4);

        // reset in the middle of a reading
        test = 1'b1;
        frames(300);
        rst_n = 1'b0;
        #0.1 sample("as reset asserts");
        frames(3);
        rst_n = 1'b1;
        frames(40);

        $display("reset_checks = %0d", checks);
        $display("valid_frames = %0d", valid_frames);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
