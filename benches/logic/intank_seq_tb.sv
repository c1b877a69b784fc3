`timescale 1ns / 1ps

// Self-checking testbench of intank_seq against a cycle model.
module intank_seq_tb;

    localparam real HalfPeriod = 15.625;
    localparam int  SettleCycles = 512;
    localparam int  RandomCycles = 6000;
    localparam int  ReportLimit = 20;

    logic       clk = 1'b0;
    logic       reset_n = 1'b1;
    logic       tx_request = 1'b0;
    logic       range_select = 1'b0;
    logic [3:0] coarse_word = '0;
    logic [4:0] fine_word = '0;
    logic       bias_en, en, ready, range;
    logic [3:0] coarse;
    logic [4:0] fine;

    intank_seq dut (.*);

    always #HalfPeriod clk = ~clk;

    initial begin
        #1ms;
        $display("BENCH FAIL watchdog expired");
        $fatal(1, "watchdog");
    end

    // Cycle model
    // It counts the consecutive edges that sampled the request high, rather than
    // copying the counter of the design.
    int         high_edges;
    logic       last_request;
    logic       model_bias_en, model_en, model_ready, model_range;
    logic [3:0] model_coarse;
    logic [4:0] model_fine;

    task automatic model_reset();
        high_edges    = 0;
        last_request  = 1'b0;
        model_bias_en = 1'b0;
        model_en      = 1'b0;
        model_ready   = 1'b0;
        model_range   = 1'b0;
        model_coarse  = '0;
        model_fine    = '0;
    endtask

    task automatic model_edge();
        high_edges    = tx_request ? high_edges + 1 : 0;
        model_bias_en = tx_request || last_request;
        model_en      = high_edges > SettleCycles;
        model_ready   = model_en;
        model_range   = range_select;
        model_coarse  = coarse_word;
        model_fine    = fine_word;
        last_request  = tx_request;
    endtask

    // Checking
    int mismatches = 0;
    int checks = 0;
    int cycle = 0;

    task automatic report(string what);
        mismatches++;
        if (mismatches <= ReportLimit)
            $display("MISMATCH cycle %0d t=%0t %s", cycle, $time, what);
    endtask

    task automatic compare(string where);
        checks++;
        if (bias_en !== model_bias_en) report($sformatf("%s bias_en %b expected %b", where, bias_en, model_bias_en));
        if (en !== model_en)           report($sformatf("%s en %b expected %b", where, en, model_en));
        if (ready !== model_ready)     report($sformatf("%s ready %b expected %b", where, ready, model_ready));
        if (range !== model_range)     report($sformatf("%s range %b expected %b", where, range, model_range));
        if (coarse !== model_coarse)   report($sformatf("%s coarse %h expected %h", where, coarse, model_coarse));
        if (fine !== model_fine)       report($sformatf("%s fine %h expected %h", where, fine, model_fine));
    endtask

    task automatic expect_true(logic condition, string what);
        checks++;
        if (condition !== 1'b1) report($sformatf("check failed: %s", what));
    endtask

    // The model takes the rising edge and the outputs are compared at the falling
    // edge, after which the caller drives new inputs.
    task automatic step(string where = "step");
        @(posedge clk);
        if (reset_n) model_edge();
        else model_reset();
        @(negedge clk);
        cycle++;
        compare(where);
    endtask

    task automatic steps(int count, string where = "step");
        repeat (count) step(where);
    endtask

    // Reset is asserted between edges, as it can be on the chip
    task automatic pulse_reset(string where);
        #3;
        reset_n = 1'b0;
        model_reset();
        #1;
        compare({where, " async"});
        steps(2, where);
        reset_n = 1'b1;
    endtask

    int enables = 0;
    always @(posedge en) enables++;

    // Unknown outputs after reset
    int unknown_bits = 0;
    logic [12:0] seen_unknown = '0;

    task automatic sample_unknown();
        logic [12:0] outputs;
        outputs = {bias_en, en, ready, range, coarse, fine};
        for (int i = 0; i < 13; i++)
            if ($isunknown(outputs[i])) seen_unknown[i] = 1'b1;
    endtask

    // Sequence checks
    task automatic request_to_enable(int low_cycles, string where);
        int rise_cycle;
        tx_request = 1'b1;
        step(where);
        expect_true(bias_en, {where, ": bias_en on the first edge"});
        rise_cycle = cycle;
        while (!en && cycle - rise_cycle < SettleCycles + 4) step(where);
        expect_true(cycle - rise_cycle == SettleCycles, $sformatf("%s: en after %0d cycles", where, cycle - rise_cycle));
        expect_true(ready === en, {where, ": ready with en"});
        steps(20, where);
        tx_request = 1'b0;
        step(where);
        expect_true(!en && !ready && bias_en, {where, ": en and ready drop first"});
        step(where);
        expect_true(!bias_en, {where, ": bias_en drops one cycle later"});
        steps(low_cycles, where);
    endtask

    task automatic request_for(int high_cycles, int low_cycles, string where);
        logic enabled = 1'b0;
        tx_request = 1'b1;
        repeat (high_cycles) begin
            step(where);
            enabled |= en;
        end
        tx_request = 1'b0;
        steps(low_cycles, where);
        expect_true(enabled == (high_cycles > SettleCycles), $sformatf("%s: en %s", where, enabled ? "rose" : "stayed low"));
    endtask

    // Random stimulus
    // A xorshift generator gives the same sequence in every simulator.
    logic [31:0] random_state = 32'h1f2e_3d4c;

    function automatic logic [31:0] next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    task automatic random_run(int count);
        logic [31:0] draw, word;
        repeat (count) begin
            draw = next_random();
            word = next_random();
            if (draw[9:0] < 3) tx_request = ~tx_request;
            if (draw[15:12] == 0) range_select = word[0];
            if (draw[19:16] == 0) coarse_word = word[4:1];
            if (draw[23:20] == 0) fine_word = word[9:5];
            if (draw[31:20] == 0) pulse_reset("random reset");
            else step("random");
        end
    endtask

    initial begin
        model_reset();

        // Reset with the inputs driven
        tx_request   = 1'b1;
        range_select = 1'b1;
        coarse_word  = 4'd8;
        fine_word    = 5'd16;
        #5;
        reset_n = 1'b0;
        #1;
        sample_unknown();
        repeat (3) begin
            @(negedge clk);
            sample_unknown();
        end
        reset_n = 1'b1;
        repeat (16) begin
            @(negedge clk);
            sample_unknown();
        end
        for (int i = 0; i < 13; i++) unknown_bits += seen_unknown[i];
        $display("RESULT unknown_output_bits %0d", unknown_bits);

        // Back to a known state
        tx_request = 1'b0;
        pulse_reset("reset");
        steps(4, "idle");

        // Request, enable, release
        range_select = 1'b1;
        coarse_word  = 4'd8;
        fine_word    = 5'd16;
        request_to_enable(10, "request high range");
        range_select = 1'b0;
        request_to_enable(3, "request low range");

        // Abort and request again
        request_for(300, 2, "abort at 300");
        expect_true(!bias_en, "abort at 300: bias_en low two cycles after the request");
        request_to_enable(2, "request after abort");

        // 512 high edges are one short of en
        request_for(SettleCycles, 4, "high for 512 edges");
        request_for(SettleCycles + 1, 4, "high for 513 edges");

        // Request dropped for one cycle restarts the count
        request_for(400, 1, "first request");
        request_to_enable(2, "request after a one-cycle gap");

        // Tune word changes
        for (int i = 0; i < 16; i++) begin
            coarse_word  = 4'(i);
            fine_word    = 5'(31 - 2 * i);
            range_select = i[0];
            step("tune idle");
        end
        tx_request = 1'b1;
        for (int i = 0; i < SettleCycles + 40; i++) begin
            if (i % 37 == 0) begin
                coarse_word  = coarse_word + 4'd3;
                fine_word    = fine_word + 5'd7;
                range_select = ~range_select;
            end
            step("tune during request");
        end
        tx_request = 1'b0;
        steps(4, "tune release");

        // Reset mid-count and transmitting
        tx_request = 1'b1;
        steps(200, "count before reset");
        pulse_reset("reset during count");
        steps(SettleCycles + 10, "count after reset");
        pulse_reset("reset while transmitting");
        tx_request = 1'b0;
        steps(4, "after reset");

        // Seeded random run
        random_run(RandomCycles);

        $display("RESULT cycles %0d checks %0d enables %0d", cycle, checks, enables);
        $display("RESULT mismatches %0d", mismatches);
        if (mismatches == 0 && unknown_bits == 0) $display("BENCH PASS");
        else $display("BENCH FAIL");
        $finish;
    end

endmodule
