// Reset test of the controller: asynchronous assertion and synchronised release at any time.
`timescale 1ns/1ps

module reset_bench;
    localparam realtime NONOVERLAP = 5.0;
    localparam int OUTPUTS = 17;

    logic ph1 = 1'b0;
    logic ph2 = 1'b0;
    logic rst_n = 1'b0;
    logic test = 1'b0;
    logic [1:0] wsel = 2'd0;
    logic d = 1'b0;
    logic s0, s90, s180, s270, ch, ss, sr, ich, irst, stben, pol, byp, bs, bs_valid, done, ovr;
    logic [13:0] count;

    ranzo_ctrl dut (.*);

    // non-overlapping phases from a 1 MHz clock that can be stopped low
    logic clk = 1'b0;
    bit clock_on = 0;

    initial begin
        #500;
        forever begin
            if (clock_on) clk = 1'b1;
            #500 clk = 1'b0;
            #500;
        end
    end

    always @(posedge clk) begin
        ph2 = 1'b0;
        #NONOVERLAP ph1 = clk;
    end

    always @(negedge clk) begin
        ph1 = 1'b0;
        #NONOVERLAP ph2 = ~clk && clock_on;
    end

    // decision and mode inputs from a fixed-seed generator
    // STBEN is held high in reset, where the comparator clears D rather than deciding.
    int seed = 7;

    always @(posedge ph2) begin
        if (stben && irst) #30 d = 1'b0;
        else if (stben) #30 d = $random(seed) & 1;
    end

    // edges of each phase since the last release
    int ph1_edges = 0;
    int ph2_edges = 0;
    int releases = 0;
    int strobes_after_release = 0;
    int samples = 0;
    bit unknown [0:OUTPUTS-1];
    string names [0:OUTPUTS-1] = '{"S0", "S90", "S180", "S270", "CH", "SS", "SR", "ICH", "IRST", "STBEN",
                                   "POL", "BYP", "BS", "BS_VALID", "DONE", "OVR", "COUNT"};

    always @(posedge rst_n) begin
        ph1_edges = 0;
        ph2_edges = 0;
        releases++;
    end

    always @(posedge ph1) if (rst_n) ph1_edges++;
    always @(posedge ph2) if (rst_n) ph2_edges++;
    always @(posedge ph2) if (rst_n && stben && !irst) strobes_after_release++;

    function automatic bit synchronised();
        return rst_n && ph1_edges >= 2 && ph2_edges >= 2;
    endfunction

    task automatic sample();
        logic [OUTPUTS-1:0] flags;
        if (!synchronised()) return;
        samples++;
        flags = {$isunknown(s0), $isunknown(s90), $isunknown(s180), $isunknown(s270), $isunknown(ch),
                 $isunknown(ss), $isunknown(sr), $isunknown(ich), $isunknown(irst), $isunknown(stben),
                 $isunknown(pol), $isunknown(byp), $isunknown(bs), $isunknown(bs_valid), $isunknown(done),
                 $isunknown(ovr), $isunknown(count)};
        for (int i = 0; i < OUTPUTS; i++)
            if (flags[OUTPUTS - 1 - i] && !unknown[i]) begin
                unknown[i] = 1;
                $display("%s unknown at %0.3f ns", names[i], $realtime);
            end
    endtask

    // samples at every output change and four times a clock
    always @(s0 or s90 or s180 or s270 or ch or ss or sr or ich or irst or stben or pol or byp or bs
             or bs_valid or done or ovr or count) #0.001 sample();
    always @(ph1 or ph2) #0.1 sample();
    always @(ph1 or ph2) #250 sample();

    // the mode inputs move now and then, so that their synchronisers are reset with data in them
    always @(posedge ph2) begin
        if ($random(seed) % 40 == 0) test = ~test;
        if ($random(seed) % 60 == 0) wsel = $random(seed);
    end

    task automatic run(input int clocks);
        repeat (clocks) @(posedge clk);
    endtask

    int strobes_before;
    int unknown_outputs;

    initial begin
        for (int i = 0; i < OUTPUTS; i++) unknown[i] = 0;

        // power-up: reset held with the clocks stopped, then released after they start
        #3000 clock_on = 1;
        #4321.7 rst_n = 1'b1;
        run(200);

        // with the clocks running: assertion and release at offsets across a clock, on and
        // beside each phase edge, with pulses from 0.1 ns to 3 us
        for (int trial = 0; trial < 64; trial++) begin
            realtime assert_at;
            realtime release_at;
            realtime width;
            @(posedge clk);
            assert_at = (trial * 15.625) + ((trial % 4) == 0 ? 0.0 : (trial % 4) == 1 ? 5.0 : (trial % 4) == 2 ? 4.999 : 505.001);
            width = (trial % 3 == 0) ? 0.1 : (trial % 3 == 1) ? 997.0 * (trial % 5) + 1.0 : 3000.0;
            release_at = 1000.0 - (trial * 15.625) + ((trial % 5) * 1.25);
            #(assert_at) rst_n = 1'b0;
            #(width);
            #(release_at) rst_n = 1'b1;
            strobes_before = strobes_after_release;
            run(40 + (trial * 37) % 200);
            if (strobes_after_release == strobes_before)
                $fatal(1, "no strobe after release %0d", releases);
        end

        // release exactly on the rising edges of each phase
        for (int edge_case = 0; edge_case < 4; edge_case++) begin
            rst_n = 1'b0;
            run(3);
            if (edge_case < 2) @(posedge ph1); else @(posedge ph2);
            if (edge_case % 2) #0.001;
            rst_n = 1'b1;
            run(150);
        end

        // reset asserted and released with the clocks stopped, clocks started later
        @(negedge clk);
        clock_on = 0;
        #2000 rst_n = 1'b0;
        #1500 rst_n = 1'b1;
        #2500 clock_on = 1;
        run(300);

        if (samples == 0 || strobes_after_release == 0)
            $fatal(1, "no sample after a synchronised release");
        unknown_outputs = 0;
        for (int i = 0; i < OUTPUTS; i++) unknown_outputs += unknown[i];
        $display("%0d releases, %0d samples after synchronised release, %0d strobes", releases, samples,
                 strobes_after_release);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end
endmodule
