// Ramp and comparator of the daybreak tuner in real numbers.

`timescale 1ns / 1ps

module tuner_model (
    input  logic       tune_en,
    input  logic       ramp_int,
    input  logic       ramp_rst,
    input  logic       cmp_clk,
    input  logic [4:0] mcode,
    output logic       cmp
);

    localparam real DECISION_NS = 1.0;

    real vcm, vref1, vref2, rn, eps_i, offset;
    real cm0;
    real cm_bit [5];

    real     vc_start = 0.0;    // VC at t_start; every node starts at 0 V
    realtime t_start  = 0.0;
    bit      ramping  = 1'b0;
    real     c_ramp   = 1.0;

    initial begin
        vcm    = daybreak_params::get("vcm_v");
        vref1  = daybreak_params::get("vref1_v");
        vref2  = daybreak_params::get("vref2_v");
        rn     = daybreak_params::get("rn_ohm");
        eps_i  = daybreak_params::get("eps_i");
        offset = daybreak_params::get("offset_v");
        cm0    = daybreak_params::get("cm0_f");
        for (int b = 0; b < 5; b++) cm_bit[b] = daybreak_params::get($sformatf("cm_bit%0d_f", b));
        if (rn <= 0.0 || cm0 <= 0.0) $fatal(1, "tuner_model: Rn and the master's fixed part must be positive");
        cmp = 1'b0;
    end

    // MASTER BANK, BIT BY BIT
    function automatic real master_f(logic [4:0] code);
        real c = cm0;
        for (int b = 0; b < 5; b++)
            if (code[b] === 1'b1) c += cm_bit[b];
        return c;
    endfunction

    function automatic real ramp_current_a();
        return vref2 * (1.0 + eps_i) / rn;
    endfunction

    function automatic real vc_now();
        if (!ramping) return vc_start;
        return vc_start - ramp_current_a() * ($realtime - t_start) * 1e-9 / c_ramp;
    endfunction

    // RAMP
    // Each event first closes the stretch since the last one with the old state. The reset holds VC at VCM
    // over the ramp current, and TUNE_EN low stops the current.
    always @(ramp_int or ramp_rst or tune_en or mcode) begin
        vc_start = vc_now();
        t_start  = $realtime;
        if (ramp_rst === 1'b1) vc_start = vcm;
        ramping = ramp_int === 1'b1 && tune_en === 1'b1 && ramp_rst !== 1'b1;
        c_ramp  = master_f(mcode);
    end

    // COMPARATOR
    // The latch decides on the strobe's rising edge and holds until the next one. A decision still under
    // way when TUNE_EN falls is dropped, as the powered-down latch would.
    logic decision;

    always @(posedge cmp_clk) begin
        if (tune_en === 1'b1) begin
            decision = vc_now() > vref1 + offset;
            #(DECISION_NS);
            if (tune_en === 1'b1) cmp = decision;
        end
    end

    always @(negedge tune_en) cmp <= 1'b0;

endmodule
