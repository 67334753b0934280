// Wake sequencer and master-slave capacitor tuner of daybreak.

module daybreak_ctrl (
    input  logic       clk,
    input  logic       pd,
    input  logic       cmp,
    output logic       tune_en,
    output logic       ramp_int,
    output logic       ramp_rst,
    output logic       cmp_clk,
    output logic [4:0] mcode,
    output logic [4:0] scode,
    output logic       locked
);

    localparam logic [6:0] BIAS_LAST = 7'd95;

    typedef enum logic [1:0] {
        IDLE = 2'd0,
        BIAS = 2'd1,
        STEP = 2'd2,
        LOCK = 2'd3
    } state_t;

    logic [1:0] sync;
    state_t     state;
    logic [6:0] count;  // bias clocks, then the step phase in bits 2:0
    logic [2:0] phase;

    assign phase = count[2:0];

    // RELEASE SYNCHRONISER
    always_ff @(posedge clk or posedge pd) begin
        if (pd) sync <= 2'b00;
        else    sync <= {sync[0], 1'b1};
    end

    // SEQUENCER
    // Every output is a flop, because each one drives an analog switch.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            state    <= IDLE;
            count    <= 7'd0;
            tune_en  <= 1'b0;
            ramp_int <= 1'b0;
            ramp_rst <= 1'b1;
            cmp_clk  <= 1'b0;
            mcode    <= 5'd31;
            scode    <= 5'd16;
            locked   <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (sync[1]) begin
                        state   <= BIAS;
                        tune_en <= 1'b1;
                    end
                end

                // ramp_rst drops in the last bias clock, one clock ahead of the first window
                BIAS: begin
                    if (count == BIAS_LAST) begin
                        state    <= STEP;
                        count    <= 7'd0;
                        ramp_int <= 1'b1;
                    end else begin
                        count <= count + 7'd1;
                        if (count == BIAS_LAST - 7'd1) ramp_rst <= 1'b0;
                    end
                end

                STEP: begin
                    count <= {4'd0, phase + 3'd1};
                    case (phase)
                        3'd3: ramp_int <= 1'b0;
                        3'd4: cmp_clk  <= 1'b1;
                        3'd5: begin
                            cmp_clk  <= 1'b0;
                            ramp_rst <= 1'b1;
                            if (cmp && mcode != 5'd0) begin
                                mcode <= mcode - 5'd1;
                            end else begin
                                state   <= LOCK;
                                scode   <= mcode;
                                tune_en <= 1'b0;
                                locked  <= 1'b1;
                            end
                        end
                        3'd6: ramp_rst <= 1'b0;
                        3'd7: ramp_int <= 1'b1;
                        default: ;
                    endcase
                end

                // nothing toggles until pd is asserted again
                default: ;
            endcase
        end
    end

endmodule
