module count_window #(
    parameter int TIMEOUT = 31
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        follow,
    input  logic        abort,
    input  logic [12:0] window,
    output logic        idle,
    output logic        done,
    output logic        timed_out,
    output logic [15:0] count,

    output logic        run_request,
    output logic        read_request,
    input  logic        run_ack,
    input  logic        read_ack,
    input  logic [15:0] snapshot
);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] START = 3'd1;
    localparam logic [2:0] FIRST = 3'd2;
    localparam logic [2:0] WAIT = 3'd3;
    localparam logic [2:0] SECOND = 3'd4;
    localparam logic [2:0] STOP = 3'd5;

    logic [2:0] state;
    logic [12:0] timer;
    logic [15:0] base;
    logic run_ack_sync;
    logic read_ack_sync;
    logic read_settled;
    logic expired;

    sync_2ff u_sync_run_ack (.clk(clk), .rst_n(rst_n), .d(run_ack), .q(run_ack_sync));
    sync_2ff u_sync_read_ack (.clk(clk), .rst_n(rst_n), .d(read_ack), .q(read_ack_sync));

    assign read_settled = read_ack_sync == read_request;
    assign expired = timer >= 13'(TIMEOUT);
    assign idle = state == IDLE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            base <= '0;
            count <= '0;
            done <= 1'b0;
            timed_out <= 1'b0;
            run_request <= 1'b0;
            read_request <= 1'b0;
        end else begin
            done <= 1'b0;
            timed_out <= 1'b0;
            timer <= timer + 13'd1;

            if (abort && state != IDLE && state != STOP) begin
                state <= STOP;
                timer <= '0;
                run_request <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        if (start && !abort) begin
                            state <= START;
                            timer <= '0;
                            run_request <= 1'b1;
                        end
                    end

                    // counter running and no read outstanding
                    START: begin
                        if (run_ack_sync && read_settled) begin
                            state <= FIRST;
                            timer <= '0;
                            read_request <= ~read_request;
                        end else if (expired) begin
                            state <= STOP;
                            timer <= '0;
                            timed_out <= 1'b1;
                            run_request <= 1'b0;
                        end
                    end

                    FIRST: begin
                        if (read_settled) begin
                            state <= WAIT;
                            base <= snapshot;
                        end else if (expired) begin
                            state <= STOP;
                            timer <= '0;
                            timed_out <= 1'b1;
                            run_request <= 1'b0;
                        end
                    end

                    // reads are exactly one window apart, so back-to-back windows lose no edge
                    WAIT: begin
                        if (timer >= window - 13'd1) begin
                            state <= SECOND;
                            timer <= '0;
                            read_request <= ~read_request;
                        end
                    end

                    SECOND: begin
                        if (read_settled) begin
                            count <= snapshot - base;
                            done <= 1'b1;
                            if (follow) begin
                                state <= WAIT;
                                base <= snapshot;
                            end else begin
                                state <= STOP;
                                timer <= '0;
                                run_request <= 1'b0;
                            end
                        end else if (expired) begin
                            state <= STOP;
                            timer <= '0;
                            timed_out <= 1'b1;
                            run_request <= 1'b0;
                        end
                    end

                    // a stop that gets no answer is left behind, since the next start waits anyway
                    STOP: begin
                        if (!run_ack_sync || expired) begin
                            state <= IDLE;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
