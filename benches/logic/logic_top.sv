// Closed-loop testbench top

`timescale 1ps / 1ps

module logic_top;

    logic        clk = 1'b0;
    logic        rst_n, start, relock_en, fb8;
    logic [4:0]  k_req;

    logic [4:0]  k;
    logic [1:0]  m;
    logic [2:0]  band;
    logic        preset, pump_en, busy, locked, lost, cal_fail, cfg_err;

    // 78.125 MHz logic clock
    always #6400 clk = ~clk;

    irota_ctrl ctrl (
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

    // Pack the outputs so the bench reads them once a cycle
    logic [16:0] outputs;
    assign outputs = {k, m, band, preset, pump_en, busy, locked, lost, cal_fail, cfg_err};

endmodule
