`timescale 1ns/1ps

module tb_tgc_seq_reset;

    localparam int OUTPUTS = 19;

    function automatic string output_name(input int index);
        if (index >= 13)
            return $sformatf("coarse_en[%0d]", index - 13);
        if (index >= 7)
            return $sformatf("fine_en[%0d]", index - 7);
        if (index >= 1)
            return $sformatf("code[%0d]", index - 1);
        return "ramping";
    endfunction

    function automatic logic [OUTPUTS-1:0] unknown_bits(input logic [OUTPUTS-1:0] value);
        for (int i = 0; i < OUTPUTS; i++)
            unknown_bits[i] = value[i] !== 1'b0 && value[i] !== 1'b1;
    endfunction

    int unknown = 0;

    initial $timeformat(-9, 0, " ns", 0);

    task automatic inspect(input string run, input logic [OUTPUTS-1:0] value,
                           inout logic [OUTPUTS-1:0] seen);
        logic [OUTPUTS-1:0] fresh;
        fresh = unknown_bits(value) & ~seen;
        for (int i = OUTPUTS - 1; i >= 0; i--)
            if (fresh[i]) begin
                unknown++;
                $display("UNKNOWN %s: %s is %b at %0t", run, output_name(i), value[i], $realtime);
            end
        seen |= fresh;
    endtask

    // reset low from time 0, sampled from the first clock edge
    logic        power_clk = 1'b0;
    logic        power_rst_n = 1'b0;
    logic        power_trigger;
    logic        power_hold;
    logic [5:0]  power_start;
    logic [5:0]  power_stop;
    logic [11:0] power_step;
    logic [11:0] power_delay;
    logic [OUTPUTS-1:0] power_out;
    logic [OUTPUTS-1:0] power_seen = '0;
    bit          power_checking = 0;
    int          power_checks = 0;

    tgc_seq power (
        .clk(power_clk), .rst_n(power_rst_n), .trigger(power_trigger), .hold(power_hold),
        .code_start(power_start), .code_stop(power_stop), .step_cycles(power_step),
        .delay_cycles(power_delay), .coarse_en(power_out[18:13]), .fine_en(power_out[12:7]),
        .code(power_out[6:1]), .ramping(power_out[0]));

    always #25 power_clk = ~power_clk;

    initial begin
        @(posedge power_clk);
        #1 power_checking = 1;
        #300;
        power_trigger = 1'b0;
        power_hold = 1'b0;
        power_start = 6'd30;
        power_stop = 6'd35;
        power_step = 12'd1;
        power_delay = 12'd0;
        #17 power_rst_n = 1'b1;
        #200 power_trigger = 1'b1;
        #50 power_trigger = 1'b0;
    end

    // asynchronous reset, no clock until after the release
    logic        async_clk = 1'b0;
    logic        async_rst_n = 1'b1;
    logic        async_trigger = 1'b0;
    logic        async_hold = 1'b0;
    logic [OUTPUTS-1:0] async_out;
    logic [OUTPUTS-1:0] async_seen = '0;
    bit          async_checking = 0;
    int          async_checks = 0;

    tgc_seq async (
        .clk(async_clk), .rst_n(async_rst_n), .trigger(async_trigger), .hold(async_hold),
        .code_start(6'd4), .code_stop(6'd9), .step_cycles(12'd2), .delay_cycles(12'd1),
        .coarse_en(async_out[18:13]), .fine_en(async_out[12:7]), .code(async_out[6:1]),
        .ramping(async_out[0]));

    initial begin
        #7 async_rst_n = 1'b0;
        #1 async_checking = 1;
        #400 async_rst_n = 1'b1;
        #13;
        forever #25 async_clk = ~async_clk;
    end

    initial begin
        #700 async_trigger = 1'b1;
        #50 async_trigger = 1'b0;
    end

    // in a ramp, the other inputs unknown while the reset is low
    logic        ramp_clk = 1'b0;
    logic        ramp_rst_n = 1'b1;
    logic        ramp_trigger = 1'b0;
    logic        ramp_hold = 1'b0;
    logic [5:0]  ramp_start = 6'd10;
    logic [5:0]  ramp_stop = 6'd30;
    logic [11:0] ramp_step = 12'd1;
    logic [11:0] ramp_delay = 12'd0;
    logic [OUTPUTS-1:0] ramp_out;
    logic [OUTPUTS-1:0] ramp_seen = '0;
    bit          ramp_checking = 0;
    int          ramp_checks = 0;

    tgc_seq ramp (
        .clk(ramp_clk), .rst_n(ramp_rst_n), .trigger(ramp_trigger), .hold(ramp_hold),
        .code_start(ramp_start), .code_stop(ramp_stop), .step_cycles(ramp_step),
        .delay_cycles(ramp_delay), .coarse_en(ramp_out[18:13]), .fine_en(ramp_out[12:7]),
        .code(ramp_out[6:1]), .ramping(ramp_out[0]));

    always #25 ramp_clk = ~ramp_clk;

    initial begin
        #10 ramp_rst_n = 1'b0;
        #100 ramp_rst_n = 1'b1;
        #240 ramp_trigger = 1'b1;
        #50 ramp_trigger = 1'b0;
        #160;
        #13 ramp_rst_n = 1'b0;
        #1 ramp_checking = 1;
        ramp_trigger = 1'bx;
        ramp_hold = 1'bz;
        ramp_start = 'x;
        ramp_stop = 'x;
        ramp_step = 'x;
        ramp_delay = 'x;
        #220;
        ramp_trigger = 1'b0;
        ramp_hold = 1'b0;
        ramp_start = 6'd20;
        ramp_stop = 6'd25;
        ramp_step = 12'd2;
        ramp_delay = 12'd0;
        #16 ramp_rst_n = 1'b1;
        #200 ramp_trigger = 1'b1;
        #50 ramp_trigger = 1'b0;
    end

    // every output bit, every 5 ns once its reset is asserted
    always #5 begin
        if (power_checking) begin
            power_checks++;
            inspect("held from time 0", power_out, power_seen);
        end
        if (async_checking) begin
            async_checks++;
            inspect("asynchronous", async_out, async_seen);
        end
        if (ramp_checking) begin
            ramp_checks++;
            inspect("in a ramp", ramp_out, ramp_seen);
        end
    end

    initial begin
        #2500;
        if (power_checks < 100 || async_checks < 100 || ramp_checks < 100)
            $fatal(1, "reset test sampled too little: %0d, %0d and %0d checks",
                   power_checks, async_checks, ramp_checks);
        $display("sampled %0d, %0d and %0d times", power_checks, async_checks, ramp_checks);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
