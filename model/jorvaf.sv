// Jorvaf real-number model, every figure read from a parameter file at run time.
`timescale 1ns / 1ps

module jorvaf_model (
    input  real  vin,
    input  real  vtst,
    input  real  vth,
    input  logic clk,
    input  logic test_en,
    input  logic test_level,
    input  logic cmp_en,
    input  logic cmp_clr,
    output real  vout,
    output logic decision
);

    // PARAMETER FILE
    localparam int COUNT = 54;

    string names [COUNT];
    real   values [COUNT];
    bit    given [COUNT];

    real vdd, vcm, seed, comparator_trip;
    real d [1:3], c [1:3], e [1:3], k1 [1:3], b [1:3], a [1:3], k2 [1:3], cs [1:3];
    real gain1 [1:3], gain2 [1:3], offset1 [1:3], offset2 [1:3], ugf1 [1:3], ugf2 [1:3];
    real v1_hold, v1_out, v1_in, v1_bias, out_hold, out_v1, out_step, out_bias;

    function automatic int index_of(input string name);
        for (int i = 0; i < COUNT; i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    function automatic real param(input string name);
        return values[index_of(name)];
    endfunction

    task automatic name_list();
        int n;
        string banks [8];
        string otas [6];
        banks = '{"d", "c", "e", "k1", "b", "a", "k2", "cs"};
        otas = '{"ota1_gain", "ota2_gain", "ota1_offset", "ota2_offset", "ota1_ugf", "ota2_ugf"};
        names[0] = "vdd";
        names[1] = "vcm";
        names[2] = "seed";
        n = 3;
        for (int s = 1; s <= 3; s++) begin
            foreach (banks[i]) begin
                names[n] = $sformatf("s%0d_%s", s, banks[i]);
                n++;
            end
            foreach (otas[i]) begin
                names[n] = $sformatf("s%0d_%s", s, otas[i]);
                n++;
            end
        end
        names[n++] = "s4_v1_hold";
        names[n++] = "s4_v1_out";
        names[n++] = "s4_v1_in";
        names[n++] = "s4_v1_bias";
        names[n++] = "s4_out_hold";
        names[n++] = "s4_out_v1";
        names[n++] = "s4_out_step";
        names[n++] = "s4_out_bias";
        names[n++] = "comparator_trip";
        if (n != COUNT) $fatal(1, "model: %0d parameter names listed, %0d expected", n, COUNT);
    endtask

    task automatic read_params();
        string path, line, name, rest;
        int fd, number, fields, i;
        real value;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: no +params=PATH given");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model: cannot open parameter file %s", path);
        number = 0;
        while ($fgets(line, fd)) begin
            number++;
            name = "";
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0 || name.substr(0, 0) == "#")
                continue;
            if (fields != 2)
                $fatal(1, "model: %s line %0d is not 'name value': %s", path, number, line);
            i = index_of(name);
            if (i < 0)
                $fatal(1, "model: %s line %0d: unknown name %s", path, number, name);
            if (given[i])
                $fatal(1, "model: %s line %0d: %s is given twice", path, number, name);
            values[i] = value;
            given[i] = 1'b1;
        end
        $fclose(fd);
        for (i = 0; i < COUNT; i++)
            if (!given[i]) $fatal(1, "model: %s has no %s", path, names[i]);
    endtask

    initial begin
        name_list();
        read_params();
        vdd = param("vdd");
        vcm = param("vcm");
        seed = param("seed");
        comparator_trip = param("comparator_trip");
        for (int s = 1; s <= 3; s++) begin
            d[s] = param($sformatf("s%0d_d", s));
            c[s] = param($sformatf("s%0d_c", s));
            e[s] = param($sformatf("s%0d_e", s));
            k1[s] = param($sformatf("s%0d_k1", s));
            b[s] = param($sformatf("s%0d_b", s));
            a[s] = param($sformatf("s%0d_a", s));
            k2[s] = param($sformatf("s%0d_k2", s));
            cs[s] = param($sformatf("s%0d_cs", s));
            gain1[s] = param($sformatf("s%0d_ota1_gain", s));
            gain2[s] = param($sformatf("s%0d_ota2_gain", s));
            offset1[s] = param($sformatf("s%0d_ota1_offset", s));
            offset2[s] = param($sformatf("s%0d_ota2_offset", s));
            ugf1[s] = param($sformatf("s%0d_ota1_ugf", s));
            ugf2[s] = param($sformatf("s%0d_ota2_ugf", s));
            if (d[s] <= 0 || c[s] <= 0 || k1[s] <= 0 || b[s] <= 0 || a[s] <= 0 || k2[s] <= 0)
                $fatal(1, "model: section %0d has a bank that is not positive", s);
            if (e[s] < 0 || cs[s] < 0 || (e[s] > 0) == (cs[s] > 0))
                $fatal(1, "model: section %0d must have exactly one damping bank, e or cs", s);
            if (gain1[s] <= 1 || gain2[s] <= 1 || ugf1[s] <= 0 || ugf2[s] <= 0)
                $fatal(1, "model: section %0d has an OTA gain or unity-gain frequency out of range", s);
        end
        v1_hold = param("s4_v1_hold");
        v1_out = param("s4_v1_out");
        v1_in = param("s4_v1_in");
        v1_bias = param("s4_v1_bias");
        out_hold = param("s4_out_hold");
        out_v1 = param("s4_out_v1");
        out_step = param("s4_out_step");
        out_bias = param("s4_out_bias");
        if (vdd <= 0 || vcm <= 0 || vcm >= vdd)
            $fatal(1, "model: vdd %g and vcm %g are not a supply and its mid-rail", vdd, vcm);
    end

    // SIGNAL PATH
    real fin, s1, s2, s3;
    logic p2;

    input_mux mux (.vin, .vtst, .vcm, .test_en, .test_level, .out(fin));

    biquad xs1 (.clk, .in(fin), .vcm, .vdd, .d(d[1]), .c(c[1]), .e(e[1]), .k1(k1[1]), .b(b[1]), .a(a[1]),
        .k2(k2[1]), .cs(cs[1]), .gain1(gain1[1]), .gain2(gain2[1]), .offset1(offset1[1]), .offset2(offset2[1]),
        .ugf1(ugf1[1]), .ugf2(ugf2[1]), .out(s1));
    biquad xs2 (.clk, .in(s1), .vcm, .vdd, .d(d[2]), .c(c[2]), .e(e[2]), .k1(k1[2]), .b(b[2]), .a(a[2]),
        .k2(k2[2]), .cs(cs[2]), .gain1(gain1[2]), .gain2(gain2[2]), .offset1(offset1[2]), .offset2(offset2[2]),
        .ugf1(ugf1[2]), .ugf2(ugf2[2]), .out(s2));
    biquad xs3 (.clk, .in(s2), .vcm, .vdd, .d(d[3]), .c(c[3]), .e(e[3]), .k1(k1[3]), .b(b[3]), .a(a[3]),
        .k2(k2[3]), .cs(cs[3]), .gain1(gain1[3]), .gain2(gain2[3]), .offset1(offset1[3]), .offset2(offset2[3]),
        .ugf1(ugf1[3]), .ugf2(ugf2[3]), .out(s3));
    biquad_ppf xs4 (.clk, .in(s3), .vcm, .vdd, .v1_hold, .v1_out, .v1_in, .v1_bias, .out_hold, .out_v1,
        .out_step, .out_bias, .out(vout));

    // SELF-TEST
    // strobed at the rise of p2, on vout as it stood at the end of p1
    assign p2 = ~clk;

    comparator xtest (.inp(vout), .inn(vth), .clk(p2), .en(cmp_en), .clr(cmp_clr), .trip(comparator_trip),
        .decision);

endmodule
