// Sequencer reset test
`timescale 1ns / 1ps

module sequencer_reset;

  localparam real PERIOD_NS = 250.0;
  localparam int RESET_CYCLES = 3;

  // Long enough for a whole 12-tap conversion and the start of the next
  localparam int RUN_CYCLES = 30;

  logic        clk;
  logic        rst_n;
  logic        en;
  logic [1:0]  mode;
  logic        cmp;
  logic [15:0] track;
  logic        share;
  logic        eq;
  logic        cmp_clk;
  logic [7:1]  dac_pa;
  logic [7:1]  dac_pb;
  logic [7:1]  dac_na;
  logic [7:1]  dac_nb;
  logic        dac_p0;
  logic        dac_n0;
  logic [8:0]  code;
  logic        valid;

  sar_sequencer sequencer (
      .clk(clk), .rst_n(rst_n), .en(en), .mode(mode), .cmp(cmp),
      .track(track), .share(share), .eq(eq), .cmp_clk(cmp_clk),
      .dac_pa(dac_pa), .dac_pb(dac_pb), .dac_na(dac_na), .dac_nb(dac_nb),
      .dac_p0(dac_p0), .dac_n0(dac_n0), .code(code), .valid(valid));

  // Every output bit, 59 in all
  wire [58:0] outputs = {track, share, eq, cmp_clk, dac_pa, dac_pb, dac_na, dac_nb,
                         dac_p0, dac_n0, code, valid};

  function automatic int unknown_bits();
    int count = 0;
    for (int index = 0; index < $bits(outputs); index++)
      count += outputs[index] !== 1'b0 && outputs[index] !== 1'b1;
    return count;
  endfunction

  // Drive the inputs from time zero, the clock with them
  initial begin
    clk = 1'b0;
    rst_n = 1'b1;
    en = 1'b1;
    mode = 2'd3;
    cmp = 1'b0;
    forever #(PERIOD_NS / 2.0) clk = ~clk;
  end

  // Alternate the comparator's decisions
  always @(negedge clk)
    cmp <= ~cmp;

  int in_reset;
  int worst_after = 0;
  int unknown;

  initial begin
    // Assert reset after time zero, so that the edge is seen
    #10 rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk);
    #60;
    in_reset = unknown_bits();
    $display("in reset: %0d of %0d output bits unknown", in_reset, $bits(outputs));

    rst_n = 1'b1;
    repeat (RUN_CYCLES) begin
      @(posedge clk);
      #60;
      unknown = unknown_bits();
      if (unknown > worst_after)
        worst_after = unknown;
      #130;
      unknown = unknown_bits();
      if (unknown > worst_after)
        worst_after = unknown;
    end
    $display("after release: %0d of %0d output bits unknown in the worst half cycle of %0d cycles",
             worst_after, $bits(outputs), RUN_CYCLES);
    $display("unknown_outputs = %0d", in_reset + worst_after);
    $finish(0);
  end

endmodule
