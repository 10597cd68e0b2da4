// Production test sequencer
`timescale 1ns / 1ps

module sequencer (
    input  logic       tck,
    input  logic       trst_n,
    input  logic       tstart,
    output logic       ten,
    output logic [1:0] code,
    output logic       tstrobe
);

  logic       start_seen;
  logic [2:0] count;

  // edge detect on the start pin
  always_ff @(posedge tck or negedge trst_n) begin
    if (!trst_n) start_seen <= 1'b0;
    else start_seen <= tstart;
  end

  // level stepping
  always_ff @(posedge tck or negedge trst_n) begin
    if (!trst_n) begin
      ten   <= 1'b0;
      code  <= 2'd0;
      count <= 3'd0;
    end else if (!ten) begin
      if (tstart && !start_seen) begin
        ten   <= 1'b1;
        code  <= 2'd0;
        count <= 3'd0;
      end
    end else begin
      count <= count + 3'd1;
      if (count == 3'd7) begin
        code <= code + 2'd1;
        if (code == 2'd3) ten <= 1'b0;
      end
    end
  end

  // strobe in the last cycle of a level
  assign tstrobe = ten && (count == 3'd7);

endmodule
