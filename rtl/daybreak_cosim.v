// Single-vector shell of daybreak_ctrl for ngspice d_cosim.

module daybreak_cosim (
    input  wire [2:0]  din,   // clk, pd, cmp
    output wire [14:0] dout   // tune_en, ramp_int, ramp_rst, cmp_clk, mcode[4:0], scode[4:0], locked
);

    daybreak_ctrl ctrl (
        .clk      (din[2]),
        .pd       (din[1]),
        .cmp      (din[0]),
        .tune_en  (dout[14]),
        .ramp_int (dout[13]),
        .ramp_rst (dout[12]),
        .cmp_clk  (dout[11]),
        .mcode    (dout[10:6]),
        .scode    (dout[5:1]),
        .locked   (dout[0])
    );

endmodule
