module fb_counter (
    input  logic        clk_fb4,
    input  logic        rst_n,
    input  logic        run_request,
    input  logic        read_request,
    output logic        run_ack,
    output logic        read_ack,
    output logic [15:0] snapshot
);

    logic run_sync;
    logic read_sync;
    logic [15:0] count;

    sync_2ff u_sync_run (.clk(clk_fb4), .rst_n(rst_n), .d(run_request), .q(run_sync));
    sync_2ff u_sync_read (.clk(clk_fb4), .rst_n(rst_n), .d(read_request), .q(read_sync));

    // snapshot holds still between a read request and the next, so clk_ref4 may sample it
    // once read_ack has crossed back
    always_ff @(posedge clk_fb4 or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            run_ack <= 1'b0;
            read_ack <= 1'b0;
            snapshot <= '0;
        end else begin
            run_ack <= run_sync;
            count <= run_sync ? count + 16'd1 : '0;
            if (read_sync != read_ack) begin
                snapshot <= count;
                read_ack <= read_sync;
            end
        end
    end

endmodule
