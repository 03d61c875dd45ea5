// ----------------------------------------------------------------------
// shrydo_cal_cosim.sv   d_cosim wrapper for the calibration logic
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module shrydo_cal_cosim (
    input  [2:0] din,
    output [6:0] dout
);

    wire clk, refclk, rst;
    wire rst_in;

    // Inputs come through inverters, so clk and refclk are inverted back
    // and the inverted RUN is the reset itself

    // A level between the bridge thresholds arrives as x, which would
    // clock the flops twice. It reads as low on the clocks and as
    // asserted on the reset.
    assign clk    = din[2] === 1'b0;
    assign refclk = din[1] === 1'b0;
    assign rst_in = din[0] !== 1'b0;

    // d_cosim applies the first input values before the flops are armed,
    // so a reset already high at time zero gives them no edge. The 1 ps
    // delay moves that edge after time zero; otherwise the reset
    // synchroniser stays unknown until a clock edge arrives during reset.
    assign #0.001 rst = rst_in;

    wire [4:0] trim;
    wire       soft_start;

    shrydo_cal cal (
        .clk        (clk),
        .refclk     (refclk),
        .rst        (rst),
        .trim       (trim),
        .soft_start (soft_start),
        .ready      (dout[0])
    );

    // d_cosim starts every output at zero and keeps it until the first
    // input event. trim[4] and soft reset high, so they leave inverted
    // and their bridge inverts them back, which shows the reset values
    // from time zero.
    assign dout[6:1] = {~trim[4], trim[3:0], ~soft_start};

endmodule
