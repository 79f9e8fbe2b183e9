// SAR sequencer
`timescale 1ns / 1ps

module sar_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [1:0]  mode,
    input  logic        cmp,
    output logic [15:0] track,
    output logic        share,
    output logic        eq,
    output logic        cmp_clk,
    output logic [7:1]  dac_pa,
    output logic [7:1]  dac_pb,
    output logic [7:1]  dac_na,
    output logic [7:1]  dac_nb,
    output logic        dac_p0,
    output logic        dac_n0,
    output logic [8:0]  code,
    output logic        valid
);

  // Tap of every bank, bank 0 first. A bank stops tracking at the rising
  // edge that ends the cycle of its tap. The tables follow the placement of
  // the drawn core (layout/cdac_core.py --tables), so that every tap of more
  // than one bank sits on the array's centroid.
  localparam logic [63:0] TAPS_NO_FILTER = {
      4'd0, 4'd0, 4'd0, 4'd0, 4'd0, 4'd0, 4'd0, 4'd0,
      4'd0, 4'd0, 4'd0, 4'd0, 4'd0, 4'd0, 4'd0, 4'd0};
  localparam logic [63:0] TAPS_FOUR = {
      4'd0, 4'd0, 4'd1, 4'd0, 4'd1, 4'd1, 4'd1, 4'd2,
      4'd3, 4'd3, 4'd3, 4'd0, 4'd2, 4'd2, 4'd3, 4'd2};
  localparam logic [63:0] TAPS_FILTER_A = {
      4'd3, 4'd3, 4'd2, 4'd0, 4'd5, 4'd5, 4'd9, 4'd1,
      4'd6, 4'd6, 4'd4, 4'd11, 4'd8, 4'd8, 4'd7, 4'd10};
  localparam logic [63:0] TAPS_FILTER_B = {
      4'd0, 4'd0, 4'd4, 4'd2, 4'd11, 4'd11, 4'd7, 4'd3,
      4'd11, 4'd11, 4'd5, 4'd9, 4'd0, 4'd0, 4'd6, 4'd8};

  function automatic logic [3:0] bank_tap(input logic [1:0] selected, input int bank);
    logic [63:0] table_row;
    case (selected)
      2'd0:    table_row = TAPS_NO_FILTER;
      2'd1:    table_row = TAPS_FOUR;
      2'd2:    table_row = TAPS_FILTER_A;
      default: table_row = TAPS_FILTER_B;
    endcase
    return table_row[4 * (15 - bank) +: 4];
  endfunction

  function automatic logic [4:0] tap_count(input logic [1:0] selected);
    case (selected)
      2'd0:    return 5'd1;
      2'd1:    return 5'd4;
      default: return 5'd12;
    endcase
  endfunction

  logic       running;
  logic [4:0] cycle;
  logic [1:0] active_mode;
  logic [8:1] decisions;
  logic       share_early;
  logic       share_late;
  logic       cmp_enable;

  logic [4:0] taps;
  logic       last_cycle;
  logic       start;
  logic       deciding;
  logic [3:0] decided_bit;

  // Find the cycle that this edge ends
  assign taps        = tap_count(active_mode);
  assign last_cycle  = cycle == taps + 5'd11;
  assign deciding    = running && cycle > taps && cycle <= taps + 5'd9;
  assign decided_bit = 4'(taps + 5'd9 - cycle);

  // Start a conversion. en is looked at only here, so a conversion in
  // progress always finishes when en falls.
  assign start = en && (!running || last_cycle);

  // Sampling, share and comparator phases
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running     <= 1'b0;
      cycle       <= 5'd0;
      active_mode <= 2'd0;
      track       <= '0;
      eq          <= 1'b1;
      share_early <= 1'b0;
      cmp_enable  <= 1'b0;
    end else if (start) begin
      running     <= 1'b1;
      cycle       <= 5'd0;
      active_mode <= mode;
      track       <= '1;
    end else if (running) begin
      running <= !last_cycle;
      cycle   <= cycle + 5'd1;

      // Open the banks of the tap that ends here
      for (int bank = 0; bank < 16; bank++)
        if (cycle == 5'(bank_tap(active_mode, bank)))
          track[bank] <= 1'b0;

      // Open eq as the last tap opens, then run the search phases
      if (cycle == taps - 5'd1)
        {eq, share_early} <= 2'b01;
      if (cycle == taps)
        cmp_enable <= 1'b1;
      if (cycle == taps + 5'd9)
        {share_early, cmp_enable} <= 2'b00;
      if (cycle == taps + 5'd10)
        eq <= 1'b1;
    end
  end

  // Close share half a cycle late, after the last tap and eq have opened
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      share_late <= 1'b0;
    else
      share_late <= share_early;
  end

  assign share = share_early && share_late;

  // Gate the comparator clock. cmp_enable changes only at the rising edge,
  // while the inverted clock is already low, so cmp_clk cannot glitch.
  assign cmp_clk = cmp_enable && !clk;

  // Split-monotonic search and result
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      decisions <= '0;
      dac_pa    <= '1;
      dac_pb    <= '0;
      dac_na    <= '1;
      dac_nb    <= '0;
      dac_p0    <= 1'b0;
      dac_n0    <= 1'b0;
      code      <= '0;
      valid     <= 1'b0;
    end else begin
      valid <= 1'b0;

      // Reset the bottom plates, or switch the next lower bit after a decision
      if (running && cycle == taps + 5'd10) begin
        dac_pa <= '1;
        dac_pb <= '0;
        dac_na <= '1;
        dac_nb <= '0;
        dac_p0 <= 1'b0;
        dac_n0 <= 1'b0;
      end else if (deciding) begin
        if (decided_bit >= 4'd2) begin
          if (cmp) begin
            dac_pa[decided_bit - 4'd1] <= 1'b0;
            dac_nb[decided_bit - 4'd1] <= 1'b1;
          end else begin
            dac_na[decided_bit - 4'd1] <= 1'b0;
            dac_pb[decided_bit - 4'd1] <= 1'b1;
          end
        end else if (decided_bit == 4'd1) begin
          if (cmp)
            dac_n0 <= 1'b1;
          else
            dac_p0 <= 1'b1;
        end
      end

      // Store the decision, and register the code after the last one
      if (deciding && decided_bit != 4'd0)
        decisions[decided_bit] <= cmp;

      if (deciding && decided_bit == 4'd0) begin
        code  <= {decisions, cmp};
        valid <= 1'b1;
      end
    end
  end

endmodule
