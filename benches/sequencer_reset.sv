// Sequencer reset test
`timescale 1ns / 1ps

module sequencer_reset;

  localparam real HalfPeriod = 50.0;
  localparam int RunningCycles = 8;

  logic       tck;
  logic       trst_n;
  logic       tstart;
  logic       ten;
  logic [1:0] code;
  logic       tstrobe;

  int unknown_outputs = 0;

  sequencer dut (
      .tck(tck),
      .trst_n(trst_n),
      .tstart(tstart),
      .ten(ten),
      .code(code),
      .tstrobe(tstrobe)
  );

  // count unknown output bits
  function automatic int unknown_bits();
    logic [3:0] outputs;
    int count = 0;
    outputs = {ten, code, tstrobe};
    for (int i = 0; i < 4; i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
    end
    return count;
  endfunction

  // add one sample to the count
  task automatic check(input string label);
    int count;
    count = unknown_bits();
    unknown_outputs += count;
    $display("seq_reset: %t, %s: ten %b, code %b, tstrobe %b, %0d unknown", $time, label, ten,
             code, tstrobe, count);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // leave every input unknown
    tck    = 1'bx;
    trst_n = 1'bx;
    tstart = 1'bx;
    #(2 * HalfPeriod);

    // assert reset, clock and start still unknown
    trst_n = 1'b0;
    #(2 * HalfPeriod);
    check("reset held, tck and tstart unknown");

    // start the clock under reset
    tstart = 1'b0;
    tck    = 1'b0;
    repeat (2) begin
      #HalfPeriod tck = 1'b1;
      #HalfPeriod tck = 1'b0;
    end
    check("reset held, tck running");

    // Release reset midway through the low phase, clear of the rising edge.
    #(HalfPeriod / 2) trst_n = 1'b1;
    #(HalfPeriod / 2);
    for (int cycle = 1; cycle <= RunningCycles; cycle++) begin
      #HalfPeriod tck = 1'b1;
      #HalfPeriod tck = 1'b0;
      check($sformatf("released, cycle %0d", cycle));
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
