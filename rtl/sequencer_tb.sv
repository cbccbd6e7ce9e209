// Self-checking bench of the self-test sequencer around the real-number model, one case a run.
`timescale 1ns / 1ps

// The model with the bench's faults around it: the test level scaled about vcm on its way in, and
// a share of the filter input leaked onto vout ahead of a second copy of the model's comparator.
module filter_under_test (
    input  real  vin,
    input  real  vtst,
    input  real  vth,
    input  logic clk,
    input  logic test_en,
    input  logic test_level,
    input  logic cmp_en,
    input  logic cmp_clr,
    input  real  gain,
    input  real  leak,
    output real  vout,
    output logic decision
);

    real  vtst_scaled, vout_model;
    logic model_decision, leak_decision;

    assign vtst_scaled = model.vcm + gain * (vtst - model.vcm);

    jorvaf_model model (.vin, .vtst(vtst_scaled), .vth, .clk, .test_en, .test_level, .cmp_en, .cmp_clr,
        .vout(vout_model), .decision(model_decision));

    assign vout = vout_model + leak * (model.fin - model.vcm);

    comparator leaky (.inp(vout), .inn(vth), .clk(~clk), .en(cmp_en), .clr(cmp_clr),
        .trip(model.comparator_trip), .decision(leak_decision));

    assign decision = (leak != 0.0) ? leak_decision : model_decision;

endmodule

module sequencer_tb;

    localparam real PERIOD = 1e9 / 56e3;      // ns
    localparam int  SYNC = 3;                 // clk edges from test rising to test_en
    localparam int  SETTLE_A = 160;
    localparam int  JUDGE_A = 64;
    localparam int  SETTLE_B = 128;
    localparam int  JUDGE_B = 64;
    localparam int  HALF_A = 16;
    localparam int  HALF_B = 4;
    localparam int  MIN_A = 8;
    localparam int  JUDGE_A_START = SETTLE_A;
    localparam int  TONE_B_START = SETTLE_A + JUDGE_A;
    localparam int  JUDGE_B_START = TONE_B_START + SETTLE_B;
    localparam int  RUN_END = JUDGE_B_START + JUDGE_B;
    localparam int  DONE_CYCLE = RUN_END + 1;
    localparam int  PRINTED = 20;             // failures printed in a case

    real  vin, vtst, vth, vout;
    real  gain = 1.0;
    real  leak = 0.0;
    logic clk = 1'b0;
    logic rst_n;
    logic test = 1'b0;
    logic decision, test_en, test_level, cmp_en, cmp_clr, pass, done;

    string name;
    int    failures = 0;
    int    unknowns = 0;
    int    checks = 0;
    int    runs = 0;

    filter_under_test fut (.vin, .vtst, .vth, .clk, .test_en, .test_level, .cmp_en, .cmp_clr, .gain, .leak,
        .vout, .decision);

    sequencer dut (.clk, .rst_n, .test, .decision, .test_en, .test_level, .cmp_en, .cmp_clr, .pass, .done);

    // CLOCK
    initial forever #(PERIOD / 2) clk = ~clk;

    // The longest case takes about 850 cycles.
    initial begin
        #(PERIOD * 2000);
        $fatal(1, "sequencer_tb: case %s still running after 2000 cycles", name);
    end

    // CHECKS
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= PRINTED) $display("check FAIL %s: %s at %.3f us", name, what, $realtime / 1e3);
        end
    endtask

    task automatic check_known();
        logic [6:0] outputs;
        outputs = {test_en, test_level, cmp_en, cmp_clr, pass, done, decision};
        if ($isunknown(outputs)) begin
            unknowns++;
            if (unknowns <= PRINTED)
                $display("check UNKNOWN %s: outputs %b (test_en test_level cmp_en cmp_clr pass done decision) at %.3f us",
                    name, outputs, $realtime / 1e3);
        end
    endtask

    // REFERENCE
    // The bench follows the sequence by its own clock count from the test edge. edge_count counts
    // rising clk edges, cycle is the run's cycle (-1 when no run has started since reset), and the
    // reference counts are taken from vout and vth at every strobe, apart from the sequencer.
    int  edge_count = 0;
    int  start_edge = -1;
    int  cycle = -1;
    int  reference_a, reference_b;
    bit  expected_pass = 1'b0;

    function automatic bit level_at(input int j);
        if (j < TONE_B_START) return (j / HALF_A) % 2 == 0;
        if (j < RUN_END) return ((j - TONE_B_START) / HALF_B) % 2 == 0;
        return 1'b0;
    endfunction

    function automatic bit judging(input int j);
        return (j >= JUDGE_A_START && j < TONE_B_START) || (j >= JUDGE_B_START && j < RUN_END);
    endfunction

    always @(posedge clk) begin
        logic decision_before;
        decision_before = decision;
        edge_count++;
        if (edge_count == start_edge) begin
            cycle = 0;
            reference_a = 0;
            reference_b = 0;
            expected_pass = 1'b0;
        end else if (cycle >= 0) begin
            cycle++;
        end

        // the latch must be clear as each judge window opens
        if (cycle == JUDGE_A_START || cycle == JUDGE_B_START)
            check(decision_before === 1'b0, $sformatf("decision high as the judge window opens at cycle %0d", cycle));

        #1;
        check_known();
        if (cycle < 0) begin
            check({test_en, test_level, cmp_en, cmp_clr, pass, done} === 6'b0, "outputs not low with no run since reset");
        end else begin
            check(test_en === (cycle < DONE_CYCLE), $sformatf("test_en %b in cycle %0d", test_en, cycle));
            check(test_level === level_at(cycle), $sformatf("test_level %b in cycle %0d", test_level, cycle));
            check(cmp_en === judging(cycle), $sformatf("cmp_en %b in cycle %0d", cmp_en, cycle));
            check(cmp_clr === (cycle == JUDGE_A_START - 1 || cycle == JUDGE_B_START - 1),
                $sformatf("cmp_clr %b in cycle %0d", cmp_clr, cycle));
            check(done === (cycle >= DONE_CYCLE), $sformatf("done %b in cycle %0d", done, cycle));
            check(pass === (cycle >= DONE_CYCLE && expected_pass), $sformatf("pass %b in cycle %0d", pass, cycle));
            if (!test_en) check(fut.model.fin == vin, "filter input is not vin after the run");
        end
        if (cycle == DONE_CYCLE) report_run();
    end

    always @(negedge clk) begin
        check_known();
        if (cycle >= 0 && judging(cycle)) begin
            if (vout - vth > fut.model.comparator_trip) begin
                if (cycle < TONE_B_START) reference_a++;
                else reference_b++;
            end
            if (cycle == RUN_END - 1)
                expected_pass = reference_a >= MIN_A && reference_b == 0;
        end
    end

    task automatic report_run();
        runs++;
        check(dut.count_a == reference_a, $sformatf("judge A counted %0d, reference %0d", dut.count_a, reference_a));
        check(dut.count_b == reference_b, $sformatf("judge B counted %0d, reference %0d", dut.count_b, reference_b));
        $display("run %s %0d judge_a %0d %0d judge_b %0d %0d pass %b expected %b", name, runs,
            reference_a, dut.count_a, reference_b, dut.count_b, pass, expected_pass);
    endtask

    // STIMULUS
    // test rises a quarter period after a falling edge, well clear of the clock.
    task automatic raise_test(input bit starts);
        @(negedge clk);
        #(PERIOD / 4);
        test = 1'b1;
        if (starts) start_edge = edge_count + SYNC;
    endtask

    task automatic lower_test();
        @(negedge clk);
        #(PERIOD / 4);
        test = 1'b0;
    endtask

    task automatic wait_cycle(input int j);
        while (cycle < j) begin
            @(posedge clk);
            #2;
        end
    endtask

    task automatic wait_clocks(input int count);
        repeat (count) @(posedge clk);
        #2;
    endtask

    task automatic pulse_test();
        raise_test(1'b1);
        wait_clocks(10);
        lower_test();
    endtask

    // The outcome each case is built to give, checked against the reference so that a case
    // that no longer makes the fault it names is noticed.
    task automatic expect_outcome(input bit intended);
        check(expected_pass === intended, $sformatf("the reference outcome is %b where the case intends %b",
            expected_pass, intended));
    endtask

    // Every integrator at the OTA's lower swing limit (0.2 V), as after a power-up with all nodes low
    task automatic rail_filter();
        real low;
        low = 0.2 - fut.model.vcm;
        fut.model.xs1.v1 = low; fut.model.xs1.v2 = low; fut.model.xs1.v1_now = low; fut.model.xs1.v2_now = low;
        fut.model.xs2.v1 = low; fut.model.xs2.v2 = low; fut.model.xs2.v1_now = low; fut.model.xs2.v2_now = low;
        fut.model.xs3.v1 = low; fut.model.xs3.v2 = low; fut.model.xs3.v1_now = low; fut.model.xs3.v2_now = low;
        fut.model.xs4.v1 = low; fut.model.xs4.v2 = low; fut.model.xs4.v1_now = low; fut.model.xs4.v2_now = low;
        #0.001;
        check(vout < 0.21, $sformatf("vout %.3f V after the integrators were set to the rail", vout));
    endtask

    // CASES
    initial begin
        if (!$value$plusargs("case=%s", name)) $fatal(1, "sequencer_tb: no +case=NAME given");

        // references of the transistor decks, once the model has read its parameters
        vin = 0.0;
        vtst = 0.0;
        vth = 0.0;
        #1;
        vin = fut.model.vcm + 0.05;
        vtst = fut.model.vcm + 0.4;
        vth = fut.model.vcm + 0.315;
        if (name == "railed") rail_filter();

        // rst_n falls from unknown, so every output must be known before the first clock edge
        #1;
        rst_n = 1'b0;
        #1;
        check_known();
        wait_clocks(2);
        #(PERIOD / 4);
        rst_n = 1'b1;
        wait_clocks(3);

        if (name == "good") begin
            pulse_test();
            wait_cycle(DONE_CYCLE);
            expect_outcome(1'b1);
        end else if (name == "gain_1db_low" || name == "gain_3db_low") begin
            gain = name == "gain_1db_low" ? 0.8913 : 0.7079;
            pulse_test();
            wait_cycle(DONE_CYCLE);
            expect_outcome(name == "gain_1db_low");
        end else if (name == "leak_20db" || name == "leak_6db") begin
            leak = name == "leak_20db" ? 0.1 : 0.5;
            pulse_test();
            wait_cycle(DONE_CYCLE);
            expect_outcome(name == "leak_20db");
        end else if (name == "railed") begin
            pulse_test();
            wait_cycle(DONE_CYCLE);
        end else if (name == "held_decision") begin
            // the comparator latch set high after judge A's last strobe, as a decision
            // held through settle B
            pulse_test();
            wait_cycle(TONE_B_START);
            @(negedge clk);
            #1;
            fut.model.xtest.decision = 1'b1;
            check(decision === 1'b1, "the comparator latch did not take the preset");
            wait_cycle(DONE_CYCLE);
            expect_outcome(1'b1);
        end else if (name == "test_again") begin
            raise_test(1'b1);
            wait_cycle(60);
            lower_test();
            raise_test(1'b0);
            wait_cycle(JUDGE_A_START + 10);
            lower_test();
            raise_test(1'b0);
            wait_cycle(TONE_B_START + 2);
            lower_test();
            wait_cycle(JUDGE_B_START + 3);
            raise_test(1'b0);
            wait_cycle(DONE_CYCLE);
            lower_test();
            expect_outcome(1'b1);
        end else if (name == "reset_mid_run") begin
            pulse_test();
            wait_cycle(TONE_B_START + 30);
            @(negedge clk);
            #(PERIOD / 4);
            rst_n = 1'b0;
            #1;
            check({pass, done, test_en, test_level, cmp_en, cmp_clr} === 6'b0, "outputs not cleared by rst_n");
            check(fut.model.fin == vin, "filter input did not return to vin under rst_n");
            check_known();
            wait_clocks(2);
            #(PERIOD / 4);
            rst_n = 1'b1;
            wait_clocks(20);
            pulse_test();
            wait_cycle(DONE_CYCLE);
            expect_outcome(1'b1);
        end else if (name == "test_after_done") begin
            pulse_test();
            wait_cycle(DONE_CYCLE + 5);
            pulse_test();
            wait_cycle(DONE_CYCLE);
            expect_outcome(1'b1);
        end else begin
            $fatal(1, "sequencer_tb: unknown case %s", name);
        end

        // results must hold after done
        wait_clocks(10);
        $display("result %s runs %0d failures %0d unknowns %0d checks %0d", name, runs, failures, unknowns, checks);
        $finish;
    end

    // rst_n clears the bench's run as it clears the sequencer
    always @(negedge rst_n) begin
        cycle = -1;
        start_edge = -1;
    end

endmodule
