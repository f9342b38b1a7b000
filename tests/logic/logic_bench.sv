// Self-checking testbench of the controller around the real-number channel model.
`timescale 1ns/1ps

module logic_bench;
    localparam int MAX_CLOCKS = 1 << 19;
    localparam int MAX_STROBES = 1 << 16;
    localparam int PRINT_LIMIT = 8;
    localparam real SWING_V = 1.0;
    localparam real FULL_SCALE_MT = 20.0;
    localparam real TEST_CODE = 0.25;

    // reference step of one bit from the plan: 8 integrations of 4 x 8 x 2 x 5 mT x 16.85 uV/mT
    localparam real STEP_PLAN_V = 8.0 * 4.0 * 8.0 * 10.0 * 16.85e-6;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test = 1'b0;
    logic [1:0] wsel = 2'd0;
    real field_mt = 10.0;
    logic bs, bs_valid, done, ovr;
    logic [13:0] count;
    real residue_v;

    ranzo_model dut (.*);

    // 1 MHz, first rising edge at 0.5 us as in the whole-channel decks
    initial begin
        #500;
        forever begin
            clk = 1'b1;
            #500 clk = 1'b0;
            #500;
        end
    end

    // results
    int failures = 0;
    int check_count = 0;
    string failed_names [$];
    int failed_times [$];

    task automatic check(input string name, input bit ok, input string detail = "");
        int index;
        check_count++;
        if (ok) return;
        failures++;
        index = -1;
        foreach (failed_names[i]) if (failed_names[i] == name) index = i;
        if (index < 0) begin
            failed_names.push_back(name);
            failed_times.push_back(0);
            index = failed_names.size() - 1;
        end
        failed_times[index]++;
        if (failed_times[index] <= PRINT_LIMIT)
            $display("FAIL %s at %0.3f us: %s", name, $realtime / 1000.0, detail);
    endtask

    function automatic int window_length(input logic [1:0] select);
        case (select)
            2'd0:    return 16;
            2'd1:    return 128;
            2'd2:    return 1024;
            default: return 8192;
        endcase
    endfunction

    // spin phase as its place in the sequence 0, 90, 270, 180 degrees, or -1
    function automatic int spin_place();
        case ({dut.s0, dut.s90, dut.s270, dut.s180})
            4'b1000: return 0;
            4'b0100: return 1;
            4'b0010: return 2;
            4'b0001: return 3;
            default: return -1;
        endcase
    endfunction

    function automatic logic chop_of(input int place);
        return (place == 0 || place == 3);
    endfunction

    // per clock, numbered from the first rising edge of phase 1
    int clock_number = 0;
    int place_at [0:MAX_CLOCKS-1];
    logic ch_at [0:MAX_CLOCKS-1];
    logic pol_at [0:MAX_CLOCKS-1];
    logic byp_at [0:MAX_CLOCKS-1];
    logic ss_at [0:MAX_CLOCKS-1];
    logic sr_at [0:MAX_CLOCKS-1];
    logic ich_at [0:MAX_CLOCKS-1];
    real field_at [0:MAX_CLOCKS-1];

    // per strobe, and per bit that starts at it
    int strobes = 0;
    int strobe_clock [0:MAX_STROBES-1];
    real strobe_time [0:MAX_STROBES-1];
    real strobe_residue [0:MAX_STROBES-1];
    logic decision [0:MAX_STROBES-1];
    bit dead [0:MAX_STROBES-1];
    bit first_shorted [0:MAX_STROBES-1];

    // applied inputs, and the mode the controller is expected to run in
    logic applied_test = 1'b0;
    logic [1:0] applied_wsel = 2'd0;
    logic taken_test = 1'b0;
    logic [1:0] taken_wsel = 2'd0;
    int change_strobe = -1;
    bit change_late_reported = 0;

    // reset and start-up
    bit released = 0;
    bit starting = 1;
    bit sequence_live = 0;
    int phase1_edges_since_release = 0;
    int phase2_edges_since_release = 0;
    int first_strobe_edge = -1;
    real first_live_strobe_us = -1.0;
    int restarts = 0;
    int shorts_after_saturation = 0;
    int shorts_checked_r10 = 0;

    // windows
    int window_start = -1;
    int done_count = 0;
    int expected_short_clock = -1;
    bit pending = 0;
    int pending_last;
    int pending_start;
    int pending_count;
    logic pending_ovr;
    int window_done_strobe [$];
    int window_first_strobe [$];
    int window_count_value [$];
    int window_ovr_value [$];

    // reference step per bit in each mode, from the calibration windows
    real step_normal = 0.0;
    real step_test = 0.0;

    real last_ph1_rise = -1.0;
    real last_ph2_rise = -1.0;

    always @(posedge dut.ph1) last_ph1_rise = $realtime;
    always @(posedge dut.ph2) last_ph2_rise = $realtime;

    // A strobe is STBEN high with IRST low. Both are high in reset, where the comparator clears D.
    function automatic bit strobing();
        return dut.stben && !dut.irst;
    endfunction

    // reset bookkeeping
    always @(negedge rst_n) begin
        released = 0;
        starting = 1;
        sequence_live = 0;
        window_start = -1;
        pending = 0;
        expected_short_clock = -1;
        taken_test = applied_test;
        taken_wsel = applied_wsel;
        change_strobe = -1;
        first_strobe_edge = -1;
    end

    always @(posedge rst_n) begin
        phase1_edges_since_release = 0;
        phase2_edges_since_release = 0;
        released = 1;
    end

    always @(posedge dut.ph1) if (released) phase1_edges_since_release++;
    always @(posedge dut.ph2) if (released) phase2_edges_since_release++;

    // phase class of every output: phase 1 controls and the window flags move only at the rising
    // edge of phase 2, phase 2 controls and the bitstream only at the rising edge of phase 1
    task automatic class_check(input string name, input bit phase1_class);
        if (!rst_n || !released) return;
        if (phase1_class)
            check({"phase 1 class of ", name}, $realtime == last_ph2_rise && !dut.ph1,
                  "changed away from the rising edge of phase 2");
        else
            check({"phase 2 class of ", name}, $realtime == last_ph1_rise && !dut.ph2,
                  "changed away from the rising edge of phase 1");
    endtask

    always @(dut.s0)     class_check("S0", 1);
    always @(dut.s90)    class_check("S90", 1);
    always @(dut.s180)   class_check("S180", 1);
    always @(dut.s270)   class_check("S270", 1);
    always @(dut.ch)     class_check("CH", 1);
    always @(dut.ss)     class_check("SS", 1);
    always @(dut.sr)     class_check("SR", 1);
    always @(dut.ich)    class_check("ICH", 1);
    always @(dut.pol)    class_check("POL", 1);
    always @(dut.byp)    class_check("BYP", 1);
    always @(done)       class_check("DONE", 1);
    always @(ovr)        class_check("OVR", 1);
    always @(count)      class_check("COUNT", 1);
    always @(dut.irst)   class_check("IRST", 0);
    always @(dut.stben)  class_check("STBEN", 0);
    always @(bs)         class_check("BS", 0);
    always @(bs_valid)   class_check("BS_VALID", 0);

    // start of a clock: the phase 1 controls it runs with, and the decision of the last strobe
    always @(posedge dut.ph1) begin
        int c;
        clock_number++;
        c = clock_number;
        if (c >= MAX_CLOCKS) $fatal(1, "clock limit of the bench reached");
        place_at[c] = spin_place();
        ch_at[c] = dut.ch;
        pol_at[c] = dut.pol;
        byp_at[c] = dut.byp;
        ss_at[c] = dut.ss;
        sr_at[c] = dut.sr;
        ich_at[c] = dut.ich;
        if (strobes > 0 && strobe_clock[strobes - 1] == c - 1)
            decision[strobes - 1] = dut.d;

        // a short keeps D, so the whole bit integrates with the decision captured at the strobe
        if (strobes > 0 && strobe_clock[strobes - 1] == c - 2 && first_shorted[strobes - 1])
            check("decision kept through a short", dut.d == decision[strobes - 1],
                  "D moved in the shorted clock");

        // sequence against the plan's table, clock by clock
        if (sequence_live && rst_n) begin
            check("spin one-hot", place_at[c] >= 0, "spin controls not one-hot");
            check("spin order", place_at[c] == (place_at[c - 1] + 1) % 4,
                  $sformatf("place %0d after %0d", place_at[c], place_at[c - 1]));
            check("chop sign", ch_at[c] == chop_of(place_at[c]),
                  $sformatf("CH %b at place %0d", ch_at[c], place_at[c]));
            check("coil reversal", pol_at[c] == (place_at[c] == 0 ? !pol_at[c - 1] : pol_at[c - 1]),
                  $sformatf("POL %b after %b at place %0d", pol_at[c], pol_at[c - 1], place_at[c]));
            check("integrator chopper", ich_at[c] == ch_at[c - 1], "ICH does not follow the chop of its sample");
            check("reference sign", sr_at[c] == !(ch_at[c - 1] ^ pol_at[c - 1]), "SR is not CH times the coil sign");
            check("signal sign",
                  ss_at[c] == (byp_at[c - 1] ? !(ch_at[c - 1] ^ pol_at[c - 1]) : ch_at[c - 1]),
                  $sformatf("SS %b with BYP %b", ss_at[c], byp_at[c - 1]));
        end
    end

    // middle of phase 2 controls: the short, the strobe and the bitstream of this clock
    always @(negedge dut.ph1) begin
        int c;
        int k;
        bit first_clock;
        c = clock_number;
        field_at[c] = field_mt;
        if (!released || !rst_n) begin
            check("reset state", dut.irst && dut.stben && !bs_valid, "IRST or STBEN low in reset");
        end else if (starting) begin
            // the two-flop release keeps STBEN high for two clocks, then the start-up short ends
            // in the clock of the first strobe
            check("reset held only by the synchroniser",
                  !(dut.stben && dut.irst) || phase1_edges_since_release <= 2,
                  $sformatf("STBEN and IRST high %0d phase 1 edges after release", phase1_edges_since_release));
            if (phase2_edges_since_release == 8)
                check("start-up short", !dut.irst, "IRST high in the clock of the first strobe");
            if (strobing()) begin
                check("first strobe after release", phase2_edges_since_release == 8,
                      $sformatf("strobe at phase 2 edge %0d after release, not the ninth",
                                phase2_edges_since_release + 1));
                first_strobe_edge = phase2_edges_since_release + 1;
                starting = 0;
            end else begin
                check("start-up short", dut.irst, "IRST low before the first strobe");
            end
        end else begin
            k = strobes - 1;
            first_clock = (k >= 0 && c == strobe_clock[k] + 1);
            if (first_clock) begin
                dead[k] = 0;
                first_shorted[k] = dut.irst;
            end
            if (dut.irst) begin
                if (!first_clock) begin
                    check("short placement", 0, "IRST high outside the first clock of a bit");
                end else if (applied_test != taken_test || applied_wsel != taken_wsel) begin
                    // restart: this bit is not counted, the window starts with the next decision
                    dead[k] = 1;
                    restarts++;
                    check("change taken at a bit boundary", change_strobe >= 0 && k >= change_strobe,
                          "restart before the change was applied");
                    taken_test = applied_test;
                    taken_wsel = applied_wsel;
                    change_strobe = -1;
                    window_start = k + 1;
                    pending = 0;
                end else if (expected_short_clock == c) begin
                    shorts_after_saturation++;
                end else begin
                    check("short only after a saturated long window or a change", 0,
                          "IRST high with no saturated window of 128 bits or more before it");
                end
            end else begin
                check("short after a saturated long window", expected_short_clock != c,
                      "saturated window of 128 bits or more not followed by a short");
            end

            // bitstream: one valid bit per counted decision
            if (k >= 0 && !dead[k] && c == strobe_clock[k] + 1) begin
                check("bitstream valid", bs_valid, "no BS_VALID for a counted bit");
                check("bitstream value", bs == decision[k], "BS differs from the decision");
            end else begin
                check("bitstream valid", !bs_valid, "BS_VALID outside a counted bit's capture");
            end
        end
    end

    // strobes: the residue before the decision, the bit that ended, and the window that ended
    always @(posedge dut.ph2) begin
        int c;
        int k;
        if (strobing() && rst_n && released) begin
            c = clock_number;
            k = strobes;
            if (k >= MAX_STROBES) $fatal(1, "strobe limit of the bench reached");
            strobe_clock[k] = c;
            strobe_time[k] = $realtime;
            strobe_residue[k] = residue_v;
            dead[k] = 0;
            first_shorted[k] = 0;
            strobes++;

            if (!sequence_live) begin
                check("decision cleared in reset", !dut.d, "D high at the first strobe after reset");
                sequence_live = 1;
                window_start = k;
                if (first_live_strobe_us < 0.0) first_live_strobe_us = $realtime / 1000.0;
            end else begin
                check("strobe every eighth clock", c == strobe_clock[k - 1] + 8,
                      $sformatf("%0d clocks between strobes", c - strobe_clock[k - 1]));
                check_bit(k - 1);
            end
            check("strobe at phase 0", place_at[c] == 0, $sformatf("strobe in a clock at place %0d", place_at[c]));

            if (pending && pending_last == k - 1) begin
                close_window();
                pending = 0;
            end

            // a change must be taken within two bits
            if (applied_test != taken_test || applied_wsel != taken_wsel) begin
                if (change_strobe < 0) change_strobe = k;
                if (k > change_strobe + 2 && !change_late_reported) begin
                    check("change taken within two bits", 0, "TEST or WSEL change not taken");
                    change_late_reported = 1;
                end
            end
        end
    end

    // window close: count, OVR and the bench's own tally of the same bits
    always @(posedge dut.ph2) begin
        #1;
        if (done && rst_n && released) begin
            int last;
            int ones;
            int length;
            last = strobes - 1;
            length = last - window_start + 1;
            ones = 0;
            for (int k = window_start; k <= last && k >= 0; k++) ones += decision[k];
            check("window length", window_start >= 0 && length == window_length(taken_wsel),
                  $sformatf("%0d bits closed, WSEL gives %0d", length, window_length(taken_wsel)));
            check("count of the window's decisions", count == ones,
                  $sformatf("COUNT %0d, decisions give %0d", count, ones));
            check("OVR of the window it closes", ovr == (ones == 0 || ones == length),
                  $sformatf("OVR %b with %0d ones of %0d", ovr, ones, length));
            pending = 1;
            pending_last = last;
            pending_start = window_start;
            pending_count = count;
            pending_ovr = ovr;
            window_start = last + 1;
            done_count++;
        end
    end

    function automatic real step_of(input logic mode);
        return mode ? step_test : step_normal;
    endfunction

    function automatic real code_of(input logic mode, input real field);
        return mode ? TEST_CODE : field / FULL_SCALE_MT;
    endfunction

    function automatic bit field_constant(input int first_clock, input int last_clock);
        for (int c = first_clock + 1; c <= last_clock; c++)
            if (field_at[c] != field_at[first_clock]) return 0;
        return 1;
    endfunction

    // one bit, once its closing strobe has been seen: one mode, and the move that its decision gives
    task automatic check_bit(input int k);
        int first;
        real move;
        real expected;
        real step;
        logic mode;
        if (dead[k]) return;
        first = strobe_clock[k];
        mode = byp_at[first + 1];
        for (int j = first_shorted[k] ? 1 : 0; j < 8; j++)
            check("one mode a bit", byp_at[first + j] == mode, "BYP changes inside a counted bit");
        step = step_of(mode);
        if (step <= 0.0 || !field_constant(first, first + 7)) return;
        if ($abs(strobe_residue[k + 1]) > 0.9 * SWING_V) return;
        if (!first_shorted[k] && $abs(strobe_residue[k]) > 0.9 * SWING_V) return;
        expected = (code_of(mode, field_at[first]) - (decision[k] ? 1.0 : -1.0)) * step;
        if (first_shorted[k]) begin
            // the short after a saturated window erases the first of the eight integrations
            expected = 0.875 * expected;
            move = strobe_residue[k + 1];
            shorts_checked_r10++;
            check("short erases one integration", $abs(move - expected) <= 1e-5 * step,
                  $sformatf("first bit after the short moved %0.6f V, 7/8 of a bit is %0.6f V", move, expected));
        end else begin
            move = strobe_residue[k + 1] - strobe_residue[k];
            check("residue move of a bit", $abs(move - expected) <= 1e-5 * step,
                  $sformatf("bit moved %0.6f V, decision %b gives %0.6f V", move, decision[k], expected));
        end
    endtask

    // a closed window once its last strobe has been seen: one mode, count plus residue, the short
    task automatic close_window();
        int first_clock;
        int last_clock;
        int length;
        int signs;
        logic mode;
        logic all_equal;
        real step;
        real code;
        real expected;
        real start_residue;
        length = pending_last - pending_start + 1;
        if (pending_start < 0 || length <= 0) return;
        first_clock = strobe_clock[pending_start];
        last_clock = strobe_clock[pending_last] + 7;
        mode = byp_at[first_clock + 1];
        check("one mode a window", mode == taken_test, "window in the mode before the change");
        for (int k = pending_start; k <= pending_last; k++)
            check("one mode a window", byp_at[strobe_clock[k] + 1] == mode, "BYP changes inside a window");
        signs = 2 * pending_count - length;
        all_equal = (pending_count == 0 || pending_count == length);

        window_done_strobe.push_back(pending_last);
        window_first_strobe.push_back(pending_start);
        window_count_value.push_back(pending_count);
        window_ovr_value.push_back(pending_ovr);

        // windows of 128 bits or more are shorted after a saturated window, in the next clock
        if (all_equal && length >= 128) expected_short_clock = strobe_clock[pending_last + 1] + 1;

        // count plus residue against the field's code, where the loop stayed inside its swing
        step = step_of(mode);
        if (step <= 0.0 || !field_constant(first_clock, last_clock)) return;
        code = code_of(mode, field_at[first_clock]);
        if ($abs(code) >= 1.0) return;
        for (int k = pending_start; k <= pending_last + 1; k++)
            if ($abs(strobe_residue[k]) > 0.9 * SWING_V) return;
        start_residue = first_shorted[pending_start] ? 0.0 : strobe_residue[pending_start];
        expected = code;
        if (first_shorted[pending_start])
            expected = code - 0.125 * (code - (decision[pending_start] ? 1.0 : -1.0)) / length;
        check("count plus residue", $abs((signs + (strobe_residue[pending_last + 1] - start_residue) / step) / length
                                         - expected) <= 1e-5,
              $sformatf("count %0d of %0d with residues %0.6f and %0.6f V", pending_count, length,
                        start_residue, strobe_residue[pending_last + 1]));
    endtask

    // waits, bounded by clocks
    task automatic wait_clocks(input int n);
        repeat (n) @(posedge dut.ph1);
    endtask

    task automatic wait_windows(input int n);
        int target;
        int limit;
        target = done_count + n;
        limit = clock_number + 8 * 8192 * (n + 2);
        while (done_count < target) begin
            @(posedge dut.ph1);
            if (clock_number > limit) $fatal(1, "no window closed within the clock limit");
        end
        // the last window is judged at its closing strobe
        wait_clocks(8);
    endtask

    task automatic wait_strobe();
        do @(posedge dut.ph2); while (!strobing());
    endtask

    task automatic apply(input logic new_test, input logic [1:0] new_wsel);
        applied_test = new_test;
        applied_wsel = new_wsel;
        test = new_test;
        wsel = new_wsel;
        change_late_reported = 0;
    endtask

    // waits until a change has been taken, then for n windows
    task automatic settle(input int n);
        int limit;
        limit = clock_number + 64;
        while (applied_test != taken_test || applied_wsel != taken_wsel) begin
            @(posedge dut.ph1);
            if (clock_number > limit) begin
                check("change taken within two bits", 0, "still not taken after 64 clocks");
                taken_test = applied_test;
                taken_wsel = applied_wsel;
            end
        end
        wait_windows(n);
    endtask

    // calibration of the reference step from the last closed window: both decisions needed
    task automatic calibrate(input logic mode, output real step, output real code);
        real sum_one;
        real sum_zero;
        int ones;
        int zeros;
        int first;
        int last;
        first = window_first_strobe[window_first_strobe.size() - 1];
        last = window_done_strobe[window_done_strobe.size() - 1];
        sum_one = 0.0;
        sum_zero = 0.0;
        ones = 0;
        zeros = 0;
        for (int k = first + 1; k <= last; k++) begin
            if (decision[k]) begin
                sum_one += strobe_residue[k + 1] - strobe_residue[k];
                ones++;
            end else begin
                sum_zero += strobe_residue[k + 1] - strobe_residue[k];
                zeros++;
            end
        end
        if (ones == 0 || zeros == 0) $fatal(1, "calibration window without both decisions");
        step = 0.5 * (sum_zero / zeros - sum_one / ones);
        code = 0.5 * (sum_zero / zeros + sum_one / ones) / step;
    endtask

    // windows closed since a given index
    function automatic int windows_after(input int index);
        return window_done_strobe.size() - index;
    endfunction

    // overload and recovery at one window length
    task automatic overload(input logic [1:0] select, input int return_bit, output real recovery_us);
        int length;
        int first_window;
        int return_clock;
        int shorts_before;
        int ovr_windows;
        int ideal;
        int wrong;
        int recovered;
        real return_time;
        length = window_length(select);
        ideal = length * 3 / 4;
        apply(1'b0, select);
        field_mt = 10.0;
        settle(1);

        // 25 mT for 3 ms, entering a few bits into a window
        repeat (3) wait_strobe();
        #123;
        field_mt = 25.0;
        first_window = window_done_strobe.size();
        shorts_before = shorts_after_saturation;
        wait_clocks(3000);
        while (done_count == 0 || strobes - 1 - window_start != return_bit) @(posedge dut.ph2);
        #1234;
        field_mt = 10.0;
        return_time = $realtime;
        return_clock = clock_number + 1;
        wait_windows(length == 16 ? 12 : 3);

        ovr_windows = 0;
        for (int w = first_window; w < window_done_strobe.size(); w++)
            ovr_windows += window_ovr_value[w];
        check("OVR on saturated windows at 25 mT", ovr_windows > 0, "no window flagged");
        if (length >= 128)
            check("short after saturated windows at 25 mT", shorts_after_saturation > shorts_before,
                  "no short after a saturated 128-bit window");
        else
            check("16-bit windows never shorted", shorts_after_saturation == shorts_before,
                  "a 16-bit window was shorted");

        // readings of the windows that start after the field returned
        wrong = 0;
        recovered = -1;
        for (int w = first_window; w < window_done_strobe.size(); w++) begin
            if (strobe_clock[window_first_strobe[w]] < return_clock) continue;
            if (window_count_value[w] < ideal - 1 || window_count_value[w] > ideal + 1) begin
                wrong++;
                recovered = -1;
            end else if (recovered < 0) begin
                recovered = w;
            end
        end
        recovery_us = recovered < 0 ? -1.0
                    : (strobe_time[window_first_strobe[recovered]] - return_time) / 1000.0;
        $display("overload at %0d bits, back to 10 mT at bit %0d: OVR in %0d windows, %0d shorts, %0d wrong windows after, correct from %0.1f us after",
                 length, return_bit, ovr_windows, shorts_after_saturation - shorts_before, wrong, recovery_us);
        check("recovery after overload", recovered >= 0, "10 mT never read correctly again");
        if (length >= 128)
            check("10 mT correct from the first window after the field returns", wrong == 0,
                  $sformatf("%0d wrong windows at %0d bits", wrong, length));
        else
            // 10 mT walks a 1 V wind-up back at 21.6 mV a bit, within 47 bits
            check("recovery within the integrator swing", wrong <= 4,
                  $sformatf("%0d wrong windows of 16 bits", wrong));
    endtask

    // a legal field near full scale read over many windows
    task automatic legal_field(input real field, input logic [1:0] select);
        int length;
        int first_window;
        int shorts_before;
        int windows;
        int signs;
        int ovr_windows;
        int all_equal;
        real mean_code;
        length = window_length(select);
        windows = length == 16 ? 100 : 13;
        apply(1'b0, select);
        field_mt = field;
        settle(1);
        first_window = window_done_strobe.size();
        shorts_before = shorts_after_saturation;
        wait_windows(windows);
        signs = 0;
        ovr_windows = 0;
        all_equal = 0;
        for (int w = first_window; w < first_window + windows; w++) begin
            signs += 2 * window_count_value[w] - length;
            ovr_windows += window_ovr_value[w];
            all_equal += (window_count_value[w] == length || window_count_value[w] == 0);
        end
        mean_code = real'(signs) / (windows * length);
        $display("%0.1f mT at %0d bits: mean code %0.5f (%0.3f%% of full scale off), OVR in %0d of %0d windows, %0d shorts",
                 field, length, mean_code, 100.0 * (mean_code - field / FULL_SCALE_MT), ovr_windows, windows,
                 shorts_after_saturation - shorts_before);
        check("legal field read correctly", $abs(mean_code - field / FULL_SCALE_MT) <= 0.0025,
              $sformatf("%0.1f mT at %0d bits reads %0.5f", field, length, mean_code));
        check("OVR only on all-equal windows", ovr_windows == all_equal, "OVR count differs from all-equal windows");
        if (length == 16 || field < 19.7)
            check("legal field never shorted", shorts_after_saturation == shorts_before,
                  $sformatf("%0.1f mT at %0d bits shorted", field, length));
    endtask

    // TEST and WSEL changes at one offset after a strobe, some bits into a window
    task automatic change_at(input real offset_ns, input int bits_in, input logic new_test,
                             input logic [1:0] new_wsel);
        int restarts_before;
        repeat (bits_in + 1) wait_strobe();
        #(offset_ns);
        restarts_before = restarts;
        apply(new_test, new_wsel);
        settle(1);
        check("one restart a change", restarts == restarts_before + 1,
              $sformatf("%0d restarts at offset %0.3f ns", restarts - restarts_before, offset_ns));
    endtask

    real offsets [$];
    real code;
    real recovery16;
    real recovery128;
    real recovery_early;
    int base;

    initial begin
        // offsets inside a bit: a coarse sweep, and each rising edge of phase 2 at the step of
        // the simulator's resolution on both sides
        for (int i = 0; i < 64; i++) offsets.push_back(125.0 * i + 37.0);
        for (int e = 0; e < 8; e++) begin
            offsets.push_back(1000.0 * e);
            offsets.push_back(1000.0 * e + 0.001);
            offsets.push_back(1000.0 * e + 1.0);
            offsets.push_back(e == 0 ? 7999.999 : 1000.0 * e - 0.001);
            offsets.push_back(e == 0 ? 7999.0 : 1000.0 * e - 1.0);
        end

        // start-up as in the whole-channel decks: reset released at 2.7 us, 10 mT, 16-bit windows
        apply(1'b0, 2'd0);
        field_mt = 10.0;
        #2700 rst_n = 1'b1;
        wait_windows(3);
        check("first live strobe at 11 us", $abs(first_live_strobe_us - 11.005) < 1e-6,
              $sformatf("first live strobe at %0.3f us", first_live_strobe_us));
        check("first window counts the bits from the first live strobe",
              window_first_strobe[0] == 0 && window_count_value[0] == 12,
              $sformatf("first window from strobe %0d counts %0d", window_first_strobe[0], window_count_value[0]));
        $display("start-up: first live strobe at %0.3f us, first window COUNT %0d, closed after strobe %0.3f us",
                 first_live_strobe_us, window_count_value[0], strobe_time[window_done_strobe[0]] / 1000.0);

        // calibration of the reference step at 10 mT, known answer 0.5
        calibrate(1'b0, step_normal, code);
        $display("normal mode: step %0.4f mV a bit (plan %0.4f), code %0.6f at 10 mT",
                 1e3 * step_normal, 1e3 * STEP_PLAN_V, code);
        check("reference step of the plan", $abs(step_normal / STEP_PLAN_V - 1.0) < 0.01, "step off the plan by 1% or more");
        check("code at 10 mT", $abs(code - 0.5) < 1e-6, $sformatf("code %0.6f", code));
        wait_windows(3);

        // asynchronous reset with the clocks running, released at an arbitrary time
        #3217.3 rst_n = 1'b0;
        #0.5;
        check("asynchronous reset", dut.irst && dut.stben && dut.s0 && !dut.s90 && !dut.s180 && !dut.s270
                                    && dut.pol && !dut.byp && !done && !bs_valid && count == 0,
              "outputs not in their reset state before any clock edge");
        #5123.7 rst_n = 1'b1;
        wait_windows(2);
        check("first strobe after release", first_strobe_edge == 9,
              $sformatf("first strobe at phase 2 edge %0d after release", first_strobe_edge));

        // finding 7: test mode, calibrated on 16-bit windows, then one 1024-bit window at 0 and 10 mT
        apply(1'b1, 2'd0);
        settle(2);
        calibrate(1'b1, step_test, code);
        $display("test mode: step %0.4f mV a bit, code %0.6f with 10 mT outside", 1e3 * step_test, code);
        check("test-mode reference step is half", $abs(step_test / step_normal - 0.5) < 1e-6, "test step not half the normal step");
        check("test-mode code", $abs(code - TEST_CODE) < 1e-6, $sformatf("code %0.6f", code));
        field_mt = 0.0;
        apply(1'b1, 2'd2);
        settle(1);
        code = 2.0 * window_count_value[window_count_value.size() - 1] / 1024.0 - 1.0;
        $display("test mode, 1024 bits at 0 mT: COUNT %0d, %0.2f%% of the quarter-scale code off",
                 window_count_value[window_count_value.size() - 1], 100.0 * (code / TEST_CODE - 1.0));
        check("1024-bit test window within 3%", $abs(code / TEST_CODE - 1.0) <= 0.03, $sformatf("code %0.5f", code));
        #211 field_mt = 10.0;
        wait_windows(2);
        code = 2.0 * window_count_value[window_count_value.size() - 1] / 1024.0 - 1.0;
        $display("test mode, 1024 bits with 10 mT outside: COUNT %0d, %0.2f%% off",
                 window_count_value[window_count_value.size() - 1], 100.0 * (code / TEST_CODE - 1.0));
        check("1024-bit test window within 3% with a field outside", $abs(code / TEST_CODE - 1.0) <= 0.03,
              $sformatf("code %0.5f", code));

        // finding 23: TEST, WSEL and both changed at every offset inside a bit
        apply(1'b0, 2'd0);
        settle(1);
        base = restarts;
        foreach (offsets[i]) change_at(offsets[i], i % 20, !applied_test, applied_wsel);
        foreach (offsets[i]) change_at(offsets[i], i % 20, applied_test, applied_wsel ^ 2'd1);
        foreach (offsets[i]) change_at(offsets[i], i % 20, !applied_test, applied_wsel ^ 2'd1);
        $display("mode changes at %0d offsets inside a bit: %0d restarts for %0d changes",
                 offsets.size(), restarts - base, 3 * offsets.size());

        // findings 9, 22 and R10: overload then 10 mT, and legal fields near full scale
        overload(2'd0, 10, recovery16);
        overload(2'd1, 30, recovery_early);
        overload(2'd1, 110, recovery128);
        $display("recovery time after 3 ms at 25 mT, 16-bit windows: %0.1f us", recovery16);
        check("R10 short checked", shorts_checked_r10 > 0, "no short after a saturated window was checked");

        legal_field(19.0, 2'd0);
        legal_field(19.5, 2'd0);
        legal_field(19.8, 2'd0);
        legal_field(19.0, 2'd1);
        legal_field(19.5, 2'd1);
        legal_field(19.8, 2'd1);

        $display("%0d windows closed, %0d clocks, %0d checks", done_count, clock_number, check_count);
        foreach (failed_names[i]) $display("failed: %s (%0d times)", failed_names[i], failed_times[i]);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
