// Model table reader
//
// Included inside each model block: declares the table's figures and read_model_table(),
// which reads the file named by +table=PATH at time 0 and stops the run on any missing,
// repeated, unknown or garbled line. The format is in docs/model.md.

  localparam int TABLE_BANDS = 32;
  localparam int TABLE_LEVELS = 5;
  localparam int TABLE_CODES = 16;
  localparam int TABLE_DROOP_POINTS = 16;
  localparam int TABLE_OFFSETS = 32;
  localparam int TABLE_WORDS = TABLE_OFFSETS + 2;

  string table_path;
  string table_corner;
  real   table_vdd, table_vref, table_vmid, table_vlo, table_vhi;
  real   table_ci_f, table_cp_f, table_rp_ohm, table_t_reset_s, table_r_switch_ohm;
  real   table_offsets [0:TABLE_OFFSETS-1];          // s, increasing, zero among them
  int    table_offset_count;
  real   table_integral_q [0:TABLE_CODES-1][0:TABLE_OFFSETS-1];       // C at each offset
  bit    table_integral_given [0:TABLE_CODES-1];
  real   table_proportional_q [0:TABLE_CODES-1][0:TABLE_OFFSETS-1];
  bit    table_proportional_given [0:TABLE_CODES-1];
  string table_word [0:TABLE_WORDS-1];
  int    table_word_count;
  real   table_droop_v [0:TABLE_DROOP_POINTS-1];
  real   table_droop_factor [0:TABLE_DROOP_POINTS-1];
  int    table_droop_count;
  real   table_vi_level [0:TABLE_LEVELS-1];
  bit    table_vi_level_given [0:TABLE_LEVELS-1];
  real   table_f [0:TABLE_BANDS-1][0:TABLE_LEVELS-1];
  bit    table_f_given [0:TABLE_BANDS-1][0:TABLE_LEVELS-1];
  real   table_kp [0:TABLE_BANDS-1];
  bit    table_kp_given [0:TABLE_BANDS-1];

  function automatic void table_fail(input int line_number, input string message);
    $fatal(1, "model table %s line %0d: %s", table_path, line_number, message);
  endfunction

  function automatic bit table_finite(input real value);
    return value == value && value < 1.0e300 && value > -1.0e300;
  endfunction

  // Read one scalar line: key and one number
  task automatic table_scalar(input string line, input int line_number, inout real value,
                              inout bit given);
    string key, extra;
    real number;
    if ($sscanf(line, "%s %f %s", key, number, extra) != 2 || !table_finite(number))
      table_fail(line_number, {"expected '", key, " NUMBER'"});
    if (given) table_fail(line_number, {key, " given twice"});
    value = number;
    given = 1;
  endtask

  // Split a line into its whitespace-separated words (table_word, table_word_count); a line
  // of more than TABLE_WORDS words fails
  function automatic bit table_blank(input byte character);
    // space, tab, line feed, carriage return
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  task automatic table_split(input string line, input int line_number);
    int index, first;
    table_word_count = 0;
    index = 0;
    while (index < line.len()) begin
      while (index < line.len() && table_blank(line[index])) index++;
      if (index >= line.len()) break;
      first = index;
      while (index < line.len() && !table_blank(line[index])) index++;
      if (table_word_count == TABLE_WORDS) table_fail(line_number, "too many numbers on the line");
      table_word[table_word_count] = line.substr(first, index - 1);
      table_word_count++;
    end
  endtask

  // One word as a finite number, or the line fails
  function automatic real table_number(input int index, input int line_number);
    real value;
    string word, extra;
    word = table_word[index];
    if ($sscanf(word, "%f%s", value, extra) != 1 || !table_finite(value))
      table_fail(line_number, {"'", table_word[index], "' is not a number"});
    return value;
  endfunction

  // The signed offsets (s) at which every pump line gives its charge
  task automatic table_offset_line(input string line, input int line_number);
    int index;
    bit zero;
    table_split(line, line_number);
    if (table_offset_count != 0) table_fail(line_number, "offsets_s given twice");
    if (table_word_count - 1 > TABLE_OFFSETS) table_fail(line_number, "too many offsets");
    zero = 0;
    for (index = 1; index < table_word_count; index++) begin
      table_offsets[index - 1] = table_number(index, line_number);
      if (index > 1 && table_offsets[index - 1] <= table_offsets[index - 2])
        table_fail(line_number, "offsets must increase");
      if (table_offsets[index - 1] == 0.0) zero = 1;
    end
    table_offset_count = table_word_count - 1;
    if (!zero) table_fail(line_number, "zero offset must be among the offsets");
    if (table_offset_count < 5 || table_offsets[1] >= 0.0 || table_offsets[table_offset_count - 2] <= 0.0)
      table_fail(line_number, "at least two offsets either side of zero are needed");
  endtask

  // Read one pump line: code, then the charge per event (C, into the filter) at each offset
  task automatic table_pump(input string line, input int line_number, input bit integral);
    int code, index;
    string word, extra;
    table_split(line, line_number);
    if (table_offset_count == 0) table_fail(line_number, "a pump line before offsets_s");
    if (table_word_count - 2 != table_offset_count)
      table_fail(line_number, $sformatf("expected '%s CODE' and %0d charges", table_word[0], table_offset_count));
    word = table_word[1];
    if ($sscanf(word, "%d%s", code, extra) != 1 || word.len() > 2)
      table_fail(line_number, {"'", table_word[1], "' is not a code"});
    if (code < 1 || code > 15) table_fail(line_number, $sformatf("code %0d outside 1..15", code));
    if (integral ? table_integral_given[code] : table_proportional_given[code])
      table_fail(line_number, $sformatf("%s code %0d given twice", table_word[0], code));
    for (index = 0; index < table_offset_count; index++)
      if (integral) table_integral_q[code][index] = table_number(index + 2, line_number);
      else table_proportional_q[code][index] = table_number(index + 2, line_number);
    if (integral) table_integral_given[code] = 1; else table_proportional_given[code] = 1;
    // each direction's own current, the slope over its side's two largest offsets, must flow its way
    if (table_lead_slope(integral, code, 1) <= 0.0 || table_lead_slope(integral, code, 0) <= 0.0)
      table_fail(line_number, "the charge must rise with the offset over each side's two largest offsets");
  endtask

  // Slope (A) of a measured code's charge over its side's two largest offsets: up (source)
  // over the two largest positive offsets, dn over the two most negative ones
  function automatic real table_lead_slope(input bit integral, input int code, input bit source);
    int low, high;
    low = source ? table_offset_count - 2 : 0;
    high = low + 1;
    if (integral)
      return (table_integral_q[code][high] - table_integral_q[code][low]) / (table_offsets[high] - table_offsets[low]);
    return (table_proportional_q[code][high] - table_proportional_q[code][low])
           / (table_offsets[high] - table_offsets[low]);
  endfunction

  // Droop factor at a voltage: linear between the table's levels, zero outside them and at
  // 0 V and vdd
  function automatic real table_droop(input real voltage);
    int index;
    if (voltage <= 0.0 || voltage >= table_vdd || voltage < table_droop_v[0]
        || voltage > table_droop_v[table_droop_count - 1])
      return 0.0;
    for (index = 1; index < table_droop_count - 1 && voltage > table_droop_v[index]; index++) ;
    return table_droop_factor[index - 1] + (table_droop_factor[index] - table_droop_factor[index - 1])
           * (voltage - table_droop_v[index - 1]) / (table_droop_v[index] - table_droop_v[index - 1]);
  endfunction

  task automatic read_model_table();
    int    file, line_number, fields, band, level, code, integral_lines, proportional_lines;
    string line, key, word, extra;
    real   number, other;
    bit    corner_given, vdd_given, vref_given, vmid_given, vlo_given, vhi_given;
    bit    ci_given, cp_given, rp_given, reset_given, switch_given;

    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "model: no +table=PATH");
    file = $fopen(table_path, "r");
    if (file == 0) $fatal(1, "model: cannot open table %s", table_path);
    for (code = 0; code < TABLE_CODES; code++) begin
      table_integral_given[code] = 0;
      table_proportional_given[code] = 0;
    end
    for (band = 0; band < TABLE_BANDS; band++) begin
      table_kp_given[band] = 0;
      for (level = 0; level < TABLE_LEVELS; level++) table_f_given[band][level] = 0;
    end
    for (level = 0; level < TABLE_LEVELS; level++) table_vi_level_given[level] = 0;
    table_droop_count = 0;
    table_offset_count = 0;
    line_number = 0;

    // Parse line by line
    while ($fgets(line, file)) begin
      line_number++;
      key = "";
      fields = $sscanf(line, "%s", key);
      if (fields < 1) continue;                       // blank line
      if (key.substr(0, 0) == "#") continue;          // comment
      if (key == "corner") begin
        if ($sscanf(line, "%s %s %s", key, word, extra) != 2) table_fail(line_number, "expected 'corner NAME'");
        if (corner_given) table_fail(line_number, "corner given twice");
        table_corner = word;
        corner_given = 1;
      end else if (key == "vdd") table_scalar(line, line_number, table_vdd, vdd_given);
      else if (key == "vref") table_scalar(line, line_number, table_vref, vref_given);
      else if (key == "vmid") table_scalar(line, line_number, table_vmid, vmid_given);
      else if (key == "vlo") table_scalar(line, line_number, table_vlo, vlo_given);
      else if (key == "vhi") table_scalar(line, line_number, table_vhi, vhi_given);
      else if (key == "ci_f") table_scalar(line, line_number, table_ci_f, ci_given);
      else if (key == "cp_f") table_scalar(line, line_number, table_cp_f, cp_given);
      else if (key == "rp_ohm") table_scalar(line, line_number, table_rp_ohm, rp_given);
      else if (key == "t_reset_s") table_scalar(line, line_number, table_t_reset_s, reset_given);
      else if (key == "r_switch_ohm") table_scalar(line, line_number, table_r_switch_ohm, switch_given);
      else if (key == "offsets_s") table_offset_line(line, line_number);
      else if (key == "integral") table_pump(line, line_number, 1);
      else if (key == "proportional") table_pump(line, line_number, 0);
      else if (key == "droop") begin
        if ($sscanf(line, "%s %f %f %s", key, number, other, extra) != 3
            || !table_finite(number) || !table_finite(other))
          table_fail(line_number, "expected 'droop V FACTOR'");
        if (table_droop_count == TABLE_DROOP_POINTS) table_fail(line_number, "too many droop points");
        if (table_droop_count > 0 && number <= table_droop_v[table_droop_count - 1])
          table_fail(line_number, "droop voltages must increase");
        if (other < 0.0) table_fail(line_number, "droop factor must not be negative");
        table_droop_v[table_droop_count] = number;
        table_droop_factor[table_droop_count] = other;
        table_droop_count++;
      end else if (key == "vi_level") begin
        if ($sscanf(line, "%s %d %f %s", key, level, number, extra) != 3 || !table_finite(number))
          table_fail(line_number, "expected 'vi_level K V'");
        if (level < 0 || level >= TABLE_LEVELS) table_fail(line_number, $sformatf("level %0d outside 0..4", level));
        if (table_vi_level_given[level]) table_fail(line_number, $sformatf("vi_level %0d given twice", level));
        table_vi_level[level] = number;
        table_vi_level_given[level] = 1;
      end else if (key == "f") begin
        if ($sscanf(line, "%s %d %d %f %s", key, band, level, number, extra) != 4 || !table_finite(number))
          table_fail(line_number, "expected 'f BAND K HZ'");
        if (band < 0 || band >= TABLE_BANDS || level < 0 || level >= TABLE_LEVELS)
          table_fail(line_number, $sformatf("band %0d level %0d outside 0..31, 0..4", band, level));
        if (table_f_given[band][level]) table_fail(line_number, $sformatf("f %0d %0d given twice", band, level));
        if (number <= 0.0) table_fail(line_number, "frequency must be above zero");
        table_f[band][level] = number;
        table_f_given[band][level] = 1;
      end else if (key == "kp") begin
        if ($sscanf(line, "%s %d %f %s", key, band, number, extra) != 3 || !table_finite(number))
          table_fail(line_number, "expected 'kp BAND HZ_PER_V'");
        if (band < 0 || band >= TABLE_BANDS) table_fail(line_number, $sformatf("band %0d outside 0..31", band));
        if (table_kp_given[band]) table_fail(line_number, $sformatf("kp %0d given twice", band));
        table_kp[band] = number;
        table_kp_given[band] = 1;
      end
      else table_fail(line_number, {"unknown key '", key, "'"});
    end
    $fclose(file);

    // Check that every figure is there
    if (!(corner_given && vdd_given && vref_given && vmid_given && vlo_given && vhi_given && ci_given
          && cp_given && rp_given && reset_given && switch_given))
      table_fail(line_number, "missing one of corner, vdd, vref, vmid, vlo, vhi, ci_f, cp_f, rp_ohm, t_reset_s, r_switch_ohm");
    if (!(table_vdd > 0.0 && table_ci_f > 0.0 && table_cp_f > 0.0 && table_rp_ohm > 0.0
          && table_t_reset_s > 0.0 && table_r_switch_ohm > 0.0))
      table_fail(line_number, "vdd, ci_f, cp_f, rp_ohm, t_reset_s and r_switch_ohm must be above zero");
    if (!(table_vlo < table_vmid && table_vmid < table_vhi))
      table_fail(line_number, "vlo < vmid < vhi does not hold");
    integral_lines = 0;
    proportional_lines = 0;
    for (code = 1; code < TABLE_CODES; code++) begin
      integral_lines += table_integral_given[code];
      proportional_lines += table_proportional_given[code];
    end
    if (integral_lines == 0) table_fail(line_number, "no integral pump line");
    if (proportional_lines == 0) table_fail(line_number, "no proportional pump line");
    // Droop levels inside the supply, reaching vlo and vhi
    if (table_droop_count < 3) table_fail(line_number, "at least three droop points are needed");
    if (table_droop_v[0] < 0.0 || table_droop_v[table_droop_count - 1] > table_vdd)
      table_fail(line_number, $sformatf("droop levels %0.4f to %0.4f V outside 0..vdd", table_droop_v[0],
                                        table_droop_v[table_droop_count - 1]));
    if (table_droop_v[0] > table_vlo || table_droop_v[table_droop_count - 1] < table_vhi)
      table_fail(line_number, "droop levels must reach vlo and vhi");
    if (!(table_droop(table_vmid) > 0.0)) table_fail(line_number, "the droop factor at vmid must be above zero");
    for (level = 0; level < TABLE_LEVELS; level++) begin
      if (!table_vi_level_given[level]) table_fail(line_number, $sformatf("no vi_level %0d", level));
      if (level > 0 && table_vi_level[level] <= table_vi_level[level - 1])
        table_fail(line_number, "vi levels must increase");
    end
    for (band = 0; band < TABLE_BANDS; band++) begin
      if (!table_kp_given[band]) table_fail(line_number, $sformatf("no kp for band %0d", band));
      for (level = 0; level < TABLE_LEVELS; level++)
        if (!table_f_given[band][level]) table_fail(line_number, $sformatf("no f for band %0d level %0d", band, level));
    end
  endtask
