`timescale 1ns/1ps

module tb_tgc_seq;

    localparam int HALF = 25;
    localparam int TOP = 35;
    localparam int SEED = 20260117;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        trigger = 1'b0;
    logic        hold = 1'b0;
    logic [5:0]  code_start = '0;
    logic [5:0]  code_stop = '0;
    logic [11:0] step_cycles = 12'd1;
    logic [11:0] delay_cycles = '0;
    logic [5:0]  coarse_en;
    logic [5:0]  fine_en;
    logic [5:0]  code;
    logic        ramping;

    tgc_seq dut (.*);

    always #HALF clk = ~clk;

    function automatic logic [5:0] leg(input int value);
        return 6'(1 << (5 - value / 6));
    endfunction

    function automatic logic [5:0] tap(input int value);
        return 6'(1 << (value % 6));
    endfunction

    int failures = 0;

    initial $timeformat(-9, 0, " ns", 0);

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0t: %s", $realtime, message);
    endtask

    // reference model, advanced at each rising edge. stepped and jumped gather what
    // happened since the last check.
    int model_code;
    bit model_ramping;
    int model_wait;
    int model_timer;
    int model_synced;
    bit model_stepped;
    bit model_jumped;

    task automatic model_reset();
        model_code = 0;
        model_ramping = 0;
        model_wait = 0;
        model_timer = 0;
        model_synced = 0;
        model_stepped = 0;
        model_jumped = 1;
    endtask

    always @(negedge rst_n)
        model_reset();

    always @(posedge clk) begin
        int start, stop, period;
        start = (code_start > TOP) ? TOP : code_start;
        stop = (code_stop > TOP) ? TOP : code_stop;
        period = (step_cycles == 0) ? 1 : step_cycles;

        if (!rst_n)
            model_reset();
        else if (model_synced < 2)
            model_synced++;
        else if (trigger) begin
            model_code = start;
            model_ramping = start < stop;
            model_wait = delay_cycles;
            model_timer = 0;
            model_stepped = 0;
            model_jumped = 1;
        end else if (model_ramping) begin
            if (model_code >= stop)
                model_ramping = 0;
            else if (!hold) begin
                if (model_wait > 0)
                    model_wait--;
                else if (++model_timer >= period) begin
                    model_timer = 0;
                    model_code++;
                    model_stepped = 1;
                    model_ramping = model_code < stop;
                end
            end
        end
    end

    // checks, 10 ns after each rising edge
    bit started = 0;
    int last_code = 0;
    int checked = 0;
    int steps = 0;
    int boundary_steps = 0;
    int jumps = 0;
    int far_jumps = 0;
    int settled = 0;

    task automatic compare(input int value);
        logic [5:0] want_coarse, want_fine;
        int ones_coarse, ones_fine;

        // one or two enables in each group
        ones_coarse = $countones(coarse_en);
        ones_fine = $countones(fine_en);
        if (ones_coarse < 1 || ones_coarse > 2)
            fail($sformatf("code %0d: %0d coarse enables on (%b)", value, ones_coarse, coarse_en));
        if (ones_fine < 1 || ones_fine > 2)
            fail($sformatf("code %0d: %0d fine enables on (%b)", value, ones_fine, fine_en));

        // against the model
        want_coarse = leg(model_code) | (model_stepped ? leg(model_code - 1) : 6'b0);
        want_fine = tap(model_code) | (model_stepped ? tap(model_code - 1) : 6'b0);
        if (value != model_code)
            fail($sformatf("code %0d, model %0d", value, model_code));
        if (ramping != model_ramping)
            fail($sformatf("code %0d: ramping %b, model %b", value, ramping, model_ramping));
        if (coarse_en != want_coarse || fine_en != want_fine)
            fail($sformatf("code %0d: enables %b %b, model %b %b",
                           value, coarse_en, fine_en, want_coarse, want_fine));

        // overlap at a step, none at a jump
        if (model_stepped) begin
            steps++;
            if (value % 6 == 0)
                boundary_steps++;
            if (value != last_code + 1)
                fail($sformatf("step from code %0d to %0d", last_code, value));
            if (!(coarse_en & leg(value)) || !(fine_en & tap(value)))
                fail($sformatf("step %0d to %0d: new enable off (%b %b)", last_code, value,
                               coarse_en, fine_en));
            if (!(coarse_en & leg(last_code)) || !(fine_en & tap(last_code)))
                fail($sformatf("step %0d to %0d: old enable already off (%b %b)", last_code, value,
                               coarse_en, fine_en));
        end else if (model_jumped) begin
            jumps++;
            if (value > last_code + 1 || value < last_code - 1)
                far_jumps++;
            if (coarse_en != leg(value) || fine_en != tap(value))
                fail($sformatf("jump %0d to %0d: enables %b %b overlap", last_code, value,
                               coarse_en, fine_en));
        end else begin
            settled++;
            if (value != last_code)
                fail($sformatf("code moved from %0d to %0d with no step or trigger", last_code, value));
            if (coarse_en != leg(value) || fine_en != tap(value))
                fail($sformatf("settled code %0d: enables %b %b", value, coarse_en, fine_en));
        end

        last_code = value;
    endtask

    task automatic check();
        checked++;
        if ((^{coarse_en, fine_en, code, ramping}) === 1'bx)
            fail($sformatf("unknown output: coarse %b fine %b code %b ramping %b",
                           coarse_en, fine_en, code, ramping));
        else
            compare(code);
        model_stepped = 0;
        model_jumped = 0;
    endtask

    always @(posedge clk) begin
        #10;
        if (started)
            check();
    end

    // stimulus, changed at falling edges
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic configure(input int start, input int stop, input int step, input int delay);
        code_start = 6'(start);
        code_stop = 6'(stop);
        step_cycles = 12'(step);
        delay_cycles = 12'(delay);
    endtask

    task automatic fire();
        @(negedge clk) trigger = 1'b1;
        @(negedge clk) trigger = 1'b0;
    endtask

    task automatic finish_ramp(input int limit);
        int count = 0;
        do begin
            @(negedge clk);
            count++;
        end while (model_ramping && count < limit);
        if (model_ramping)
            fail($sformatf("ramp still running after %0d clocks", limit));
        cycles(3);
    endtask

    task automatic expect_code(input int value, input string run);
        if (code !== 6'(value) || ramping !== 1'b0)
            fail($sformatf("%s: ends at code %0d, ramping %b, expected %0d", run, code, ramping, value));
    endtask

    // asynchronous assertion, read back before any clock
    task automatic reset_now(input int offset);
        @(negedge clk);
        #(offset);
        rst_n = 1'b0;
        #1;
        if (code !== 6'd0 || coarse_en !== leg(0) || fine_en !== tap(0) || ramping !== 1'b0)
            fail($sformatf("reset: code %b coarse %b fine %b ramping %b", code, coarse_en, fine_en, ramping));
    endtask

    task automatic release_now(input int offset);
        @(negedge clk);
        #(offset);
        rst_n = 1'b1;
    endtask

    int seed = SEED;

    function automatic int draw(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    initial begin
        // reset
        #10;
        rst_n = 1'b0;
        #1;
        if (code !== 6'd0 || coarse_en !== leg(0) || fine_en !== tap(0) || ramping !== 1'b0)
            fail($sformatf("reset: code %b coarse %b fine %b ramping %b", code, coarse_en, fine_en, ramping));
        started = 1;
        cycles(3);
        release_now(5);
        cycles(4);

        // ordinary ramp across the boundary at code 6 and 12
        configure(3, 14, 4, 0);
        fire();
        finish_ramp(100);
        expect_code(14, "ordinary ramp");

        // delay
        configure(10, 13, 3, 7);
        fire();
        finish_ramp(100);
        expect_code(13, "delay");

        // hold in the delay, on the clock a step is due, and through a break
        configure(0, 8, 3, 4);
        fire();
        cycles(2);
        hold = 1'b1;
        cycles(5);
        hold = 1'b0;
        wait (model_code == 2);
        @(negedge clk);
        hold = 1'b1;
        cycles(3);
        hold = 1'b0;
        wait (model_code == 4 && model_timer == 2);
        @(negedge clk);
        hold = 1'b1;
        cycles(4);
        hold = 1'b0;
        finish_ramp(100);
        expect_code(8, "hold");

        // whole range, one step per clock from step_cycles 0
        configure(0, 35, 0, 0);
        fire();
        finish_ramp(100);
        expect_code(35, "step_cycles 0");

        // whole range, each code settled
        configure(0, 35, 2, 1);
        fire();
        finish_ramp(200);
        expect_code(35, "full ramp");

        // retrigger in a ramp, in a joined clock, and one code up
        configure(20, 35, 3, 0);
        fire();
        cycles(10);
        configure(2, 35, 3, 0);
        fire();
        wait (model_code == 5);
        wait (model_stepped);
        @(negedge clk);
        configure(29, 35, 1, 2);
        trigger = 1'b1;
        @(negedge clk);
        trigger = 1'b0;
        wait (model_code == 30);
        cycles(1);
        configure(32, 35, 1, 0);
        fire();
        finish_ramp(100);
        expect_code(35, "retrigger");

        // stop above 35
        configure(0, 0, 1, 0);
        fire();
        cycles(2);
        configure(30, 50, 2, 0);
        fire();
        finish_ramp(100);
        expect_code(35, "stop above 35");
        configure(28, 63, 1, 0);
        fire();
        finish_ramp(100);
        expect_code(35, "stop 63");

        // start above 35, the jumps between the ends of the range
        configure(0, 0, 1, 0);
        fire();
        cycles(2);
        configure(40, 63, 2, 0);
        fire();
        cycles(5);
        expect_code(35, "start above 35");
        configure(0, 0, 1, 0);
        fire();
        cycles(2);
        configure(63, 20, 2, 0);
        fire();
        cycles(5);
        expect_code(35, "start 63");

        // stop below start
        configure(20, 10, 2, 0);
        fire();
        cycles(20);
        expect_code(20, "stop below start");

        // stop lowered under the code in a ramp
        configure(0, 30, 2, 0);
        fire();
        cycles(12);
        code_stop = 6'd3;
        cycles(4);
        if (ramping !== 1'b0 || code < 6'd5)
            fail($sformatf("stop lowered: code %0d, ramping %b", code, ramping));

        // reset in a ramp, in a joined clock, with triggers before the release is synchronised
        configure(5, 30, 2, 0);
        fire();
        cycles(9);
        reset_now(7);
        cycles(2);
        trigger = 1'b1;
        cycles(2);
        trigger = 1'b0;
        release_now(12);
        trigger = 1'b1;
        cycles(2);
        trigger = 1'b0;
        cycles(4);
        expect_code(0, "reset in a ramp");
        configure(10, 20, 1, 0);
        fire();
        wait (model_code == 13);
        reset_now(3);
        cycles(3);
        release_now(20);
        cycles(4);
        expect_code(0, "reset in a joined clock");

        // random frames, holds and resets from a fixed seed
        repeat (4000) begin
            @(negedge clk);
            trigger = 1'b0;
            if (draw(40) == 0) begin
                configure(draw(64), draw(64), draw(5), draw(6));
                trigger = 1'b1;
            end
            if (draw(12) == 0)
                hold = !hold;
            if (draw(700) == 0) begin
                #(draw(20) + 2);
                rst_n = 1'b0;
                cycles(draw(3));
                #3;
                rst_n = 1'b1;
            end
        end
        trigger = 1'b0;
        hold = 1'b0;
        cycles(5);

        if (steps == 0 || boundary_steps == 0 || far_jumps == 0 || settled == 0)
            fail($sformatf("coverage: %0d steps, %0d at a coarse boundary, %0d far jumps, %0d settled",
                           steps, boundary_steps, far_jumps, settled));
        $display("checked %0d clocks: %0d steps (%0d at a coarse boundary), %0d jumps (%0d far), %0d settled",
                 checked, steps, boundary_steps, jumps, far_jumps, settled);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
