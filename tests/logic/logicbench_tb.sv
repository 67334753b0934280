`timescale 1ns / 1ps

module logicbench_tb;

    localparam int BIAS        = 96;
    localparam int FIRST_STEP  = 2 + BIAS + 1;          // clock count at which the first window opens
    localparam int LAST_LOCK   = 8 * 32 + 97;
    localparam int WAKE_LIMIT  = LAST_LOCK + 16;
    localparam int HOLD        = 32;                     // locked clocks watched after each wake
    localparam int PD_CLOCKS   = 10;
    localparam int CLOCK_LIMIT = 1000000;                // whole run, free-running clocks
    localparam real VC_TOLERANCE = 1e-6;

    // PARAMETERS
    real f_clk, half_ns, period_ns, window_s;
    real vcm, vref1, vref2, rn_design, eps_i, offset, threshold;
    real cm0;
    real cm_bit [5];
    real scale = 1.0;

    // DUT AND MODEL
    logic       clk_free = 1'b0;
    logic       pd = 1'b0;
    logic       clk;
    logic       cmp, tune_en, ramp_int, ramp_rst, cmp_clk, locked;
    logic [4:0] mcode, scode;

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

    tuner_model tuner (
        .tune_en  (tune_en),
        .ramp_int (ramp_int),
        .ramp_rst (ramp_rst),
        .cmp_clk  (cmp_clk),
        .mcode    (mcode),
        .cmp      (cmp)
    );

    // BOOKKEEPING
    int checks = 0;
    int failures = 0;
    int cycle = 0;
    int clocks = 0;
    int pd_edges = 0;
    string scenario = "start";
    bit watch_lock = 1'b0;
    bit seen_code [32];

    realtime int_edge = -1.0;
    realtime rst_edge = -1.0;
    realtime strobe_edge = -1.0;
    realtime int_rise = 0.0;
    int int_rise_cycle = 0;
    int strobe_rise_cycle = 0;
    int rst_falls = 0;
    logic [4:0] last_mcode = 5'd31;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s, clock %0d: %s (tune_en %b ramp_int %b ramp_rst %b cmp_clk %b cmp %b mcode %0d scode %0d locked %b)",
                     scenario, cycle, what, tune_en, ramp_int, ramp_rst, cmp_clk, cmp, mcode, scode, locked);
        end
    endtask

    function automatic bit near(real value, real target, real tolerance);
        return value - target <= tolerance && target - value <= tolerance;
    endfunction

    // EXPECTED CODE
    // The same equation as the model's ramp, with the window of the simulated clock.
    function automatic real master_f(int code);
        real c = cm0;
        for (int b = 0; b < 5; b++)
            if (code[b]) c += cm_bit[b];
        return c;
    endfunction

    function automatic real held_v(int code, real rn_scale);
        return vcm - vref2 * (1.0 + eps_i) * window_s / (rn_design * rn_scale * master_f(code));
    endfunction

    function automatic int expected_code(real rn_scale);
        for (int code = 31; code >= 0; code--)
            if (held_v(code, rn_scale) <= threshold) return code;
        return 0;
    endfunction

    // Rn scale at which the held ramp of a code lands on the threshold
    function automatic real boundary(int code);
        return vref2 * (1.0 + eps_i) * window_s / (rn_design * master_f(code) * (vcm - threshold));
    endfunction

    // A scale within a part per billion of a boundary would let rounding pick the code, so it is moved off.
    function automatic real clear_of_boundaries(real rn_scale);
        for (int code = 0; code < 32; code++)
            if (near(rn_scale / boundary(code), 1.0, 1e-9)) return rn_scale * (1.0 + 1e-6);
        return rn_scale;
    endfunction

    // CLOCK GATE
    // The same function as the transistor gate, so the controller sees no edge while PD is high.
    assign clk = clk_free & ~pd;

    always @(posedge clk) cycle <= cycle + 1;
    always @(posedge dut.clk) if (pd) pd_edges++;

    always @(posedge clk_free) begin
        clocks++;
        if (clocks > CLOCK_LIMIT) $fatal(1, "logicbench_tb: no end after %0d clocks", CLOCK_LIMIT);
    end

    // EDGE MONITORS
    // Edges that PD itself causes are the asynchronous reset and are exempt.
    always @(ramp_int) begin
        int_edge = $realtime;
        if (!pd) begin
            check(int_edge != rst_edge, "ramp_int and ramp_rst change at the same time");
            check(int_edge != strobe_edge, "ramp_int and cmp_clk change at the same time");
            if (ramp_int) begin
                int_rise = int_edge;
                int_rise_cycle = cycle;
                check(ramp_rst === 1'b0, "window opens during the reset");
                check(near(tuner.vc_now(), vcm, VC_TOLERANCE),
                      $sformatf("VC %.6f V, not VCM, as the window opens", tuner.vc_now()));
            end else begin
                check(cycle - int_rise_cycle == 4, $sformatf("ramp_int high for %0d clocks", cycle - int_rise_cycle));
                check(near(int_edge - int_rise, 4.0 * period_ns, 1e-3),
                      $sformatf("ramp_int high for %.3f ns", int_edge - int_rise));
            end
        end
    end

    always @(ramp_rst) begin
        rst_edge = $realtime;
        if (!pd) begin
            check(rst_edge != int_edge, "ramp_rst and ramp_int change at the same time");
            if (!ramp_rst) begin
                if (rst_falls == 0)
                    check(cycle == FIRST_STEP - 1, $sformatf("ramp_rst first drops at clock %0d", cycle));
                rst_falls++;
            end
        end
    end

    always @(cmp_clk) begin
        strobe_edge = $realtime;
        if (!pd) begin
            check(strobe_edge != int_edge, "cmp_clk and ramp_int change at the same time");
            if (cmp_clk) begin
                strobe_rise_cycle = cycle;
                check(near(tuner.vc_now(), held_v(mcode, scale), VC_TOLERANCE),
                      $sformatf("held ramp %.6f V at code %0d, the equation gives %.6f V",
                                tuner.vc_now(), mcode, held_v(mcode, scale)));
            end else begin
                check(cycle - strobe_rise_cycle == 1, $sformatf("cmp_clk high for %0d clocks", cycle - strobe_rise_cycle));
            end
        end
    end

    // The counter only steps down by one, so it never wraps from 0 to 31.
    always @(mcode) begin
        if (!pd)
            check(last_mcode != 5'd0 && mcode == last_mcode - 5'd1,
                  $sformatf("mcode moved from %0d to %0d", last_mcode, mcode));
        last_mcode = mcode;
    end

    // LOCKED STANDS STILL
    always @(tune_en or ramp_int or ramp_rst or cmp_clk or mcode or scode or locked or cmp) begin
        if (watch_lock && !pd) check(1'b0, "output changed after the lock");
    end

    always @(dut.state or dut.count or dut.sync) begin
        if (watch_lock && !pd) check(1'b0, "sequencer state changed after the lock");
    end

    // RESET VALUES
    task automatic check_reset(input string when);
        check(tune_en === 1'b0 && ramp_int === 1'b0 && ramp_rst === 1'b1 && cmp_clk === 1'b0
              && mcode === 5'd31 && scode === 5'd16 && locked === 1'b0,
              {"outputs not at reset values ", when});
        check(dut.state === 2'd0 && dut.count === 7'd0 && dut.sync === 2'b00,
              {"sequencer not at reset ", when});
    endtask

    // ONE WAKE
    // Releases PD in the low half of the clock and checks every clock until the lock, or until abort_at
    // when it is positive. PD must be high on entry.
    task automatic wake(input real rn_scale, input int abort_at, output bit done);
        int code, steps, step, ph, c;

        // Rn is scaled by hierarchical assignment to the tuner model's own variable while PD is high.
        scale = clear_of_boundaries(rn_scale);
        tuner.rn = rn_design * scale;
        code  = expected_code(scale);
        steps = 32 - code;

        @(negedge clk_free);
        #(period_ns / 4.0);
        cycle = 0;
        rst_falls = 0;
        last_mcode = mcode;
        done = 1'b0;
        pd = 1'b0;

        forever begin
            @(negedge clk_free);
            c = cycle;
            if (abort_at > 0 && c >= abort_at) break;
            if (c > WAKE_LIMIT) begin
                check(1'b0, $sformatf("no lock after %0d clocks, expected code %0d", c, code));
                break;
            end

            if (c < 3) begin
                check(tune_en === 1'b0 && ramp_rst === 1'b1 && ramp_int === 1'b0 && cmp_clk === 1'b0,
                      "outputs during synchronisation");
            end else if (c < FIRST_STEP) begin
                check(tune_en === 1'b1, "tune_en in the bias wait");
                check(ramp_int === 1'b0 && cmp_clk === 1'b0, "window or strobe in the bias wait");
                check(ramp_rst === (c < FIRST_STEP - 1), "ramp_rst in the bias wait");
                check(mcode === 5'd31 && scode === 5'd16 && locked === 1'b0, "codes in the bias wait");
            end else if (locked === 1'b1) begin
                check(c == 8 * steps + 97, $sformatf("lock after %0d clocks, expected %0d", c, 8 * steps + 97));
                check(scode === code[4:0] && mcode === code[4:0],
                      $sformatf("locked at %0d, the ramp asks for %0d (Rn x %.5f)", scode, code, scale));
                check(tune_en === 1'b0 && ramp_rst === 1'b1 && ramp_int === 1'b0 && cmp_clk === 1'b0,
                      "outputs in the lock");
                seen_code[scode] = 1'b1;
                done = 1'b1;
                break;
            end else begin
                step = (c - FIRST_STEP) / 8 + 1;
                ph   = (c - FIRST_STEP) % 8;
                check(tune_en === 1'b1 && locked === 1'b0, "tune_en and locked while tuning");
                check(ramp_int === (ph < 4), $sformatf("ramp_int in phase %0d", ph));
                check(cmp_clk === (ph == 5), $sformatf("cmp_clk in phase %0d", ph));
                check(ramp_rst === (ph == 6), $sformatf("ramp_rst in phase %0d", ph));
                check(int'(mcode) == ((ph < 6) ? 32 - step : 31 - step), $sformatf("mcode in step %0d phase %0d", step, ph));
                check(scode === 5'd16, "scode before the lock");
            end
        end
    endtask

    // STAY LOCKED
    task automatic hold_lock();
        watch_lock = 1'b1;
        repeat (HOLD) begin
            @(negedge clk_free);
            check(locked === 1'b1 && tune_en === 1'b0 && ramp_rst === 1'b1, "lock held");
        end
        watch_lock = 1'b0;
    endtask

    // ASSERT PD
    task automatic power_down(input string when);
        #3;
        pd = 1'b1;
        #0.001;
        check_reset(when);
        pd_edges = 0;
        repeat (PD_CLOCKS) @(posedge clk_free);
        check_reset({when, ", held"});
        check(pd_edges == 0, $sformatf("%0d clock edges at the controller in power-down", pd_edges));
    endtask

    task automatic full_wake(input real rn_scale);
        bit done;
        wake(rn_scale, 0, done);
        if (done) hold_lock();
        power_down(done ? "after the lock" : "after no lock");
    endtask

    initial begin
        real step, low, high, gap;
        bit done;

        f_clk     = daybreak_params::get("f_clk_hz");
        vcm       = daybreak_params::get("vcm_v");
        vref1     = daybreak_params::get("vref1_v");
        vref2     = daybreak_params::get("vref2_v");
        rn_design = daybreak_params::get("rn_ohm");
        eps_i     = daybreak_params::get("eps_i");
        offset    = daybreak_params::get("offset_v");
        cm0       = daybreak_params::get("cm0_f");
        for (int b = 0; b < 5; b++) cm_bit[b] = daybreak_params::get($sformatf("cm_bit%0d_f", b));
        threshold = vref1 + offset;
        if (f_clk <= 0.0 || vcm <= threshold || vref2 * (1.0 + eps_i) <= 0.0)
            $fatal(1, "logicbench_tb: the parameters give no falling ramp that can cross VREF1");

        // The half period is rounded to the 1 ps grid, and the expected codes use that clock.
        half_ns   = $floor(5e11 / f_clk + 0.5) / 1000.0;
        period_ns = 2.0 * half_ns;
        window_s  = 4.0 * period_ns * 1e-9;

        #5;
        pd = 1'b1;
        #5;
        check_reset("after the first PD");
        fork
            forever #(half_ns) clk_free = ~clk_free;
        join_none

        // CODE RANGE ENDS
        scenario = "crossing at 31";
        check(expected_code(0.5 * boundary(31)) == 31, "case does not cross at 31");
        full_wake(0.5 * boundary(31));

        // The counter saturates at 0 and locks there without a crossing.
        scenario = "no crossing by 0";
        check(held_v(0, 2.0 * boundary(0)) > threshold, "case crosses by 0");
        full_wake(2.0 * boundary(0));

        // RC SWEEP
        // Geometric steps of a third of the narrowest code, from below code 31 to past code 0.
        gap = boundary(0) / boundary(1);
        for (int k = 1; k < 31; k++)
            if (boundary(k) / boundary(k + 1) < gap) gap = boundary(k) / boundary(k + 1);
        step = gap ** (1.0 / 3.0);
        low  = 0.95 * boundary(31);
        high = 1.05 * boundary(0);
        for (real s = low; s <= high; s *= step) begin
            scenario = $sformatf("sweep Rn x %.5f", s);
            full_wake(s);
        end
        for (int k = 0; k < 32; k++)
            check(seen_code[k], $sformatf("sweep never locked at code %0d", k));

        // ODD SCALES BETWEEN CODES
        for (int k = 0; k < 31; k++) begin
            scenario = $sformatf("between codes %0d and %0d", k, k + 1);
            check(expected_code($sqrt(boundary(k) * boundary(k + 1))) == k, "scale does not ask for the code");
            full_wake($sqrt(boundary(k) * boundary(k + 1)));
        end

        // PD IN THE BIAS WAIT
        scenario = "PD in the bias wait";
        wake(1.0, 40, done);
        check(tune_en === 1'b1 && ramp_rst === 1'b1, "not in the bias wait");
        power_down("in the bias wait");
        scenario = "wake after PD in the bias wait";
        full_wake(1.0);

        // PD IN A WINDOW
        scenario = "PD in a window";
        wake(1.0, FIRST_STEP + 3 * 8 + 2, done);
        check(ramp_int === 1'b1 && tuner.vc_now() < vcm, "not inside a window");
        power_down("in a window");
        scenario = "wake after PD in a window";
        full_wake(0.8);

        // PD AFTER THE LOCK
        scenario = "PD after the lock";
        full_wake(1.0);
        scenario = "wake after PD after the lock";
        full_wake(1.3);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
