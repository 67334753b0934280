// Corner of the daybreak leapfrog ladder at a slave code, with finite op-amp gain and bandwidth.

`timescale 1ns / 1ps

module ladder_model;

    localparam int  N = 6;                  // O1, O2, A, O3, O4, VOUT
    localparam real R2_OVER_R1 = 29.0 / 12.0;
    localparam real PI = 3.141592653589793;
    localparam real REFERENCE_HZ = 10e3;
    localparam real DROP = 0.7079457843841379;   // -3 dB

    real r1, a0, gbw, k_filter;
    real cs0;
    real cs_bit [5];

    initial begin
        r1       = daybreak_params::get("r1_ohm");
        a0       = daybreak_params::get("a0");
        gbw      = daybreak_params::get("gbw_hz");
        k_filter = daybreak_params::get("k_filter");
        cs0      = daybreak_params::get("cs0_f");
        for (int b = 0; b < 5; b++) cs_bit[b] = daybreak_params::get($sformatf("cs_bit%0d_f", b));
        if (r1 <= 0.0 || a0 <= 1.0 || gbw <= 0.0 || k_filter <= 0.0 || cs0 <= 0.0)
            $fatal(1, "ladder_model: R1, A0, GBW, the filter-error factor and Cs0 must be positive");
    end

    // SLAVE BANK, BIT BY BIT
    function automatic real slave_f(int code);
        real c = cs0;
        for (int b = 0; b < 5; b++)
            if (code[b]) c += cs_bit[b];
        return c;
    endfunction

    // |VOUT| FOR A UNIT INPUT
    // Each integrator: sum(G_i V_i) + OUT (G_self + G_total/A + sC (1 + 1/A)) = 0, its virtual ground at
    // -OUT/A, with A = a0 / (1 + s a0 / wt). The inverters give OUT = -IN / (1 + 2/A).
    function automatic real gain(real freq, real c);
        real m_re [N][N];
        real m_im [N][N];
        real b_re [N];
        real b_im [N];
        real g1, g2, w, inv_re, inv_im;
        real y1_re, y1_im, y2_re, y2_im, y4_re, y4_im, i_re, i_im;

        g1 = 1.0 / r1;
        g2 = 1.0 / (r1 * R2_OVER_R1);
        w  = 2.0 * PI * freq;
        inv_re = 1.0 / a0;
        inv_im = w / (2.0 * PI * gbw);

        // sC (1 + 1/A) = jwC (1 + inv_re + j inv_im)
        y1_re = g1 + 3.0 * g1 * inv_re - w * c * inv_im;
        y1_im = 3.0 * g1 * inv_im + w * c * (1.0 + inv_re);
        y2_re = 2.0 * g2 * inv_re - w * c * inv_im;
        y2_im = 2.0 * g2 * inv_im + w * c * (1.0 + inv_re);
        y4_re = g1 + 2.0 * g1 * inv_re - w * c * inv_im;
        y4_im = 2.0 * g1 * inv_im + w * c * (1.0 + inv_re);
        i_re  = 1.0 + 2.0 * inv_re;
        i_im  = 2.0 * inv_im;

        for (int r = 0; r < N; r++) begin
            b_re[r] = 0.0;
            b_im[r] = 0.0;
            for (int k = 0; k < N; k++) begin
                m_re[r][k] = 0.0;
                m_im[r][k] = 0.0;
            end
        end

        // int1: input through a conductance of G1, damping R1, -y2 through R1
        m_re[0][0] = y1_re;  m_im[0][0] = y1_im;  m_re[0][2] = g1;  b_re[0] = -g1;
        // int2
        m_re[1][0] = g2;  m_re[1][1] = y2_re;  m_im[1][1] = y2_im;  m_re[1][3] = g2;
        // inverter A
        m_re[2][1] = 1.0;  m_re[2][2] = i_re;  m_im[2][2] = i_im;
        // int3
        m_re[3][2] = g2;  m_re[3][3] = y2_re;  m_im[3][3] = y2_im;  m_re[3][5] = g2;
        // int4, damped by R1
        m_re[4][3] = g1;  m_re[4][4] = y4_re;  m_im[4][4] = y4_im;
        // inverter B
        m_re[5][4] = 1.0;  m_re[5][5] = i_re;  m_im[5][5] = i_im;

        // GAUSSIAN ELIMINATION, PARTIAL PIVOTING
        for (int p = 0; p < N; p++) begin
            int best = p;
            real size, best_size, d_re, d_im, d, f_re, f_im, t;
            best_size = 0.0;
            for (int r = p; r < N; r++) begin
                size = m_re[r][p] * m_re[r][p] + m_im[r][p] * m_im[r][p];
                if (size > best_size) begin
                    best_size = size;
                    best = r;
                end
            end
            if (best_size == 0.0) $fatal(1, "ladder_model: singular ladder at %g Hz", freq);
            if (best != p) begin
                for (int k = 0; k < N; k++) begin
                    t = m_re[p][k];  m_re[p][k] = m_re[best][k];  m_re[best][k] = t;
                    t = m_im[p][k];  m_im[p][k] = m_im[best][k];  m_im[best][k] = t;
                end
                t = b_re[p];  b_re[p] = b_re[best];  b_re[best] = t;
                t = b_im[p];  b_im[p] = b_im[best];  b_im[best] = t;
            end
            d = m_re[p][p] * m_re[p][p] + m_im[p][p] * m_im[p][p];
            d_re = m_re[p][p] / d;
            d_im = -m_im[p][p] / d;
            for (int r = p + 1; r < N; r++) begin
                f_re = m_re[r][p] * d_re - m_im[r][p] * d_im;
                f_im = m_re[r][p] * d_im + m_im[r][p] * d_re;
                for (int k = p; k < N; k++) begin
                    m_re[r][k] -= f_re * m_re[p][k] - f_im * m_im[p][k];
                    m_im[r][k] -= f_re * m_im[p][k] + f_im * m_re[p][k];
                end
                b_re[r] -= f_re * b_re[p] - f_im * b_im[p];
                b_im[r] -= f_re * b_im[p] + f_im * b_re[p];
            end
        end

        // back substitution
        for (int r = N - 1; r >= 0; r--) begin
            real s_re, s_im, d;
            s_re = b_re[r];
            s_im = b_im[r];
            for (int k = r + 1; k < N; k++) begin
                s_re -= m_re[r][k] * b_re[k] - m_im[r][k] * b_im[k];
                s_im -= m_re[r][k] * b_im[k] + m_im[r][k] * b_re[k];
            end
            d = m_re[r][r] * m_re[r][r] + m_im[r][r] * m_im[r][r];
            b_re[r] = (s_re * m_re[r][r] + s_im * m_im[r][r]) / d;
            b_im[r] = (s_im * m_re[r][r] - s_re * m_im[r][r]) / d;
        end
        return $sqrt(b_re[N - 1] * b_re[N - 1] + b_im[N - 1] * b_im[N - 1]);
    endfunction

    // -3 DB CORNER OF THE EQUATIONS
    // First 1 % step below the drop above the reference frequency, then bisection.
    function automatic real ladder_hz(int code);
        real c, limit, low, high, middle;
        c = slave_f(code);
        limit = DROP * gain(REFERENCE_HZ, c);
        low = REFERENCE_HZ;
        high = REFERENCE_HZ;
        while (gain(high, c) >= limit) begin
            low = high;
            high = high * 1.01;
            if (high > 1e9) $fatal(1, "ladder_model: no corner below 1 GHz at code %0d", code);
        end
        for (int i = 0; i < 40; i++) begin
            middle = 0.5 * (low + high);
            if (gain(middle, c) >= limit) low = middle;
            else high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // TUNED CORNER
    function automatic real corner_hz(int code);
        return k_filter * ladder_hz(code);
    endfunction

endmodule
