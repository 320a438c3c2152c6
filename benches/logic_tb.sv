// SAC logic against the debt rule, alone and switched inside the ideal loop model
`timescale 1ns / 1ps

module logic_tb;

    int rule_failures, rule_checks, loop_failures, settling_max;
    bit rule_done, loop_done;

    sac_rule_check rule (.failures(rule_failures), .checks(rule_checks), .done(rule_done));
    loop_switch_check loop (.failures(loop_failures), .settling_max(settling_max), .done(loop_done));

    initial begin
        wait (rule_done && loop_done);
        $display("checks = %0d", rule_checks);
        $display("settling_cycles_max = %0d", settling_max);
        $display("failures = %0d", rule_failures + loop_failures);
        $finish;
    end

endmodule

// sac_ctrl alone: directed and seeded random decisions, with rst and sac_en moved between edges
module sac_rule_check (
    output int failures,
    output int checks,
    output bit done
);

    // the rule as a table, indexed [debt + 1][decision]
    localparam int NEXT_DEBT[3][2] = '{'{-1, 0}, '{-1, 1}, '{0, 1}};
    localparam bit CARRIES[3][2] = '{'{1'b1, 1'b0}, '{1'b0, 1'b0}, '{1'b0, 1'b1}};

    logic sac_en = 1'b1, rst = 1'b1, decision = 1'b0, lclk = 1'b0;
    logic [2:0] out;

    sac_ctrl dut (
        .in({sac_en, rst, decision, lclk}),
        .out(out)
    );

    int debt = 0;
    int cycle = 0;

    // outputs {sgn3, en3, en1} for the present debt and inputs
    function automatic logic [2:0] expected();
        if (!sac_en) return 3'b001;
        return {debt == 1, debt != 0, CARRIES[debt + 1][decision]};
    endfunction

    task automatic check();
        logic [2:0] want;
        #1;
        want = expected();
        checks++;
        if (out !== want) begin
            failures++;
            $display("miss: cycle %0d at %0d ns, in sac_en %b rst %b bit %b lclk %b, expected sgn3 en3 en1 %b, got %b",
                cycle, $time, sac_en, rst, decision, lclk, want, out);
        end
    endtask

    // input changes, one signal at a time, each checked
    task automatic set_bit(logic value);
        decision = value;
        check();
    endtask

    task automatic set_sac(logic value);
        sac_en = value;
        check();
    endtask

    task automatic set_rst(logic value);
        rst = value;
        if (rst) debt = 0;
        check();
    endtask

    task automatic lclk_rise();
        cycle++;
        lclk = 1'b1;
        if (!rst) debt = sac_en ? NEXT_DEBT[debt + 1][decision] : 0;
        check();
    endtask

    task automatic lclk_fall();
        lclk = 1'b0;
        check();
    endtask

    // one 1 us cycle: the edge takes the held decision, and the new one comes half a cycle later
    task automatic step(logic value);
        lclk_rise();
        #24 lclk_fall();
        #474 set_bit(value);
        #498;
    endtask

    task automatic pattern(string signs);
        foreach (signs[index]) step(signs[index] == "+");
    endtask

    // debt cleared by a reset pulse, then set by one decision
    task automatic start_debt(int wanted);
        #100 set_rst(1'b1);
        #100 set_rst(1'b0);
        if (wanted != 0) begin
            #100 set_bit(wanted > 0);
            #100 step(wanted > 0);
        end
    endtask

    // xorshift32 for the random streams
    int unsigned state;

    function automatic int unsigned draw(int unsigned range);
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state % range;
    endfunction

    // Between edges, sac_en toggles about every 30 cycles while high and every 8 while low,
    // and rst comes as a short pulse or is held over edges until a later draw releases it.
    task automatic disturb();
        int unsigned roll = draw(256);
        if (rst) begin
            if (roll < 64) set_rst(1'b0);
        end else if (roll < 2) set_rst(1'b1);
        else if (roll < 6) begin
            set_rst(1'b1);
            #20 set_rst(1'b0);
        end
        roll = draw(256);
        if (sac_en ? roll < 4 : roll < 16) set_sac(!sac_en);
    endtask

    // repeat_eighths is the chance in 8 that a decision repeats the last one
    task automatic random_stream(int unsigned seed, int count, int unsigned repeat_eighths);
        state = seed;
        repeat (count) begin
            lclk_rise();
            #24 lclk_fall();
            #200 disturb();
            #250 set_bit(draw(8) < repeat_eighths ? decision : !decision);
            #200 disturb();
            #250;
        end
        if (rst) #100 set_rst(1'b0);
        if (!sac_en) #100 set_sac(1'b1);
    endtask

    initial begin
        #10 check();

        // reset held over two edges
        step(1'b0);
        step(1'b1);
        #100 set_rst(1'b0);

        // decision patterns
        pattern("+-+-++++--");
        pattern("++++++++");
        pattern("--------");
        pattern("+-+-+-+-");
        pattern("++--++--++--");
        pattern("+--++-+++---");

        // sac_en low and high again between edges, with a debt of either sign: the debt is back
        for (int sign = -1; sign <= 1; sign += 2) begin
            start_debt(sign);
            #100 set_sac(1'b0);
            #100 set_bit(sign < 0);
            #100 set_sac(1'b1);
            #100 set_bit(sign > 0);
            #100 step(sign > 0);
            start_debt(sign);
            #100 set_sac(1'b0);
            #100 set_sac(1'b1);
            #100 set_bit(sign < 0);
            #100 step(sign < 0);
        end

        // sac_en low over an edge in a debt, raised before and after the next decision
        for (int sign = -1; sign <= 1; sign += 2) begin
            start_debt(sign);
            #100 set_bit(sign > 0);
            #100 set_sac(1'b0);
            #100 step(sign < 0);
            set_sac(1'b1);
            step(sign > 0);
            start_debt(sign);
            #100 set_sac(1'b0);
            #100 set_bit(sign < 0);
            #100 step(sign < 0);
            #100 step(sign > 0);
            lclk_rise();
            #24 lclk_fall();
            #200 set_sac(1'b1);
            #200 set_bit(sign > 0);
            #500 step(sign > 0);
        end

        // rst between edges, released before the next edge or held over it
        for (int sign = -1; sign <= 1; sign += 2) begin
            start_debt(sign);
            #100 set_bit(sign < 0);
            #100 set_rst(1'b1);
            #100 set_rst(1'b0);
            #100 step(sign > 0);
            start_debt(sign);
            #100 set_rst(1'b1);
            #100 set_bit(sign > 0);
            #100 step(sign < 0);
            #100 set_rst(1'b0);
            #100 pattern("+-");
        end

        // rst while lclk is high, and with sac_en low
        start_debt(1);
        lclk_rise();
        #10 set_rst(1'b1);
        #10 lclk_fall();
        #100 set_rst(1'b0);
        #100 set_bit(1'b0);
        #100 step(1'b0);
        start_debt(-1);
        #100 set_sac(1'b0);
        #100 set_rst(1'b1);
        #100 set_sac(1'b1);
        #100 set_rst(1'b0);
        #100 pattern("--+");

        // seeded random streams
        random_stream(32'h1234_5678, 5000, 4);
        random_stream(32'h0bad_cafe, 5000, 6);
        random_stream(32'h2545_f491, 5000, 2);
        random_stream(32'h9e37_79b9, 5000, 7);

        done = 1'b1;
    end

endmodule

// The ideal loop with sac_en switched while converting. Its bounds come from unswitched runs
// with SAC on and off, eight pairs that see the tone from eight starting points, so that they
// cover the states that the loop reaches from other histories too. A switch counts as settled
// from the first cycle that starts 64 cycles in which both integrator outputs stay within the
// peak magnitudes of the unswitched runs in the same mode, and the ones in the last 64 bits
// stay within two of the count of the unswitched run that sees the same input.
module loop_switch_check (
    output int failures,
    output int settling_max,
    output bit done
);

    localparam real PERIOD = 2000.0;
    localparam real TWO_PI = 6.283185307179586;
    localparam real AMPLITUDE = 0.7079457843841379;
    localparam int TONE_BIN = 131;
    localparam int RECORD = 65536;
    localparam int CYCLES = 6144;
    localparam int WARMUP = 64;
    localparam int PAIRS = 8;
    localparam int PAIR_OFFSET = 63;
    localparam int WINDOW = 64;
    localparam int COUNT_TOLERANCE = 2;

    // Settling is judged where the next switch is at least JUDGED cycles away. A lost debt
    // leaves a1 (a quarter of full scale) in u1, and the margins are that much on both outputs.
    localparam int JUDGED = 200;
    localparam int SETTLING_LIMIT = 64;
    localparam real MARGIN1 = 0.25;
    localparam real MARGIN2 = 0.25;

    // Planned switches: cycles after the last one, new sac_en, debt wanted at the switch
    // (ANY, OWED for either sign, PEAK for a debt whose sign u1 has beyond 0.8 of full scale,
    // or -1, 0, +1), and whether it comes in phase 2. A debt lost at PEAK leaves u1 furthest
    // outside the bounds of SAC off. The last two switches make a pulse with no edge inside,
    // which the loop must not see.
    localparam int ANY = 2;
    localparam int OWED = 3;
    localparam int PEAK = 4;
    localparam real PEAK_LEVEL = 0.8;
    localparam int WAIT_LIMIT = 1024;
    localparam int SWITCHES = 12;
    localparam int GAP[SWITCHES] = '{400, 300, 351, 504, 250, 500, 246, 1, 503, 0, 300, 300};
    localparam bit LEVEL[SWITCHES] = '{0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1};
    localparam int WANTED[SWITCHES] = '{PEAK, ANY, -1, ANY, 0, ANY, OWED, ANY, OWED, ANY, PEAK, ANY};
    localparam bit LATE[SWITCHES] = '{0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0};

    logic clk = 1'b1, rst = 1'b1, sac_switched = 1'b1;
    logic [4:0] trim = 5'd16;
    real x[PAIRS];

    // unswitched pairs, pair 0 on the switched run's input
    logic bit_on[PAIRS], bit_off[PAIRS];
    real u1_on[PAIRS], u2_on[PAIRS], u1_off[PAIRS], u2_off[PAIRS];

    for (genvar pair = 0; pair < PAIRS; pair++) begin : steady
        nuthatch_model sac_on (
            .clk, .rst, .sac_en(1'b1), .trim, .x(x[pair]), .noise(0.0),
            .bit_out(bit_on[pair]), .u1(u1_on[pair]), .u2(u2_on[pair]), .step1(), .en1(), .en3(), .sgn3()
        );
        nuthatch_model sac_off (
            .clk, .rst, .sac_en(1'b0), .trim, .x(x[pair]), .noise(0.0),
            .bit_out(bit_off[pair]), .u1(u1_off[pair]), .u2(u2_off[pair]), .step1(), .en1(), .en3(), .sgn3()
        );
    end

    logic bit_switched, en3_switched, sgn3_switched;
    real u1_switched, u2_switched;

    nuthatch_model switched (
        .clk, .rst, .sac_en(sac_switched), .trim, .x(x[0]), .noise(0.0),
        .bit_out(bit_switched), .u1(u1_switched), .u2(u2_switched), .step1(), .en1(), .en3(en3_switched), .sgn3(sgn3_switched)
    );

    always #(PERIOD / 2) clk = ~clk;

    // switched run and pair 0, read a quarter period after each rising clk
    real u1_record[CYCLES], u2_record[CYCLES];
    bit bit_record[CYCLES], steady_record[CYCLES], mode_record[CYCLES];
    int switch_cycle[SWITCHES], switch_debt[SWITCHES];
    real switch_u1[SWITCHES];
    real bound1[2], bound2[2];
    real excess1[CYCLES], excess2[CYCLES];
    bit in_bounds[CYCLES];

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic bit wanted(int kind, int debt, real u1);
        if (kind == ANY) return 1'b1;
        if (kind == OWED) return debt != 0;
        if (kind == PEAK) return debt != 0 && debt * u1 > PEAK_LEVEL;
        return debt == kind;
    endfunction

    function automatic int ones_difference(int last);
        int count = 0;
        for (int n = last - WINDOW + 1; n <= last; n++) count += int'(bit_record[n]) - int'(steady_record[n]);
        return count;
    endfunction

    initial begin
        int next, due, mismatches, first_mismatch, debt;
        bit stalled;

        next = 0;
        stalled = 1'b0;
        due = GAP[0];
        mismatches = 0;
        first_mismatch = -1;
        bound1 = '{0.0, 0.0};
        bound2 = '{0.0, 0.0};
        x = '{default: 0.0};

        repeat (2) @(posedge clk);
        #(PERIOD / 4) rst = 1'b0;

        for (int n = 0; n < CYCLES; n++) begin
            for (int pair = 0; pair < PAIRS; pair++)
                x[pair] = AMPLITUDE * $sin(TWO_PI * real'((TONE_BIN * (n + pair * PAIR_OFFSET)) % RECORD) / RECORD);
            @(posedge clk);
            #(PERIOD / 4);

            // records, bounds and SAC on against off
            u1_record[n] = u1_switched;
            u2_record[n] = u2_switched;
            bit_record[n] = bit_switched;
            steady_record[n] = bit_on[0];
            mode_record[n] = sac_switched;
            debt = en3_switched ? (sgn3_switched ? 1 : -1) : 0;
            for (int pair = 0; pair < PAIRS; pair++) begin
                if (n >= WARMUP) begin
                    if (magnitude(u1_off[pair]) > bound1[0]) bound1[0] = magnitude(u1_off[pair]);
                    if (magnitude(u1_on[pair]) > bound1[1]) bound1[1] = magnitude(u1_on[pair]);
                    if (magnitude(u2_off[pair]) > bound2[0]) bound2[0] = magnitude(u2_off[pair]);
                    if (magnitude(u2_on[pair]) > bound2[1]) bound2[1] = magnitude(u2_on[pair]);
                end
                if (bit_on[pair] != bit_off[pair]) begin
                    if (first_mismatch < 0) first_mismatch = n;
                    mismatches++;
                end
            end

            // A wanted debt is waited for, cycle by cycle, for up to two tone periods. The debt
            // and u1 are those of phase 1, also for a switch in phase 2.
            while (next < SWITCHES && !stalled && n >= due) begin
                if (wanted(WANTED[next], debt, u1_record[n])) begin
                    switch_cycle[next] = n;
                    switch_debt[next] = debt;
                    switch_u1[next] = u1_record[n];
                    if (LATE[next]) #(PERIOD / 2);
                    sac_switched = LEVEL[next];
                    next++;
                    if (next < SWITCHES) due = n + GAP[next];
                end else if (n >= due + WAIT_LIMIT) begin
                    failures++;
                    $display("miss: switch %0d found no cycle with the debt it waits for", next);
                    stalled = 1'b1;
                end else break;
            end
        end

        if (mismatches > 0) begin
            failures++;
            $display("miss: bits with SAC on and off differ on %0d of %0d cycles, first in cycle %0d", mismatches, PAIRS * CYCLES, first_mismatch);
        end
        $display("bounds: |u1| %.4f with SAC off and %.4f on, |u2| %.4f off and %.4f on", bound1[0], bound1[1], bound2[0], bound2[1]);

        // in bounds, cycle by cycle
        for (int n = 0; n < CYCLES; n++) begin
            automatic bit mode = mode_record[n];
            automatic int difference = (n < WINDOW) ? 0 : ones_difference(n);
            excess1[n] = magnitude(u1_record[n]) - bound1[mode];
            excess2[n] = magnitude(u2_record[n]) - bound2[mode];
            in_bounds[n] = excess1[n] <= 0.0 && excess2[n] <= 0.0 && difference <= COUNT_TOLERANCE && difference >= -COUNT_TOLERANCE;
        end

        // settling and excursion after each switch
        for (int index = 0; index < next; index++) begin
            automatic int first = switch_cycle[index] + 1;
            automatic int last = (index + 1 < next) ? switch_cycle[index + 1] : CYCLES - 1;
            automatic int settling = -1;
            automatic real peak1 = 0.0, peak2 = 0.0;
            for (int n = first; n <= last; n++) begin
                if (excess1[n] > peak1) peak1 = excess1[n];
                if (excess2[n] > peak2) peak2 = excess2[n];
            end
            for (int start = first; start + WINDOW - 1 <= last && settling < 0; start++) begin
                automatic bit held = 1'b1;
                for (int n = start; n < start + WINDOW; n++) held &= in_bounds[n];
                if (held) settling = start - first;
            end
            if (settling < 0) settling = last - first + 1;
            $display("switch %0d: sac_en %0d in phase %0d of cycle %0d with debt %0d and u1 %.4f, %0d cycles to the next switch, u1 %.4f and u2 %.4f beyond the bounds, %s",
                index, LEVEL[index], LATE[index] ? 2 : 1, switch_cycle[index], switch_debt[index], switch_u1[index], last - first + 1, peak1, peak2,
                last - first + 1 >= JUDGED ? $sformatf("settled in %0d cycles", settling) : "settling not judged");
            if (peak1 > MARGIN1 || peak2 > MARGIN2) begin
                failures++;
                $display("miss: switch %0d takes the integrators beyond their bounds and margins", index);
            end
            if (last - first + 1 >= JUDGED) begin
                if (settling > settling_max) settling_max = settling;
                if (settling > SETTLING_LIMIT) begin
                    failures++;
                    $display("miss: switch %0d settles in %0d cycles, over the limit of %0d", index, settling, SETTLING_LIMIT);
                end
            end
        end
        if (next < SWITCHES && !stalled) begin
            failures++;
            $display("miss: %0d of %0d switches made", next, SWITCHES);
        end

        done = 1'b1;
    end

endmodule
