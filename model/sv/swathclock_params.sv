// ----------------------------------------------------------------------------
// swathclock_params.sv    fitted parameters of the plant and their reader
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

package swathclock_params;

  // ----------------------------------------------------------------------------
  // Values, SI units
  // ----------------------------------------------------------------------------

  real vdd_v;
  real temp_c;
  real f_ref_hz;

  real osc_f0_hz;
  real osc_ratio;
  real osc_vmid_v;
  real osc_k1_hz_per_v;
  real osc_k2_hz_per_v2;
  real osc_tc_ppm_per_c;
  real osc_start_hz;
  real osc_start_tau_s;
  real osc_start_delay_s;

  real var_c_lo_f;
  real var_c_mid_f;
  real var_c_hi_f;

  real lpf_r_ohm;
  real lpf_c1_f;
  real lpf_c2_f;

  real cp_i0_a;
  real cp_iu_a;
  real cp_mismatch;
  real cp_mismatch_per_v;

  real pre_frac0;
  real pre_frac1;
  real pre_frac2;
  real pre_frac3;
  real pre_tau_s;

  real pfd_gain;
  real pfd_offset_s;
  real pfd_reset_s;
  real ld_window_s;

  real div_delay_s;
  real ref_delay_s;
  real bias_start_s;

  localparam int COUNT = 34;

  bit loaded = 1'b0;

  // ----------------------------------------------------------------------------
  // Name table
  // ----------------------------------------------------------------------------

  function automatic string name_of(input int index);
    case (index)
      0 : return "vdd_v";
      1 : return "temp_c";
      2 : return "f_ref_hz";
      3 : return "osc_f0_hz";
      4 : return "osc_ratio";
      5 : return "osc_vmid_v";
      6 : return "osc_k1_hz_per_v";
      7 : return "osc_k2_hz_per_v2";
      8 : return "osc_tc_ppm_per_c";
      9 : return "osc_start_hz";
      10: return "osc_start_tau_s";
      11: return "osc_start_delay_s";
      12: return "var_c_lo_f";
      13: return "var_c_mid_f";
      14: return "var_c_hi_f";
      15: return "lpf_r_ohm";
      16: return "lpf_c1_f";
      17: return "lpf_c2_f";
      18: return "cp_i0_a";
      19: return "cp_iu_a";
      20: return "cp_mismatch";
      21: return "cp_mismatch_per_v";
      22: return "pre_frac0";
      23: return "pre_frac1";
      24: return "pre_frac2";
      25: return "pre_frac3";
      26: return "pre_tau_s";
      27: return "pfd_gain";
      28: return "pfd_offset_s";
      29: return "pfd_reset_s";
      30: return "ld_window_s";
      31: return "div_delay_s";
      32: return "ref_delay_s";
      33: return "bias_start_s";
      default: return "";
    endcase
  endfunction

  // Icarus cannot take a string as a case expression, so the table is searched.
  function automatic int index_of(input string name);
    for (int i = 0; i < COUNT; i++)
      if (name == name_of(i)) return i;
    return -1;
  endfunction

  task automatic assign_value(input int index, input real value);
    case (index)
      0:  vdd_v             = value;
      1:  temp_c            = value;
      2:  f_ref_hz          = value;
      3:  osc_f0_hz         = value;
      4:  osc_ratio         = value;
      5:  osc_vmid_v        = value;
      6:  osc_k1_hz_per_v   = value;
      7:  osc_k2_hz_per_v2  = value;
      8:  osc_tc_ppm_per_c  = value;
      9:  osc_start_hz      = value;
      10: osc_start_tau_s   = value;
      11: osc_start_delay_s = value;
      12: var_c_lo_f        = value;
      13: var_c_mid_f       = value;
      14: var_c_hi_f        = value;
      15: lpf_r_ohm         = value;
      16: lpf_c1_f          = value;
      17: lpf_c2_f          = value;
      18: cp_i0_a           = value;
      19: cp_iu_a           = value;
      20: cp_mismatch       = value;
      21: cp_mismatch_per_v = value;
      22: pre_frac0         = value;
      23: pre_frac1         = value;
      24: pre_frac2         = value;
      25: pre_frac3         = value;
      26: pre_tau_s         = value;
      27: pfd_gain          = value;
      28: pfd_offset_s      = value;
      29: pfd_reset_s       = value;
      30: ld_window_s       = value;
      31: div_delay_s       = value;
      32: ref_delay_s       = value;
      33: bias_start_s      = value;
      default: ;
    endcase
  endtask

  // ----------------------------------------------------------------------------
  // Line parsing
  // ----------------------------------------------------------------------------

  function automatic bit is_space(input byte c);
    // tab, line feed and carriage return by code, as Icarus reads "\r" as r
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // The words are split by hand because the two simulators disagree on what
  // $sscanf returns when the line ends before the format does.
  task automatic split_words(input string line, output string first, output string second,
                             output int count);
    int start;
    count = 0;
    start = -1;
    first = "";
    second = "";
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_space(line[i])) begin
        if (start >= 0) begin
          if (count == 0) first = line.substr(start, i - 1);
          if (count == 1) second = line.substr(start, i - 1);
          count++;
          start = -1;
        end
      end else if (start < 0) begin
        start = i;
      end
    end
  endtask

  // [+-] digits [. digits] [e [+-] digits], with at least one digit before the exponent
  function automatic bit is_number(input string word);
    int i;
    int digits;
    i = 0;
    digits = 0;
    if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
    while (i < word.len() && is_digit(word[i])) begin i++; digits++; end
    if (i < word.len() && word[i] == ".") begin
      i++;
      while (i < word.len() && is_digit(word[i])) begin i++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
      i++;
      if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
      digits = 0;
      while (i < word.len() && is_digit(word[i])) begin i++; digits++; end
      if (digits == 0) return 1'b0;
    end
    return i == word.len();
  endfunction

  // ----------------------------------------------------------------------------
  // Reader
  // ----------------------------------------------------------------------------

  task automatic load(input string path);
    int    handle;
    int    status;
    int    number;
    int    count;
    int    index;
    string line;
    string name;
    string word;
    real   value;
    logic [COUNT-1:0] seen;

    seen = '0;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "params: cannot open '%s'", path);

    number = 0;
    while (!$feof(handle)) begin
      line = "";
      status = $fgets(line, handle);
      if (status == 0) break;
      number++;
      split_words(line, name, word, count);
      if (count == 0) continue;
      if (name[0] == "#") continue;
      if (count != 2 || !is_number(word))
        $fatal(1, "params: %s line %0d garbled: %s", path, number, line);
      index = index_of(name);
      if (index < 0) $fatal(1, "params: %s line %0d unknown name '%s'", path, number, name);
      if (seen[index]) $fatal(1, "params: %s line %0d repeats '%s'", path, number, name);
      status = $sscanf(word, "%f", value);
      if (status != 1) $fatal(1, "params: %s line %0d unreadable value '%s'", path, number, word);
      assign_value(index, value);
      seen[index] = 1'b1;
    end
    $fclose(handle);

    for (int i = 0; i < COUNT; i++)
      if (!seen[i]) $fatal(1, "params: %s has no value for '%s'", path, name_of(i));
    loaded = 1'b1;
  endtask

  // Reads the file named by +params=PATH, once.
  task automatic load_from_plusarg();
    string path;
    if (loaded) return;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "params: no +params=PATH given");
    load(path);
  endtask

endpackage
