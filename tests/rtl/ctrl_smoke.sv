// Smoke run of the controller around an ideal first-order loop.
`timescale 1ns/1ps

module ctrl_smoke;
    logic ph1 = 0, ph2 = 0, rst_n = 0, test = 0, d = 0;
    logic [1:0] wsel = 2'd0;
    logic s0, s90, s180, s270, ch, ss, sr, ich, irst, stben, pol, byp, bs, bs_valid, done, ovr;
    logic [13:0] count;
    real integ = 0.0;
    real code_in = 0.5;
    int failures = 0;
    int windows = 0;
    int ones_total = 0;
    int ovr_windows = 0;
    int ovr_wrong = 0;
    int short_run = 0;
    int longest_short = 0;
    int shorts = 0;
    int window_bits = 0;
    int window_ones = 0;
    int length_wrong = 0;
    string order = "";

    ranzo_ctrl dut (.*);

    // non-overlapping phases, 1 us period
    initial forever begin
        #10 ph1 = 1; #480 ph1 = 0; #10 ph2 = 1; #490 ph2 = 0;
    end

    // ideal loop: each integration adds the input and subtracts the reference by the held decision
    always @(negedge ph1) if (!irst) integ = integ + code_in / 8.0 - (d ? 1.0 : -1.0) / 8.0;
        else integ = 0.0;
    always @(posedge ph2) if (stben) d = integ > 0.0;
        else if (irst) d = 0;

    // integrations dropped in a row by one short
    always @(negedge ph1) begin
        if (irst) short_run++;
        else begin
            if (short_run > longest_short) longest_short = short_run;
            if (short_run > 0) shorts++;
            short_run = 0;
        end
    end

    always @(negedge ph1) if (windows == 0 && !irst && order.len() < 8)
        order = {order, s0 ? "0" : s90 ? "1" : s270 ? "3" : s180 ? "2" : "x"};

    // the bits of each window from the bitstream, to judge OVR and the window length; 16-bit
    // windows are shorted only by a restart, which starts a new window
    always @(negedge ph1) begin
        if (irst) begin
            window_bits = 0;
            window_ones = 0;
        end else if (bs_valid) begin
            window_bits++;
            window_ones += bs;
        end
    end

    always @(posedge done) begin
        windows++;
        ones_total += count;
        if (ovr) ovr_windows++;
        #1;
        if (ovr != (window_ones == 0 || window_ones == window_bits)) ovr_wrong++;
        if (window_bits != 16) length_wrong++;
        window_bits = 0;
        window_ones = 0;
    end

    task automatic run_windows(input int n);
        int start;
        start = windows;
        wait (windows == start + n);
    endtask

    initial begin
        #3000 rst_n = 1;

        // code 0.5: 12 ones of 16 in every window, within the residue's one count
        run_windows(4);
        if (ones_total < 4 * 11 || ones_total > 4 * 13) failures++;
        $display("code 0.5: %0d ones in 4 windows of 16", ones_total);
        if ($isunknown({s0, s90, s180, s270, ch, ss, sr, ich, irst, stben, pol, byp, bs, bs_valid, done, ovr, count}))
            failures++;
        $display("spin order over one bit: %s", order);
        // the start-up short ends in the clock of the first strobe, whose phase 1 takes the sample at 0 degrees
        if (order != "01320132") failures++;

        // 19.5 mT with 16-bit windows: OVR only on windows whose bits are all equal, and never a short
        code_in = 0.975;
        run_windows(1);
        ones_total = 0;
        ovr_windows = 0;
        ovr_wrong = 0;
        shorts = 0;
        run_windows(40);
        $display("code 0.975: %0d ones in 40 windows of 16, OVR in %0d, %0d wrong, %0d shorts",
                 ones_total, ovr_windows, ovr_wrong, shorts);
        if (ovr_wrong != 0) failures++;
        if (shorts != 0) failures++;
        // ones are (1 + code) / 2 of the bits, 632 of 640
        if (ones_total < 630 || ones_total > 634) failures++;

        // test entry shorts the integrator for one clock and restarts the window
        longest_short = 0;
        length_wrong = 0;
        test = 1;
        run_windows(2);
        $display("test entry: %0d integrations dropped in a row, byp %0b", longest_short, byp);
        if (longest_short != 1) failures++;
        if (!byp) failures++;

        // a field past full scale flags every window, and 16-bit windows are never shorted
        test = 0;
        code_in = 1.2;
        run_windows(1);
        ovr_windows = 0;
        ovr_wrong = 0;
        shorts = 0;
        run_windows(70);
        $display("code 1.2: OVR in %0d of 70 windows, %0d wrong, %0d shorts", ovr_windows, ovr_wrong, shorts);
        if (ovr_windows == 0) failures++;
        if (ovr_wrong != 0) failures++;
        if (shorts != 0) failures++;
        $display("windows of the wrong length: %0d", length_wrong);
        if (length_wrong != 0) failures++;

        $display("%0d passed, %0d failed", failures == 0 ? 1 : 0, failures == 0 ? 0 : 1);
        $finish;
    end
endmodule
