// SAR converter real-number model
`timescale 1ns / 1ps

module sar_adc_model (
    input  logic [15:0] track,
    input  logic        share,
    input  logic        eq,
    input  logic        cmp_clk,
    input  logic [7:1]  dac_pa, dac_pb, dac_na, dac_nb,
    input  logic        dac_p0, dac_n0,
    output logic        cmp
);

  localparam int BANKS = 16;
  localparam int UNITS = 16;
  localparam int SIDES = 2;

  // Bottom-plate nets of a side: 7a, 7b, 6a, ... 1a, 1b, then bit 0 and the dummy
  localparam int NETS = 16;
  localparam int BIT0 = 14;
  localparam int DUMMY = 15;

  localparam real DECISION_DELAY_NS = 2.0;
  localparam real DROOP_REFERENCE_V = 0.9;
  localparam real PI = 3.14159265358979323846;

  // Tracking is integrated in a fixed number of steps over a window of the
  // slowest time constants before the hold instant.
  localparam int TRACK_WINDOW = 8;
  localparam int TRACK_STEPS = 16;

  localparam int TABLE_ROWS = 128;
  localparam int RESISTANCE = 0;
  localparam int TAP_DELAY = 1;
  localparam int INJECTION = 2;
  localparam int HOLD_DROOP = 3;
  localparam int TABLES = 4;

  // parameters from the file
  real vref;
  real vcm;
  real unit_f [SIDES][BANKS][UNITS];
  int  unit_net [SIDES][BANKS][UNITS];
  int  unit_lines [SIDES][BANKS];
  real parasitic_f [SIDES][BANKS];
  bit  parasitic_seen [SIDES][BANKS];
  real node_f [SIDES];
  bit  node_seen [SIDES];
  real compensation_f [SIDES][NETS];
  bit  compensation_seen [SIDES][NETS];
  real offset_v;
  real noise_v;
  int  seed;
  real droop_after_per_s;
  real table_x [TABLES][TABLE_ROWS];
  real table_y [TABLES][TABLE_ROWS];
  int  table_rows [TABLES];

  // capacitances derived from them
  localparam int UNITS_ONLY = 0;
  localparam int COMPENSATION_ONLY = 1;
  localparam int SWITCHED = 2;
  real bank_f [SIDES][BANKS];
  real bank_net_f [SIDES][BANKS][NETS];
  real half_f [3][SIDES][2][128];
  real bit0_f [3][SIDES];
  real compensation_total_f [SIDES];
  real total_f [SIDES];
  real sampled_f [SIDES];
  real slowest_ohm;
  real zero_ohm;

  // input
  real input_dc_v = 0.0;
  real input_amplitude_v = 0.0;
  real input_frequency_hz = 0.0;
  real input_phase_rad = 0.0;
  bit  input_static = 1'b1;
  real static_v [SIDES];

  // state of the array
  real top_v [SIDES][BANKS];
  real held_at_ns [BANKS];
  real tracking_since_ns [BANKS];
  logic [15:0] last_track = 16'h0000;
  bit  conversion_static = 1'b1;
  logic [15:0] opened = 16'h0000;
  real sampled_charge [SIDES];
  real charge [SIDES];
  real x_v [SIDES];
  real shared_at_ns;
  real last_decision_ns;
  real droop_after_v;
  bit  shared = 1'b0;
  real held_v = 0.0;
  bit  loaded = 1'b0;
  real last_level_v;
  real last_pedestal_v;

  // taps of the conversion under way
  int  tap_count = 0;
  logic [15:0] tap_banks [BANKS];
  real tap_f [BANKS][SIDES];
  real tap_at_ns [BANKS];
  logic [29:0] tap_word [BANKS];
  logic [29:0] reset_word;
  bit  mixed_reset = 1'b0;

  // bit counts of a byte
  int  lowest_bit [256];
  int  ones [256];

  // Only tables that nothing else writes are filled here, because the
  // testbench loads the parameters and sets the input at time zero too.
  initial begin
    cmp = 1'b0;
    for (int tap = 0; tap < BANKS; tap++)
      tap_banks[tap] = 16'h0000;
    ones[0] = 0;
    for (int byte_value = 1; byte_value < 256; byte_value++) begin
      ones[byte_value] = ones[byte_value / 2] + byte_value % 2;
      lowest_bit[byte_value] = 0;
      while (!byte_value[lowest_bit[byte_value]])
        lowest_bit[byte_value]++;
    end
  end

  // ---------------------------------------------------------------------------
  // Parameter file

  string words [8];
  int    word_count;
  string source_line;

  task automatic split_words(input string line);
    int first;
    byte character;
    word_count = 0;
    first = -1;
    for (int index = 0; index <= line.len(); index++) begin
      character = index < line.len() ? line[index] : " ";
      if (character == "#")
        character = " ";
      if (character == " " || character == "\t" || character == 8'd10 || character == 8'd13) begin
        if (first >= 0) begin
          if (word_count < 8)
            words[word_count] = line.substr(first, index - 1);
          word_count++;
          first = -1;
        end
        if (index < line.len() && line[index] == "#")
          break;
      end else if (first < 0)
        first = index;
    end
  endtask

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Accept [sign] digits [. digits] [e [sign] digits], and nothing else
  function automatic bit is_number(input string text);
    int index;
    int digits;
    index = 0;
    digits = 0;
    if (index < text.len() && (text[index] == "+" || text[index] == "-"))
      index++;
    while (index < text.len() && is_digit(text[index])) begin
      index++;
      digits++;
    end
    if (index < text.len() && text[index] == ".") begin
      index++;
      while (index < text.len() && is_digit(text[index])) begin
        index++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
      index++;
      if (index < text.len() && (text[index] == "+" || text[index] == "-"))
        index++;
      digits = 0;
      while (index < text.len() && is_digit(text[index])) begin
        index++;
        digits++;
      end
      if (digits == 0)
        return 0;
    end
    return index == text.len();
  endfunction

  function automatic bit is_integer(input string text);
    int index;
    index = 0;
    if (text.len() > 0 && text[0] == "-")
      index = 1;
    if (index == text.len())
      return 0;
    for (; index < text.len(); index++)
      if (!is_digit(text[index]))
        return 0;
    return 1;
  endfunction

  function automatic int net_index(input string slot);
    if (slot == "0")
      return BIT0;
    if (slot == "dummy")
      return DUMMY;
    if (slot.len() == 2 && slot[0] >= "1" && slot[0] <= "7"
        && (slot[1] == "a" || slot[1] == "b"))
      return 2 * (7 - (int'(slot[0]) - int'("0"))) + (slot[1] == "b" ? 1 : 0);
    return -1;
  endfunction

  function automatic int expected_units(input int net);
    if (net >= BIT0)
      return 1;
    return 1 << (6 - net / 2);
  endfunction

  // Names of the parameter file, the single values first
  localparam int SINGLE_NAMES = 6;
  localparam int UNIT = 6;
  localparam int PARASITIC = 7;
  localparam int NODE = 8;
  localparam int COMPENSATION = 9;
  localparam int RESISTANCE_ROW = 10;
  localparam int TAP_DELAY_ROW = 11;
  localparam int INJECTION_ROW = 12;
  localparam int DROOP_ROW = 13;

  function automatic string keyword_name(input int index);
    case (index)
      0: return "vref_v";
      1: return "vcm_v";
      2: return "offset_mv";
      3: return "noise_mv";
      4: return "noise_seed";
      5: return "droop_after_share_v_per_s";
      UNIT: return "unit_ff";
      PARASITIC: return "parasitic_ff";
      NODE: return "node_ff";
      COMPENSATION: return "compensation_ff";
      RESISTANCE_ROW: return "r_on_kohm";
      TAP_DELAY_ROW: return "tap_delay_ns";
      INJECTION_ROW: return "injection_mv";
      DROOP_ROW: return "droop_before_share_v_per_s";
      default: return "";
    endcase
  endfunction

  function automatic int keyword_index(input string name);
    for (int index = 0; index <= DROOP_ROW; index++)
      if (name == keyword_name(index))
        return index;
    return -1;
  endfunction

  task automatic malformed(input string path, input int line_number, input string reason);
    $fatal(1, "%s:%0d: %s: %s", path, line_number, reason, source_line);
  endtask

  // Find a NaN from its bits, because Verilator folds x != x to false
  function automatic bit not_a_number(input real value);
    logic [63:0] bits;
    bits = $realtobits(value);
    return bits[62:52] == 11'h7ff && bits[51:0] != 52'd0;
  endfunction

  function automatic real number_word(input int index);
    string text;
    if (!is_number(words[index]))
      return 0.0 / 0.0;
    text = words[index];
    return text.atoreal();
  endfunction

  function automatic int integer_word(input int index);
    string text;
    if (!is_integer(words[index]))
      return -1;
    text = words[index];
    return text.atoi();
  endfunction

  function automatic int side_word(input int index);
    if (words[index] == "p")
      return 0;
    if (words[index] == "n")
      return 1;
    return -1;
  endfunction

  // Store one row of an interpolation table, refusing a repeated level
  task automatic add_row(input int table_id, input real x, input real y,
                         input string path, input int line_number);
    for (int row = 0; row < table_rows[table_id]; row++)
      if (table_x[table_id][row] == x)
        malformed(path, line_number, "repeated level");
    if (table_rows[table_id] == TABLE_ROWS)
      malformed(path, line_number, "too many rows");
    table_x[table_id][table_rows[table_id]] = x;
    table_y[table_id][table_rows[table_id]] = y;
    table_rows[table_id]++;
  endtask

  task automatic sort_table(input int table_id);
    real x;
    real y;
    int row;
    for (int next = 1; next < table_rows[table_id]; next++) begin
      x = table_x[table_id][next];
      y = table_y[table_id][next];
      row = next - 1;
      while (row >= 0 && table_x[table_id][row] > x) begin
        table_x[table_id][row + 1] = table_x[table_id][row];
        table_y[table_id][row + 1] = table_y[table_id][row];
        row--;
      end
      table_x[table_id][row + 1] = x;
      table_y[table_id][row + 1] = y;
    end
  endtask

  // Interpolate linearly, and beyond the ends either extend the end segment
  // or hold the end value
  function automatic real interpolate(input int table_id, input real x, input bit extend);
    int last;
    int row;
    last = table_rows[table_id] - 1;
    if (!extend && x <= table_x[table_id][0])
      return table_y[table_id][0];
    if (!extend && x >= table_x[table_id][last])
      return table_y[table_id][last];
    row = 0;
    while (row < last - 1 && x > table_x[table_id][row + 1])
      row++;
    return table_y[table_id][row] + (x - table_x[table_id][row])
           * (table_y[table_id][row + 1] - table_y[table_id][row])
           / (table_x[table_id][row + 1] - table_x[table_id][row]);
  endfunction

  task load_parameters(input string path);
    int file;
    int line_number;
    int side;
    int bank;
    int net;
    int unit;
    int count;
    real value;
    string name;
    string line;
    int keyword;
    bit single_seen [SINGLE_NAMES];
    bit compensation_given;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open the parameter file %s", path);

    for (side = 0; side < SIDES; side++) begin
      node_seen[side] = 0;
      for (bank = 0; bank < BANKS; bank++) begin
        unit_lines[side][bank] = 0;
        parasitic_seen[side][bank] = 0;
      end
      for (net = 0; net < NETS; net++) begin
        compensation_f[side][net] = 0.0;
        compensation_seen[side][net] = 0;
      end
    end
    for (int table_id = 0; table_id < TABLES; table_id++)
      table_rows[table_id] = 0;
    for (int index = 0; index < SINGLE_NAMES; index++)
      single_seen[index] = 0;
    compensation_given = 0;

    // Read every line
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0)
        break;
      line_number++;
      if (line.len() > 0 && line[line.len() - 1] == 8'd10)
        line = line.substr(0, line.len() - 2);
      source_line = line;
      split_words(line);
      if (word_count == 0)
        continue;
      name = words[0];

      keyword = keyword_index(name);
      if (keyword < 0)
        malformed(path, line_number, "unknown parameter");

      if (keyword < SINGLE_NAMES) begin
        if (word_count != 2)
          malformed(path, line_number, "expected one value");
        if (single_seen[keyword])
          malformed(path, line_number, "repeated");
        single_seen[keyword] = 1;
        if (keyword == 4) begin
          if (!is_integer(words[1]))
            malformed(path, line_number, "not an integer");
          seed = integer_word(1);
        end else begin
          value = number_word(1);
          if (not_a_number(value))
            malformed(path, line_number, "not a number");
          case (keyword)
            0: vref = value;
            1: vcm = value;
            2: offset_v = 1e-3 * value;
            3: noise_v = 1e-3 * value;
            default: droop_after_per_s = value;
          endcase
        end
      end else if (keyword == UNIT) begin
        if (word_count != 5)
          malformed(path, line_number, "expected side, bank, slot and fF");
        side = side_word(1);
        bank = integer_word(2);
        net = net_index(words[3]);
        value = number_word(4);
        if (side < 0 || bank < 0 || bank >= BANKS || net < 0 || not_a_number(value) || value <= 0.0)
          malformed(path, line_number, "bad side, bank, slot or capacitance");
        unit = unit_lines[side][bank];
        if (unit == UNITS)
          malformed(path, line_number, "more than 16 units in the bank");
        unit_f[side][bank][unit] = 1e-15 * value;
        unit_net[side][bank][unit] = net;
        unit_lines[side][bank] = unit + 1;
      end else if (keyword == PARASITIC) begin
        if (word_count != 4)
          malformed(path, line_number, "expected side, bank and fF");
        side = side_word(1);
        bank = integer_word(2);
        value = number_word(3);
        if (side < 0 || bank < 0 || bank >= BANKS || not_a_number(value) || value < 0.0)
          malformed(path, line_number, "bad side, bank or capacitance");
        if (parasitic_seen[side][bank])
          malformed(path, line_number, "repeated");
        parasitic_f[side][bank] = 1e-15 * value;
        parasitic_seen[side][bank] = 1;
      end else if (keyword == NODE) begin
        if (word_count != 3)
          malformed(path, line_number, "expected side and fF");
        side = side_word(1);
        value = number_word(2);
        if (side < 0 || not_a_number(value) || value < 0.0)
          malformed(path, line_number, "bad side or capacitance");
        if (node_seen[side])
          malformed(path, line_number, "repeated");
        node_f[side] = 1e-15 * value;
        node_seen[side] = 1;
      end else if (keyword == COMPENSATION) begin
        if (word_count != 4)
          malformed(path, line_number, "expected side, net and fF");
        side = side_word(1);
        net = net_index(words[2]);
        value = number_word(3);
        if (side < 0 || net < 0 || net == DUMMY || not_a_number(value) || value < 0.0)
          malformed(path, line_number, "bad side, net or capacitance");
        if (compensation_seen[side][net])
          malformed(path, line_number, "repeated");
        compensation_f[side][net] = 1e-15 * value;
        compensation_seen[side][net] = 1;
        compensation_given = 1;
      end else if (keyword == RESISTANCE_ROW) begin
        if (word_count != 3 || not_a_number(number_word(1)) || not_a_number(number_word(2)))
          malformed(path, line_number, "expected level and kOhm");
        if (number_word(2) <= 0.0)
          malformed(path, line_number, "resistance must be positive");
        add_row(RESISTANCE, number_word(1), 1e3 * number_word(2), path, line_number);
      end else if (keyword == TAP_DELAY_ROW) begin
        if (word_count != 3 || !is_integer(words[1]) || not_a_number(number_word(2)))
          malformed(path, line_number, "expected bank count and ns");
        if (integer_word(1) < 1 || integer_word(1) > BANKS)
          malformed(path, line_number, "bank count outside 1 to 16");
        add_row(TAP_DELAY, integer_word(1), number_word(2), path, line_number);
      end else if (keyword == INJECTION_ROW) begin
        if (word_count != 3 || not_a_number(number_word(1)) || not_a_number(number_word(2)))
          malformed(path, line_number, "expected level and mV");
        add_row(INJECTION, number_word(1), 1e-3 * number_word(2), path, line_number);
      end else begin
        if (word_count != 3 || not_a_number(number_word(1)) || not_a_number(number_word(2)))
          malformed(path, line_number, "expected level and V/s");
        add_row(HOLD_DROOP, number_word(1), number_word(2), path, line_number);
      end
    end
    $fclose(file);

    // Refuse an incomplete file
    for (int index = 0; index < SINGLE_NAMES; index++)
      if (!single_seen[index])
        $fatal(1, "%s lacks %s", path, keyword_name(index));
    if (!compensation_given)
      $fatal(1, "%s lacks compensation_ff", path);
    for (side = 0; side < SIDES; side++) begin
      if (!node_seen[side])
        $fatal(1, "%s lacks node_ff of side %s", path, side != 0 ? "n" : "p");
      for (bank = 0; bank < BANKS; bank++)
        if (unit_lines[side][bank] != UNITS || !parasitic_seen[side][bank])
          $fatal(1, "%s lacks units or parasitic_ff of bank %0d side %s", path, bank, side != 0 ? "n" : "p");
    end
    if (table_rows[RESISTANCE] < 5)
      $fatal(1, "%s needs five levels or more of r_on_kohm", path);
    if (table_rows[INJECTION] < 3)
      $fatal(1, "%s needs three levels or more of injection_mv", path);
    if (table_rows[HOLD_DROOP] < 5)
      $fatal(1, "%s needs five levels or more of droop_before_share_v_per_s", path);
    for (int banks = 4; banks <= 16; banks += 4) begin
      count = 0;
      for (int row = 0; row < table_rows[TAP_DELAY]; row++)
        count += table_x[TAP_DELAY][row] == banks;
      if (count == 0)
        $fatal(1, "%s lacks tap_delay_ns for %0d banks tracking", path, banks);
    end
    if (vref <= 0.0)
      $fatal(1, "%s: vref_v must be positive", path);
    if (noise_v < 0.0)
      $fatal(1, "%s: noise_mv must not be negative", path);
    for (int table_id = 0; table_id < TABLES; table_id++)
      sort_table(table_id);

    // Sum the capacitances, and check the binary weights
    for (side = 0; side < SIDES; side++) begin
      sampled_f[side] = 0.0;
      for (bank = 0; bank < BANKS; bank++) begin
        bank_f[side][bank] = parasitic_f[side][bank];
        for (net = 0; net < NETS; net++)
          bank_net_f[side][bank][net] = 0.0;
        for (unit = 0; unit < UNITS; unit++) begin
          net = unit_net[side][bank][unit];
          bank_f[side][bank] += unit_f[side][bank][unit];
          bank_net_f[side][bank][net] += unit_f[side][bank][unit];
        end
        sampled_f[side] += bank_f[side][bank];
      end
      compensation_total_f[side] = 0.0;
      for (net = 0; net < NETS; net++)
        compensation_total_f[side] += compensation_f[side][net];
      total_f[side] = sampled_f[side] + compensation_total_f[side] + node_f[side];

      for (net = 0; net < NETS; net++) begin
        count = 0;
        for (bank = 0; bank < BANKS; bank++)
          for (unit = 0; unit < UNITS; unit++)
            count += unit_net[side][bank][unit] == net;
        if (count != expected_units(net))
          $fatal(1, "%s: side %s holds %0d units on net %0d, not %0d", path,
                 side != 0 ? "n" : "p", count, net, expected_units(net));
      end
    end

    // Tabulate the switched capacitance against each 7-bit control word
    for (side = 0; side < SIDES; side++)
      for (int half = 0; half < 2; half++)
        for (int word = 0; word < 128; word++) begin
          for (int kind = 0; kind < 3; kind++)
            half_f[kind][side][half][word] = 0.0;
          for (int bit_index = 1; bit_index <= 7; bit_index++)
            if (word[bit_index - 1]) begin
              net = 2 * (7 - bit_index) + half;
              value = 0.0;
              for (bank = 0; bank < BANKS; bank++)
                value += bank_net_f[side][bank][net];
              half_f[UNITS_ONLY][side][half][word] += value;
              half_f[COMPENSATION_ONLY][side][half][word] += compensation_f[side][net];
              half_f[SWITCHED][side][half][word] += value + compensation_f[side][net];
            end
        end
    for (side = 0; side < SIDES; side++) begin
      value = 0.0;
      for (bank = 0; bank < BANKS; bank++)
        value += bank_net_f[side][bank][BIT0];
      bit0_f[UNITS_ONLY][side] = value;
      bit0_f[COMPENSATION_ONLY][side] = compensation_f[side][BIT0];
      bit0_f[SWITCHED][side] = value + compensation_f[side][BIT0];
    end

    slowest_ohm = 0.0;
    for (int row = 0; row < table_rows[RESISTANCE]; row++)
      if (table_y[RESISTANCE][row] > slowest_ohm)
        slowest_ohm = table_y[RESISTANCE][row];
    zero_ohm = interpolate(RESISTANCE, 0.0, 1'b0);

    for (side = 0; side < SIDES; side++) begin
      for (bank = 0; bank < BANKS; bank++)
        top_v[side][bank] = vcm;
      x_v[side] = vcm;
      sampled_charge[side] = 0.0;
    end
    static_v[0] = vcm + 0.5 * input_dc_v;
    static_v[1] = vcm - 0.5 * input_dc_v;
    last_level_v = 0.0 / 0.0;
    loaded = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Input

  task set_input(input real dc_v, input real amplitude_v, input real frequency_hz, input real phase_rad);
    input_dc_v = dc_v;
    input_amplitude_v = amplitude_v;
    input_frequency_hz = frequency_hz;
    input_phase_rad = phase_rad;
    input_static = amplitude_v == 0.0 || frequency_hz == 0.0;
    static_v[0] = vcm + 0.5 * dc_v;
    static_v[1] = vcm - 0.5 * dc_v;
  endtask

  function automatic real side_input(input int side, input real time_ns);
    real differential;
    differential = input_dc_v + input_amplitude_v
                   * $sin(2.0 * PI * input_frequency_hz * 1e-9 * time_ns + input_phase_rad);
    return side == 0 ? vcm + 0.5 * differential : vcm - 0.5 * differential;
  endfunction

  // ---------------------------------------------------------------------------
  // Bottom plates

  function automatic logic [29:0] controls();
    return {dac_pa, dac_pb, dac_na, dac_nb, dac_p0, dac_n0};
  endfunction

  // Capacitance of one kind whose bottom plates are at vref under a control word
  function automatic real raised_f(input int kind, input int side, input logic [29:0] word);
    if (side == 0)
      return half_f[kind][0][0][word[29:23]] + half_f[kind][0][1][word[22:16]]
             + (word[1] ? bit0_f[kind][0] : 0.0);
    return half_f[kind][1][0][word[15:9]] + half_f[kind][1][1][word[8:2]]
           + (word[0] ? bit0_f[kind][1] : 0.0);
  endfunction

  function automatic bit net_raised(input int side, input int net, input logic [29:0] word);
    int offset;
    if (net == DUMMY)
      return 1'b0;
    if (net == BIT0)
      return side == 0 ? word[1] : word[0];
    offset = side == 0 ? 16 : 2;
    return word[offset + 7 * (1 - net % 2) + (6 - net / 2)];
  endfunction

  // ---------------------------------------------------------------------------
  // Sampling

  // Top plate at the hold instant, from dv/dt = (vin - v)/(R(vin - vcm) C).
  // Each step takes the input as a straight line and R at its middle, which
  // is exact for a ramp. The start value lags the input by its own time
  // constant, so a short window is enough.
  function automatic real tracked(input int side, input real capacitance, input real hold_ns,
                                  input real since_ns, input real since_v);
    real time_ns;
    real step_ns;
    real tau_ns;
    real level_v;
    real next_v;
    real slope;
    real value;

    time_ns = hold_ns - TRACK_WINDOW * 1e9 * slowest_ohm * capacitance;
    step_ns = (hold_ns - time_ns) / TRACK_STEPS;
    level_v = side_input(side, time_ns);
    if (time_ns > since_ns) begin
      next_v = side_input(side, time_ns + step_ns);
      value = level_v - (next_v - level_v) / step_ns * 1e9 * resistance(level_v - vcm) * capacitance;
    end else begin
      time_ns = since_ns;
      step_ns = (hold_ns - time_ns) / TRACK_STEPS;
      level_v = side_input(side, time_ns);
      value = since_v;
    end

    for (int step = 0; step < TRACK_STEPS; step++) begin
      next_v = side_input(side, time_ns + step_ns);
      tau_ns = 1e9 * resistance(0.5 * (level_v + next_v) - vcm) * capacitance;
      slope = (next_v - level_v) / step_ns;
      value = next_v - slope * tau_ns + (value - level_v + slope * tau_ns) * $exp(-step_ns / tau_ns);
      level_v = next_v;
      time_ns += step_ns;
    end
    return value;
  endfunction

  function automatic real resistance(input real level_v);
    return interpolate(RESISTANCE, level_v, 1'b0);
  endfunction

  // Hold the banks of one tap. The RC lag at zero input is part of the
  // measured tap delay, so the hold instant moves later by it. Banks that
  // open together differ only in capacitance, so two integrations per side
  // give every bank by linear interpolation in C. A static input is the same
  // on every bank, so only the tap is recorded, and share finishes the sum.
  task automatic open_banks(input logic [15:0] opening, input int banks_tracking);
    real delay_ns;
    real smallest_f [SIDES];
    real largest_f [SIDES];
    real small_v [SIDES];
    real large_v [SIDES];
    real level_v;
    int bank;
    logic [15:0] remaining;
    logic [29:0] word;

    word = controls();
    if (^word === 1'bx)
      $fatal(1, "bottom-plate controls are unknown as a bank opens at %t", $realtime);
    if (tap_count == 0)
      reset_word = word;
    else if (word !== reset_word)
      mixed_reset = 1'b1;

    // Record the tap, and the capacitance of its banks unless it is the same
    // as in the last conversion
    if (tap_count == BANKS)
      $fatal(1, "more than 16 taps in one conversion at %t", $realtime);
    if (tap_banks[tap_count] !== opening) begin
      tap_banks[tap_count] = opening;
      tap_f[tap_count][0] = 0.0;
      tap_f[tap_count][1] = 0.0;
      for (remaining = opening; remaining != 16'h0000; remaining &= remaining - 16'h0001) begin
        bank = remaining[7:0] != 8'h00 ? lowest_bit[remaining[7:0]] : 8 + lowest_bit[remaining[15:8]];
        tap_f[tap_count][0] += bank_f[0][bank];
        tap_f[tap_count][1] += bank_f[1][bank];
      end
    end
    tap_word[tap_count] = word;
    tap_at_ns[tap_count] = $realtime;
    tap_count++;
    opened |= opening;
    if (conversion_static)
      return;

    // Integrate the tracking of the smallest and largest bank of each side
    delay_ns = interpolate(TAP_DELAY, banks_tracking, 1'b1);
    for (int side = 0; side < SIDES; side++) begin
      smallest_f[side] = 1.0;
      largest_f[side] = 0.0;
    end
    for (remaining = opening; remaining != 16'h0000; remaining &= remaining - 16'h0001) begin
      bank = remaining[7:0] != 8'h00 ? lowest_bit[remaining[7:0]] : 8 + lowest_bit[remaining[15:8]];
      for (int side = 0; side < SIDES; side++) begin
        if (bank_f[side][bank] < smallest_f[side])
          smallest_f[side] = bank_f[side][bank];
        if (bank_f[side][bank] > largest_f[side])
          largest_f[side] = bank_f[side][bank];
      end
    end
    for (int side = 0; side < SIDES; side++) begin
      small_v[side] = tracked(side, smallest_f[side],
                              $realtime - delay_ns + 1e9 * zero_ohm * smallest_f[side],
                              tracking_since_ns[bank], top_v[side][bank]);
      large_v[side] = largest_f[side] > smallest_f[side]
          ? tracked(side, largest_f[side], $realtime - delay_ns + 1e9 * zero_ohm * largest_f[side],
                    tracking_since_ns[bank], top_v[side][bank])
          : small_v[side];
    end

    // Hold each bank, with the charge injection at its level
    for (remaining = opening; remaining != 16'h0000; remaining &= remaining - 16'h0001) begin
      bank = remaining[7:0] != 8'h00 ? lowest_bit[remaining[7:0]] : 8 + lowest_bit[remaining[15:8]];
      for (int side = 0; side < SIDES; side++)
        top_v[side][bank] = largest_f[side] > smallest_f[side]
            ? small_v[side] + (bank_f[side][bank] - smallest_f[side])
              / (largest_f[side] - smallest_f[side]) * (large_v[side] - small_v[side])
            : small_v[side];
      level_v = top_v[0][bank] - top_v[1][bank];
      top_v[0][bank] += 0.5 * pedestal(level_v);
      top_v[1][bank] -= 0.5 * pedestal(level_v);
      held_at_ns[bank] = $realtime;
    end
  endtask

  function automatic real pedestal(input real level_v);
    if (level_v != last_level_v) begin
      last_level_v = level_v;
      last_pedestal_v = interpolate(INJECTION, level_v, 1'b0);
    end
    return last_pedestal_v;
  endfunction

  always @(track) begin
    logic [15:0] opening;
    logic [15:0] starting;
    logic [15:0] remaining;
    int bank;
    if (^track !== 1'bx) begin
      if (!loaded && track != 16'h0000)
        $fatal(1, "a bank tracks before the parameters are loaded");
      opening = last_track & ~track;
      starting = ~last_track & track;
      // Start a conversion afresh when the banks begin to track, so that a
      // conversion cut short by reset before share leaves no taps behind
      if (starting != 16'h0000 && last_track == 16'h0000) begin
        tap_count = 0;
        opened = 16'h0000;
        mixed_reset = 1'b0;
      end
      if (starting != 16'h0000) begin
        conversion_static = input_static;
        for (remaining = starting; remaining != 16'h0000; remaining &= remaining - 16'h0001) begin
          bank = remaining[7:0] != 8'h00 ? lowest_bit[remaining[7:0]] : 8 + lowest_bit[remaining[15:8]];
          tracking_since_ns[bank] = $realtime;
        end
      end
      if (opening != 16'h0000)
        open_banks(opening, ones[last_track[7:0]] + ones[last_track[15:8]]);
      last_track = track;
    end
  end

  // ---------------------------------------------------------------------------
  // Share and comparator

  // Charge of the units against their reset levels, taken as each tap opened
  function automatic real reset_charge(input int side);
    real sum;
    int bank;
    logic [15:0] remaining;
    if (!mixed_reset)
      return vref * raised_f(UNITS_ONLY, side, reset_word);
    sum = 0.0;
    for (int tap = 0; tap < tap_count; tap++)
      for (remaining = tap_banks[tap]; remaining != 16'h0000; remaining &= remaining - 16'h0001) begin
        bank = remaining[7:0] != 8'h00 ? lowest_bit[remaining[7:0]] : 8 + lowest_bit[remaining[15:8]];
        for (int net = 0; net < NETS; net++)
          if (net_raised(side, net, tap_word[tap]))
            sum += vref * bank_net_f[side][bank][net];
      end
    return sum;
  endfunction

  // Droop of the held difference in one ns at a held level. The banks leak
  // through their off switches at a rate that rises steeply towards the ends
  // of the range, so the rate is looked up at the level, not scaled from it.
  function automatic real hold_droop_per_ns(input real level_v);
    return 1e-9 * interpolate(HOLD_DROOP, level_v, 1'b1);
  endfunction

  // Droop every bank over its hold, then conserve charge
  always @(posedge share) begin
    real droop_v;
    real plus_v;
    real minus_v;
    logic [29:0] word;

    word = controls();
    if (^word === 1'bx)
      $fatal(1, "bottom-plate controls are unknown at share, %t", $realtime);
    if (tap_count == 0)
      reset_word = word;

    if (conversion_static && opened == 16'hffff) begin
      plus_v = static_v[0] + 0.5 * pedestal(input_dc_v);
      minus_v = static_v[1] - 0.5 * pedestal(input_dc_v);
      sampled_charge[0] = sampled_f[0] * plus_v;
      sampled_charge[1] = sampled_f[1] * minus_v;
      for (int tap = 0; tap < tap_count; tap++) begin
        droop_v = hold_droop_per_ns(plus_v - minus_v) * ($realtime - tap_at_ns[tap]);
        sampled_charge[0] -= 0.5 * droop_v * tap_f[tap][0];
        sampled_charge[1] += 0.5 * droop_v * tap_f[tap][1];
      end
    end else begin
      if (conversion_static)
        for (int bank = 0; bank < BANKS; bank++)
          if (opened[bank]) begin
            top_v[0][bank] = static_v[0] + 0.5 * pedestal(input_dc_v);
            top_v[1][bank] = static_v[1] - 0.5 * pedestal(input_dc_v);
          end
      for (int tap = 0; tap < tap_count; tap++)
        for (int bank = 0; bank < BANKS; bank++)
          if (tap_banks[tap][bank])
            held_at_ns[bank] = tap_at_ns[tap];
      for (int side = 0; side < SIDES; side++)
        sampled_charge[side] = 0.0;
      for (int bank = 0; bank < BANKS; bank++) begin
        droop_v = opened[bank] ? hold_droop_per_ns(top_v[0][bank] - top_v[1][bank])
                                 * ($realtime - held_at_ns[bank]) : 0.0;
        sampled_charge[0] += bank_f[0][bank] * (top_v[0][bank] - 0.5 * droop_v);
        sampled_charge[1] += bank_f[1][bank] * (top_v[1][bank] + 0.5 * droop_v);
      end
    end

    for (int side = 0; side < SIDES; side++)
      charge[side] = sampled_charge[side] - reset_charge(side)
                     + (compensation_total_f[side] + node_f[side]) * vcm
                     - vref * raised_f(COMPENSATION_ONLY, side, word);

    // Refer to the input as the capacitance-weighted mean of the banks
    held_v = sampled_charge[0] / sampled_f[0] - sampled_charge[1] / sampled_f[1];
    shared_at_ns = $realtime;
    last_decision_ns = $realtime;
    droop_after_v = 0.0;
    shared = 1'b1;
    tap_count = 0;
    opened = 16'h0000;
    mixed_reset = 1'b0;
  end

  function automatic real top_plate(input int side, input logic [29:0] word);
    return (charge[side] + vref * raised_f(SWITCHED, side, word)) / total_f[side];
  endfunction

  // Leave the banks at the shared level when share opens
  always @(negedge share) begin
    if (shared) begin
      x_v[0] = top_plate(0, controls());
      x_v[1] = top_plate(1, controls());
      for (int bank = 0; bank < BANKS; bank++) begin
        top_v[0][bank] = x_v[0];
        top_v[1][bank] = x_v[1];
      end
    end
    shared = 1'b0;
  end

  // Decide on xp - xn, less the droop after share
  always @(posedge cmp_clk) begin
    real droop_v;
    real difference_v;
    real noise_draw_v;
    logic [29:0] word;

    noise_draw_v = noise_v > 0.0 ? noise_v * 1e-6 * $dist_normal(seed, 0, 1000000) : 0.0;
    if (eq === 1'b1)
      difference_v = 0.0;
    else if (!shared)
      difference_v = x_v[0] - x_v[1];
    else begin
      word = controls();
      if (^word === 1'bx)
        $fatal(1, "bottom-plate controls are unknown at a decision, %t", $realtime);
      // The shared plates leak through the off samplers to their middle nodes
      // at vcm, so the droop follows what is left of xp - xn at each decision,
      // not the value that was sampled.
      x_v[0] = top_plate(0, word);
      x_v[1] = top_plate(1, word);
      difference_v = x_v[0] - x_v[1] - droop_after_v;
      droop_v = 1e-9 * droop_after_per_s / DROOP_REFERENCE_V * difference_v * ($realtime - last_decision_ns);
      droop_after_v += droop_v;
      difference_v -= droop_v;
      x_v[0] -= 0.5 * droop_after_v;
      x_v[1] += 0.5 * droop_after_v;
      last_decision_ns = $realtime;
    end
    cmp <= #(DECISION_DELAY_NS) difference_v - offset_v + noise_draw_v > 0.0;
  end

  always @(posedge eq) begin
    x_v[0] = vcm;
    x_v[1] = vcm;
  end

endmodule
