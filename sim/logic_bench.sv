// regtap_ctrl testbench

`timescale 1ns / 1ps

module logic_bench;

    localparam real Period     = 1000.0;
    localparam real VrefMv     = 1200.0;
    localparam real HalfStepMv = 0.55;
    localparam real SettleNs   = 400.0;
    localparam real DecisionNs = 50.0;
    localparam int  Seed       = 32'h5eed_1234;
    localparam int  PrintLimit = 40;

    // number the sequence edges from the first edge after release
    localparam int FirstActive  = 3;
    localparam int SearchAStart = FirstActive + 16;
    localparam int SearchBStart = SearchAStart + 12;
    localparam int AverageEdge  = SearchBStart + 12;
    localparam int ReadyEdge    = AverageEdge + 4;
    localparam int LastEdge     = ReadyEdge + 8;

    localparam logic [9:0] MidCode = 10'd512;
    localparam logic [9:0] ResetCode = 10'd0;
    localparam int         MidTrim = 64;

    logic        clk = 1'b0;
    logic        en;
    logic        supply_ok;
    logic [9:0]  code;
    logic        cmp_out;
    logic [31:0] sel;
    logic [4:0]  fine;
    logic [6:0]  trim;
    logic        swap;
    logic        cmp_clk;
    logic        cmp_en;
    logic        pwr_en;
    logic        ready;
    logic        cal_sat;

    regtap_ctrl dut (
        .clk       (clk),
        .en        (en),
        .supply_ok (supply_ok),
        .code      (code),
        .cmp_out   (cmp_out),
        .sel       (sel),
        .fine      (fine),
        .trim      (trim),
        .swap      (swap),
        .cmp_clk   (cmp_clk),
        .cmp_en    (cmp_en),
        .pwr_en    (pwr_en),
        .ready     (ready),
        .cal_sat   (cal_sat)
    );

    always #(Period / 2) clk = ~clk;

    // count failed checks
    int    failures = 0;
    int    checks = 0;
    string group = "start";

    task automatic report(input string message);
        failures++;
        if (failures <= PrintLimit)
            $display("FAIL %s at %0t: %s", group, $time, message);
        if (failures == PrintLimit)
            $display("further failures are counted but not printed");
    endtask

    task automatic check(input logic condition, input string message);
        checks++;
        if (condition !== 1'b1) report(message);
    endtask

    // draw fixed-seed random numbers
    logic [31:0] random_state = Seed;

    function automatic logic [31:0] next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    // model the channel
    // VOUT is in mV. The trim DAC steers every bit to one side or the other, so
    // its zero lies between codes 63 and 64, and each code moves VOUT up by a half step.
    real channel_offset = 0.0;
    real comparator_offset = 0.0;
    real vout_target;
    real vout;

    function automatic real channel_vout(input logic [31:0] select, input logic [4:0] fine_code,
                                         input logic [6:0] trim_code, input logic powered);
        int segment;
        if (powered !== 1'b1) return 0.0;
        if (^{select, fine_code, trim_code} === 1'bx || !$onehot(select)) return 2.0 * VrefMv;
        segment = $clog2(select);
        return 2.0 * VrefMv * (32 * segment + fine_code) / 1024.0 + channel_offset +
               (real'(trim_code) - 63.5) * HalfStepMv;
    endfunction

    always @(sel or fine or trim or pwr_en or channel_offset)
        vout_target = channel_vout(sel, fine, trim, pwr_en);

    always @(vout_target) vout <= #(SettleNs) vout_target;

    // model the comparator
    // The pair's offset sits after the swap switches, so the swap exchanges VOUT
    // and VREF but leaves the offset where it is.
    function automatic logic comparator(input real vout_mv, input logic swapped);
        if (swapped) return VrefMv - vout_mv + comparator_offset > 0.0;
        return vout_mv - VrefMv + comparator_offset > 0.0;
    endfunction

    logic decision;

    always @(posedge cmp_clk or negedge cmp_en)
        if (!cmp_en) decision <= 1'b0;
        else         decision <= comparator(vout, swap);

    assign #(DecisionNs) cmp_out = decision;

    // plan the expected calibration
    // The two searches are run on the channel above as the sequence table gives
    // them, one trim per clock edge, and each result is checked to be the
    // largest code that reads below VREF.
    int   planned_trim [0:LastEdge];
    int   result_a;
    int   result_b;
    int   expected_trim;
    logic expected_sat;

    function automatic int search(input logic swapped, input int first_edge);
        int   trial = 32;
        int   decide_edge;
        real  level;
        logic below;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            decide_edge = first_edge + 2 * (5 - bit_index) + 1;
            level = channel_vout(32'd1 << MidCode[9:5], MidCode[4:0], 7'(2 * trial), 1'b1);
            below = swapped ? comparator(level, 1'b1) : !comparator(level, 1'b0);
            if (!below) trial &= ~(1 << bit_index);
            if (bit_index > 0) begin
                trial |= 1 << (bit_index - 1);
                for (int edge_index = decide_edge; edge_index <= LastEdge; edge_index++)
                    planned_trim[edge_index] = 2 * trial;
            end
        end
        return trial;
    endfunction

    function automatic logic below_at(input int trial, input logic swapped);
        real level;
        level = channel_vout(32'd1 << MidCode[9:5], MidCode[4:0], 7'(2 * trial), 1'b1);
        return swapped ? comparator(level, 1'b1) : !comparator(level, 1'b0);
    endfunction

    // The channel rises with the trim, so a search result is right when its
    // code reads below VREF and the next one up does not.
    function automatic logic search_is_largest(input int result, input logic swapped);
        return (result == 0 || below_at(result, swapped)) && (result == 63 || !below_at(result + 1, swapped));
    endfunction

    task automatic plan_calibration(input real offset_mv, input real comparator_mv);
        channel_offset = offset_mv;
        comparator_offset = comparator_mv;
        for (int edge_index = 0; edge_index <= LastEdge; edge_index++) planned_trim[edge_index] = MidTrim;
        result_a = search(1'b0, SearchAStart);
        for (int edge_index = SearchBStart - 1; edge_index <= LastEdge; edge_index++)
            planned_trim[edge_index] = MidTrim;
        result_b = search(1'b1, SearchBStart);
        expected_trim = result_a + result_b + 1;
        expected_sat = result_a == 0 || result_a == 63 || result_b == 0 || result_b == 63;
        for (int edge_index = AverageEdge; edge_index <= LastEdge; edge_index++)
            planned_trim[edge_index] = expected_trim;
        check(search_is_largest(result_a, 1'b0) && search_is_largest(result_b, 1'b1),
              $sformatf("reference searches %0d and %0d are not the largest codes below VREF",
                        result_a, result_b));
    endtask

    // check every clock edge
    // Every output is checked one nanosecond after each rising edge against the
    // sequence, once the first reset has been applied.
    int          edges = 0;
    int          edges_checked = 0;
    logic        armed = 1'b0;
    logic        random_codes = 1'b0;
    logic [9:0]  code_at_edge;
    realtime     last_edge = 0;

    task automatic check_reset_values(input string when);
        check({pwr_en, cmp_en, swap, cmp_clk, ready, cal_sat} === 6'b0,
              $sformatf("%s: control outputs %b, not all low", when,
                        {pwr_en, cmp_en, swap, cmp_clk, ready, cal_sat}));
        check(trim === 7'(MidTrim), $sformatf("%s: trim %0d, not %0d", when, trim, MidTrim));
        check(sel === 32'd1 << ResetCode[9:5] && fine === ResetCode[4:0],
              $sformatf("%s: sel %h fine %0d, not code %0d", when, sel, fine, ResetCode));
    endtask

    // Messages are formatted only on a mismatch, which keeps the monitor fast.
    task automatic check_edge(input int n);
        logic [5:0] control;
        logic [5:0] want_control;
        logic [6:0] want_trim;
        logic [9:0] want_code;
        logic       strobe;
        edges_checked++;
        control = {pwr_en, cmp_en, swap, cmp_clk, ready, cal_sat};

        // check known and one-hot
        checks += 2;
        if (^{sel, fine, trim, control} === 1'bx)
            report($sformatf("edge %0d: an output is unknown, sel %h fine %b trim %b control %b",
                             n, sel, fine, trim, control));
        if (!$onehot(sel))
            report($sformatf("edge %0d: sel %h is not one-hot", n, sel));

        // predict the outputs at this edge
        if (n < FirstActive) begin
            want_control = 6'b0;
            want_trim = 7'(MidTrim);
            want_code = ResetCode;
        end else begin
            strobe = n >= SearchAStart && n < AverageEdge && (n - SearchAStart) % 2 == 0;
            want_control = {1'b1, n < AverageEdge, n >= SearchBStart - 1 && n < AverageEdge, strobe,
                            n >= ReadyEdge, n >= AverageEdge && expected_sat};
            want_trim = 7'(planned_trim[n > LastEdge ? LastEdge : n]);
            want_code = n <= AverageEdge ? MidCode : code_at_edge;
        end

        // compare with the outputs
        checks += 3;
        if (control !== want_control)
            report($sformatf("edge %0d: pwr_en cmp_en swap cmp_clk ready cal_sat %b, not %b",
                             n, control, want_control));
        if (trim !== want_trim)
            report($sformatf("edge %0d: trim %0d, not %0d", n, trim, want_trim));
        if (sel !== 32'd1 << want_code[9:5] || fine !== want_code[4:0])
            report($sformatf("edge %0d: sel %h fine %0d, not code %0d", n, sel, fine, want_code));
    endtask

    always @(posedge clk) begin
        last_edge = $realtime;
        code_at_edge = code;
        if (en === 1'b1 && supply_ok === 1'b1) edges++;
        else                                   edges = 0;
        #1;
        if (armed) check_edge(edges);
    end

    always @(negedge en or negedge supply_ok) edges = 0;

    // Between edges only a reset may move sel or fine, so a combinational decode shows here.
    always @(sel or fine)
        if (armed && en === 1'b1 && supply_ok === 1'b1)
            check($realtime == last_edge, $sformatf("sel %h fine %0d changed between clock edges", sel, fine));

    // Move the code at every falling edge while calibrating, which must not reach sel or fine.
    always @(negedge clk)
        if (random_codes) code = 10'(next_random());

    // drive the reset
    task automatic hold_reset(input int cycles);
        @(negedge clk);
        en = 1'b0;
        supply_ok = 1'b1;
        #1 armed = 1'b1;
        check_reset_values("reset held");
        repeat (cycles) @(negedge clk);
    endtask

    task automatic release_reset();
        en = 1'b1;
        supply_ok = 1'b1;
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(negedge clk);
    endtask

    real error_sum;
    int  error_runs;
    int  runs_equal, runs_odd, runs_even, runs_low, runs_high, runs_one_side;

    // run one calibration and check it at ready
    task automatic calibrate(input real offset_mv, input real comparator_mv);
        real error_mv;
        hold_reset(3);
        plan_calibration(offset_mv, comparator_mv);
        random_codes = 1'b1;
        release_reset();
        wait_edges(AverageEdge);
        random_codes = 1'b0;
        code = MidCode;
        wait_edges(ReadyEdge - AverageEdge + 1);

        check(ready === 1'b1 && trim === 7'(expected_trim) && cal_sat === expected_sat,
              $sformatf("offset %0.3f mV, comparator %0.3f mV: trim %0d cal_sat %b ready %b, expected trim %0d = %0d + %0d + 1 cal_sat %b",
                        offset_mv, comparator_mv, trim, cal_sat, ready, expected_trim, result_a, result_b, expected_sat));

        // Without saturation, VOUT must end within half a search step of VREF,
        // in the middle of the interval that holds the crossing.
        error_mv = channel_vout(32'd1 << MidCode[9:5], MidCode[4:0], trim, 1'b1) - VrefMv;
        if (!expected_sat) begin
            check(error_mv >= -HalfStepMv - 1e-9 && error_mv <= HalfStepMv + 1e-9,
                  $sformatf("offset %0.3f mV, comparator %0.3f mV: VOUT %0.3f mV from VREF after calibration",
                            offset_mv, comparator_mv, error_mv));
            error_sum += error_mv;
            error_runs++;
        end

        if (result_a == 0 && result_b == 0) runs_low++;
        else if (result_a == 63 && result_b == 63) runs_high++;
        else if (expected_sat) runs_one_side++;
        else if (result_a == result_b) runs_equal++;
        else if ((result_a + result_b) % 2 == 1) runs_odd++;
        else runs_even++;
    endtask

    task automatic start_group(input string name);
        group = name;
        error_sum = 0.0;
        error_runs = 0;
        runs_equal = 0;
        runs_odd = 0;
        runs_even = 0;
        runs_low = 0;
        runs_high = 0;
        runs_one_side = 0;
    endtask

    task automatic report_runs(input int runs, input int failures_before);
        $display("%s: %0d calibrations, A = B %0d, A + B odd %0d, A + B even otherwise %0d, one search saturated %0d, both low %0d, both high %0d",
                 group, runs, runs_equal, runs_odd, runs_even, runs_one_side, runs_low, runs_high);
        if (error_runs > 0)
            $display("%s: mean error after calibration %0.4f mV over %0d unsaturated runs",
                     group, error_sum / error_runs, error_runs);
        $display("%s: %0d failures", group, failures - failures_before);
    endtask

    // check one known answer of the half-step average
    task automatic average_case(input string name, input real offset_mv, input real comparator_mv,
                                input int a, input int b, input logic saturated);
        calibrate(offset_mv, comparator_mv);
        check(result_a == a && result_b == b && expected_sat == saturated,
              $sformatf("%s: the reference gives A %0d B %0d, not %0d and %0d", name, result_a, result_b, a, b));
        $display("half-step average, %s: A %0d, B %0d, trim %0d, cal_sat %b", name, result_a, result_b, trim, cal_sat);
    endtask

    // name the restart phases
    typedef enum int {InWait, InSearchA, InSearchB, InAverage, InRun} phase_t;

    function automatic string phase_name(input phase_t phase);
        case (phase)
            InWait:    return "Wait";
            InSearchA: return "SearchA";
            InSearchB: return "SearchB";
            InAverage: return "Average";
            default:   return "Run";
        endcase
    endfunction

    function automatic int phase_edge(input phase_t phase);
        case (phase)
            InWait:    return FirstActive + 7;
            InSearchA: return SearchAStart + 5;
            InSearchB: return SearchBStart + 6;
            InAverage: return AverageEdge - 1;
            default:   return ReadyEdge + 5;
        endcase
    endfunction

    // Drop en or supply_ok at the falling edge after an edge of the phase, then calibrate a changed channel.
    task automatic restart(input phase_t phase, input logic drop_supply, input int width_ns);
        string label;
        string signal;
        if (drop_supply) signal = "supply_ok";
        else             signal = "en";
        label = $sformatf("%s low for %0d ns in %s after edge %0d", signal, width_ns, phase_name(phase),
                          phase_edge(phase));
        hold_reset(3);
        plan_calibration(9.1, 2.2);
        release_reset();
        wait_edges(phase_edge(phase));
        if (drop_supply) supply_ok = 1'b0;
        else             en = 1'b0;
        #1;
        check_reset_values(label);

        plan_calibration(-13.7, -3.4);
        #(width_ns - 1);
        release_reset();
        wait_edges(ReadyEdge + 1);
        check(ready === 1'b1 && trim === 7'(expected_trim),
              $sformatf("%s: after restart trim %0d ready %b, expected trim %0d", label, trim, ready, expected_trim));
        $display("%s: restarted, trim %0d", label, trim);
    endtask

    // apply a code at the falling edge
    task automatic apply_code(input logic [9:0] value);
        @(negedge clk);
        code = value;
    endtask

    int tracked;

    initial begin
        int  failures_before;
        int  runs;
        real offset_mv;
        real comparator_mv;

        $timeformat(-9, 0, " ns", 10);
        en = 1'b0;
        supply_ok = 1'b0;
        code = MidCode;

        // sweep the trim range into saturation
        start_group("trim sweep");
        failures_before = failures;
        runs = 0;
        for (int step = 0; step <= 200; step++) begin
            calibrate(-40.0 + 0.4 * step, 0.0);
            calibrate(-40.0 + 0.4 * step, 3.1);
            calibrate(-40.0 + 0.4 * step, -4.7);
            runs += 3;
        end
        check(runs_low > 0 && runs_high > 0 && runs_one_side > 0,
              "the sweep did not reach both saturated ends and a one-sided saturation");
        check(error_sum / error_runs > -0.2 * HalfStepMv && error_sum / error_runs < 0.2 * HalfStepMv,
              $sformatf("mean error %0.4f mV is biased", error_sum / error_runs));
        $display("trim sweep: channel offset -40 to +40 mV in 0.4 mV steps, comparator offset 0, +3.1 and -4.7 mV");
        report_runs(runs, failures_before);

        // sweep comparator offsets of both signs
        start_group("comparator offsets");
        failures_before = failures;
        runs = 0;
        for (int step = 0; step <= 60; step++) begin
            calibrate(0.0, -6.0 + 0.2 * step);
            calibrate(7.3, -6.0 + 0.2 * step);
            calibrate(-12.9, -6.0 + 0.2 * step);
            runs += 3;
        end
        for (int index = 0; index < 40; index++) begin
            offset_mv = (int'(next_random() % 6001) - 3000) / 100.0;
            comparator_mv = (int'(next_random() % 1201) - 600) / 100.0;
            calibrate(offset_mv, comparator_mv);
            runs++;
        end
        check(runs_equal > 0 && runs_odd > 0 && runs_even > 0, "the comparator offsets missed a class of A + B");
        $display("comparator offsets: -6 to +6 mV in 0.2 mV steps at channel offsets 0, +7.3 and -12.9 mV, and 40 random pairs");
        report_runs(runs, failures_before);

        // check the half-step average at known answers
        start_group("half-step average");
        failures_before = failures;
        average_case("A = B at zero offsets", 0.0, 0.0, 31, 31, 1'b0);
        average_case("A + B odd, comparator offset up", 0.0, 0.6, 31, 32, 1'b0);
        average_case("A + B odd, comparator offset down", -1.0, -0.6, 33, 32, 1'b0);
        average_case("A = B one code below the top", -33.825, 0.0, 62, 62, 1'b0);
        average_case("search A at the top end", -34.375, -0.55, 63, 62, 1'b1);
        average_case("search A at the bottom end", 33.825, 0.55, 0, 1, 1'b1);
        average_case("both searches at the top end", -45.0, 0.0, 63, 63, 1'b1);
        average_case("both searches at the bottom end", 45.0, 0.0, 0, 0, 1'b1);
        $display("half-step average: %0d failures", failures - failures_before);

        // drop en and supply_ok in each state
        group = "restart";
        failures_before = failures;
        for (int phase = InWait; phase <= InRun; phase++) begin
            restart(phase_t'(phase), 1'b0, 300);
            restart(phase_t'(phase), 1'b1, 300);
            restart(phase_t'(phase), 1'b0, 3000);
            restart(phase_t'(phase), 1'b1, 3000);
        end

        // raise supply_ok late with en already high
        hold_reset(2);
        plan_calibration(4.4, -1.3);
        supply_ok = 1'b0;
        en = 1'b1;
        wait_edges(20);
        check_reset_values("supply_ok late");
        supply_ok = 1'b1;
        wait_edges(ReadyEdge + 1);
        check(ready === 1'b1 && trim === 7'(expected_trim),
              $sformatf("supply_ok late: trim %0d ready %b, expected trim %0d", trim, ready, expected_trim));
        $display("restart, supply_ok 20 cycles after en: trim %0d", trim);
        $display("restart: %0d failures", failures - failures_before);

        // track codes after ready
        start_group("code tracking");
        failures_before = failures;
        calibrate(-2.5, 1.7);
        tracked = 0;
        for (int value = 0; value < 1024; value++) begin
            apply_code(10'(value));
            tracked++;
        end
        for (int step = 0; step < 32; step++) begin
            apply_code(10'(32 * step + 31));
            apply_code(10'(32 * step + 32));
            apply_code(10'(32 * step + 31));
            apply_code(10'(1023 - 32 * step));
            tracked += 4;
        end
        for (int index = 0; index < 300; index++) begin
            apply_code(10'(next_random()));
            tracked++;
        end
        wait_edges(2);
        $display("code tracking: %0d codes, ascending, across every coarse boundary and back, and 300 random", tracked);
        $display("code tracking: %0d failures", failures - failures_before);

        // print the totals
        $display("one-hot and sequence: %0d clock edges checked, %0d checks in all", edges_checked, checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
