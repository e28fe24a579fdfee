module sequencer (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        start,
    input  logic        standby,
    input  logic        auto_recal,
    input  logic        force_codes,
    input  logic [2:0]  window_select,
    input  logic [1:0]  tolerance,
    input  logic [2:0]  retry_limit,
    input  logic        ref_lost_event,

    output logic        count_start,
    output logic        count_follow,
    output logic        count_abort,
    output logic [12:0] count_window,
    input  logic        count_idle,
    input  logic        count_done,
    input  logic        count_timed_out,
    input  logic [15:0] count_value,

    output logic        fit_start,
    output logic [15:0] fit_count0,
    output logic [15:0] fit_count1,
    output logic [15:0] fit_count2,
    output logic [15:0] fit_count3,
    output logic [12:0] fit_target,
    output logic [2:0]  fit_shift,
    input  logic        fit_done,
    input  logic [3:0]  fit_code,
    input  logic [1:0]  fit_tap,

    output logic [2:0]  band,
    output logic [3:0]  icp,
    output logic [1:0]  tap,
    output logic        en,
    output logic        run,
    output logic        div_rst,
    output logic        cal,
    output logic        pump_en,
    output logic        hold,
    output logic        locked,

    output logic        cal_done,
    output logic        cal_fail,
    output logic [1:0]  cause,
    output logic        lol_event,
    output logic [15:0] last_count
);

    localparam logic [4:0] OFF = 5'd0;
    localparam logic [4:0] BIAS = 5'd1;
    localparam logic [4:0] OSC = 5'd2;
    localparam logic [4:0] SEARCH = 5'd3;
    localparam logic [4:0] PROBE = 5'd4;
    localparam logic [4:0] PROBE_TOP = 5'd5;
    localparam logic [4:0] DECIDE = 5'd6;
    localparam logic [4:0] NEIGHBOR = 5'd7;
    localparam logic [4:0] NEIGHBOR_TOP = 5'd8;
    localparam logic [4:0] NEIGHBOR_STORE = 5'd9;
    localparam logic [4:0] SELECT = 5'd10;
    localparam logic [4:0] INNER_TOP = 5'd11;
    localparam logic [4:0] CHECK = 5'd12;
    localparam logic [4:0] FIT = 5'd13;
    localparam logic [4:0] PRESET = 5'd14;
    localparam logic [4:0] SETTLE = 5'd15;
    localparam logic [4:0] COUNT = 5'd16;
    localparam logic [4:0] TRACK = 5'd17;
    localparam logic [4:0] DRAIN = 5'd18;
    localparam logic [4:0] STANDBY = 5'd19;
    localparam logic [4:0] WAKE = 5'd20;

    localparam logic [1:0] CAUSE_NONE = 2'd0;
    localparam logic [1:0] CAUSE_NO_BAND = 2'd1;
    localparam logic [1:0] CAUSE_NO_FEEDBACK = 2'd2;
    localparam logic [1:0] CAUSE_NO_REFERENCE = 2'd3;

    localparam logic [3:0] NOMINAL_CODE = 4'd7;
    localparam logic [12:0] LOCK_WINDOW = 13'd256;

    // waits in clk_ref4 cycles: bias, oscillator start, settling after a band or tap change,
    // oscillator restart after standby
    localparam logic [7:0] BIAS_CYCLES = 8'd16;
    localparam logic [7:0] START_CYCLES = 8'd32;
    localparam logic [7:0] SETTLE_CYCLES = 8'd4;
    localparam logic [7:0] WAKE_CYCLES = 8'd32;

    logic [4:0] state;
    logic [4:0] return_state;
    logic [4:0] drain_target;
    logic [7:0] timer;
    logic [12:0] target;

    // search
    logic [3:0] low;
    logic [3:0] high_end;
    logic [2:0] middle;
    logic [2:0] found;
    logic neighbor_upper;
    logic [3:0] neighbor;
    logic [127:0] low_counts;
    logic [127:0] high_counts;
    logic [7:0] measured;
    logic [7:0] rejected;
    logic [15:0] inner1;
    logic [15:0] inner2;
    logic [15:0] result;
    logic [15:0] band_low;
    logic [15:0] band_high;

    // lock detection
    logic agree;
    logic signed [3:0] slip;
    logic signed [3:0] slip_next;
    logic signed [3:0] difference;
    logic within_tolerance;
    logic [2:0] retries;
    logic recalibrate;

    logic [5:0] controls;
    logic calibrating;

    // best bracketing band among the one found and its neighbours
    logic best_valid;
    logic [2:0] best;

    always_comb begin
        logic [15:0] margin;
        logic [15:0] best_margin;
        logic [3:0] candidate;
        logic [15:0] candidate_low;
        logic [15:0] candidate_high;

        best_valid = 1'b0;
        best = found;
        best_margin = '0;
        for (int k = 0; k < 3; k++) begin
            candidate = {1'b0, found} + 4'(k) - 4'd1;
            candidate_low = low_counts[{candidate[2:0], 4'd0} +: 16];
            candidate_high = high_counts[{candidate[2:0], 4'd0} +: 16];
            margin = {3'd0, target} - candidate_low;
            if (candidate_high - {3'd0, target} < margin) begin
                margin = candidate_high - {3'd0, target};
            end
            if (!candidate[3] && measured[candidate[2:0]] && !rejected[candidate[2:0]]
                && candidate_low <= {3'd0, target} && {3'd0, target} <= candidate_high
                && (!best_valid || margin > best_margin)) begin
                best_valid = 1'b1;
                best = candidate[2:0];
                best_margin = margin;
            end
        end
    end

    // lock window difference, clamped
    always_comb begin
        if (count_value > 16'd260) begin
            difference = 4'sd4;
        end else if (count_value < 16'd252) begin
            difference = -4'sd4;
        end else begin
            difference = $signed(count_value[3:0]);
        end
        within_tolerance = (difference <= $signed({2'b00, tolerance}))
                           && (difference >= -$signed({2'b00, tolerance}));
        slip_next = slip + difference;
    end

    assign target = 13'd32 << window_select;
    assign middle = 3'((low + high_end - 4'd1) >> 1);
    assign neighbor = neighbor_upper ? {1'b0, found} + 4'd1 : {1'b0, found} - 4'd1;
    assign band_low = low_counts[{band, 4'd0} +: 16];
    assign band_high = high_counts[{band, 4'd0} +: 16];
    assign recalibrate = auto_recal && !cal_fail && !force_codes && retries < retry_limit;

    assign count_follow = state == TRACK;
    assign count_window = state == TRACK ? LOCK_WINDOW : target;

    assign fit_count0 = band_low;
    assign fit_count1 = inner1;
    assign fit_count2 = inner2;
    assign fit_count3 = band_high;
    assign fit_target = target;
    assign fit_shift = 3'd7 - window_select;

    // states BIAS to COUNT make up the calibration
    assign calibrating = state >= BIAS && state <= COUNT;

    // en, run, div_rst, cal, pump_en, hold for each state
    always_comb begin
        case (state)
            OFF: controls = 6'b001000;
            BIAS: controls = 6'b101100;
            TRACK: controls = 6'b110010;
            STANDBY: controls = 6'b101001;
            WAKE: controls = 6'b111001;
            DRAIN: controls = {en, run, div_rst, cal, pump_en, hold};
            default: controls = 6'b110100;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            return_state <= OFF;
            drain_target <= OFF;
            timer <= '0;
            low <= '0;
            high_end <= '0;
            found <= '0;
            neighbor_upper <= 1'b0;
            low_counts <= '0;
            high_counts <= '0;
            measured <= '0;
            rejected <= '0;
            inner1 <= '0;
            inner2 <= '0;
            result <= '0;
            agree <= 1'b0;
            slip <= '0;
            retries <= '0;
            band <= '0;
            icp <= NOMINAL_CODE;
            tap <= '0;
            {en, run, div_rst, cal, pump_en, hold} <= 6'b001000;
            locked <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            cause <= CAUSE_NONE;
            lol_event <= 1'b0;
            last_count <= '0;
            count_start <= 1'b0;
            count_abort <= 1'b0;
            fit_start <= 1'b0;
        end else begin
            count_start <= 1'b0;
            count_abort <= 1'b0;
            fit_start <= 1'b0;
            lol_event <= 1'b0;
            timer <= timer == 8'hff ? timer : timer + 8'd1;

            // outputs follow the state one cycle later, all from one register
            {en, run, div_rst, cal, pump_en, hold} <= controls;

            if (count_done) begin
                last_count <= count_value;
            end

            if (!start && state != OFF && state != DRAIN) begin
                count_abort <= 1'b1;
                locked <= 1'b0;
                drain_target <= OFF;
                timer <= '0;
                state <= DRAIN;
            end else if (ref_lost_event && calibrating) begin
                cal_done <= 1'b1;
                cal_fail <= 1'b1;
                cause <= CAUSE_NO_REFERENCE;
                icp <= NOMINAL_CODE;
                count_abort <= 1'b1;
                drain_target <= TRACK;
                timer <= '0;
                state <= DRAIN;
            end else begin
                case (state)
                    OFF: begin
                        if (start) begin
                            retries <= '0;
                            cal_done <= 1'b0;
                            cal_fail <= 1'b0;
                            cause <= CAUSE_NONE;
                            tap <= '0;
                            timer <= '0;
                            state <= BIAS;
                        end
                    end

                    BIAS: begin
                        if (timer >= BIAS_CYCLES) begin
                            timer <= '0;
                            state <= OSC;
                        end
                    end

                    OSC: begin
                        if (timer >= START_CYCLES) begin
                            state <= force_codes ? TRACK : SEARCH;
                        end
                    end

                    // binary search over the band code
                    SEARCH: begin
                        low <= 4'd0;
                        high_end <= 4'd8;
                        measured <= '0;
                        rejected <= '0;
                        cal_done <= 1'b0;
                        state <= PROBE;
                    end

                    PROBE: begin
                        band <= middle;
                        tap <= 2'd0;
                        return_state <= PROBE_TOP;
                        timer <= '0;
                        state <= SETTLE;
                    end

                    PROBE_TOP: begin
                        low_counts[{band, 4'd0} +: 16] <= result;
                        tap <= 2'd3;
                        return_state <= DECIDE;
                        timer <= '0;
                        state <= SETTLE;
                    end

                    DECIDE: begin
                        high_counts[{band, 4'd0} +: 16] <= result;
                        measured[band] <= 1'b1;
                        if (result < {3'd0, target}) begin
                            low <= {1'b0, band} + 4'd1;
                            if ({1'b0, band} + 4'd1 >= high_end) begin
                                band <= band == 3'd7 ? 3'd7 : band + 3'd1;
                                icp <= NOMINAL_CODE;
                                cal_done <= 1'b1;
                                cal_fail <= 1'b1;
                                cause <= CAUSE_NO_BAND;
                                state <= TRACK;
                            end else begin
                                state <= PROBE;
                            end
                        end else if (band_low > {3'd0, target}) begin
                            high_end <= {1'b0, band};
                            if (low >= {1'b0, band}) begin
                                band <= low[2:0];
                                icp <= NOMINAL_CODE;
                                cal_done <= 1'b1;
                                cal_fail <= 1'b1;
                                cause <= CAUSE_NO_BAND;
                                state <= TRACK;
                            end else begin
                                state <= PROBE;
                            end
                        end else begin
                            found <= band;
                            neighbor_upper <= 1'b0;
                            state <= NEIGHBOR;
                        end
                    end

                    // the neighbours below and above, unless the search has counted them
                    NEIGHBOR: begin
                        if (!neighbor[3] && !measured[neighbor[2:0]]) begin
                            band <= neighbor[2:0];
                            tap <= 2'd0;
                            return_state <= NEIGHBOR_TOP;
                            timer <= '0;
                            state <= SETTLE;
                        end else if (neighbor_upper) begin
                            state <= SELECT;
                        end else begin
                            neighbor_upper <= 1'b1;
                        end
                    end

                    NEIGHBOR_TOP: begin
                        low_counts[{band, 4'd0} +: 16] <= result;
                        tap <= 2'd3;
                        return_state <= NEIGHBOR_STORE;
                        timer <= '0;
                        state <= SETTLE;
                    end

                    NEIGHBOR_STORE: begin
                        high_counts[{band, 4'd0} +: 16] <= result;
                        measured[band] <= 1'b1;
                        if (neighbor_upper) begin
                            state <= SELECT;
                        end else begin
                            neighbor_upper <= 1'b1;
                            state <= NEIGHBOR;
                        end
                    end

                    // widest margin first; a band folded inside the window is struck off
                    SELECT: begin
                        if (best_valid) begin
                            band <= best;
                            tap <= 2'd1;
                            return_state <= INNER_TOP;
                            timer <= '0;
                            state <= SETTLE;
                        end else begin
                            band <= found;
                            icp <= NOMINAL_CODE;
                            cal_done <= 1'b1;
                            cal_fail <= 1'b1;
                            cause <= CAUSE_NO_BAND;
                            state <= TRACK;
                        end
                    end

                    INNER_TOP: begin
                        inner1 <= result;
                        tap <= 2'd2;
                        return_state <= CHECK;
                        timer <= '0;
                        state <= SETTLE;
                    end

                    CHECK: begin
                        inner2 <= result;
                        if (band_high <= result) begin
                            rejected[band] <= 1'b1;
                            state <= SELECT;
                        end else begin
                            fit_start <= 1'b1;
                            state <= FIT;
                        end
                    end

                    FIT: begin
                        if (fit_done) begin
                            icp <= fit_code;
                            tap <= fit_tap;
                            timer <= '0;
                            state <= PRESET;
                        end
                    end

                    // vctrl moves to the tap nearest the predicted lock voltage before release
                    PRESET: begin
                        if (timer >= SETTLE_CYCLES) begin
                            cal_done <= 1'b1;
                            state <= TRACK;
                        end
                    end

                    // one count: settle, then a window through the handshakes
                    SETTLE: begin
                        if (timer >= SETTLE_CYCLES && count_idle && !count_start) begin
                            count_start <= 1'b1;
                            state <= COUNT;
                        end
                    end

                    COUNT: begin
                        if (count_done) begin
                            result <= count_value;
                            state <= return_state;
                        end else if (count_timed_out) begin
                            icp <= NOMINAL_CODE;
                            cal_done <= 1'b1;
                            cal_fail <= 1'b1;
                            cause <= CAUSE_NO_FEEDBACK;
                            state <= TRACK;
                        end
                    end

                    // loop closed: lock on two agreeing windows, then watch the summed slip
                    TRACK: begin
                        if (count_idle && !count_start) begin
                            count_start <= 1'b1;
                        end

                        if (standby) begin
                            count_abort <= 1'b1;
                            locked <= 1'b0;
                            agree <= 1'b0;
                            drain_target <= STANDBY;
                            timer <= '0;
                            state <= DRAIN;
                        end else if ((count_done && locked && (slip_next > 4'sd1 || slip_next < -4'sd1))
                                     || (locked && (count_timed_out || ref_lost_event))) begin
                            locked <= 1'b0;
                            lol_event <= 1'b1;
                            agree <= 1'b0;
                            slip <= '0;
                            if (recalibrate) begin
                                retries <= retries + 3'd1;
                                count_abort <= 1'b1;
                                drain_target <= SEARCH;
                                timer <= '0;
                                state <= DRAIN;
                            end
                        end else if (count_done && locked) begin
                            slip <= slip_next;
                        end else if (count_done) begin
                            agree <= within_tolerance;
                            if (within_tolerance && agree) begin
                                locked <= 1'b1;
                                slip <= '0;
                            end
                        end else if (count_timed_out || ref_lost_event) begin
                            agree <= 1'b0;
                        end
                    end

                    DRAIN: begin
                        if (timer >= 8'd2 && count_idle) begin
                            timer <= '0;
                            state <= drain_target;
                        end
                    end

                    STANDBY: begin
                        if (!standby) begin
                            timer <= '0;
                            state <= WAKE;
                        end
                    end

                    // divider reset, pump and C1 switch all change on the edge that ends the wait
                    WAKE: begin
                        if (timer >= WAKE_CYCLES) begin
                            agree <= 1'b0;
                            state <= TRACK;
                        end
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

endmodule
