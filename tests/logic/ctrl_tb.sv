`timescale 1ns / 1ps

module ctrl_tb;

    localparam real PERIOD     = 38.462;  // 26 MHz
    localparam int  BIAS       = 96;
    localparam int  FIRST_STEP = 2 + BIAS + 1;
    localparam int  MAX_CYCLES = 2 + BIAS + 8 * 32 + 40;

    logic       clk_free = 1'b0;
    logic       pd = 1'b0;
    logic       cmp = 1'b0;
    logic       clk;
    logic       tune_en, ramp_int, ramp_rst, cmp_clk, locked;
    logic [4:0] mcode, scode;

    int target = 0;
    int passed = 0;
    int failed = 0;
    int cycle = 0;
    string scenario = "";
    int lock_cycle;

    realtime int_time = -1.0;
    realtime rst_time = -1.0;
    int int_rise_cycle = 0;
    int clk_rise_cycle = 0;
    bit watch_after_lock = 1'b0;
    int pd_edges = 0;

    // CLOCK GATE
    // Same function as the transistor gate, so the controller sees no edge while pd is high.
    always #(PERIOD / 2) clk_free = ~clk_free;
    assign clk = clk_free & ~pd;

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

    // COMPARATOR MODEL
    // Latched on the strobe's rising edge, 1 while the ramp stays above VREF1 (code above the target).
    always @(posedge cmp_clk) cmp <= #2 (int'(mcode) > target);
    always @(negedge tune_en) cmp <= 1'b0;

    // CHECK HELPERS
    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s cycle %0d: %s (tune_en %b ramp_int %b ramp_rst %b cmp_clk %b mcode %0d scode %0d locked %b)",
                     scenario, cycle, what, tune_en, ramp_int, ramp_rst, cmp_clk, mcode, scode, locked);
        end
    endtask

    task automatic check_reset_values(input string when);
        check(tune_en === 1'b0 && ramp_int === 1'b0 && ramp_rst === 1'b1 && cmp_clk === 1'b0
              && mcode === 5'd31 && scode === 5'd16 && locked === 1'b0,
              {"reset values ", when});
    endtask

    // CLOCK COUNTER
    always @(posedge clk) cycle <= cycle + 1;

    // EDGE MONITORS
    // Changes caused by pd itself are the asynchronous reset and are exempt.
    always @(ramp_int) begin
        int_time = $realtime;
        if (!pd) begin
            check(rst_time != int_time, "ramp_int and ramp_rst change on the same edge");
            if (ramp_int) int_rise_cycle = cycle;
            else check(cycle - int_rise_cycle == 4, $sformatf("ramp_int high for %0d clocks", cycle - int_rise_cycle));
        end
    end

    always @(ramp_rst) begin
        rst_time = $realtime;
        if (!pd) check(rst_time != int_time, "ramp_rst and ramp_int change on the same edge");
    end

    always @(cmp_clk) begin
        if (!pd) begin
            if (cmp_clk) clk_rise_cycle = cycle;
            else check(cycle - clk_rise_cycle == 1, $sformatf("cmp_clk high for %0d clocks", cycle - clk_rise_cycle));
        end
    end

    always @(mcode) begin
        if (!pd && tune_en !== 1'bx)
            check(mcode != 5'd31, "mcode wrapped to 31 while tuning");
    end

    always @(tune_en or ramp_int or ramp_rst or cmp_clk or mcode or scode or locked) begin
        if (!pd) check(!(ramp_int && ramp_rst), "ramp_int and ramp_rst both high");
        if (watch_after_lock && !pd) check(1'b0, "output toggled after the lock");
    end

    always @(posedge clk) if (pd) pd_edges++;

    // The sequencer's own state must also stand still once locked.
    always @(dut.state or dut.count or dut.sync) begin
        if (watch_after_lock && !pd) check(1'b0, "sequencer state changed after the lock");
    end

    // ONE WAKE
    // Releases pd in the low half of the clock, checks every clock until the lock (or until
    // abort_at when it is positive), and returns the clock count of the lock.
    task automatic wake(input int k, input int abort_at, output int lock_cycle);
        int code, steps, step, ph, c;

        target = k;
        code   = (k < 0) ? 0 : k;
        steps  = 32 - code;
        lock_cycle = 0;

        @(negedge clk_free);
        #(PERIOD / 4);
        cycle = 0;
        pd = 1'b0;

        forever begin
            @(negedge clk_free);
            c = cycle;
            if (abort_at > 0 && c >= abort_at) break;
            if (c > MAX_CYCLES) begin
                check(1'b0, "no lock");
                break;
            end

            if (c < 3) begin
                check(tune_en == 1'b0 && ramp_rst == 1'b1 && ramp_int == 1'b0, "held during synchronisation");
            end else if (c < FIRST_STEP) begin
                check(tune_en == 1'b1, "tune_en in bias wait");
                check(ramp_int == 1'b0 && cmp_clk == 1'b0, "window or strobe in bias wait");
                check(ramp_rst == (c < FIRST_STEP - 1), "ramp_rst in bias wait");
                check(mcode == 5'd31 && scode == 5'd16 && locked == 1'b0, "codes in bias wait");
            end else if (locked) begin
                lock_cycle = c;
                check(c == 8 * steps + 97, $sformatf("lock after %0d clocks, expected %0d", c, 8 * steps + 97));
                check(scode == code[4:0] && mcode == code[4:0], $sformatf("locked code, expected %0d", code));
                check(tune_en == 1'b0 && ramp_rst == 1'b1 && ramp_int == 1'b0 && cmp_clk == 1'b0,
                      "outputs in lock");
                break;
            end else begin
                step = (c - FIRST_STEP) / 8 + 1;
                ph   = (c - FIRST_STEP) % 8;
                check(tune_en == 1'b1, "tune_en while tuning");
                check(ramp_int == (ph < 4), $sformatf("ramp_int in phase %0d", ph));
                check(cmp_clk == (ph == 5), $sformatf("cmp_clk in phase %0d", ph));
                check(ramp_rst == (ph == 6), $sformatf("ramp_rst in phase %0d", ph));
                check(int'(mcode) == ((ph < 6) ? 32 - step : 31 - step),
                      $sformatf("mcode in step %0d phase %0d", step, ph));
                check(scode == 5'd16, "scode before the lock");
            end
        end
    endtask

    // ASSERT PD
    task automatic power_down(input string when);
        #3;
        pd = 1'b1;
        #1;
        check_reset_values(when);
        watch_after_lock = 1'b0;
        pd_edges = 0;
        repeat (10) @(posedge clk_free);
        check_reset_values({when, ", held"});
        check(pd_edges == 0, "clock edges at the controller in power-down");
    endtask

    // STAY LOCKED
    task automatic hold_lock();
        watch_after_lock = 1'b1;
        repeat (64) @(posedge clk_free);
        watch_after_lock = 1'b0;
    endtask

    initial begin
        #5;
        pd = 1'b1;
        #5;
        check_reset_values("after the first pd");

        // EVERY TARGET
        // k = -1 never crosses and saturates at 0, k = 31 crosses at once.
        for (int k = -1; k <= 31; k++) begin
            scenario = $sformatf("k=%0d", k);
            wake(k, 0, lock_cycle);
            hold_lock();
            power_down("after the lock");
        end

        // PD MID-TUNE
        scenario = "pd mid-tune";
        wake(12, 150, lock_cycle);
        power_down("mid-tune");
        scenario = "wake after pd mid-tune";
        wake(12, 0, lock_cycle);
        hold_lock();

        // PD IN THE BIAS WAIT
        power_down("after the lock");
        scenario = "pd in the bias wait";
        wake(20, 40, lock_cycle);
        power_down("in the bias wait");
        scenario = "wake after pd in the bias wait";
        wake(20, 0, lock_cycle);
        hold_lock();

        // PD AFTER THE LOCK
        power_down("after the lock");
        scenario = "wake after pd after the lock";
        wake(5, 0, lock_cycle);
        $display("wake clocks at k=5: %0d", lock_cycle);
        hold_lock();

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
