// Sequencer testbench
`timescale 1ns / 1ps

module sequencer_bench;

  localparam real PERIOD_NS = 250.0;
  localparam real LSB_V = 1.8 / 512.0;
  localparam real PI = 3.14159265358979323846;

  // Codes within this fraction of an LSB of a transition may take either side
  localparam real TRANSITION_BAND_LSB = 0.01;
  localparam real HELD_TOLERANCE_V = 1e-6;
  localparam real TONE_TOLERANCE_V = 0.05 * LSB_V;

  localparam int SEED = 7;
  localparam int DC_CONVERSIONS = 40;
  localparam int TONE_CONVERSIONS = 20;
  localparam int MIXED_CONVERSIONS = 80;
  localparam int RESET_HOLD_CYCLES = 2;

  // Every wait gives up after this many cycles, twice the longest conversion
  localparam int WAIT_LIMIT = 48;

  // Banks per tap, five bits a tap, tap 0 leftmost
  localparam logic [59:0] WEIGHTS_NO_FILTER = {5'd16, 5'd0, 5'd0, 5'd0, 5'd0, 5'd0,
                                               5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd0};
  localparam logic [59:0] WEIGHTS_FOUR = {5'd4, 5'd4, 5'd4, 5'd4, 5'd0, 5'd0,
                                          5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd0};
  localparam logic [59:0] WEIGHTS_FILTER_A = {5'd1, 5'd1, 5'd1, 5'd2, 5'd1, 5'd2,
                                              5'd2, 5'd1, 5'd2, 5'd1, 5'd1, 5'd1};
  localparam logic [59:0] WEIGHTS_FILTER_B = {5'd4, 5'd0, 5'd1, 5'd1, 5'd1, 5'd1,
                                              5'd1, 5'd1, 5'd1, 5'd1, 5'd0, 5'd4};

  function automatic int tap_count(input int selected);
    return selected == 0 ? 1 : selected == 1 ? 4 : 12;
  endfunction

  function automatic int tap_weight(input int selected, input int tap);
    logic [59:0] row;
    case (selected)
      0:       row = WEIGHTS_NO_FILTER;
      1:       row = WEIGHTS_FOUR;
      2:       row = WEIGHTS_FILTER_A;
      default: row = WEIGHTS_FILTER_B;
    endcase
    return row[5 * (11 - tap) +: 5];
  endfunction

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        en = 1'b0;
  logic [1:0]  mode = 2'd0;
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

  sar_adc_model adc (
      .track(track), .share(share), .eq(eq), .cmp_clk(cmp_clk),
      .dac_pa(dac_pa), .dac_pb(dac_pb), .dac_na(dac_na), .dac_nb(dac_nb),
      .dac_p0(dac_p0), .dac_n0(dac_n0), .cmp(cmp));

  always #(PERIOD_NS / 2.0) clk = ~clk;

  int failures = 0;
  int checks = 0;

  task automatic fail(input string reason);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, reason);
  endtask

  // ---------------------------------------------------------------------------
  // Expected tap of every bank

  logic [3:0] tap_table [0:63];

  logic [15:0] tracking [0:3][0:23];   // banks that track in each cycle

  function automatic int bank_tap(input int selected, input int bank);
    return tap_table[16 * selected + bank];
  endfunction

  task automatic read_taps();
    string path;
    int count;
    if (!$value$plusargs("taps=%s", path))
      $fatal(1, "no +taps file given");
    $readmemh(path, tap_table);
    for (int entry = 0; entry < 64; entry++)
      if ($isunknown(tap_table[entry]))
        $fatal(1, "tap file %s has no entry %0d", path, entry);

    for (int selected = 0; selected < 4; selected++)
      for (int step = 0; step < 24; step++)
        for (int bank = 0; bank < 16; bank++)
          tracking[selected][step][bank] = step <= bank_tap(selected, bank);

    // Check the bank count of every tap against the filter weights
    for (int selected = 0; selected < 4; selected++) begin
      for (int tap = 0; tap < 12; tap++) begin
        count = 0;
        for (int bank = 0; bank < 16; bank++)
          count += bank_tap(selected, bank) == tap;
        checks++;
        if (count != tap_weight(selected, tap))
          fail($sformatf("mode %0d tap %0d holds %0d banks in the tap table, not %0d",
                         selected, tap, count, tap_weight(selected, tap)));
      end
    end
  endtask

  // ---------------------------------------------------------------------------
  // Expected state, advanced at every rising edge

  int         cycle = -1;          // cycle of the conversion, -1 when idle
  int         active_mode = 0;
  int         taps = 1;
  logic [8:0] decided = '0;        // decisions so far, by bit
  logic [8:0] expected_code = '0;
  bit         back_to_back = 1'b0;
  int         conversions = 0;
  string      conversion_note = "";

  // input given to the model, and the input of the conversion in progress
  real applied_dc_v = 0.0;
  real applied_amplitude_v = 0.0;
  real applied_frequency_hz = 0.0;
  real applied_phase_rad = 0.0;
  real dc_v = 0.0;
  real amplitude_v = 0.0;
  real frequency_hz = 0.0;
  real phase_rad = 0.0;

  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      if (cycle == taps + 9)
        expected_code = decided;
      back_to_back = 1'b0;
      if (en === 1'b1 && (cycle < 0 || cycle == taps + 11)) begin
        back_to_back = cycle >= 0;
        cycle = 0;
        active_mode = mode;
        taps = tap_count(active_mode);
        dc_v = applied_dc_v;
        amplitude_v = applied_amplitude_v;
        frequency_hz = applied_frequency_hz;
        phase_rad = applied_phase_rad;
        conversions++;
      end else if (cycle == taps + 11)
        cycle = -1;
      else if (cycle >= 0)
        cycle++;
    end
  end

  always @(negedge rst_n) begin
    cycle = -1;
    expected_code = '0;
    back_to_back = 1'b0;
    #1 check_outputs("1 ns after reset is asserted");
  end

  // Compare every output with the timing of a conversion
  task automatic expect_value(input string instant, input string name,
                              input logic [15:0] got, input logic [15:0] wanted);
    checks++;
    if (got !== wanted) begin
      if (cycle < 0)
        fail($sformatf("idle, %s: %s is 'h%0h, expected 'h%0h", instant, name, got, wanted));
      else
        fail($sformatf("mode %0d cycle %0d, %s: %s is 'h%0h, expected 'h%0h", active_mode, cycle,
                       instant, name, got, wanted));
    end
  endtask

  task automatic check_outputs(input string instant);
    logic [15:0] want_track;
    logic        want_share;
    logic        want_eq;
    logic        want_cmp_clk;
    logic        want_valid;
    logic [7:1]  want_pa;
    logic [7:1]  want_pb;
    logic [7:1]  want_na;
    logic [7:1]  want_nb;
    logic        want_p0;
    logic        want_n0;
    logic        low;
    int          bit_index;

    low = clk === 1'b0;

    // Idle and reset levels
    want_track = '0;
    want_share = 1'b0;
    want_eq = 1'b1;
    want_cmp_clk = 1'b0;
    want_valid = 1'b0;
    want_pa = '1;
    want_pb = '0;
    want_na = '1;
    want_nb = '0;
    want_p0 = 1'b0;
    want_n0 = 1'b0;

    if (cycle >= 0) begin
      want_track = tracking[active_mode][cycle];
      want_eq = cycle < taps || cycle == taps + 11;
      want_share = (cycle == taps && low) || (cycle > taps && cycle < taps + 10);
      want_cmp_clk = low && cycle > taps && cycle <= taps + 9;
      want_valid = cycle == taps + 10;

      // Switch one bit for each decision up to bit 1
      if (cycle <= taps + 10)
        for (int decision_cycle = taps + 1; decision_cycle < cycle && decision_cycle <= taps + 8;
             decision_cycle++) begin
          bit_index = taps + 9 - decision_cycle;
          if (bit_index >= 2) begin
            if (decided[bit_index]) begin
              want_pa[bit_index - 1] = 1'b0;
              want_nb[bit_index - 1] = 1'b1;
            end else begin
              want_na[bit_index - 1] = 1'b0;
              want_pb[bit_index - 1] = 1'b1;
            end
          end else if (decided[bit_index])
            want_n0 = 1'b1;
          else
            want_p0 = 1'b1;
        end
    end

    // Name the outputs only when one differs, because this runs four times a cycle
    checks += 12;
    if ({track, share, eq, cmp_clk, dac_pa, dac_pb, dac_na, dac_nb, dac_p0, dac_n0, code, valid}
        === {want_track, want_share, want_eq, want_cmp_clk, want_pa, want_pb, want_na, want_nb,
             want_p0, want_n0, expected_code, want_valid})
      return;
    checks -= 12;
    expect_value(instant, "track", track, want_track);
    expect_value(instant, "share", share, want_share);
    expect_value(instant, "eq", eq, want_eq);
    expect_value(instant, "cmp_clk", cmp_clk, want_cmp_clk);
    expect_value(instant, "dac_pa", dac_pa, want_pa);
    expect_value(instant, "dac_pb", dac_pb, want_pb);
    expect_value(instant, "dac_na", dac_na, want_na);
    expect_value(instant, "dac_nb", dac_nb, want_nb);
    expect_value(instant, "dac_p0", dac_p0, want_p0);
    expect_value(instant, "dac_n0", dac_n0, want_n0);
    expect_value(instant, "code", code, expected_code);
    expect_value(instant, "valid", valid, want_valid);
  endtask

  // Sample just after and just before every clock edge
  always @(posedge clk) begin
    #1 check_outputs("1 ns after the rising edge");
    #123 check_outputs("1 ns before the falling edge");
  end

  always @(negedge clk) begin
    #1 check_outputs("1 ns after the falling edge");
    #122;
    if (cycle > taps && cycle <= taps + 9) begin
      checks++;
      if ($isunknown(cmp))
        fail($sformatf("mode %0d cycle %0d: the comparator output is unknown", active_mode, cycle));
      decided[taps + 9 - cycle] = cmp;
    end
    #1 check_outputs("1 ns before the rising edge");
  end

  // ---------------------------------------------------------------------------
  // Conversion length and decision count, from the outputs alone

  real started_ns = -1.0;
  int  previous_taps = 0;
  int  pulses = 0;

  always @(track)
    if (track === 16'hffff) begin
      if (back_to_back) begin
        checks++;
        if ($realtime - started_ns != (previous_taps + 12) * PERIOD_NS)
          fail($sformatf("back-to-back conversions start %0.1f ns apart, not %0d cycles",
                         $realtime - started_ns, previous_taps + 12));
      end
      started_ns = $realtime;
      previous_taps = taps;
      pulses = 0;
    end

  always @(negedge rst_n)
    started_ns = -1.0;

  // Note when each bank stops tracking
  real         held_ns [0:15];
  logic [15:0] last_track = '0;

  always @(track) begin
    for (int bank = 0; bank < 16; bank++)
      if (last_track[bank] === 1'b1 && track[bank] === 1'b0)
        held_ns[bank] = $realtime;
    last_track = track;
  end

  // Average the input over the banks' hold instants, as equal banks share it
  function automatic real filtered_input();
    real sum = 0.0;
    for (int bank = 0; bank < 16; bank++)
      sum += dc_v + amplitude_v * $sin(2.0 * PI * frequency_hz * 1e-9 * held_ns[bank] + phase_rad);
    return sum / 16.0;
  endfunction

  always @(posedge cmp_clk)
    pulses++;

  // Check the code against the model when it is registered
  always @(posedge valid) begin
    int  wanted;
    int  other;
    real level;
    real rise_ns;
    rise_ns = $realtime;
    #0.5;
    checks++;
    if (started_ns < 0.0)
      fail("valid rises with no conversion started");
    else if (rise_ns - started_ns != (taps + 10) * PERIOD_NS)
      fail($sformatf("mode %0d%s: valid rises %0.1f ns after the start, not %0d cycles",
                     active_mode, conversion_note, rise_ns - started_ns, taps + 10));
    checks++;
    if (pulses != 9)
      fail($sformatf("mode %0d%s: %0d comparator clocks in the conversion, not 9", active_mode,
                     conversion_note, pulses));

    level = adc.held_v / LSB_V;
    wanted = $rtoi($floor(level)) + 256;
    other = wanted;
    if (level - $floor(level) < TRANSITION_BAND_LSB)
      other = wanted - 1;
    else if ($ceil(level) - level < TRANSITION_BAND_LSB)
      other = wanted + 1;
    wanted = wanted < 0 ? 0 : wanted > 511 ? 511 : wanted;
    other = other < 0 ? 0 : other > 511 ? 511 : other;
    checks++;
    if (code !== wanted && code !== other)
      fail($sformatf("mode %0d%s: code %0d for a held value of %0.6f V, expected %0d",
                     active_mode, conversion_note, code, adc.held_v, wanted));
    checks++;
    if (amplitude_v == 0.0) begin
      if (adc.held_v - dc_v > HELD_TOLERANCE_V || dc_v - adc.held_v > HELD_TOLERANCE_V)
        fail($sformatf("mode %0d%s: the model holds %0.6f V of a %0.6f V input", active_mode,
                       conversion_note, adc.held_v, dc_v));
    end else if (adc.held_v - filtered_input() > TONE_TOLERANCE_V
                 || filtered_input() - adc.held_v > TONE_TOLERANCE_V)
      fail($sformatf("mode %0d%s: the model holds %0.6f V of a tone whose samples average %0.6f V",
                     active_mode, conversion_note, adc.held_v, filtered_input()));

    // Set the input of the next conversion, two cycles before it samples
    apply_input();
  end

  // ---------------------------------------------------------------------------
  // Stimulus

  int  seed = SEED;
  bit  tones = 1'b0;

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) / 4294967295.0);
  endfunction

  // Draw a DC level over the full scale and past it, or a tone up to twice
  // the sample rate of the 12-tap modes. Call it only while no bank samples.
  task automatic apply_input();
    if (tones) begin
      applied_dc_v = uniform(-0.1, 0.1);
      applied_amplitude_v = uniform(0.05, 0.8);
      applied_frequency_hz = uniform(1e3, 333e3);
      applied_phase_rad = uniform(0.0, 2.0 * PI);
    end else begin
      applied_dc_v = uniform(-0.95, 0.95);
      applied_amplitude_v = 0.0;
      applied_frequency_hz = 0.0;
      applied_phase_rad = 0.0;
    end
    adc.set_input(applied_dc_v, applied_amplitude_v, applied_frequency_hz, applied_phase_rad);
  endtask

  // Name a half cycle. A conditional of two string literals would pad the shorter.
  function automatic string phase_name(input bit low);
    string name;
    if (low)
      name = "low";
    else
      name = "high";
    return name;
  endfunction

  // Step to 1 ns after the next rising edge
  task automatic to_edge();
    @(posedge clk);
    #1;
  endtask

  // Move on to the middle of the high or low half of the cycle
  task automatic to_phase(input bit low);
    #(low ? 189.0 : 59.0);
  endtask

  task automatic wait_idle(input string section);
    int count = 0;
    while (cycle >= 0 && count < WAIT_LIMIT) begin
      to_edge();
      count++;
    end
    if (cycle >= 0)
      fail($sformatf("%s: the conversion does not end", section));
  endtask

  task automatic wait_conversions(input int count, input string section);
    int target;
    int waited = 0;
    target = conversions + count;
    while ((conversions < target || cycle < taps + 10) && waited < count * WAIT_LIMIT) begin
      to_edge();
      waited++;
    end
    if (conversions < target)
      fail($sformatf("%s: %0d of %0d conversions started", section,
                     count - (target - conversions), count));
  endtask

  task automatic wait_cycle(input int wanted_cycle, input string section);
    int waited = 0;
    while (cycle != wanted_cycle && waited < WAIT_LIMIT) begin
      to_edge();
      waited++;
    end
    if (cycle != wanted_cycle)
      fail($sformatf("%s: cycle %0d never comes", section, wanted_cycle));
  endtask

  // Convert a run of inputs back to back in one mode, then stop
  task automatic convert_run(input int selected, input int count, input bit tone_input);
    string section;
    section = $sformatf("mode %0d DC levels", selected);
    if (tone_input)
      section = $sformatf("mode %0d tones", selected);
    tones = tone_input;
    wait_idle(section);
    apply_input();
    to_phase(1'b0);
    mode = selected;
    en = 1'b1;
    wait_conversions(count, section);
    to_phase(1'b0);
    en = 1'b0;
    wait_idle(section);
    $display("%s: %0d conversions, %0d failures so far", section, count, failures);
  endtask

  // Change mode at random instants, en held high
  task automatic mode_changes(input int count);
    int changes = 0;
    tones = 1'b0;
    wait_idle("mode changes");
    apply_input();
    to_phase(1'b0);
    en = 1'b1;
    repeat (count) begin
      repeat ($unsigned($random(seed)) % 24 + 1) to_edge();
      to_phase($random(seed) & 1);
      mode = $random(seed);
      tones = $random(seed) & 1;
      changes++;
    end
    to_phase(1'b0);
    en = 1'b0;
    wait_idle("mode changes");
    $display("mode changes: %0d changes at random cycles, %0d failures so far", changes, failures);
  endtask

  // Drop en in every cycle of a conversion, which must still finish
  task automatic enable_falls(input int selected);
    int started;
    tones = 1'b0;
    for (int stop = 0; stop < tap_count(selected) + 12; stop++) begin
      wait_idle("en falls");
      to_phase(1'b0);
      mode = selected;
      en = 1'b1;
      wait_cycle(stop, "en falls");
      to_phase(1'b1);
      en = 1'b0;
      started = conversions;
      wait_idle("en falls");
      repeat (2) to_edge();
      checks++;
      if (conversions != started || valid !== 1'b0 || cycle >= 0)
        fail($sformatf("mode %0d: a conversion starts after en falls in cycle %0d", selected, stop));
    end
    $display("mode %0d en falls: %0d cycles, %0d failures so far", selected, tap_count(selected) + 12,
             failures);
  endtask

  // Assert reset in each half of every cycle, then convert once
  task automatic reset_everywhere(input int selected);
    int cases = 0;
    tones = 1'b0;
    for (int state = 0; state < tap_count(selected) + 12; state++)
      for (int low = 0; low < 2; low++) begin
        wait_idle("reset");
        to_phase(1'b0);
        mode = selected;
        en = 1'b1;
        wait_cycle(state, "reset");
        to_phase(low);
        rst_n = 1'b0;
        mode = 3 - selected;
        repeat (RESET_HOLD_CYCLES) to_edge();
        to_phase(1'b0);
        mode = selected;
        rst_n = 1'b1;
        conversion_note = $sformatf(" after reset in cycle %0d, clock %s", state, phase_name(low));
        wait_conversions(1, "reset");
        to_phase(1'b0);
        en = 1'b0;
        wait_idle("reset");
        conversion_note = "";
        cases++;
      end
    $display("mode %0d reset: %0d reset instants, each followed by a conversion, %0d failures so far",
             selected, cases, failures);
  endtask

  initial begin
    string parameters;

    if (!$value$plusargs("parameters=%s", parameters))
      $fatal(1, "no +parameters file given");
    read_taps();
    $display("tap table read, %0d failures so far", failures);
    adc.load_parameters(parameters);
    adc.set_input(0.0, 0.0, 0.0, 0.0);

    // Reset after time zero, which Icarus needs for the first edge
    #40 rst_n = 1'b0;
    #300 rst_n = 1'b1;

    for (int selected = 0; selected < 4; selected++) begin
      convert_run(selected, DC_CONVERSIONS, 1'b0);
      convert_run(selected, TONE_CONVERSIONS, 1'b1);
    end
    mode_changes(MIXED_CONVERSIONS);
    for (int selected = 0; selected < 4; selected++)
      enable_falls(selected);
    for (int selected = 0; selected < 4; selected++)
      reset_everywhere(selected);

    $display("%0d conversions, %0d checks", conversions, checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
