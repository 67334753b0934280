`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 38.462;

    logic       clk = 1'b0;
    logic       pd = 1'b0;
    logic       cmp = 1'b0;
    logic       run_clock = 1'b0;
    logic       tune_en, ramp_int, ramp_rst, cmp_clk, locked;
    logic [4:0] mcode, scode;
    int         unknowns = 0;

    daybreak_ctrl dut (
        .clk      (clk),
        .pd       (pd),
        .cmp      (cmp),
        .tune_en  (tune_en),
        .ramp_int (ramp_int),
        .ramp_rst (ramp_rst),
        .cmp_clk  (cmp_clk),
        .mcode    (mcode),
        .scode    (scode),
        .locked   (locked)
    );

    always #(PERIOD / 2) if (run_clock) clk = ~clk;

    // Comparator stand-in, so the tuner locks at 12
    always @(posedge cmp_clk) cmp <= #2 (mcode > 5'd12);

    task automatic count_unknowns(input string when);
        logic [14:0] outputs;
        int n;
        outputs = {tune_en, ramp_int, ramp_rst, cmp_clk, mcode, scode, locked};
        n = 0;
        for (int i = 0; i < 15; i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) n++;
        if (n > 0) $display("unknown %s: %b", when, outputs);
        unknowns += n;
    endtask

    initial begin
        // RESET WITH THE CLOCK LOW
        #5 pd = 1'b1;
        #20 count_unknowns("in reset");

        // RUN TO THE LOCK
        pd = 1'b0;
        run_clock = 1'b1;
        fork
            wait (locked === 1'b1);
            #20000;
        join_any
        disable fork;
        if (locked !== 1'b1) begin
            $display("no lock");
            $finish;
        end
        repeat (8) @(posedge clk);
        #1 count_unknowns("after the lock");

        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
