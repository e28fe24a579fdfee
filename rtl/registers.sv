module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  address,
    input  logic [7:0]  write_data,
    input  logic        write_enable,
    output logic [7:0]  read_data,

    output logic        start,
    output logic        standby,
    output logic        auto_recal,
    output logic        force_codes,
    output logic [2:0]  force_band,
    output logic [3:0]  force_code,
    output logic [2:0]  window_select,
    output logic [1:0]  tolerance,
    output logic [2:0]  retry_limit,

    input  logic [2:0]  band,
    input  logic [3:0]  icp,
    input  logic        locked,
    input  logic        lol_event,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic [1:0]  cause,
    input  logic [1:0]  phase,
    input  logic [15:0] last_count
);

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] BAND = 3'd1;
    localparam logic [2:0] ICP = 3'd2;
    localparam logic [2:0] STATUS = 3'd3;
    localparam logic [2:0] COUNT_LOW = 3'd4;
    localparam logic [2:0] COUNT_HIGH = 3'd5;
    localparam logic [2:0] CAL_CFG = 3'd6;

    logic loss_of_lock;
    logic [7:0] count_high_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {force_codes, auto_recal, standby, start} <= '0;
            force_band <= '0;
            force_code <= 4'd7;
            {retry_limit, tolerance, window_select} <= {3'd3, 2'd1, 3'd7};
            loss_of_lock <= 1'b0;
            count_high_held <= '0;
            read_data <= '0;
        end else begin
            if (write_enable) begin
                case (address)
                    CTRL: {force_codes, auto_recal, standby, start} <= write_data[3:0];
                    BAND: force_band <= write_data[2:0];
                    ICP: force_code <= write_data[3:0];
                    CAL_CFG: {retry_limit, tolerance, window_select} <= write_data;
                    default: ;
                endcase
            end

            // sticky, write 1 to clear; a new loss wins over a clear in the same cycle
            if (lol_event) begin
                loss_of_lock <= 1'b1;
            end else if (write_enable && address == STATUS && write_data[1]) begin
                loss_of_lock <= 1'b0;
            end

            // the high byte is held from the read of the low byte, so the two belong together
            if (address == COUNT_LOW) begin
                count_high_held <= last_count[15:8];
            end

            case (address)
                CTRL: read_data <= {4'd0, force_codes, auto_recal, standby, start};
                BAND: read_data <= {5'd0, band};
                ICP: read_data <= {4'd0, icp};
                STATUS: read_data <= {phase, cause, cal_fail, cal_done, loss_of_lock, locked};
                COUNT_LOW: read_data <= last_count[7:0];
                COUNT_HIGH: read_data <= count_high_held;
                CAL_CFG: read_data <= {retry_limit, tolerance, window_select};
                default: read_data <= '0;
            endcase
        end
    end

endmodule
