`timescale 1ns / 1ps

module reset_tb;

    logic clk_ref4;
    logic clk_fb4;
    logic rst_n;
    logic [2:0] reg_address;
    logic [7:0] reg_write_data;
    logic reg_write_enable;

    logic [7:0] reg_read_data;
    logic [2:0] band;
    logic [3:0] icp;
    logic [1:0] tap;
    logic en;
    logic run;
    logic pump_en;
    logic hold;
    logic cal;
    logic div_rst;
    logic locked;

    ctrl dut (.*);

    // clocks of slightly different periods, so the domains slide past each other
    initial begin
        clk_ref4 = 1'b0;
        forever #8 clk_ref4 = ~clk_ref4;
    end

    initial begin
        clk_fb4 = 1'b0;
        forever #7.95 clk_fb4 = ~clk_fb4;
    end

    string names [11] = '{"reg_read_data", "band", "icp", "tap", "en", "run", "pump_en", "hold",
                          "cal", "div_rst", "locked"};
    bit unknown [11];

    task automatic sample(input string when);
        logic [10:0] flags;
        flags = {$isunknown(reg_read_data), $isunknown(band), $isunknown(icp), $isunknown(tap),
                 $isunknown(en), $isunknown(run), $isunknown(pump_en), $isunknown(hold),
                 $isunknown(cal), $isunknown(div_rst), $isunknown(locked)};
        for (int i = 0; i < 11; i++) begin
            if (flags[10 - i]) begin
                if (!unknown[i]) $display("unknown output %s %s", names[i], when);
                unknown[i] = 1'b1;
            end
        end
    endtask

    // power-up with reset asserted and every input driven
    initial begin
        int count;
        rst_n = 1'bx;
        reg_address = 3'd0;
        reg_write_data = 8'd0;
        reg_write_enable = 1'b0;
        #1 rst_n = 1'b0;

        #2 sample("before the first clock edge");
        repeat (4) @(posedge clk_ref4);
        #1 sample("in reset");

        @(negedge clk_ref4) rst_n = 1'b1;
        repeat (4) @(posedge clk_ref4);
        #1 sample("just after reset");
        repeat (200) @(posedge clk_ref4);
        #1 sample("200 cycles after reset");

        count = 0;
        for (int i = 0; i < 11; i++) count += unknown[i];
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
