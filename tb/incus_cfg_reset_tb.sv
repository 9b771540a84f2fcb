`timescale 1ns / 1ps

module incus_cfg_reset_tb;

  localparam int HALF = 50;  // 10 MHz SCLK
  localparam int UNITS = 4;
  localparam int SHOWN = 20;  // unknown outputs printed in full

  // one register for each power-up:
  // 0: every input unknown, then RST_N low
  // 1: every input low, RST_N with them
  // 2: RST_N high and a frame open (CSB, SCLK and SDI low), then RST_N low
  // 3: RST_N high, CSB and SDI unknown and SCLK running, then RST_N low
  logic [  UNITS-1:0] RST_N;
  logic [  UNITS-1:0] CSB;
  logic [  UNITS-1:0] SCLK;
  logic [  UNITS-1:0] SDI;
  logic [4*UNITS-1:0] GAIN;

  for (genvar u = 0; u < UNITS; u++) begin : unit
    incus_cfg dut (
        .RST_N(RST_N[u]),
        .CSB  (CSB[u]),
        .SCLK (SCLK[u]),
        .SDI  (SDI[u]),
        .GAIN (GAIN[4*u+:4])
    );
  end

  int checks = 0;
  int bits_checked = 0;
  int unknown = 0;
  int unknown_before = 0;

  // every output bit of one register, after a reset
  task automatic check(input int u, input string when);
    logic [3:0] gain;
    int found;
    gain = GAIN[4*u+:4];
    found = 0;
    checks++;
    for (int b = 0; b < 4; b++) begin
      bits_checked++;
      if ($isunknown(gain[b])) found++;
    end
    if (found > 0 && unknown < SHOWN * 4)
      $display("unknown at %0d ns, register %0d, %s: GAIN %b", $time, u, when, gain);
    unknown += found;
  endtask

  // RST_N low for width ns, checked while low, just after and long after
  task automatic reset(input int u, input int width, input string when);
    RST_N[u] = 1'b0;
    #width;
    check(u, {when, ", reset held"});
    RST_N[u] = 1'b1;
    #HALF;
    check(u, {when, ", reset released"});
    #(10 * HALF);
    check(u, {when, ", ten half periods on"});
  endtask

  task automatic clock(input int u, input logic [15:0] word, input int bits);
    for (int i = 0; i < bits; i++) begin
      SDI[u] = word[bits-1-i];
      #HALF;
      SCLK[u] = 1'b1;
      #HALF;
      SCLK[u] = 1'b0;
    end
  endtask

  task automatic write(input int u, input logic [7:0] word);
    CSB[u] = 1'b0;
    clock(u, {8'h00, word}, 8);
    #HALF;
    CSB[u] = 1'b1;
    SDI[u] = 1'bx;
    #(2 * HALF);
  endtask

  initial begin
    // power-up; no input moves at time 0: an asynchronous reset in RTL acts on an edge, and a
    // level set at time 0 may make none
    #1;
    {RST_N[1], CSB[1], SCLK[1], SDI[1]} = 4'b0000;
    {RST_N[2], CSB[2], SCLK[2], SDI[2]} = 4'b1000;
    RST_N[3] = 1'b1;
    SCLK[3] = 1'b0;
    for (int i = 0; i < 4; i++) begin
      #HALF SCLK[3] = 1'b1;
      #HALF SCLK[3] = 1'b0;
    end
    for (int u = 0; u < UNITS; u++)
      for (int b = 0; b < 4; b++) if ($isunknown(GAIN[4*u+b]) && u != 1) unknown_before++;

    // power-up resets: unit 1 has been in reset since its inputs went low
    fork
      reset(0, 4 * HALF, "power-up with inputs unknown");
      begin
        #(4 * HALF);
        check(1, "power-up with inputs low, reset held");
        RST_N[1] = 1'b1;
        #HALF;
        check(1, "power-up with inputs low, reset released");
        #(10 * HALF);
        check(1, "power-up with inputs low, ten half periods on");
      end
      reset(2, 4 * HALF, "power-up with a frame open");
      begin
        SDI[3] = 1'bx;
        fork
          reset(3, 4 * HALF, "power-up with SCLK running");
          for (int i = 0; i < 4; i++) begin
            #HALF SCLK[3] = 1'b1;
            #HALF SCLK[3] = 1'b0;
          end
        join
      end
    join
    for (int u = 0; u < UNITS; u++) begin
      CSB[u]  = 1'b1;
      SCLK[u] = 1'b0;
      SDI[u]  = 1'bx;
    end
    #(2 * HALF);

    for (int u = 0; u < UNITS; u++) begin
      // after writes, between frames
      write(u, 8'h03);
      write(u, 8'h0c);
      reset(u, 2 * HALF, "after writes, between frames");

      // mid-frame, four bits in, then the rest of the frame
      write(u, 8'h05);
      CSB[u] = 1'b0;
      clock(u, 16'h000a, 4);
      reset(u, 2 * HALF, "four bits into a frame");
      clock(u, 16'h000a, 4);
      #HALF;
      CSB[u] = 1'b1;
      SDI[u] = 1'bx;
      #(2 * HALF);
      check(u, "the frame ended after a reset inside it");

      // a whole frame clocked in, reset before CSB rises and held past it
      write(u, 8'h0e);
      CSB[u] = 1'b0;
      clock(u, 16'h0001, 8);
      RST_N[u] = 1'b0;
      #HALF;
      CSB[u] = 1'b1;
      SDI[u] = 1'bx;
      #HALF;
      check(u, "reset held over CSB rising");
      RST_N[u] = 1'b1;
      #HALF;
      check(u, "reset held over CSB rising, released");

      // SCLK running with SDI unknown during the reset, CSB low
      write(u, 8'h07);
      CSB[u] = 1'b0;
      clock(u, 16'h0002, 3);
      RST_N[u] = 1'b0;
      clock(u, 16'hxxxx, 5);
      check(u, "SCLK running in reset, SDI unknown");
      RST_N[u] = 1'b1;
      #HALF;
      check(u, "SCLK running in reset, released");
      CSB[u] = 1'b1;
      SDI[u] = 1'bx;
      #(2 * HALF);
      check(u, "SCLK running in reset, frame ended");

      // a long frame, then a pulse of 1 ns
      write(u, 8'h0b);
      CSB[u] = 1'b0;
      clock(u, 16'h0fff, 12);
      reset(u, 1, "a 1 ns pulse after a long frame");
      CSB[u] = 1'b1;
      SDI[u] = 1'bx;
      #(2 * HALF);

      // every input unknown during the reset, driven again before release
      write(u, 8'h01);
      RST_N[u] = 1'b0;
      {CSB[u], SCLK[u], SDI[u]} = 3'bxxx;
      #(2 * HALF);
      check(u, "inputs unknown in reset");
      {CSB[u], SCLK[u]} = 2'b10;
      #HALF;
      RST_N[u] = 1'b1;
      #HALF;
      check(u, "inputs unknown in reset, released");
      #(2 * HALF);
    end

    $display("outputs unknown before the first reset, not counted: %0d bits", unknown_before);
    $display("checks made: %0d, over %0d output bits", checks, bits_checked);
    $display("unknown_after_reset = %0d", unknown);
    $finish;
  end

endmodule
