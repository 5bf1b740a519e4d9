// Start-up, calibration and lock sequencer

module abetra_seq #(
    parameter int SETTLE_CYCLES  = 128,
    parameter int PRESET_CYCLES  = 32,
    parameter int BAND_CYCLES    = 4,
    parameter int ACQUIRE_CYCLES = 384,
    parameter int BOOST_CYCLES   = 40,
    parameter int STEP_CYCLES    = 3
) (
    input  logic        clk_ref,
    input  logic        rst_n,

    // Configuration from the register block
    input  logic        enable,
    input  logic        start,
    input  logic        auto_recal,
    input  logic        override,
    input  logic [2:0]  band_forced,
    input  logic [5:0]  trim_forced,
    input  logic [11:0] ktrim,
    input  logic [3:0]  ndiv,

    // Feedback domain
    input  logic [12:0] count_gray,
    input  logic        ref_lost,
    input  logic        pump_cut_fb,
    input  logic        n_busy,
    input  logic        up,
    output logic [3:0]  n_out,
    output logic        ref_div2,
    output logic        watch,
    output logic        arm,
    output logic        pump_cut_ref,

    // Analog controls
    output logic        bias_en,
    output logic [1:0]  psel,
    output logic        preset,
    output logic        pump_on,
    output logic [2:0]  band,
    output logic [5:0]  trim,
    output logic        clk_en,

    // Status
    output logic        locked,
    output logic        busy,
    output logic        cal_fail,
    output logic        lol_toggle,
    output logic [3:0]  state,
    output logic [9:0]  dcount
);
    localparam logic [3:0] OFF      = 4'd0;
    localparam logic [3:0] GATE     = 4'd1;
    localparam logic [3:0] POWER    = 4'd2;
    localparam logic [3:0] SEARCH   = 4'd3;
    localparam logic [3:0] NEIGHBOR = 4'd4;
    localparam logic [3:0] TRIM_LOW = 4'd5;
    localparam logic [3:0] TRIM_HIGH = 4'd6;
    localparam logic [3:0] DIVIDE   = 4'd7;
    localparam logic [3:0] RELEASE  = 4'd8;
    localparam logic [3:0] ACQUIRE  = 4'd9;
    localparam logic [3:0] LOCKED   = 4'd10;
    localparam logic [3:0] RETUNE   = 4'd11;
    localparam logic [3:0] RECOVER  = 4'd12;
    localparam logic [3:0] FAIL     = 4'd13;

    localparam logic [1:0] TAP_LOW  = 2'd0;
    localparam logic [1:0] TAP_MID  = 2'd1;
    localparam logic [1:0] TAP_HIGH = 2'd2;

    localparam logic [12:0] SEARCH_TARGET = 13'd128;
    localparam logic [12:0] TRIM_TARGET   = 13'd512;
    localparam logic [12:0] LOCK_TARGET   = 13'd1024;
    localparam logic [12:0] HOLD_TARGET   = 13'd256;

    logic [12:0] fb_now, fb_start, window;
    logic [10:0] timer;
    logic        counting;
    logic        start_seen;
    logic [2:0]  sar_bit, sar_result;
    logic [12:0] count_above;
    logic        have_above;
    logic [12:0] count_low, count_high;
    logic [12:0] count_min, count_max, delta;
    logic        too_slow, too_fast;
    logic [1:0]  step_dir;
    logic [3:0]  n_cal;
    logic        n_valid;
    logic        good;
    logic [14:0] remainder;
    logic [5:0]  quotient;
    logic        in_band;
    logic [17:0] span_low, span_high, target_new;
    logic [5:0]  trim_set;
    logic [5:0]  boost;
    logic [5:0]  extra;
    logic [1:0]  step_timer;

    function automatic logic [12:0] gray_to_binary(input logic [12:0] gray);
        for (int i = 0; i < 13; i++) gray_to_binary[i] = ^(gray >> i);
    endfunction

    assign fb_now = gray_to_binary(count_gray);

    assign window = fb_now - fb_start;

    // Judge the reach over the whole tune window
    // The taps sit a quarter of the window in from its ends, so each tap count is extended by dC/2.
    assign count_min = (count_low < count_high) ? count_low : count_high;
    assign count_max = (count_low < count_high) ? count_high : count_low;
    assign delta     = count_max - count_min;
    assign too_slow  = {1'b0, TRIM_TARGET, 1'b0} > {1'b0, count_max, 1'b0} + {1'b0, delta};
    assign too_fast  = {1'b0, TRIM_TARGET, 1'b0} + {1'b0, delta} < {1'b0, count_min, 1'b0};

    // Judge whether a new N stays inside the calibrated band
    assign span_low   = 18'(n_cal) * (18'(count_min) * 2 - 18'(delta));
    assign span_high  = 18'(n_cal) * (18'(count_max) * 2 + 18'(delta));
    assign target_new = 18'(ndiv) * 18'(TRIM_TARGET) * 2;
    assign in_band = override || !n_valid ||
                     ((18'(count_min) * 2 >= 18'(delta)) ? (target_new >= span_low) : 1'b1) && target_new <= span_high;

    function automatic logic [12:0] distance(input logic [12:0] count, input logic [12:0] target);
        return (count > target) ? count - target : target - count;
    endfunction

    assign busy = !(state == OFF || state == LOCKED || state == FAIL);

    // Raise the pump current for a while after the preset's release and after an N change inside the band
    // Both start with a frequency error of up to 20%, limited by the pump's slew into C1. The trim is
    // doubled, held to 63, for BOOST_CYCLES and then stepped down by one every STEP_CYCLES, because a
    // halving while the phase error still stands at several ns kicks the ring by several percent and can
    // slip a cycle. The loop keeps over 40 degrees of margin at twice the current.
    assign trim = 6'(7'(trim_set) + 7'(extra));

    // Halve the reference for the loss detector
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) ref_div2 <= 1'b0;
        else        ref_div2 <= ~ref_div2;
    end

    // Cut the pump on an up pulse still high at the falling reference edge
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n)    pump_cut_ref <= 1'b0;
        else if (!arm) pump_cut_ref <= 1'b0;
        else if (up)   pump_cut_ref <= 1'b1;
    end

    // Step the sequencer
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state       <= OFF;
            timer       <= '0;
            counting    <= 1'b0;
            fb_start    <= '0;
            start_seen  <= 1'b0;
            sar_bit     <= '0;
            sar_result  <= '0;
            count_above <= '0;
            have_above  <= 1'b0;
            count_low   <= '0;
            count_high  <= '0;
            step_dir    <= '0;
            n_out       <= 4'd10;
            n_cal       <= 4'd10;
            n_valid     <= 1'b0;
            good        <= 1'b0;
            remainder   <= '0;
            quotient    <= '0;
            bias_en     <= 1'b0;
            psel        <= TAP_MID;
            preset      <= 1'b1;
            pump_on     <= 1'b0;
            band        <= 3'd4;
            trim_set    <= 6'd1;
            boost       <= '0;
            extra       <= '0;
            step_timer  <= '0;
            clk_en      <= 1'b0;
            watch       <= 1'b0;
            arm         <= 1'b0;
            locked      <= 1'b0;
            cal_fail    <= 1'b0;
            lol_toggle  <= 1'b0;
            dcount      <= '0;
        end else begin
            if (timer != 0) timer <= timer - 11'd1;
            if (boost != 0) begin
                boost <= boost - 6'd1;
            end else if (extra != 0) begin
                if (step_timer == 0) begin
                    extra      <= extra - 6'd1;
                    step_timer <= 2'(STEP_CYCLES - 1);
                end else begin
                    step_timer <= step_timer - 2'd1;
                end
            end

            if (!enable) begin
                // Switch everything off
                state    <= OFF;
                bias_en  <= 1'b0;
                pump_on  <= 1'b0;
                preset   <= 1'b1;
                psel     <= TAP_MID;
                clk_en   <= 1'b0;
                watch    <= 1'b0;
                arm      <= 1'b0;
                locked   <= 1'b0;
                boost    <= '0;
                extra    <= '0;
                start_seen <= start;
            end else if (start != start_seen ||
                         (ndiv != n_out && state != RETUNE && state != GATE &&
                          (state != ACQUIRE && state != LOCKED || !in_band))) begin
                // Recalibrate on request or on a new N outside the band
                start_seen <= start;
                boost    <= '0;
                extra    <= '0;
                state    <= GATE;
                timer    <= 11'd4;
                pump_on  <= 1'b0;
                clk_en   <= 1'b0;
                watch    <= 1'b0;
                arm      <= 1'b0;
                locked   <= 1'b0;
                cal_fail <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        state   <= GATE;
                        timer   <= 11'd4;
                    end

                    // Close the tile clocks before band or tune moves
                    GATE: if (timer == 0) begin
                        state    <= POWER;
                        timer    <= 11'(SETTLE_CYCLES);
                        bias_en  <= 1'b1;
                        preset   <= 1'b1;
                        psel     <= TAP_MID;
                        n_out    <= ndiv;
                        cal_fail <= 1'b0;
                        n_valid  <= 1'b0;
                    end

                    // Wait for bias, regulators, preset and N
                    POWER: if (timer == 0 && !n_busy) begin
                        n_cal <= n_out;
                        if (override) begin
                            band  <= band_forced;
                            trim_set <= trim_forced;
                            state <= RELEASE;
                            timer <= 11'(PRESET_CYCLES);
                        end else begin
                            state      <= SEARCH;
                            sar_bit    <= 3'b100;
                            sar_result <= 3'b000;
                            have_above <= 1'b0;
                            band       <= 3'b100;
                            timer      <= 11'(BAND_CYCLES);
                            counting   <= 1'b0;
                        end
                    end

                    // Search the band over 128-cycle windows
                    SEARCH: if (timer == 0) begin
                        if (!counting) begin
                            counting <= 1'b1;
                            fb_start <= fb_now;
                            timer    <= 11'(128 - 1);
                        end else begin
                            counting <= 1'b0;
                            timer    <= 11'(BAND_CYCLES);
                            if (window >= SEARCH_TARGET) begin
                                sar_result <= sar_result | sar_bit;
                                if (sar_bit == 3'b001) begin
                                    state <= NEIGHBOR;
                                    band  <= sar_result | sar_bit;
                                end else begin
                                    band  <= sar_result | sar_bit | (sar_bit >> 1);
                                end
                            end else begin
                                count_above <= window;
                                have_above  <= 1'b1;
                                if (sar_bit == 3'b001) begin
                                    state <= NEIGHBOR;
                                    band  <= sar_result;
                                end else begin
                                    band  <= sar_result | (sar_bit >> 1);
                                end
                            end
                            sar_bit <= sar_bit >> 1;
                        end
                    end

                    // Count the searched band and keep it or the next slower one, whichever lies nearer 128
                    NEIGHBOR: if (timer == 0) begin
                        if (!counting) begin
                            counting <= 1'b1;
                            fb_start <= fb_now;
                            timer    <= 11'(128 - 1);
                        end else begin
                            counting <= 1'b0;
                            if (have_above && distance(count_above, SEARCH_TARGET) < distance(window, SEARCH_TARGET))
                                band <= sar_result + 3'd1;
                            state    <= TRIM_LOW;
                            step_dir <= 2'b00;
                            psel     <= TAP_LOW;
                            timer    <= 11'(PRESET_CYCLES);
                        end
                    end

                    // Count 512 cycles at the low tap
                    TRIM_LOW: if (timer == 0) begin
                        if (!counting) begin
                            counting <= 1'b1;
                            fb_start <= fb_now;
                            timer    <= 11'(512 - 1);
                        end else begin
                            counting  <= 1'b0;
                            count_low <= window;
                            state     <= TRIM_HIGH;
                            psel      <= TAP_HIGH;
                            timer     <= 11'(PRESET_CYCLES);
                        end
                    end

                    // Count 512 cycles at the high tap and judge the reach
                    TRIM_HIGH: if (timer == 0) begin
                        if (!counting) begin
                            counting <= 1'b1;
                            fb_start <= fb_now;
                            timer    <= 11'(512 - 1);
                        end else begin
                            counting   <= 1'b0;
                            count_high <= window;
                            state      <= DIVIDE;
                        end
                    end

                    // Step one band if the target is out of reach, else divide for the trim
                    DIVIDE: begin
                        if (!counting) begin
                            if (too_slow || too_fast) begin
                                if ((too_slow && (band == 3'd0 || step_dir == 2'b01)) ||
                                    (too_fast && (band == 3'd7 || step_dir == 2'b11))) begin
                                    state    <= FAIL;
                                    cal_fail <= 1'b1;
                                    psel     <= TAP_MID;
                                end else begin
                                    band     <= too_slow ? band - 3'd1 : band + 3'd1;
                                    step_dir <= too_slow ? 2'b11 : 2'b01;
                                    state    <= TRIM_LOW;
                                    psel     <= TAP_LOW;
                                    timer    <= 11'(PRESET_CYCLES);
                                end
                            end else begin
                                counting  <= 1'b1;
                                n_valid   <= 1'b1;
                                dcount    <= (delta > 13'd1023) ? 10'd1023 : delta[9:0];
                                remainder <= {2'b00, ktrim, 1'b0} + 15'(delta);
                                quotient  <= '0;
                            end
                        end else if (remainder >= 15'(delta) * 2 && quotient != 6'd63) begin
                            remainder <= remainder - 15'(delta) * 2;
                            quotient  <= quotient + 6'd1;
                        end else begin
                            counting <= 1'b0;
                            trim_set <= (quotient == 0) ? 6'd1 : quotient;
                            state    <= RELEASE;
                            psel     <= TAP_MID;
                            timer    <= 11'(PRESET_CYCLES);
                        end
                    end

                    // Release the preset from the middle tap and close the loop
                    RELEASE: if (timer == 0) begin
                        preset   <= 1'b0;
                        pump_on  <= 1'b1;
                        boost    <= override ? '0 : 6'(BOOST_CYCLES);
                        extra    <= override ? '0 : (trim_set[5] ? 6'd63 - trim_set : trim_set);
                        step_timer <= 2'd0;
                        state    <= ACQUIRE;
                        timer    <= 11'(ACQUIRE_CYCLES);
                        counting <= 1'b0;
                        good     <= 1'b0;
                    end

                    // Qualify lock over two 1024-cycle windows
                    ACQUIRE: if (ndiv != n_out) begin
                        state  <= RETUNE;
                        timer  <= 11'd4;
                        arm    <= 1'b0;
                        locked <= 1'b0;
                    end else if (ref_lost || pump_cut_fb || pump_cut_ref) begin
                        state   <= RECOVER;
                        timer   <= 11'd8;
                        pump_on <= 1'b0;
                        watch   <= 1'b0;
                        arm     <= 1'b0;
                        locked  <= 1'b0;
                    end else if (timer == 0) begin
                        // Arm the reference-loss watch once the phase is caught
                        // At release the phase is anywhere. Where the falling feedback edge, at which the
                        // halved reference is sampled, sits on a reference edge while the loop pulls the
                        // phase back, two sample pairs come out equal and the reference reads as lost.
                        if (!counting) begin
                            counting <= 1'b1;
                            watch    <= 1'b1;
                            fb_start <= fb_now;
                            timer    <= 11'(1024 - 1);
                        end else begin
                            fb_start <= fb_now;
                            timer    <= 11'(1024 - 1);
                            if (distance(window, LOCK_TARGET) <= 13'd1) begin
                                good <= 1'b1;
                                if (good) begin
                                    state  <= LOCKED;
                                    locked <= 1'b1;
                                    arm    <= 1'b1;
                                    clk_en <= 1'b1;
                                    timer  <= 11'(256 - 1);
                                end
                            end else begin
                                good <= 1'b0;
                            end
                        end
                    end

                    // Watch lock over 256-cycle windows
                    LOCKED: if (ndiv != n_out) begin
                        state  <= RETUNE;
                        timer  <= 11'd4;
                        arm    <= 1'b0;
                        locked <= 1'b0;
                    end else if (ref_lost || pump_cut_fb || pump_cut_ref) begin
                        state      <= RECOVER;
                        timer      <= 11'd8;
                        pump_on    <= 1'b0;
                        watch      <= 1'b0;
                        arm        <= 1'b0;
                        locked     <= 1'b0;
                        lol_toggle <= ~lol_toggle;
                    end else if (timer == 0) begin
                        fb_start <= fb_now;
                        timer    <= 11'(256 - 1);
                        if (distance(window, HOLD_TARGET) >= 13'd2) begin
                            locked     <= 1'b0;
                            arm        <= 1'b0;
                            lol_toggle <= ~lol_toggle;
                            if (auto_recal) begin
                                state   <= GATE;
                                timer   <= 11'd4;
                                pump_on <= 1'b0;
                                watch   <= 1'b0;
                                clk_en  <= 1'b0;
                            end else begin
                                state    <= ACQUIRE;
                                timer    <= 11'(ACQUIRE_CYCLES);
                                counting <= 1'b0;
                                good     <= 1'b0;
                            end
                        end
                    end

                    // Apply a new N inside the band once the pump cut is disarmed
                    RETUNE: if (timer == 0) begin
                        if (n_out != ndiv) begin
                            n_out <= ndiv;
                            boost <= override ? '0 : 6'(BOOST_CYCLES);
                            extra <= override ? '0 : (trim_set[5] ? 6'd63 - trim_set : trim_set);
                            step_timer <= 2'd0;
                        end else if (!n_busy) begin
                            state    <= ACQUIRE;
                            timer    <= 11'(ACQUIRE_CYCLES);
                            counting <= 1'b0;
                            good     <= 1'b0;
                        end
                    end

                    // Hold tune after a lost reference or a cut pump
                    RECOVER: if (timer == 0) begin
                        if (auto_recal) begin
                            state  <= GATE;
                            timer  <= 11'd4;
                            clk_en <= 1'b0;
                        end else begin
                            pump_on  <= 1'b1;
                            state    <= ACQUIRE;
                            timer    <= 11'(ACQUIRE_CYCLES);
                            counting <= 1'b0;
                            good     <= 1'b0;
                        end
                    end

                    FAIL: ;

                    default: state <= OFF;
                endcase
            end
        end
    end
endmodule
