module band_fit (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] count0,
    input  logic [15:0] count1,
    input  logic [15:0] count2,
    input  logic [15:0] count3,
    input  logic [12:0] target,
    input  logic [2:0]  shift,
    output logic        done,
    output logic [3:0]  code,
    output logic [1:0]  tap
);

    localparam int WIDTH = 58;

    // positions count 10 mV above the lowest tap, with four fraction bits; taps at 0, 23, 47, 70
    localparam logic [10:0] POSITION_MAX = 11'd1120;
    localparam logic [11:0] TAP_MIDDLE_1 = 12'd368;
    localparam logic [11:0] TAP_MIDDLE_2 = 12'd1120;
    localparam logic [11:0] TAP_MIDDLE_3 = 12'd1872;

    // pump code boundaries in slope units at a 4096-cycle window
    localparam logic signed [WIDTH-1:0] THRESHOLD_0 = 58'd616649664;
    localparam logic signed [WIDTH-1:0] THRESHOLD_1 = 58'd553911650;
    localparam logic signed [WIDTH-1:0] THRESHOLD_2 = 58'd497556609;
    localparam logic signed [WIDTH-1:0] THRESHOLD_3 = 58'd446935136;
    localparam logic signed [WIDTH-1:0] THRESHOLD_4 = 58'd401463899;
    localparam logic signed [WIDTH-1:0] THRESHOLD_5 = 58'd360618911;
    localparam logic signed [WIDTH-1:0] THRESHOLD_6 = 58'd323929498;
    localparam logic signed [WIDTH-1:0] THRESHOLD_7 = 58'd290972870;
    localparam logic signed [WIDTH-1:0] THRESHOLD_8 = 58'd261369253;
    localparam logic signed [WIDTH-1:0] THRESHOLD_9 = 58'd234777512;
    localparam logic signed [WIDTH-1:0] THRESHOLD_10 = 58'd210891219;
    localparam logic signed [WIDTH-1:0] THRESHOLD_11 = 58'd189435120;
    localparam logic signed [WIDTH-1:0] THRESHOLD_12 = 58'd170161967;
    localparam logic signed [WIDTH-1:0] THRESHOLD_13 = 58'd152849667;
    localparam logic signed [WIDTH-1:0] THRESHOLD_14 = 58'd137298722;

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] LOAD = 3'd1;
    localparam logic [2:0] MULTIPLY = 3'd2;
    localparam logic [2:0] ADD = 3'd3;
    localparam logic [2:0] TRIAL = 3'd4;
    localparam logic [2:0] COMPARE = 3'd5;
    localparam logic [2:0] CODE = 3'd6;

    // operations: cubic coefficients (0 to 9), rise at a trial position (10 to 12),
    // slope at the found position (13, 14)
    localparam logic [3:0] OP_GOAL = 4'd9;
    localparam logic [3:0] OP_RISE = 4'd10;
    localparam logic [3:0] OP_RISE_LAST = 4'd12;
    localparam logic [3:0] OP_SLOPE = 4'd13;
    localparam logic [3:0] OP_SLOPE_LAST = 4'd14;

    localparam logic [2:0] FROM_RISE1 = 3'd0;
    localparam logic [2:0] FROM_RISE2 = 3'd1;
    localparam logic [2:0] FROM_RISE3 = 3'd2;
    localparam logic [2:0] FROM_HEADROOM = 3'd3;
    localparam logic [2:0] FROM_CUBIC = 3'd4;
    localparam logic [2:0] FROM_ACCUMULATOR = 3'd5;

    localparam logic [2:0] INTO_CUBIC = 3'd0;
    localparam logic [2:0] INTO_SQUARE = 3'd1;
    localparam logic [2:0] INTO_LINEAR = 3'd2;
    localparam logic [2:0] INTO_GOAL = 3'd3;
    localparam logic [2:0] INTO_ACCUMULATOR = 3'd4;

    logic [2:0] state;
    logic [3:0] op;
    logic [3:0] bit_index;
    logic [3:0] scan;
    logic [4:0] bits_left;
    logic [10:0] position;
    logic [10:0] trial;
    logic [19:0] multiplier;
    logic signed [WIDTH-1:0] multiplicand;
    logic signed [WIDTH-1:0] product;
    logic signed [WIDTH-1:0] accumulator;
    logic signed [WIDTH-1:0] cubic;
    logic signed [WIDTH-1:0] square;
    logic signed [WIDTH-1:0] linear;
    logic signed [WIDTH-1:0] goal;
    logic signed [WIDTH-1:0] normalised;
    logic signed [WIDTH-1:0] threshold;
    logic signed [WIDTH-1:0] source;
    logic signed [WIDTH-1:0] base;
    logic signed [WIDTH-1:0] sum;

    // operation table: source, negated, multiplier, base and destination
    logic [2:0] op_source;
    logic op_negate;
    logic [19:0] op_multiplier;
    logic [2:0] op_into;

    always_comb begin
        op_source = FROM_ACCUMULATOR;
        op_negate = 1'b0;
        op_multiplier = {9'd0, trial};
        op_into = INTO_ACCUMULATOR;
        base = '0;
        case (op)
            4'd0: begin op_source = FROM_RISE1; op_multiplier = 20'd35; op_into = INTO_CUBIC; end
            4'd1: begin op_source = FROM_RISE2; op_negate = 1'b1; op_multiplier = 20'd35;
                        op_into = INTO_CUBIC; base = cubic; end
            4'd2: begin op_source = FROM_RISE3; op_multiplier = 20'd12; op_into = INTO_CUBIC;
                        base = cubic; end
            4'd3: begin op_source = FROM_RISE1; op_negate = 1'b1; op_multiplier = 20'd4095;
                        op_into = INTO_SQUARE; end
            4'd4: begin op_source = FROM_RISE2; op_multiplier = 20'd3255; op_into = INTO_SQUARE;
                        base = square; end
            4'd5: begin op_source = FROM_RISE3; op_negate = 1'b1; op_multiplier = 20'd840;
                        op_into = INTO_SQUARE; base = square; end
            4'd6: begin op_source = FROM_RISE1; op_multiplier = 20'd115150; op_into = INTO_LINEAR; end
            4'd7: begin op_source = FROM_RISE2; op_negate = 1'b1; op_multiplier = 20'd56350;
                        op_into = INTO_LINEAR; base = linear; end
            4'd8: begin op_source = FROM_RISE3; op_multiplier = 20'd12972; op_into = INTO_LINEAR;
                        base = linear; end
            4'd9: begin op_source = FROM_HEADROOM; op_multiplier = 20'd908040; op_into = INTO_GOAL; end
            4'd10: begin op_source = FROM_CUBIC; base = square <<< 4; end
            4'd11: base = linear <<< 8;
            4'd12: ;
            4'd13: begin op_source = FROM_CUBIC; op_multiplier = {8'd0, {1'b0, position} + {position, 1'b0}};
                         base = square <<< 5; end
            4'd14: begin op_multiplier = {9'd0, position}; base = linear <<< 8; end
            default: ;
        endcase
    end

    always_comb begin
        case (op_source)
            FROM_RISE1: source = $signed({42'd0, count1}) - $signed({42'd0, count0});
            FROM_RISE2: source = $signed({42'd0, count2}) - $signed({42'd0, count0});
            FROM_RISE3: source = $signed({42'd0, count3}) - $signed({42'd0, count0});
            FROM_HEADROOM: source = $signed({45'd0, target}) - $signed({42'd0, count0});
            FROM_CUBIC: source = cubic;
            default: source = accumulator;
        endcase
    end

    always_comb begin
        case (scan)
            4'd0: threshold = THRESHOLD_0;
            4'd1: threshold = THRESHOLD_1;
            4'd2: threshold = THRESHOLD_2;
            4'd3: threshold = THRESHOLD_3;
            4'd4: threshold = THRESHOLD_4;
            4'd5: threshold = THRESHOLD_5;
            4'd6: threshold = THRESHOLD_6;
            4'd7: threshold = THRESHOLD_7;
            4'd8: threshold = THRESHOLD_8;
            4'd9: threshold = THRESHOLD_9;
            4'd10: threshold = THRESHOLD_10;
            4'd11: threshold = THRESHOLD_11;
            4'd12: threshold = THRESHOLD_12;
            4'd13: threshold = THRESHOLD_13;
            default: threshold = THRESHOLD_14;
        endcase
    end

    assign trial = position | (11'd1 << bit_index);
    assign normalised = accumulator <<< shift;
    assign sum = base + product;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            op <= '0;
            bit_index <= '0;
            scan <= '0;
            bits_left <= '0;
            position <= '0;
            multiplier <= '0;
            multiplicand <= '0;
            product <= '0;
            accumulator <= '0;
            cubic <= '0;
            square <= '0;
            linear <= '0;
            goal <= '0;
            code <= '0;
            tap <= '0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        op <= '0;
                        position <= '0;
                        bit_index <= 4'd10;
                        state <= LOAD;
                    end
                end

                LOAD: begin
                    multiplicand <= op_negate ? -source : source;
                    multiplier <= op_multiplier;
                    product <= '0;
                    bits_left <= 5'd19;
                    state <= MULTIPLY;
                end

                // shift and add, most significant multiplier bit first
                MULTIPLY: begin
                    product <= (product <<< 1) + (multiplier[19] ? multiplicand : '0);
                    multiplier <= multiplier << 1;
                    bits_left <= bits_left - 5'd1;
                    if (bits_left == 5'd0) begin
                        state <= ADD;
                    end
                end

                ADD: begin
                    case (op_into)
                        INTO_CUBIC: cubic <= sum;
                        INTO_SQUARE: square <= sum;
                        INTO_LINEAR: linear <= sum;
                        INTO_GOAL: goal <= sum <<< 12;
                        default: accumulator <= sum;
                    endcase
                    op <= op + 4'd1;
                    if (op == OP_GOAL) begin
                        state <= TRIAL;
                    end else if (op == OP_RISE_LAST) begin
                        state <= COMPARE;
                    end else if (op == OP_SLOPE_LAST) begin
                        code <= '0;
                        scan <= '0;
                        state <= CODE;
                    end else begin
                        state <= LOAD;
                    end
                end

                // bisection from the top bit down
                TRIAL: begin
                    if (trial <= POSITION_MAX) begin
                        op <= OP_RISE;
                        state <= LOAD;
                    end else if (bit_index == 4'd0) begin
                        op <= OP_SLOPE;
                        state <= LOAD;
                    end else begin
                        bit_index <= bit_index - 4'd1;
                    end
                end

                COMPARE: begin
                    if (accumulator <= goal) begin
                        position <= trial;
                    end
                    if (bit_index == 4'd0) begin
                        op <= OP_SLOPE;
                        state <= LOAD;
                    end else begin
                        bit_index <= bit_index - 4'd1;
                        state <= TRIAL;
                    end
                end

                // boundaries fall with the code, so count them until the slope reaches one
                CODE: begin
                    if (normalised < threshold) begin
                        code <= scan + 4'd1;
                    end
                    scan <= scan + 4'd1;
                    if (scan == 4'd14) begin
                        tap <= 2'({1'b0, position} << 1 >= TAP_MIDDLE_1)
                             + 2'({1'b0, position} << 1 >= TAP_MIDDLE_2)
                             + 2'({1'b0, position} << 1 >= TAP_MIDDLE_3);
                        done <= 1'b1;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
