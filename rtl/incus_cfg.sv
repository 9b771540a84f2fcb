`timescale 1ns / 1ps

module incus_cfg #(
    parameter logic [3:0] GAIN_RESET = 4'd9
) (
    input  logic       RST_N,
    input  logic       CSB,
    input  logic       SCLK,
    input  logic       SDI,
    output logic [3:0] GAIN
);

  localparam logic [3:0] ADDR_GAIN = 4'h0;

  logic [7:0] shift;
  logic [3:0] count;
  logic [3:0] bits;
  logic       fresh;
  logic       full;

  // bits before this edge: none after a reset
  assign bits = fresh ? 4'd0 : count;

  // CSB high clears the count asynchronously. Reset restarts it through fresh instead: a clear
  // on RST_N & ~CSB makes no edge for a reset taken while CSB is high, and the count stays unknown
  always_ff @(posedge SCLK or posedge CSB) begin
    if (CSB) count <= 4'd0;
    else if (bits != 4'd9) count <= bits + 4'd1;
  end

  // shift register, the exactly-eight flag and the reset marker, all in the SCLK domain
  always_ff @(posedge SCLK or negedge RST_N) begin
    if (!RST_N) begin
      shift <= 8'h00;
      full  <= 1'b0;
      fresh <= 1'b1;
    end else if (!CSB) begin
      shift <= {shift[6:0], SDI};
      full  <= (bits == 4'd7);
      fresh <= 1'b0;
    end
  end

  // apply on CSB rising
  always_ff @(posedge CSB or negedge RST_N) begin
    if (!RST_N) GAIN <= GAIN_RESET;
    else if (full && shift[7:4] == ADDR_GAIN) GAIN <= shift[3:0];
  end

endmodule
