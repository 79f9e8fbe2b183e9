// Model testbench
`timescale 1ns / 1ps

module model_testbench;

  localparam real PERIOD_NS = 250.0;
  localparam real PI = 3.14159265358979323846;

  // Valid rises at most 24 cycles apart in every mode
  localparam int WATCHDOG_CYCLES = 40;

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

  // Stop a run whose sequencer no longer converts
  int count = 0;
  always begin
    int last_count;
    last_count = count;
    #(WATCHDOG_CYCLES * PERIOD_NS);
    if (count == last_count)
      $fatal(1, "no valid code for %0d cycles at %t", WATCHDOG_CYCLES, $realtime);
  end

  // Note when the banks start to track
  real started_ns = -1.0;
  // verilator lint_off LATCH
  always @(track)
    if (track === 16'hffff)
      started_ns = $realtime;
  // verilator lint_on LATCH

  int    stimulus;
  int    line_number = 0;
  int    next_mode;
  real   dc_v;
  real   amplitude_v;
  real   frequency_hz;
  real   phase_deg;

  // Count the words of a line
  function automatic int words_in(input string line);
    int count;
    bit in_word;
    count = 0;
    in_word = 1'b0;
    for (int index = 0; index < line.len(); index++)
      if (line[index] == " " || line[index] == "\t" || line[index] == 8'd10 || line[index] == 8'd13)
        in_word = 1'b0;
      else if (!in_word) begin
        in_word = 1'b1;
        count++;
      end
    return count;
  endfunction

  // Read the next conversion, or return 0 at the end of the file
  function automatic bit read_conversion();
    string line;
    int words;
    int fields;
    while (!$feof(stimulus)) begin
      line = "";
      if ($fgets(line, stimulus) == 0)
        return 0;
      line_number++;
      words = words_in(line);
      if (words == 0)
        continue;
      // Icarus and Verilator count a missing trailing field differently, so
      // the words are counted apart from the scan.
      fields = $sscanf(line, "%d %f %f %f %f", next_mode, dc_v, amplitude_v, frequency_hz, phase_deg);
      if (words != 5 || fields != 5 || next_mode < 0 || next_mode > 3)
        $fatal(1, "stimulus line %0d is garbled: %s", line_number, line);
      return 1;
    end
    return 0;
  endfunction

  // Set the mode, and the tone with its phase referred to the tap 0 edge
  task automatic apply(input real start_ns);
    real tap_seconds;
    real cycles;
    tap_seconds = 1e-9 * (start_ns + PERIOD_NS);
    cycles = frequency_hz * tap_seconds;
    cycles = cycles - $floor(cycles);
    mode = next_mode[1:0];
    adc.set_input(dc_v, amplitude_v, frequency_hz, PI / 180.0 * phase_deg - 2.0 * PI * cycles);
  endtask

  initial begin
    string parameters_path;
    string stimulus_path;
    string codes_path;
    int codes;
    real start_ns;
    real valid_ns;

    if (!$value$plusargs("parameters=%s", parameters_path))
      $fatal(1, "give the parameter file as +parameters=PATH");
    if (!$value$plusargs("stimulus=%s", stimulus_path))
      $fatal(1, "give the stimulus file as +stimulus=PATH");
    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "give the code record as +codes=PATH");

    adc.load_parameters(parameters_path);
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0)
      $fatal(1, "cannot open the stimulus %s", stimulus_path);
    codes = $fopen(codes_path, "w");
    if (codes == 0)
      $fatal(1, "cannot write the code record %s", codes_path);
    if (!read_conversion())
      $fatal(1, "the stimulus %s holds no conversion", stimulus_path);

    // Pulse reset after time zero, because Icarus misses an edge at time
    // zero. The first conversion starts at the next rising edge.
    start_ns = PERIOD_NS / 2.0;
    apply(start_ns);
    #(PERIOD_NS / 25.0);
    rst_n = 1'b0;
    #(PERIOD_NS / 5.0);
    rst_n = 1'b1;
    en = 1'b1;

    // Record each code, and set up the next conversion, which starts two
    // cycles after valid
    forever begin
      @(posedge valid);
      valid_ns = $realtime;
      if (started_ns != start_ns)
        $fatal(1, "conversion %0d started at %.1f ns, not at %.1f ns", count, started_ns, start_ns);
      @(negedge clk);
      $fdisplay(codes, "%0d %.9f", code, adc.held_v);
      count++;
      if (!read_conversion())
        break;
      start_ns = valid_ns + 2.0 * PERIOD_NS;
      apply(start_ns);
    end

    $fclose(codes);
    $fclose(stimulus);
    $display("%0d conversions", count);
    $finish;
  end

endmodule
