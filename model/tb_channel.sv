`timescale 1ns / 1fs

module tb_channel #(
  parameter real dt_s = 250e-12,
  parameter integer stimulus = 0,  // 0 none, 1 sine into i_in, 2 sine into v_drive, 3 constant i_in
  parameter real frequency_hz = 1e6,
  parameter real amplitude = 0.0,
  parameter real stop_s = 1e-6,
  parameter real record_from_s = 0.0,
  parameter real sample_s = 1e-9,
  parameter integer range_start = 0,
  parameter real range_switch_s = -1.0
);

  localparam real pi = 3.14159265358979;

  real i_in = 0.0;
  real v_drive = 0.0;
  logic range_b = range_start;
  real outp, outn;
  integer record;

  rx_channel #(
    .dt_s(dt_s),
`include "channel_parameters.svh"
  ) channel (
    .i_in(i_in),
    .v_drive(v_drive),
    .range_b(range_b),
    .outp(outp),
    .outn(outn)
  );

  // the stimulus moves half a step away from the model steps, so the order of updates never matters
  initial begin
    #(0.5 * dt_s * 1e9);
    forever begin
      if (stimulus == 1)
        i_in = amplitude * $sin(2.0 * pi * frequency_hz * $realtime * 1e-9);
      else if (stimulus == 2)
        v_drive = amplitude * $sin(2.0 * pi * frequency_hz * $realtime * 1e-9);
      else if (stimulus == 3)
        i_in = amplitude;
      #(dt_s * 1e9);
    end
  end

  initial begin
    if (range_switch_s >= 0) begin
      #(range_switch_s * 1e9);
      range_b = !range_start;
    end
  end

  initial begin
    record = $fopen("record.txt", "w");
    if (record == 0)
      $fatal(1, "tb_channel: cannot open record.txt");
    $fdisplay(record, "time outp outn i_in v_drive range_b");
    #(record_from_s * 1e9 + 0.25 * dt_s * 1e9);
    forever begin
      $fdisplay(record, "%.12e %.12e %.12e %.12e %.12e %0d", $realtime * 1e-9, outp, outn, i_in, v_drive,
                range_b);
      #(sample_s * 1e9);
    end
  end

  initial begin
    #(stop_s * 1e9);
    $fclose(record);
    $finish;
  end

endmodule
