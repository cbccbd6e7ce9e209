// Self-test around the model: the sequencer RTL raised once, run to done, result and judge counts printed.
`timescale 1ns / 1ps

module selftest_tb;

    localparam real PERIOD = 1e9 / 56e3;      // ns
    localparam int  TIMEOUT = 1000;           // cycles from test to done

    real  vin, vtst, vth, vout;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test = 1'b0;
    logic decision, test_en, test_level, cmp_en, cmp_clr, pass, done;
    realtime test_time, done_time;
    real  strobes_a [$];                      // vout - vth less the trip point
    real  strobes_b [$];

    jorvaf_model dut (.vin, .vtst, .vth, .clk, .test_en, .test_level, .cmp_en, .cmp_clr, .vout, .decision);

    sequencer seq (.clk, .rst_n, .test, .decision, .test_en, .test_level, .cmp_en, .cmp_clr, .pass, .done);

    // CLOCK AND REFERENCES
    // The bench's references are those of the transistor decks: vtst at vcm + 0.4 V, vth at vcm + 0.315 V.
    initial begin
        vin = 0.0;
        vtst = 0.0;
        vth = 0.0;
        #1;
        vin = dut.vcm;
        vtst = dut.vcm + 0.4;
        vth = dut.vcm + 0.315;
        forever begin
            #(PERIOD - $realtime + PERIOD * $floor($realtime / PERIOD));
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
        end
    end

    // STROBES
    always @(negedge clk) begin
        if (cmp_en === 1'b1 && !cmp_clr) begin
            if (seq.step == seq.JUD_A)
                strobes_a.push_back(vout - vth - dut.comparator_trip);
            else
                strobes_b.push_back(vout - vth - dut.comparator_trip);
        end
    end

    // RUN
    initial begin
        repeat (3) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #(PERIOD / 4);
        test = 1'b1;
        test_time = $realtime;
        fork
            begin
                @(posedge done);
                done_time = $realtime;
            end
            begin
                repeat (TIMEOUT) @(posedge clk);
                $fatal(1, "selftest_tb: done did not rise within %0d cycles of test", TIMEOUT);
            end
        join_any
        disable fork;
        report();
        $finish;
    end

    task automatic report();
        $display("selftest pass %0d", pass);
        $display("selftest test_ms %.6f", (done_time - test_time) * 1e-6);
        $display("selftest count_a %0d", seq.count_a);
        $display("selftest count_b %0d", seq.count_b);
        foreach (strobes_a[i]) $display("strobe a %.6e", strobes_a[i]);
        foreach (strobes_b[i]) $display("strobe b %.6e", strobes_b[i]);
    endtask

endmodule
