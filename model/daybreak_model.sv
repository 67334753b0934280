// One wake of daybreak in real numbers: the controller's RTL locks the ramp model, the ladder gives the corner.

`timescale 1ns / 1ps

module daybreak_model;

    localparam int RELEASE_CLOCKS = 10;
    localparam int LIMIT_CLOCKS = 600;
    localparam real TARGET_KHZ = 250.0;

    real f_clk, period_ns;

    logic       clk = 1'b0;
    logic       pd = 1'b1;
    logic       cmp, tune_en, ramp_int, ramp_rst, cmp_clk, locked;
    logic [4:0] mcode, scode;

    daybreak_ctrl ctrl (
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

    ladder_model ladder ();

    // HELD RAMP AT A CODE
    // A four-clock window from VCM, against VREF1 in mV, as the transistor bench reads it.
    function automatic real held_mv(int code);
        real window_s = 4.0 / f_clk;
        return (tuner.vcm - tuner.ramp_current_a() * window_s / tuner.master_f(code[4:0]) - tuner.vref1) * 1e3;
    endfunction

    initial begin
        f_clk     = daybreak_params::get("f_clk_hz");
        period_ns = 1e9 / f_clk;
        forever #(period_ns / 2.0) clk = ~clk;
    end

    // ONE WAKE
    task automatic wake(output int code, output realtime lock_ns);
        int clocks;
        realtime released;

        pd = 1'b1;
        repeat (RELEASE_CLOCKS) @(posedge clk);
        #(period_ns / 4.0);
        pd = 1'b0;
        released = $realtime;
        clocks = 0;
        while (locked !== 1'b1 && clocks < LIMIT_CLOCKS) begin
            @(posedge clk);
            clocks++;
        end
        #1;
        if (locked !== 1'b1) $fatal(1, "daybreak_model: no lock within %0d clocks", LIMIT_CLOCKS);
        code = scode;
        lock_ns = $realtime - released;
    endtask

    // YIELD OVER DRAWN TUNERS
    // Each line of the draws file holds one sample's offset_v eps_i rn_ohm cm0_f cm_bit0_f .. cm_bit4_f, which
    // take the place of the parameter file's. The filter keeps the parameter file's figures.
    task automatic yield_run(string path);
        int file, found, samples, in_band, code;
        realtime lock_ns;
        string header, line, rest;
        real values [9];
        real fc_khz, low_khz, high_khz;
        real corner_khz [32];

        header = "offset_v eps_i rn_ohm cm0_f cm_bit0_f cm_bit1_f cm_bit2_f cm_bit3_f cm_bit4_f\n";
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "daybreak_model: cannot open %s", path);
        line = "";
        found = $fgets(line, file);
        if (line != header) $fatal(1, "daybreak_model: %s does not begin with the names of the draws", path);
        for (int c = 0; c < 32; c++) corner_khz[c] = -1.0;

        samples = 0;
        in_band = 0;
        low_khz = 1e12;
        high_khz = 0.0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            if (line == "\n") continue;
            rest = "";
            found = $sscanf(line, "%f %f %f %f %f %f %f %f %f%s", values[0], values[1], values[2], values[3],
                            values[4], values[5], values[6], values[7], values[8], rest);
            if (found != 9) $fatal(1, "daybreak_model: %s, sample %0d is not nine numbers", path, samples + 1);

            tuner.offset = values[0];
            tuner.eps_i  = values[1];
            tuner.rn     = values[2];
            tuner.cm0    = values[3];
            for (int b = 0; b < 5; b++) tuner.cm_bit[b] = values[4 + b];
            wake(code, lock_ns);

            if (corner_khz[code] < 0.0) corner_khz[code] = ladder.corner_hz(code) * 1e-3;
            fc_khz = corner_khz[code];
            if (fc_khz < low_khz) low_khz = fc_khz;
            if (fc_khz > high_khz) high_khz = fc_khz;
            if (fc_khz >= 0.94 * TARGET_KHZ && fc_khz <= 1.06 * TARGET_KHZ) in_band++;
            samples++;
        end
        $fclose(file);
        if (samples == 0) $fatal(1, "daybreak_model: %s holds no sample", path);

        $display("samples = %0d", samples);
        $display("yield_pct = %.6g", 100.0 * in_band / samples);
        $display("fc_low_khz = %.6g", low_khz);
        $display("fc_high_khz = %.6g", high_khz);
    endtask

    // RUN
    // With +ladder_code=N the model prints the ladder's corner at code N and runs no wake; with +draws=FILE it
    // runs one wake for each drawn tuner.
    initial begin
        int code;
        realtime lock_ns;
        string draws;

        #1;
        if ($value$plusargs("ladder_code=%d", code)) begin
            if (code < 0 || code > 31) $fatal(1, "daybreak_model: ladder_code %0d is no code", code);
            $display("ladder_khz = %.9g", ladder.ladder_hz(code) * 1e-3);
            $finish;
        end
        if ($value$plusargs("draws=%s", draws)) begin
            yield_run(draws);
            $finish;
        end

        wake(code, lock_ns);
        $display("code = %0d", code);
        $display("lock_us = %.6g", lock_ns * 1e-3);
        $display("vc_lock_mv = %.6g", held_mv(code));
        if (code != 31) $display("vc_above_mv = %.6g", held_mv(code + 1));
        $display("ladder_khz = %.9g", ladder.ladder_hz(code) * 1e-3);
        $display("fc_khz = %.9g", ladder.corner_hz(code) * 1e-3);
        $finish;
    end

endmodule
