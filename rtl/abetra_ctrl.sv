// ABETRA control logic

module abetra_ctrl (
    input  logic        rst_n,
    input  logic        clk_ref,
    input  logic        clk_fb,
    input  logic        clk_bus,
    input  logic        up,
    input  logic        dn,
    input  logic        bus_write,
    input  logic        bus_read,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,
    output logic        bias_en,
    output logic [1:0]  psel,
    output logic        preset,
    output logic        cp_en,
    output logic [2:0]  band,
    output logic [5:0]  trim,
    output logic [3:0]  ndiv,
    output logic        clk_en,
    output logic        locked
);
    logic rst_ref_n, rst_fb_n, rst_bus_n;

    // Configuration in the bus domain
    logic        enable_bus, start_bus, auto_recal_bus, override_bus;
    logic [2:0]  band_forced_bus;
    logic [5:0]  trim_forced_bus;
    logic [11:0] ktrim_bus;
    logic [3:0]  ndiv_bus;

    // Configuration in the reference domain
    logic        enable, start, auto_recal, override;
    logic [2:0]  band_forced;
    logic [5:0]  trim_forced;
    logic [11:0] ktrim;
    logic [3:0]  ndiv_cfg;

    // Reference domain
    logic [12:0] count_gray_ref;
    logic        ref_lost_ref, pump_cut_fb_ref;
    logic [3:0]  n_out;
    logic        n_busy, ref_div2, watch, arm, pump_cut_ref, pump_on, locked_ref;
    logic        busy, cal_fail, lol_toggle;
    logic [3:0]  state;
    logic [9:0]  dcount;

    // Feedback domain
    logic [12:0] count_gray;
    logic        ref_lost, pump_cut_fb;

    // Status in the bus domain
    logic        locked_bus, busy_bus, cal_fail_bus, ref_lost_bus;
    logic [3:0]  state_bus;
    logic [2:0]  band_bus;
    logic [5:0]  trim_bus;
    logic [9:0]  dcount_bus;
    logic        lol_toggle_bus;
    logic        config_busy, status_busy;

    // Release reset in each domain
    abetra_reset_sync reset_ref (.clk(clk_ref), .rst_n(rst_n), .rst_n_sync(rst_ref_n));
    abetra_reset_sync reset_fb  (.clk(clk_fb),  .rst_n(rst_n), .rst_n_sync(rst_fb_n));
    abetra_reset_sync reset_bus (.clk(clk_bus), .rst_n(rst_n), .rst_n_sync(rst_bus_n));

    abetra_regs regs (
        .clk_bus(clk_bus), .rst_n(rst_bus_n),
        .bus_write(bus_write), .bus_read(bus_read), .bus_addr(bus_addr),
        .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
        .enable(enable_bus), .start(start_bus), .auto_recal(auto_recal_bus), .override(override_bus),
        .band_forced(band_forced_bus), .trim_forced(trim_forced_bus), .ktrim(ktrim_bus), .ndiv(ndiv_bus),
        .locked(locked_bus), .busy(busy_bus), .cal_fail(cal_fail_bus), .state(state_bus),
        .band(band_bus), .trim(trim_bus), .dcount(dcount_bus),
        .lol_toggle(lol_toggle_bus), .ref_lost(ref_lost_bus)
    );

    // Carry the configuration to the reference domain
    abetra_handshake #(.WIDTH(29), .RESET({1'b1, 1'b0, 1'b1, 1'b0, 3'd0, 6'd17, 12'd2200, 4'd10})) config_cross (
        .src_clk(clk_bus), .src_rst_n(rst_bus_n),
        .src_data({enable_bus, start_bus, auto_recal_bus, override_bus,
                   band_forced_bus, trim_forced_bus, ktrim_bus, ndiv_bus}),
        .src_busy(config_busy),
        .dst_clk(clk_ref), .dst_rst_n(rst_ref_n),
        .dst_data({enable, start, auto_recal, override, band_forced, trim_forced, ktrim, ndiv_cfg})
    );

    // Carry the status to the bus domain
    abetra_handshake #(.WIDTH(27), .RESET({1'b0, 1'b0, 1'b0, 4'd0, 3'd4, 6'd1, 10'd0, 1'b0})) status_cross (
        .src_clk(clk_ref), .src_rst_n(rst_ref_n),
        .src_data({locked_ref, busy, cal_fail, state, band, trim, dcount, lol_toggle}),
        .src_busy(status_busy),
        .dst_clk(clk_bus), .dst_rst_n(rst_bus_n),
        .dst_data({locked_bus, busy_bus, cal_fail_bus, state_bus, band_bus, trim_bus, dcount_bus,
                   lol_toggle_bus})
    );

    // Carry N to the feedback domain, taken just after the divider's output edge
    abetra_handshake #(.WIDTH(4), .RESET(4'd10)) n_cross (
        .src_clk(clk_ref), .src_rst_n(rst_ref_n), .src_data(n_out), .src_busy(n_busy),
        .dst_clk(clk_fb), .dst_rst_n(rst_fb_n), .dst_data(ndiv)
    );

    // Synchronise the feedback count and flags
    abetra_sync #(.WIDTH(15)) fb_sync (
        .clk(clk_ref), .rst_n(rst_ref_n),
        .in({count_gray, ref_lost, pump_cut_fb}),
        .out({count_gray_ref, ref_lost_ref, pump_cut_fb_ref})
    );
    abetra_sync lost_sync (.clk(clk_bus), .rst_n(rst_bus_n), .in(ref_lost), .out(ref_lost_bus));

    abetra_seq seq (
        .clk_ref(clk_ref), .rst_n(rst_ref_n),
        .enable(enable), .start(start), .auto_recal(auto_recal), .override(override),
        .band_forced(band_forced), .trim_forced(trim_forced), .ktrim(ktrim), .ndiv(ndiv_cfg),
        .count_gray(count_gray_ref), .ref_lost(ref_lost_ref), .pump_cut_fb(pump_cut_fb_ref),
        .n_busy(n_busy), .up(up), .n_out(n_out), .ref_div2(ref_div2), .watch(watch), .arm(arm),
        .pump_cut_ref(pump_cut_ref),
        .bias_en(bias_en), .psel(psel), .preset(preset), .pump_on(pump_on), .band(band), .trim(trim),
        .clk_en(clk_en), .locked(locked_ref), .busy(busy), .cal_fail(cal_fail), .lol_toggle(lol_toggle),
        .state(state), .dcount(dcount)
    );

    abetra_fb fb (
        .clk_fb(clk_fb), .rst_n(rst_fb_n), .ref_div2(ref_div2), .watch(watch), .arm(arm), .dn(dn),
        .count_gray(count_gray), .ref_lost(ref_lost), .pump_cut(pump_cut_fb)
    );

    // Cut the pump at once from either domain
    // Both terms are flops, so the AND cannot glitch on its own, and the reference domain's pump_on is
    // frozen when the reference stops, which is why the feedback domain's cut acts directly here.
    assign cp_en  = pump_on & ~pump_cut_ref & ~pump_cut_fb;
    assign locked = locked_ref & ~pump_cut_ref & ~pump_cut_fb & ~ref_lost;
endmodule
