module ref_watchdog #(
    parameter int LIMIT = 15
) (
    input  logic clk_fb4,
    input  logic rst_n,
    input  logic heartbeat,
    input  logic lost_ack,
    output logic ref_lost
);

    logic heartbeat_sync;
    logic heartbeat_last;
    logic ack_sync;
    logic [4:0] quiet;

    sync_2ff u_sync_heartbeat (.clk(clk_fb4), .rst_n(rst_n), .d(heartbeat), .q(heartbeat_sync));
    sync_2ff u_sync_lost_ack (.clk(clk_fb4), .rst_n(rst_n), .d(lost_ack), .q(ack_sync));

    always_ff @(posedge clk_fb4 or negedge rst_n) begin
        if (!rst_n) begin
            heartbeat_last <= 1'b0;
            quiet <= '0;
            ref_lost <= 1'b0;
        end else begin
            heartbeat_last <= heartbeat_sync;
            if (heartbeat_sync != heartbeat_last) begin
                quiet <= '0;
            end else if (quiet != 5'(LIMIT)) begin
                quiet <= quiet + 5'd1;
            end

            // the flag stays up until clk_ref4 has seen it, so the event is never lost
            if (quiet == 5'(LIMIT)) begin
                ref_lost <= 1'b1;
            end else if (ack_sync) begin
                ref_lost <= 1'b0;
            end
        end
    end

endmodule
