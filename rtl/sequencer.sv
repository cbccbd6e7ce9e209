// Self-test sequencer: two square-wave tones into the filter, the comparator's decisions counted in two windows.
// Ten-nanosecond ticks: in co-simulation ngspice can retract a step by about a nanosecond after
// Icarus has taken it, which d_cosim reports as a time reversal unless it lies within one tick.
`timescale 10ns / 10ns

module sequencer #(
    parameter int SETTLE_A = 160,
    parameter int JUDGE_A  = 64,
    parameter int SETTLE_B = 128,
    parameter int JUDGE_B  = 64,
    parameter int HALF_A   = 16,  // fs/32
    parameter int HALF_B   = 4,   // fs/8
    parameter int MIN_A    = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic decision,
    output logic test_en,
    output logic test_level,
    output logic cmp_en,
    output logic cmp_clr,
    output logic pass,
    output logic done
);

    typedef enum logic [2:0] {IDLE, SET_A, JUD_A, SET_B, JUD_B} step_t;

    step_t      step;
    logic [7:0] cycle;
    logic [6:0] count_a;
    logic [6:0] count_b;
    logic [2:0] test_sync;
    logic [4:0] phase;

    // SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) test_sync <= '0;
        else        test_sync <= {test_sync[1:0], test};
    end

    wire start = test_sync[1] & ~test_sync[2];

    // STEP COUNTER
    function automatic logic [7:0] last_cycle(step_t s);
        case (s)
            SET_A:   return 8'(SETTLE_A - 1);
            JUD_A:   return 8'(JUDGE_A - 1);
            SET_B:   return 8'(SETTLE_B - 1);
            default: return 8'(JUDGE_B - 1);
        endcase
    endfunction

    wire step_end = (step != IDLE) && (cycle == last_cycle(step));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step  <= IDLE;
            cycle <= '0;
        end else if (step == IDLE) begin
            cycle <= '0;
            if (start) step <= SET_A;
        end else if (step_end) begin
            cycle <= '0;
            case (step)
                SET_A:   step <= JUD_A;
                JUD_A:   step <= SET_B;
                SET_B:   step <= JUD_B;
                default: step <= IDLE;
            endcase
        end else begin
            cycle <= cycle + 8'd1;
        end
    end

    // TONE
    // The phase counter restarts with each tone, so each tone begins with a full high half-period.
    wire [4:0] half = (step == SET_B || step == JUD_B) ? 5'(HALF_B) : 5'(HALF_A);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= '0;
            test_level <= 1'b0;
        end else if ((step == IDLE && start) || (step == JUD_A && step_end)) begin
            phase      <= '0;
            test_level <= 1'b1;
        end else if (step == IDLE || (step == JUD_B && step_end)) begin
            phase      <= '0;
            test_level <= 1'b0;
        end else if (phase == half - 5'd1) begin
            phase      <= '0;
            test_level <= ~test_level;
        end else begin
            phase <= phase + 5'd1;
        end
    end

    // COMPARATOR CONTROL
    // cmp_clr covers the last settling cycle, when no strobe is enabled, so a decision held from
    // judge A is gone before the first strobe of judge B.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_en  <= 1'b0;
            cmp_clr <= 1'b0;
        end else begin
            cmp_en  <= (step == SET_A || step == SET_B) ? step_end :
                       (step == JUD_A || step == JUD_B) ? !step_end : 1'b0;
            cmp_clr <= (step == SET_A || step == SET_B) && (cycle == last_cycle(step) - 8'd1);
        end
    end

    // COUNTING
    // A strobe falls in the second half of the cycle in which cmp_en is high, so its decision is
    // counted on the following rising edge, while cmp_en still holds that cycle's value.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_a <= '0;
            count_b <= '0;
        end else if (step == IDLE && start) begin
            count_a <= '0;
            count_b <= '0;
        end else if (cmp_en && decision) begin
            if (step == JUD_A) count_a <= count_a + 7'd1;
            else               count_b <= count_b + 7'd1;
        end
    end

    // RESULT
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_en <= 1'b0;
            pass    <= 1'b0;
            done    <= 1'b0;
        end else if (step == IDLE && start) begin
            test_en <= 1'b1;
            pass    <= 1'b0;
            done    <= 1'b0;
        end else if (step == IDLE && test_en) begin
            test_en <= 1'b0;
            done    <= 1'b1;
            pass    <= (count_a >= 7'(MIN_A)) && (count_b == '0);
        end
    end

endmodule
