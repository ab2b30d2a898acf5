module kd1s_logic (
    input  logic       CK100,
    input  logic       RST_N,
    input  logic       TEST,
    input  logic [7:0] D,
    output logic [3:0] CODE,
    output logic       SDO,
    output logic       SDO_VALID
);

    localparam int WAIT_FRAMES = 16;
    localparam int SUM_FRAMES = 1024;
    localparam int TOTAL_BITS = 14;

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] SUM = 2'd2;
    localparam logic [1:0] SHIFT = 2'd3;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [3:0] early;
    logic [3:0] late;
    logic [2:0] test_sync;
    logic       start;
    logic [1:0] state;
    logic [9:0] count;
    logic [TOTAL_BITS-1:0] total;
    logic [TOTAL_BITS-1:0] sum_next;

    // reset asserts at once and releases on the second rising edge
    always_ff @(posedge CK100 or negedge RST_N)
        if (!RST_N)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // split-edge capture of the path decisions
    always_ff @(posedge CK100 or negedge reset_n)
        if (!reset_n)
            early <= 4'd0;
        else
            early <= D[3:0];

    always_ff @(negedge CK100 or negedge reset_n)
        if (!reset_n)
            late <= 4'd0;
        else
            late <= D[7:4];

    // late bits arrive half a frame before this edge, which leaves 5 ns for the adder
    always_ff @(posedge CK100 or negedge reset_n)
        if (!reset_n)
            CODE <= 4'd0;
        else
            CODE <= 4'(early[0]) + 4'(early[1]) + 4'(early[2]) + 4'(early[3])
                  + 4'(late[0]) + 4'(late[1]) + 4'(late[2]) + 4'(late[3]);

    // test synchroniser and rise detect
    always_ff @(posedge CK100 or negedge reset_n)
        if (!reset_n)
            test_sync <= 3'b000;
        else
            test_sync <= {test_sync[1:0], TEST};

    assign start = test_sync[1] & ~test_sync[2];

    // trim reading
    assign sum_next = total + TOTAL_BITS'(CODE);

    always_ff @(posedge CK100 or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            count <= 10'd0;
            total <= '0;
            SDO_VALID <= 1'b0;
        end else if (state != IDLE && !test_sync[1]) begin
            // test dropped before the last bit, so the reading is abandoned
            state <= IDLE;
            count <= 10'd0;
            total <= '0;
            SDO_VALID <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (start) begin
                        state <= SETTLE;
                        count <= 10'd0;
                        total <= '0;
                    end
                SETTLE:
                    if (count == 10'(WAIT_FRAMES - 1)) begin
                        state <= SUM;
                        count <= 10'd0;
                    end else
                        count <= count + 10'd1;
                SUM: begin
                    total <= sum_next;
                    if (count == 10'(SUM_FRAMES - 1)) begin
                        state <= SHIFT;
                        count <= 10'd0;
                        SDO_VALID <= 1'b1;
                    end else
                        count <= count + 10'd1;
                end
                SHIFT:
                    if (count == 10'(TOTAL_BITS - 1)) begin
                        state <= IDLE;
                        count <= 10'd0;
                        total <= '0;
                        SDO_VALID <= 1'b0;
                    end else begin
                        count <= count + 10'd1;
                        total <= {total[TOTAL_BITS-2:0], 1'b0};
                    end
                default:
                    state <= IDLE;
            endcase
        end

    assign SDO = SDO_VALID & total[TOTAL_BITS-1];

endmodule
