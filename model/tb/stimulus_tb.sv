// Drives the model with one input level a clock cycle from a file and prints vin and vout at the end of every p1.
`timescale 1ns / 1ps

module stimulus_tb;

    localparam real PERIOD = 1e9 / 56e3;      // ns
    localparam real SAMPLE = PERIOD / 2 - 100;  // end of p1, after the rising edge

    real  vin, vtst, vth, vout;
    logic clk = 1'b0;
    logic decision;
    real  levels [$];

    jorvaf_model dut (.vin, .vtst, .vth, .clk, .test_en(1'b0), .test_level(1'b0), .cmp_en(1'b0),
        .cmp_clr(1'b0), .vout, .decision);

    // STIMULUS FILE
    // one level a line, volts about vcm, for cycles 0, 1, 2 and on
    task automatic read_levels();
        string path, line, rest;
        int fd, fields, number;
        real value;
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "stimulus_tb: no +stimulus=PATH given");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "stimulus_tb: cannot open %s", path);
        number = 0;
        while ($fgets(line, fd)) begin
            number++;
            fields = $sscanf(line, "%f %s", value, rest);
            if (fields != 1)
                $fatal(1, "stimulus_tb: %s line %0d is not one number", path, number);
            levels.push_back(value);
        end
        $fclose(fd);
        if (levels.size() == 0)
            $fatal(1, "stimulus_tb: %s holds no levels", path);
    endtask

    // RUN
    // Cycle n rises at (n + 1) periods, so the parameters are read before the first edge.
    initial begin
        read_levels();
        vtst = 0.0;
        vth = 0.0;
        vin = 0.0;
        #1;
        foreach (levels[n]) begin
            #((n + 1) * PERIOD - $realtime);
            vin = dut.vcm + levels[n];
            clk = 1'b1;
            #(SAMPLE);
            $display("sample %0d %.12e %.12e", n, vin - dut.vcm, vout - dut.vcm);
            #(PERIOD / 2 - SAMPLE);
            clk = 1'b0;
        end
        $display("done %0d", levels.size());
        $finish;
    end

endmodule
