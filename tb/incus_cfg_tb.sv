`timescale 1ns / 1ps

module incus_cfg_tb;

  localparam int HALF = 50;  // 10 MHz SCLK
  localparam logic [3:0] GAIN_RESET = 4'd9;
  localparam int SHOWN = 20;  // mismatches printed in full

  // case kinds
  localparam int DIRECTED = 0;
  localparam int ADDRESS = 1;
  localparam int RANDOM = 2;
  localparam int SHORT = 3;
  localparam int LONG = 4;
  localparam int VERY_LONG = 5;
  localparam int CUT = 6;
  localparam int RESET_IN_FRAME = 7;
  localparam int RESET_IDLE = 8;
  localparam int BURST = 9;
  localparam int AFTER_BURST = 10;
  localparam int MIXED = 11;
  localparam int SETUP = 12;
  localparam int KINDS = 13;

  // RST_N and CSB high from time 0, as pulled up on a board: no edge until the first reset
  logic       RST_N = 1'b1;
  logic       CSB = 1'b1;
  logic       SCLK = 1'b0;
  logic       SDI = 1'bx;
  logic [3:0] GAIN;

  incus_cfg dut (
      .RST_N(RST_N),
      .CSB  (CSB),
      .SCLK (SCLK),
      .SDI  (SDI),
      .GAIN (GAIN)
  );

  integer seed = 20250611;
  int checks = 0;
  int frame_checks = 0;
  int change_checks = 0;
  int failures = 0;
  int cases[KINDS];
  int mixed_reset = 0;
  int mixed_eight = 0;

  function automatic string kind_name(input int kind);
    case (kind)
      DIRECTED:       return "directed frames, every GAIN value";
      ADDRESS:        return "frames to other addresses";
      RANDOM:         return "random eight-bit frames";
      SHORT:          return "short frames, 0 to 7 bits";
      LONG:           return "long frames, 9 to 16 bits";
      VERY_LONG:      return "very long frames, 24, 32 and 40 bits";
      CUT:            return "frames cut by CSB mid-word, and the frames after them";
      RESET_IN_FRAME: return "frames with a reset inside";
      RESET_IDLE:     return "resets between frames";
      BURST:          return "SCLK bursts while CSB is high";
      AFTER_BURST:    return "frames after a burst";
      MIXED:          return "mixed random frames";
      SETUP:          return "setting frames before a case";
      default:        return "unknown kind";
    endcase
  endfunction

  function automatic int unsigned pick(input int unsigned n);
    return $unsigned($random(seed)) % n;
  endfunction

  // frame-level model
  logic [3:0] model_gain;

  task automatic model_reset;
    model_gain = GAIN_RESET;
  endtask

  // bits: those clocked after CSB fell and after reset was last released (-1: reset held over
  // CSB rising)
  // last8: the last eight bits clocked, first one in bit 7
  task automatic model_frame(input int bits, input logic [7:0] last8);
    if (bits == 8 && last8[7:4] == 4'h0) model_gain = last8[3:0];
  endtask

  task automatic fail(input string what);
    failures++;
    if (failures <= SHOWN) $display("mismatch at %0d ns, %s", $time, what);
    if (failures == SHOWN) $display("further mismatches are counted, not printed");
  endtask

  task automatic compare(input int kind);
    checks++;
    frame_checks++;
    if (GAIN !== model_gain)
      fail($sformatf("%s: GAIN %b, model %b", kind_name(kind), GAIN, model_gain));
  endtask

  // GAIN may change only on CSB rising or on reset
  longint csb_rise = -1;
  longint reset_fall = -1;
  always @(posedge CSB) csb_rise = $time;
  always @(negedge RST_N) reset_fall = $time;
  always @(GAIN) begin
    checks++;
    change_checks++;
    if (!($time == csb_rise || $time == reset_fall || RST_N === 1'b0))
      fail($sformatf("GAIN changed to %b with neither CSB rising nor reset", GAIN));
  end

  // one frame: the low bits of word, most significant first; SDI changes on SCLK falling.
  // reset_at >= 0 pulls RST_N low in the low phase before bit reset_at (or after the last bit)
  // and holds it over reset_edges SCLK rising edges; held past the frame, it is released after
  // CSB rises. CSB then stays high for idle ns.
  task automatic send(input int kind, input logic [63:0] word, input int bits, input int reset_at,
                      input int reset_edges, input int idle);
    int received;
    cases[kind]++;
    CSB = 1'b0;
    for (int i = 0; i <= bits; i++) begin
      SDI = (i < bits) ? word[bits-1-i] : 1'bx;
      #10;
      if (i == reset_at) begin
        RST_N = 1'b0;
        model_reset();
      end
      #(HALF - 20);
      if (reset_at >= 0 && i == reset_at + reset_edges) RST_N = 1'b1;
      #10;
      if (i < bits) begin
        SCLK = 1'b1;
        #HALF;
        SCLK = 1'b0;
      end
    end
    CSB = 1'b1;
    SDI = 1'bx;
    if (reset_at < 0) received = bits;
    else if (reset_at + reset_edges <= bits) received = bits - reset_at - reset_edges;
    else received = -1;
    model_frame(received, word[7:0]);
    #10;
    if (RST_N === 1'b0) RST_N = 1'b1;
    #15;
    compare(kind);
    #(idle - 25);
  endtask

  task automatic frame(input int kind, input logic [63:0] word, input int bits);
    send(kind, word, bits, -1, 0, 2 * HALF);
  endtask

  task automatic write(input int kind, input logic [3:0] address, input logic [3:0] data);
    frame(kind, {56'd0, address, data}, 8);
  endtask

  // SCLK edges with SDI random, then SDI unknown
  task automatic idle_edges(input int edges);
    for (int i = 0; i < edges; i++) begin
      SDI = pick(2);
      #HALF;
      SCLK = 1'b1;
      #HALF;
      SCLK = 1'b0;
    end
    SDI = 1'bx;
  endtask

  // SCLK edges while CSB is high
  task automatic burst(input int edges);
    cases[BURST]++;
    idle_edges(edges);
    #HALF;
    compare(BURST);
  endtask

  // reset while CSB is high, with SCLK edges during it
  task automatic reset_idle(input int edges);
    cases[RESET_IDLE]++;
    #10;
    RST_N = 1'b0;
    model_reset();
    idle_edges(edges);
    #HALF;
    RST_N = 1'b1;
    #HALF;
    compare(RESET_IDLE);
  endtask

  // a value other than the one held and the reset value
  function automatic logic [3:0] other_value(input logic [3:0] held);
    logic [3:0] value;
    do value = pick(16); while (value == held || value == GAIN_RESET);
    return value;
  endfunction

  initial begin
    logic [63:0] word;
    logic [7:0] byte_value;
    int bits, reset_at, reset_edges;
    for (int k = 0; k < KINDS; k++) cases[k] = 0;

    // power-on reset
    #100;
    RST_N = 1'b0;
    model_reset();
    #(2 * HALF);
    RST_N = 1'b1;
    #(2 * HALF);
    compare(RESET_IDLE);

    // every gain value, up and down
    for (int v = 0; v < 16; v++) write(DIRECTED, 4'h0, v);
    for (int v = 15; v >= 0; v--) write(DIRECTED, 4'h0, v);

    // other addresses leave GAIN
    write(SETUP, 4'h0, 4'h5);
    for (int a = 1; a < 16; a++) for (int d = 0; d < 16; d++) write(ADDRESS, a, d);

    // random eight-bit frames, half of them to GAIN
    for (int n = 0; n < 3000; n++) write(RANDOM, pick(2) ? 4'h0 : pick(16), pick(16));

    // short frames: each of 1 to 7 bits follows a frame to another address that leaves {0, d}
    // in an eight-bit window, so a register that ignored the bit count would take d
    write(SETUP, 4'h0, 4'h3);
    for (int k = 0; k < 8; k++) begin
      for (int d = 0; d < 16; d++) begin
        byte_value = ({4'h0, 4'(d)} >> k) | ~(8'hff >> k);
        if (k == 0) byte_value = {4'hf, 4'(d)};
        frame(SETUP, {56'd0, byte_value}, 8);
        frame(SHORT, {60'd0, 4'(d)}, k);
      end
      for (int n = 0; n < 8; n++) frame(SHORT, {$random(seed), $random(seed)}, k);
    end

    // long frames: GAIN's address and a new value first, or last
    write(SETUP, 4'h0, 4'h6);
    for (int n = 9; n <= 16; n++) begin
      for (int d = 0; d < 16; d++) begin
        frame(LONG, ({64{1'b1}} << 8) | {60'd0, 4'(d)}, n);
        frame(LONG, ({60'd0, 4'(d)} << (n - 8)) | ((64'd1 << (n - 8)) - 1), n);
      end
    end
    // past the bit counter's width
    for (int j = 0; j < 3; j++) begin
      bits = 24 + 8 * j;
      for (int d = 0; d < 16; d++) begin
        frame(VERY_LONG, ({64{1'b1}} << 8) | {60'd0, 4'(d)}, bits);
        frame(VERY_LONG, ({60'd0, 4'(d)} << (bits - 8)) | ((64'd1 << (bits - 8)) - 1), bits);
      end
    end

    // CSB high for half a period mid-word: a partial frame then a whole one; then a frame split
    // in two
    for (int k = 1; k < 8; k++) begin
      for (int d = 0; d < 16; d++) begin
        send(CUT, {$random(seed), $random(seed)}, k, -1, 0, HALF);
        write(CUT, 4'h0, d);
        byte_value = {4'h0, 4'(d) ^ 4'b1010};
        send(CUT, {56'd0, byte_value} >> (8 - k), k, -1, 0, HALF);
        frame(CUT, {56'd0, byte_value}, 8 - k);
      end
    end

    // reset inside a frame: before bit reset_at, held over reset_edges SCLK edges; an eight-bit
    // frame, then a frame with eight bits after the reset
    for (reset_at = 0; reset_at <= 8; reset_at++) begin
      for (reset_edges = 0; reset_edges <= 2; reset_edges++) begin
        for (int n = 0; n < 4; n++) begin
          write(SETUP, 4'h0, other_value(model_gain));
          word = {56'd0, 4'h0, other_value(model_gain)};
          send(RESET_IN_FRAME, word, 8, reset_at, reset_edges, 2 * HALF);
          write(SETUP, 4'h0, other_value(model_gain));
          bits = reset_at + reset_edges + 8;
          word = {$random(seed), $random(seed)};
          word[7:0] = {4'h0, other_value(model_gain)};
          send(RESET_IN_FRAME, word, bits, reset_at, reset_edges, 2 * HALF);
        end
      end
    end

    // reset between frames, with SCLK edges during it
    for (int edges = 0; edges < 4; edges++) begin
      for (int n = 0; n < 8; n++) begin
        write(SETUP, 4'h0, other_value(model_gain));
        reset_idle(edges);
        write(SETUP, 4'h0, other_value(model_gain));
      end
    end

    // SCLK edges while CSB is high: a whole frame after them is taken, the rest of one is not
    for (int edges = 1; edges <= 16; edges++) begin
      for (int n = 0; n < 4; n++) begin
        burst(edges);
        write(AFTER_BURST, 4'h0, other_value(model_gain));
        if (edges < 8) begin
          burst(edges);
          frame(AFTER_BURST, {60'd0, other_value(model_gain)}, 8 - edges);
        end
      end
    end

    // mixed: random lengths, resets, bursts and gaps
    for (int n = 0; n < 2000; n++) begin
      if (pick(16) == 0) burst(pick(6) + 1);
      if (pick(32) == 0) reset_idle(pick(3));
      bits = pick(3) == 0 ? 8 : pick(17);
      word = {$random(seed), $random(seed)};
      if (pick(2)) word[(bits > 8 ? bits - 1 : 7)-:4] = 4'h0;
      if (pick(2)) word[7:4] = 4'h0;
      if (bits == 8) mixed_eight++;
      if (pick(16) == 0) begin
        reset_at = pick(bits + 1);
        reset_edges = pick(3);
        mixed_reset++;
      end else begin
        reset_at = -1;
        reset_edges = 0;
      end
      send(MIXED, word, bits, reset_at, reset_edges, pick(2) ? HALF : 2 * HALF);
    end

    #(4 * HALF);
    $display("checks made: %0d (after a frame, a burst or a reset: %0d; on a change of GAIN: %0d)",
             checks, frame_checks, change_checks);
    for (int k = 0; k < KINDS; k++) $display("%s: %0d", kind_name(k), cases[k]);
    $display("of the mixed frames, eight bits long: %0d, with a reset inside: %0d", mixed_eight,
             mixed_reset);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
