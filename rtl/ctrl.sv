module ctrl (
    input  logic       clk_ref4,
    input  logic       clk_fb4,
    input  logic       rst_n,

    input  logic [2:0] reg_address,
    input  logic [7:0] reg_write_data,
    input  logic       reg_write_enable,
    output logic [7:0] reg_read_data,

    output logic [2:0] band,
    output logic [3:0] icp,
    output logic [1:0] tap,
    output logic       en,
    output logic       run,
    output logic       pump_en,
    output logic       hold,
    output logic       cal,
    output logic       div_rst,
    output logic       locked
);

    logic rst_ref_n;
    logic rst_fb_n;

    logic start;
    logic standby;
    logic auto_recal;
    logic force_codes;
    logic [2:0] force_band;
    logic [3:0] force_code;
    logic [2:0] window_select;
    logic [1:0] tolerance;
    logic [2:0] retry_limit;

    logic count_start;
    logic count_follow;
    logic count_abort;
    logic [12:0] count_window_cycles;
    logic count_idle;
    logic count_done;
    logic count_timed_out;
    logic [15:0] count_value;
    logic run_request;
    logic read_request;
    logic run_ack;
    logic read_ack;
    logic [15:0] snapshot;

    logic fit_start;
    logic [15:0] fit_count0;
    logic [15:0] fit_count1;
    logic [15:0] fit_count2;
    logic [15:0] fit_count3;
    logic [12:0] fit_target;
    logic [2:0] fit_shift;
    logic fit_done;
    logic [3:0] fit_code;
    logic [1:0] fit_tap;

    logic [2:0] search_band;
    logic [3:0] search_icp;
    logic loop_pump_en;
    logic loop_locked;
    logic cal_done;
    logic cal_fail;
    logic [1:0] cause;
    logic lol_event;
    logic [15:0] last_count;
    logic [1:0] phase;

    logic [1:0] beat;
    logic ref_lost;
    logic lost_seen;
    logic lost_seen_last;
    logic status_locked;

    reset_sync u_reset_ref (.clk(clk_ref4), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
    reset_sync u_reset_fb (.clk(clk_fb4), .rst_n(rst_n), .rst_sync_n(rst_fb_n));

    // clk_ref4 heartbeat for the watchdog, and the watchdog's flag back in clk_ref4
    always_ff @(posedge clk_ref4 or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            beat <= '0;
            lost_seen_last <= 1'b0;
        end else begin
            beat <= beat + 2'd1;
            lost_seen_last <= lost_seen;
        end
    end

    ref_watchdog u_watchdog (
        .clk_fb4(clk_fb4), .rst_n(rst_fb_n), .heartbeat(beat[1]), .lost_ack(lost_seen),
        .ref_lost(ref_lost));

    sync_2ff u_sync_ref_lost (.clk(clk_ref4), .rst_n(rst_ref_n), .d(ref_lost), .q(lost_seen));

    fb_counter u_fb_counter (
        .clk_fb4(clk_fb4), .rst_n(rst_fb_n), .run_request(run_request),
        .read_request(read_request), .run_ack(run_ack), .read_ack(read_ack), .snapshot(snapshot));

    count_window u_count_window (
        .clk(clk_ref4), .rst_n(rst_ref_n), .start(count_start), .follow(count_follow),
        .abort(count_abort), .window(count_window_cycles), .idle(count_idle), .done(count_done),
        .timed_out(count_timed_out), .count(count_value), .run_request(run_request),
        .read_request(read_request), .run_ack(run_ack), .read_ack(read_ack), .snapshot(snapshot));

    band_fit u_band_fit (
        .clk(clk_ref4), .rst_n(rst_ref_n), .start(fit_start), .count0(fit_count0),
        .count1(fit_count1), .count2(fit_count2), .count3(fit_count3), .target(fit_target),
        .shift(fit_shift), .done(fit_done), .code(fit_code),
        .tap(fit_tap));

    sequencer u_sequencer (
        .clk(clk_ref4), .rst_n(rst_ref_n), .start(start), .standby(standby),
        .auto_recal(auto_recal), .force_codes(force_codes), .window_select(window_select),
        .tolerance(tolerance), .retry_limit(retry_limit),
        .ref_lost_event(lost_seen && !lost_seen_last),
        .count_start(count_start), .count_follow(count_follow), .count_abort(count_abort),
        .count_window(count_window_cycles), .count_idle(count_idle), .count_done(count_done),
        .count_timed_out(count_timed_out), .count_value(count_value),
        .fit_start(fit_start), .fit_count0(fit_count0), .fit_count1(fit_count1),
        .fit_count2(fit_count2), .fit_count3(fit_count3), .fit_target(fit_target),
        .fit_shift(fit_shift), .fit_done(fit_done), .fit_code(fit_code), .fit_tap(fit_tap),
        .band(search_band), .icp(search_icp), .tap(tap), .en(en), .run(run), .div_rst(div_rst),
        .cal(cal), .pump_en(loop_pump_en), .hold(hold), .locked(loop_locked),
        .cal_done(cal_done), .cal_fail(cal_fail), .cause(cause), .lol_event(lol_event),
        .last_count(last_count));

    registers u_registers (
        .clk(clk_ref4), .rst_n(rst_ref_n), .address(reg_address), .write_data(reg_write_data),
        .write_enable(reg_write_enable), .read_data(reg_read_data), .start(start),
        .standby(standby), .auto_recal(auto_recal), .force_codes(force_codes),
        .force_band(force_band), .force_code(force_code), .window_select(window_select),
        .tolerance(tolerance), .retry_limit(retry_limit), .band(band), .icp(icp),
        .locked(status_locked), .lol_event(lol_event), .cal_done(cal_done), .cal_fail(cal_fail),
        .cause(cause), .phase(phase), .last_count(last_count));

    // the status register takes the watchdog's flag through its synchroniser
    assign status_locked = loop_locked && !lost_seen;

    assign phase = !en ? 2'd0 : hold ? 2'd3 : loop_pump_en ? 2'd2 : 2'd1;

    assign band = force_codes ? force_band : search_band;
    assign icp = force_codes ? force_code : search_icp;

    // the watchdog gates these in the clk_fb4 domain, since clk_ref4 logic is frozen then
    assign pump_en = loop_pump_en && !ref_lost;
    assign locked = loop_locked && !ref_lost;

endmodule
