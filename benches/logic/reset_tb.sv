// Unknown outputs after reset

`timescale 1ps / 1ps

module reset_tb;

    localparam int IDLE_CYCLES = 400;

    logic        clk = 1'b0;
    logic        fb8 = 1'b0;
    logic        rst_n, start, relock_en;
    logic [4:0]  k_req;

    logic [4:0]  k;
    logic [1:0]  m;
    logic [2:0]  band;
    logic        preset, pump_en, busy, locked, lost, cal_fail, cfg_err;

    irota_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .k_req    (k_req),
        .start    (start),
        .relock_en(relock_en),
        .fb8      (fb8),
        .k        (k),
        .m        (m),
        .band     (band),
        .preset   (preset),
        .pump_en  (pump_en),
        .busy     (busy),
        .locked   (locked),
        .lost     (lost),
        .cal_fail (cal_fail),
        .cfg_err  (cfg_err)
    );

    // clk at 78.125 MHz, fb8 at about 83 MHz and unrelated to it
    always #6400 clk = ~clk;
    always #6011 fb8 = ~fb8;

    logic [16:0] outputs;
    bit   [16:0] unknown;
    assign outputs = {k, m, band, preset, pump_en, busy, locked, lost, cal_fail, cfg_err};

    int seed = 7;
    int cycles = 0;

    task automatic check();
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i]))
                unknown[i] = 1'b1;
        cycles++;
    endtask

    task automatic scramble(input logic with_start);
        k_req     = 5'($urandom(seed));
        relock_en = 1'($urandom(seed));
        if (with_start)
            start = 1'($urandom(seed));
    endtask

    initial begin
        unknown = '0;

        // Power up with every input unknown
        {rst_n, start, relock_en, k_req} = 'x;
        repeat (16) @(negedge clk);

        // Random settings, start and reset still unknown
        // A random start before reset could load a register that reset misses, and hide it.
        repeat (16) begin
            @(negedge clk);
            scramble(1'b0);
        end

        // Assert reset with inputs random, then unknown
        rst_n = 1'b0;
        repeat (8) begin
            @(negedge clk);
            check();
            scramble(1'b1);
        end
        {start, relock_en, k_req} = 'x;
        repeat (8) begin
            @(negedge clk);
            check();
        end

        // Release with start low
        start = 1'b0;
        scramble(1'b0);
        #1700 rst_n = 1'b1;
        repeat (IDLE_CYCLES) begin
            @(negedge clk);
            check();
            scramble(1'b0);
        end

        for (int i = 0; i < $bits(outputs); i++)
            if (unknown[i])
                $display("reset test: output bit %0d unknown", i);
        $display("reset test: %0d cycles checked from the assertion of reset", cycles);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
