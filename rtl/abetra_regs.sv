// Register block on the host bus clock

module abetra_regs (
    input  logic        clk_bus,
    input  logic        rst_n,
    input  logic        bus_write,
    input  logic        bus_read,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,

    // Configuration for the reference domain
    output logic        enable,
    output logic        start,
    output logic        auto_recal,
    output logic        override,
    output logic [2:0]  band_forced,
    output logic [5:0]  trim_forced,
    output logic [11:0] ktrim,
    output logic [3:0]  ndiv,

    // Status, already in this domain
    input  logic        locked,
    input  logic        busy,
    input  logic        cal_fail,
    input  logic [3:0]  state,
    input  logic [2:0]  band,
    input  logic [5:0]  trim,
    input  logic [9:0]  dcount,
    input  logic        lol_toggle,
    input  logic        ref_lost
);
    localparam logic [3:0] CTRL      = 4'h0;
    localparam logic [3:0] NDIV      = 4'h1;
    localparam logic [3:0] BAND      = 4'h2;
    localparam logic [3:0] TRIM      = 4'h3;
    localparam logic [3:0] KTRIM     = 4'h4;
    localparam logic [3:0] STATUS    = 4'h5;
    localparam logic [3:0] DCOUNT    = 4'h6;
    localparam logic [3:0] MON_SEL   = 4'h7;
    localparam logic [3:0] MON_COUNT = 4'h8;
    localparam logic [3:0] MON_FLAGS = 4'h9;

    // Reset value of KTRIM
    // 2200 centres the trimmed bandwidth between 1 and 3 MHz. The trim counts the mean slope between
    // the taps, and the slope at a band's low end is about two thirds of that mean.
    localparam logic [11:0] KTRIM_RESET = 12'd2200;

    logic        lol_seen;
    logic        lol_sticky, ref_lost_sticky, cal_fail_sticky, ndiv_error_sticky;
    logic        status_read;
    logic [3:0]  mon_sel;
    logic [8:0]  mon_count;
    logic [15:0] mon_flags;
    logic        lol_event, ndiv_error;

    assign status_read = bus_read && bus_addr == STATUS;
    assign lol_event   = lol_toggle != lol_seen;
    assign ndiv_error  = bus_write && bus_addr == NDIV &&
                         (bus_wdata[15:0] < 16'd5 || bus_wdata[15:0] > 16'd10);

    // Write the registers
    always_ff @(posedge clk_bus or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b1;
            start       <= 1'b0;
            auto_recal  <= 1'b1;
            override    <= 1'b0;
            ndiv        <= 4'd10;
            band_forced <= 3'd0;
            trim_forced <= 6'd17;
            ktrim       <= KTRIM_RESET;
            mon_sel     <= '0;
            mon_count   <= '0;
            mon_flags   <= '0;
        end else if (bus_write) begin
            case (bus_addr)
                CTRL: begin
                    enable     <= bus_wdata[0];
                    auto_recal <= bus_wdata[2];
                    override   <= bus_wdata[3];
                    if (bus_wdata[1]) start <= ~start;
                end
                NDIV:      if (!ndiv_error) ndiv <= bus_wdata[3:0];
                BAND:      band_forced <= bus_wdata[2:0];
                TRIM:      trim_forced <= bus_wdata[5:0];
                KTRIM:     ktrim <= bus_wdata[11:0];
                MON_SEL:   mon_sel <= bus_wdata[3:0];
                MON_COUNT: mon_count <= bus_wdata[8:0];
                MON_FLAGS: mon_flags <= bus_wdata;
                default: ;
            endcase
        end
    end

    // Hold the sticky flags until STATUS is read
    // A condition still present when STATUS is read sets its flag again on the next cycle.
    always_ff @(posedge clk_bus or negedge rst_n) begin
        if (!rst_n) begin
            lol_seen          <= 1'b0;
            lol_sticky        <= 1'b0;
            ref_lost_sticky   <= 1'b0;
            cal_fail_sticky   <= 1'b0;
            ndiv_error_sticky <= 1'b0;
        end else begin
            lol_seen          <= lol_toggle;
            lol_sticky        <= (lol_sticky & ~status_read) | lol_event;
            ref_lost_sticky   <= (ref_lost_sticky & ~status_read) | ref_lost;
            cal_fail_sticky   <= (cal_fail_sticky & ~status_read) | cal_fail;
            ndiv_error_sticky <= (ndiv_error_sticky & ~status_read) | ndiv_error;
        end
    end

    // Read the registers
    always_ff @(posedge clk_bus or negedge rst_n) begin
        if (!rst_n) begin
            bus_rdata <= '0;
        end else if (bus_read) begin
            case (bus_addr)
                CTRL:      bus_rdata <= {12'd0, override, auto_recal, 1'b0, enable};
                NDIV:      bus_rdata <= {12'd0, ndiv};
                BAND:      bus_rdata <= {13'd0, band};
                TRIM:      bus_rdata <= {10'd0, trim};
                KTRIM:     bus_rdata <= {4'd0, ktrim};
                STATUS:    bus_rdata <= {4'd0, state, 2'd0, ndiv_error_sticky, busy,
                                         cal_fail_sticky, ref_lost_sticky, lol_sticky, locked & ~ref_lost};
                DCOUNT:    bus_rdata <= {6'd0, dcount};
                MON_SEL:   bus_rdata <= {12'd0, mon_sel};
                MON_COUNT: bus_rdata <= {7'd0, mon_count};
                MON_FLAGS: bus_rdata <= mon_flags;
                default:   bus_rdata <= '0;
            endcase
        end
    end
endmodule
