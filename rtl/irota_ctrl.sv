// Irota sequencer and registers

module irota_ctrl #(
    parameter int LIMIT_PERMILLE = 153
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] k_req,
    input  logic       start,
    input  logic       relock_en,
    input  logic       fb8,
    output logic [4:0] k,
    output logic [1:0] m,
    output logic [2:0] band,
    output logic       preset,
    output logic       pump_en,
    output logic       busy,
    output logic       locked,
    output logic       lost,
    output logic       cal_fail,
    output logic       cfg_err
);

    localparam int PRESET_CYCLES = 256;
    localparam int SETTLE_CYCLES = 64;
    localparam int LOCK_WINDOWS  = 4;
    localparam int CLOSE_WINDOWS = 8;
    localparam int LOCK_SLACK    = 1;
    localparam int LOST_SLACK    = 2;

    localparam logic [11:0] LIMIT_M1 = 12'(128 * 1 * LIMIT_PERMILLE / 1000);
    localparam logic [11:0] LIMIT_M2 = 12'(128 * 2 * LIMIT_PERMILLE / 1000);
    localparam logic [11:0] LIMIT_M3 = 12'(128 * 3 * LIMIT_PERMILLE / 1000);

    typedef enum logic [3:0] {
        IDLE,
        PRESET,
        SETTLE,
        SEARCH,
        DECIDE,
        CLOSE,
        ACQUIRE,
        TRACK,
        HOLD
    } state_t;

    state_t state;

    // Count fb8 in Gray code
    // rst_n is released without regard to fb8, which does no harm because only differences of the count are used.
    logic [11:0] fb_count, fb_gray;

    always_ff @(posedge fb8 or negedge rst_n) begin
        if (!rst_n) begin
            fb_count <= '0;
            fb_gray  <= '0;
        end else begin
            fb_count <= fb_count + 12'd1;
            fb_gray  <= (fb_count + 12'd1) ^ ((fb_count + 12'd1) >> 1);
        end
    end

    // Synchronise into clk through two flip-flops
    logic [11:0] gray_meta, gray_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end
    end

    // Convert to binary
    function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
        for (int i = 0; i < 12; i++)
            gray_to_binary[i] = ^(gray >> i);
    endfunction

    logic [11:0] fb_binary;
    assign fb_binary = gray_to_binary(gray_sync);

    // Measure the window and its distance from 128m
    logic [11:0] window_start, count, target, distance, limit;

    always_comb begin
        count    = fb_binary - window_start;
        target   = {3'b000, m, 7'b0000000};
        distance = (count > target) ? count - target : target - count;
        case (m)
            2'd2:    limit = LIMIT_M2;
            2'd3:    limit = LIMIT_M3;
            default: limit = LIMIT_M1;
        endcase
    end

    // Detect the rising edge of start
    logic start_q, start_edge, k_valid;

    assign start_edge = start & ~start_q;
    assign k_valid    = (k_req >= 5'd4) && (k_req <= 5'd20);

    // Search registers
    logic [9:0]  timer;
    logic [2:0]  kept, trial;
    logic        passed_any, failed_any, own_window;
    logic [11:0] passed_count, failed_count;
    logic [3:0]  windows;
    logic [2:0]  streak;

    logic [9:0] window_last;
    assign window_last = {k, 5'b00000} - 10'd1;

    // Choose between the two bands around the target
    logic        take_upper;
    logic [11:0] passed_distance, failed_distance, final_count, final_distance;

    always_comb begin
        passed_distance = (passed_count > target) ? passed_count - target : target - passed_count;
        failed_distance = (failed_count > target) ? failed_count - target : target - failed_count;
        take_upper      = failed_any && (failed_distance < passed_distance);
        final_count     = take_upper ? failed_count : passed_count;
        final_distance  = take_upper ? failed_distance : passed_distance;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            start_q      <= 1'b0;
            k            <= 5'd8;
            m            <= 2'd1;
            band         <= 3'd0;
            preset       <= 1'b1;
            pump_en      <= 1'b0;
            busy         <= 1'b0;
            locked       <= 1'b0;
            lost         <= 1'b0;
            cal_fail     <= 1'b0;
            cfg_err      <= 1'b0;
            timer        <= '0;
            kept         <= '0;
            trial        <= '0;
            passed_any   <= 1'b0;
            failed_any   <= 1'b0;
            own_window   <= 1'b0;
            passed_count <= '0;
            failed_count <= '0;
            window_start <= '0;
            windows      <= '0;
            streak       <= '0;
        end else begin
            start_q <= start;

            if (start_edge && !k_valid) begin
                cfg_err <= 1'b1;
            end else if (start_edge) begin
                // Take the setting and open the loop
                k        <= k_req;
                m        <= (k_req <= 5'd8) ? 2'd1 : (k_req <= 5'd16) ? 2'd2 : 2'd3;
                cfg_err  <= 1'b0;
                cal_fail <= 1'b0;
                lost     <= 1'b0;
                locked   <= 1'b0;
                busy     <= 1'b1;
                preset   <= 1'b1;
                pump_en  <= 1'b0;
                timer    <= 10'(PRESET_CYCLES - 1);
                state    <= PRESET;
            end else begin
                case (state)
                    // Hold the preset voltage, then try band 4
                    PRESET: begin
                        timer <= timer - 10'd1;
                        if (timer == '0) begin
                            kept       <= 3'd0;
                            trial      <= 3'b100;
                            band       <= 3'b100;
                            passed_any <= 1'b0;
                            failed_any <= 1'b0;
                            own_window <= 1'b0;
                            timer      <= 10'(SETTLE_CYCLES - 1);
                            state      <= SETTLE;
                        end
                    end

                    // Let the ring settle in the trial band
                    SETTLE: begin
                        timer <= timer - 10'd1;
                        if (timer == '0) begin
                            window_start <= fb_binary;
                            timer        <= window_last;
                            state        <= SEARCH;
                        end
                    end

                    // Count one window and keep the bit unless the ring is too fast
                    SEARCH: begin
                        timer <= timer - 10'd1;
                        if (timer == '0) begin
                            if (own_window) begin
                                passed_count <= count;
                                state        <= DECIDE;
                            end else begin
                                if (count <= target) begin
                                    kept         <= band;
                                    passed_any   <= 1'b1;
                                    passed_count <= count;
                                end else begin
                                    failed_any   <= 1'b1;
                                    failed_count <= count;
                                end

                                if (trial != 3'b001) begin
                                    trial <= trial >> 1;
                                    band  <= ((count <= target) ? band : kept) | (trial >> 1);
                                    timer <= 10'(SETTLE_CYCLES - 1);
                                    state <= SETTLE;
                                end else if (!passed_any && count > target) begin
                                    // No band passed, so band 0 gets a window of its own
                                    band       <= 3'd0;
                                    own_window <= 1'b1;
                                    timer      <= 10'(SETTLE_CYCLES - 1);
                                    state      <= SETTLE;
                                end else begin
                                    state <= DECIDE;
                                end
                            end
                        end
                    end

                    // Take the nearer band and check its count
                    DECIDE: begin
                        band <= take_upper ? kept + 3'd1 : kept;
                        if (final_count == '0 || final_distance > limit) begin
                            cal_fail <= 1'b1;
                            busy     <= 1'b0;
                            state    <= IDLE;
                        end else begin
                            preset <= 1'b0;
                            state  <= CLOSE;
                        end
                    end

                    // Enable the pump a cycle after preset falls
                    CLOSE: begin
                        pump_en      <= 1'b1;
                        window_start <= fb_binary;
                        timer        <= window_last;
                        windows      <= '0;
                        streak       <= '0;
                        state        <= ACQUIRE;
                    end

                    // Wait for four good windows in a row, at most eight windows
                    ACQUIRE: begin
                        timer <= timer - 10'd1;
                        if (timer == '0) begin
                            window_start <= fb_binary;
                            timer        <= window_last;
                            windows      <= windows + 4'd1;
                            streak       <= (distance <= 12'(LOCK_SLACK)) ? streak + 3'd1 : 3'd0;

                            if (distance <= 12'(LOCK_SLACK) && streak == 3'(LOCK_WINDOWS - 1)) begin
                                locked <= 1'b1;
                                busy   <= 1'b0;
                                streak <= '0;
                                state  <= TRACK;
                            end else if (windows == 4'(CLOSE_WINDOWS - 1)) begin
                                cal_fail <= 1'b1;
                                busy     <= 1'b0;
                                preset   <= 1'b1;
                                pump_en  <= 1'b0;
                                state    <= IDLE;
                            end
                        end
                    end

                    // Watch for two bad windows in a row
                    TRACK: begin
                        timer <= timer - 10'd1;
                        if (timer == '0) begin
                            window_start <= fb_binary;
                            timer        <= window_last;
                            streak       <= (distance > 12'(LOST_SLACK)) ? streak + 3'd1 : 3'd0;

                            if (distance > 12'(LOST_SLACK) && streak != '0) begin
                                locked <= 1'b0;
                                lost   <= 1'b1;
                                if (relock_en) begin
                                    busy    <= 1'b1;
                                    preset  <= 1'b1;
                                    pump_en <= 1'b0;
                                    timer   <= 10'(PRESET_CYCLES - 1);
                                    state   <= PRESET;
                                end else begin
                                    state <= HOLD;
                                end
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
