`timescale 1ns/1ps

// ramping is high from a trigger until the step that reaches code_stop. A trigger whose
// code_start is already at or above code_stop leaves it low.
module tgc_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        trigger,
    input  logic        hold,
    input  logic [5:0]  code_start,
    input  logic [5:0]  code_stop,
    input  logic [11:0] step_cycles,
    input  logic [11:0] delay_cycles,
    output logic [5:0]  coarse_en,
    output logic [5:0]  fine_en,
    output logic [5:0]  code,
    output logic        ramping
);

    localparam logic [5:0] TOP = 6'd35;

    // code c selects leg 5 - c / 6 and tap c mod 6
    function automatic logic [5:0] leg(input logic [5:0] value);
        leg = 6'b100000 >> 3'(value / 6);
    endfunction

    function automatic logic [5:0] tap(input logic [5:0] value);
        tap = 6'b000001 << 3'(value % 6);
    endfunction

    // reset synchroniser
    logic [1:0] sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    assign reset_n = sync[1];

    // limits
    logic [5:0]  start;
    logic [5:0]  stop;
    logic [11:0] period;
    logic [5:0]  next_code;
    logic [12:0] count;
    logic        due;

    assign start     = (code_start > TOP) ? TOP : code_start;
    assign stop      = (code_stop > TOP) ? TOP : code_stop;
    assign period    = (step_cycles == '0) ? 12'd1 : step_cycles;
    assign next_code = code + 6'd1;
    assign due       = ramping && !hold && count == 13'd1 && code < stop;

    // code after this clock, and whether the old code stays on with it
    logic [5:0] target;
    logic       joined;

    assign target = trigger ? start : (due ? next_code : code);
    assign joined = !trigger && due;

    // count holds the clocks left to the next step, so a ramp's first step comes
    // delay_cycles plus step_cycles after its trigger
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            code    <= '0;
            ramping <= 1'b0;
            count   <= '0;
        end else if (trigger) begin
            code    <= start;
            ramping <= start < stop;
            count   <= {1'b0, delay_cycles} + {1'b0, period};
        end else if (due) begin
            code    <= next_code;
            ramping <= next_code < stop;
            count   <= {1'b0, period};
        end else begin
            if (ramping && !hold)
                count <= count - 13'd1;
            if (code >= stop)
                ramping <= 1'b0;
        end

    // make before break. at a step the old code stays on for one clock beside the new one,
    // and a trigger or reset switches on one edge, because joining distant taps would put the
    // gain far too high at the transmit.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            coarse_en <= leg('0);
            fine_en   <= tap('0);
        end else begin
            coarse_en <= leg(target) | (joined ? leg(code) : '0);
            fine_en   <= tap(target) | (joined ? tap(code) : '0);
        end

endmodule
