// irota_ctrl in the closed-loop bench

`timescale 1ps / 1ps

module loop_ctrl #(
    parameter int K     = 8,
    parameter int BAND  = 0,
    parameter int COUNT = 128
) (
    input  logic       clk,
    input  logic       fb8,
    output logic       preset,
    output logic       pump_en,
    output logic       busy,
    output logic       locked,
    output logic       lost,
    output logic       cal_fail,
    output logic [2:0] band
);

    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [4:0] k;
    logic [1:0] m;
    logic       cfg_err;

    irota_ctrl ctrl (
        .clk      (clk),
        .rst_n    (rst_n),
        .k_req    (5'(K)),
        .start    (start),
        .relock_en(1'b0),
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

    // Release reset and start the sequence at K
    initial begin
        @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        start = 1'b1;

        // Load the registers that the band search leaves, so the run begins at its choice.
        // The ring has run in BAND at the preset voltage, and COUNT is its window there.
        @(negedge clk);
        ctrl.kept         = 3'(BAND);
        ctrl.band         = 3'(BAND);
        ctrl.passed_any   = 1'b1;
        ctrl.passed_count = 12'(COUNT);
        ctrl.failed_any   = 1'b0;
        ctrl.state        = ctrl.DECIDE;
    end

endmodule
