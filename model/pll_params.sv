// pll_params: reader of the model parameter file of metxpll, and the two table look-ups that every
// model shares (oscillator tuning and pump charge).
//
// The file (the contract's model parameter file: plain text, one record a line, fields separated
// by spaces, '#' starts a comment line, SI units, records in any order):
//   fref vdd vpre vpre_lo r_pre tau_vpre vco_start div_delay restart_setup dtc_early_offset
//                                    one number each, exactly once (restart_setup: pll_divhold's
//                                    setup window, s, pll_divhold_model; vpre_lo: VPRE with
//                                    pll_bias's PSTEP high, measured as vpre is, below vpre;
//                                    dtc_early_offset: pll_dtc's sampler's decision point, s, EARLY
//                                    = 1 when FB rises more than this before DREF, may be negative)
//   dtc_delay CODE SECONDS           pll_dtc's delay at code CODE (0..127), REF's 50 % crossing at
//                                    its input to DREF's at pll_pfdcp's input; each code of the
//                                    table exactly once, none negative (pll_dtc_model)
//   dtc_codes K                      optional, at most once: the table holds codes 0..K-1 (1..128),
//                                    no other; without it, all 128. A file for the integer mode
//                                    alone (the loop bench's: code 0) may hold K = 1; a code outside
//                                    the table is refused when a run reads it (dtc_delay_at), and
//                                    the fractional mode refuses a table short of 128 codes
//                                    (pll_top_model, when the mode's bit is written)
//   lpf_rc T R C1 C2                 the filter at trim code T (0..7): R, C1, C2 as measured
//                                    (pll_lpf, model bench); each code exactly once
//   vco_f BAND K v1 f1 ... vK fK     tuning points of band BAND (0..31), VCTRL ascending
//   cp_q VC K d1 q1 ... dK qK        pump charge per reference cycle at control voltage VC,
//                                    offset d = t_FB - t_REF ascending
// load(FILE) stops the run with $fatal (non-zero exit) on a file that can't be opened, an unknown
// key, a key missing or given twice, a garbled number (the whole field must be a number), a
// wrong count of fields, a band or trim code out of range, points not ascending, a trim code
// missing or given twice, a DTC code out of range, missing or given twice, a DTC code outside the
// table (dtc_codes), a dtc_codes outside 1..128 or given twice, a negative DTC delay, or no vco_f /
// cp_q record.
// dtc_delay_at(code): the table's delay at code; a code outside 0..dtc_codes-1 stops the run
// (MODEL_ERROR and $fatal, also with +soft_assert: a file that lacks the code, not a figure).
//
// Look-ups (the contract's interpolation rules):
//   vco_freq(v, b)  = f_i + (f_{i+1} - f_i) (v - v_i) / (v_{i+1} - v_i),  v_i <= v <= v_{i+1};
//                     f_1 below v_1 and f_K above v_K (clamped). A band not listed: $fatal.
//   cp_charge(d, vc) = q(d) of each table interpolated linearly in d, then linearly in VC between
//                     the two tables around vc (clamped to the first and last table) among the
//                     tables whose offsets span d, and bounded so that a packet can't push VCTRL
//                     past a rail (see cp_charge). Tables may span different offsets: the model
//                     bench writes five tables over +-3 ns (the fine part) and three of them over
//                     the whole period, -18..+18 ns (steady offsets: a table over -T..+T holds
//                     what the detector does with a pending state, kept or lost); a d that no
//                     table spans is taken at the end of the widest tables on its side (clamped:
//                     the pair of edges has lasted longer than any measured cycle).
//   A pump-only file (load_pump: fref, vdd and cp_q records, nothing else) serves model/tb_beat.sv.
// Sizes: at most 32 tuning points a band (MAXF) and 16 pump tables (MAXQ) of 128 points (MAXD):
// the characterisation benches write 3..13 points a band and tables of 31 (+-3 ns) or 61 points
// (the whole period).
package pll_params;
  localparam int MAXF = 32;
  localparam int MAXQ = 16;
  localparam int MAXD = 128;

  localparam int NTRIM = 8;      // trim codes of pll_lpf
  localparam int NSCAL = 10;     // the scalar keys
  localparam int NDTC  = 128;    // pll_dtc's codes
  real fref, vdd, vpre, vpre_lo, r_pre, tau_vpre, vco_start, div_delay, restart_setup;
  real dtc_early_offset;
  real dtc_delay[0:NDTC-1];      // pll_dtc's delay at each code, s (codes 0..dtc_codes-1 only:
                                 // read it through dtc_delay_at)
  int  dtc_codes = NDTC;         // the codes the file's table holds (dtc_codes, else all 128)
  real lpf_r [0:NTRIM-1];        // the filter at each trim code
  real lpf_c1[0:NTRIM-1];
  real lpf_c2[0:NTRIM-1];
  bit  loaded = 1'b0;
  real cs_up, cs_dn;             // pump capacitance from the tables' largest packets (see cp_charge)
  real q_lo, q_hi;               // the least first and the greatest last offset of the tables
  string file_name;
  bit  pump_only = 1'b0;          // load_pump: fref, vdd and cp_q only

  int  vf_k   [0:31];            // points of each band, 0 = band not listed
  real vf_v   [0:31][0:MAXF-1];
  real vf_f   [0:31][0:MAXF-1];
  int  nq;                       // pump tables
  real q_vc   [0:MAXQ-1];
  int  q_k    [0:MAXQ-1];
  real q_d    [0:MAXQ-1][0:MAXD-1];
  real q_q    [0:MAXQ-1][0:MAXD-1];

  function automatic bit is_space(input byte c);
    return (c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13);  // space, tab, LF, CR
  endfunction

  function automatic bit is_digit(input byte c);
    return (c >= 8'd48 && c <= 8'd57);  // '0' .. '9'
  endfunction

  // A number is [+-] digits [. digits] [(e|E) [+-] digits], at least one mantissa digit.
  function automatic bit is_number(input string s);
    int i, n, nd;
    n = s.len();
    i = 0;
    nd = 0;
    if (n == 0) return 0;
    if (s[i] == 8'd43 || s[i] == 8'd45) i++;
    while (i < n && is_digit(s[i])) begin i++; nd++; end
    if (i < n && s[i] == 8'd46) begin
      i++;
      while (i < n && is_digit(s[i])) begin i++; nd++; end
    end
    if (nd == 0) return 0;
    if (i < n && (s[i] == 8'd101 || s[i] == 8'd69)) begin
      i++;
      if (i < n && (s[i] == 8'd43 || s[i] == 8'd45)) i++;
      nd = 0;
      while (i < n && is_digit(s[i])) begin i++; nd++; end
      if (nd == 0) return 0;
    end
    return (i == n);
  endfunction

  function automatic bit is_int(input string s);
    int i, n;
    n = s.len();
    if (n == 0) return 0;
    for (i = 0; i < n; i++) if (!is_digit(s[i])) return 0;
    return 1;
  endfunction

  // (string methods are called on a scalar copy: Icarus misreads them on array elements)
  function automatic int str_int(input string s);
    return s.atoi();
  endfunction

  function automatic byte first_char(input string s);
    return s[0];
  endfunction

  function automatic void die(input int line_no, input string msg);
    $display("MODEL_ERROR params %s line %0d: %s", file_name, line_no, msg);
    $fatal(1, "parameter file %s line %0d: %s", file_name, line_no, msg);
  endfunction

  function automatic real num(input string s, input int line_no);
    if (!is_number(s)) die(line_no, {"garbled number '", s, "'"});
    return s.atoreal();
  endfunction

  task automatic load(input string fname);
    pump_only = 1'b0;
    load_file(fname);
  endtask

  // A pump-only file: fref, vdd and the cp_q records; any other record is an error.
  task automatic load_pump(input string fname);
    pump_only = 1'b1;
    load_file(fname);
  endtask

  task automatic load_file(input string fname);
    int    fd, r, line_no, nt, i, j, b, k, n_seen[0:NSCAL-1], t_seen[0:NTRIM-1], d_seen[0:NDTC-1];
    int    ncodes_line;
    string line, tok[0:255], key, names[0:NSCAL-1];
    real   vals[0:NSCAL-1];
    byte   c;
    file_name = fname;
    names = '{"fref", "vdd", "vpre", "r_pre", "tau_vpre", "vco_start", "div_delay", "restart_setup",
              "vpre_lo", "dtc_early_offset"};
    for (i = 0; i < NSCAL; i++) n_seen[i] = 0;
    for (i = 0; i < NDTC; i++) d_seen[i] = 0;
    dtc_codes = NDTC;
    ncodes_line = 0;
    for (i = 0; i < NTRIM; i++) t_seen[i] = 0;
    for (i = 0; i < 32; i++) vf_k[i] = 0;
    nq = 0;
    fd = $fopen(fname, "r");
    if (fd == 0) die(0, "cannot open the file (missing or unreadable)");
    line_no = 0;
    while (!$feof(fd)) begin
      line = "";
      r = $fgets(line, fd);
      if (r == 0) break;
      line_no++;
      // split into tokens
      nt = 0;
      key = "";
      i = 0;
      while (i < line.len()) begin
        while (i < line.len() && is_space(line[i])) i++;
        if (i >= line.len()) break;
        j = i;
        while (j < line.len() && !is_space(line[j])) j++;
        if (nt > 255) die(line_no, "too many fields");
        tok[nt] = line.substr(i, j - 1);
        nt++;
        i = j;
      end
      if (nt == 0) continue;
      if (first_char(tok[0]) == 8'd35) continue;
      key = tok[0];
      if (pump_only && key != "cp_q" && key != "fref" && key != "vdd")
        die(line_no, {"key '", key, "' in a pump-only file (fref, vdd and cp_q only)"});
      if (key == "vco_f") begin
        if (nt < 3 || !is_int(tok[1]) || !is_int(tok[2])) die(line_no, "vco_f needs BAND K and K pairs");
        b = str_int(tok[1]);
        k = str_int(tok[2]);
        if (b > 31) die(line_no, "vco_f band out of 0..31");
        if (k < 1 || k > MAXF) die(line_no, "vco_f point count out of range");
        if (nt != 3 + 2 * k) die(line_no, "vco_f field count does not match K");
        if (vf_k[b] != 0) die(line_no, "vco_f band given twice");
        for (i = 0; i < k; i++) begin
          vf_v[b][i] = num(tok[3 + 2 * i], line_no);
          vf_f[b][i] = num(tok[4 + 2 * i], line_no);
          if (vf_f[b][i] <= 0.0) die(line_no, "vco_f frequency not positive");
          if (i > 0 && vf_v[b][i] <= vf_v[b][i-1]) die(line_no, "vco_f VCTRL not ascending");
        end
        vf_k[b] = k;
      end else if (key == "lpf_rc") begin
        if (nt != 5 || !is_int(tok[1])) die(line_no, "lpf_rc needs T R C1 C2");
        b = str_int(tok[1]);
        if (b >= NTRIM) die(line_no, "lpf_rc trim code out of 0..7");
        if (t_seen[b] != 0) die(line_no, "lpf_rc trim code given twice");
        lpf_r[b]  = num(tok[2], line_no);
        lpf_c1[b] = num(tok[3], line_no);
        lpf_c2[b] = num(tok[4], line_no);
        if (lpf_r[b] <= 0.0 || lpf_c1[b] <= 0.0 || lpf_c2[b] <= 0.0)
          die(line_no, "lpf_rc R, C1 and C2 must be positive");
        t_seen[b] = 1;
      end else if (key == "dtc_delay") begin
        if (nt != 3 || !is_int(tok[1])) die(line_no, "dtc_delay needs CODE SECONDS");
        b = str_int(tok[1]);
        if (b >= NDTC) die(line_no, "dtc_delay code out of 0..127");
        if (d_seen[b] != 0) die(line_no, "dtc_delay code given twice");
        dtc_delay[b] = num(tok[2], line_no);
        if (dtc_delay[b] < 0.0) die(line_no, "dtc_delay negative");
        d_seen[b] = line_no;
      end else if (key == "dtc_codes") begin
        if (nt != 2 || !is_int(tok[1])) die(line_no, "dtc_codes needs one count K");
        if (ncodes_line != 0) die(line_no, "dtc_codes given twice");
        k = str_int(tok[1]);
        if (k < 1 || k > NDTC) die(line_no, "dtc_codes out of 1..128");
        dtc_codes = k;
        ncodes_line = line_no;
      end else if (key == "cp_q") begin
        if (nt < 3 || !is_int(tok[2])) die(line_no, "cp_q needs VC K and K pairs");
        if (nq >= MAXQ) die(line_no, "too many cp_q tables");
        k = str_int(tok[2]);
        if (k < 1 || k > MAXD) die(line_no, "cp_q point count out of range");
        if (nt != 3 + 2 * k) die(line_no, "cp_q field count does not match K");
        q_vc[nq] = num(tok[1], line_no);
        for (i = 0; i < nq; i++) if (q_vc[i] == q_vc[nq]) die(line_no, "cp_q VC given twice");
        for (i = 0; i < k; i++) begin
          q_d[nq][i] = num(tok[3 + 2 * i], line_no);
          q_q[nq][i] = num(tok[4 + 2 * i], line_no);
          if (i > 0 && q_d[nq][i] <= q_d[nq][i-1]) die(line_no, "cp_q offsets not ascending");
        end
        q_k[nq] = k;
        nq++;
      end else begin
        j = -1;
        for (i = 0; i < NSCAL; i++) if (key == names[i]) j = i;
        if (j < 0) die(line_no, {"unknown key '", key, "'"});
        if (nt != 2) die(line_no, {"key '", key, "' needs exactly one number"});
        if (n_seen[j] != 0) die(line_no, {"key '", key, "' given twice"});
        vals[j] = num(tok[1], line_no);
        n_seen[j] = 1;
      end
    end
    $fclose(fd);
    for (i = 0; i < NSCAL; i++)
      if (n_seen[i] == 0 && !(pump_only && i > 1)) die(line_no, {"missing key '", names[i], "'"});
    if (pump_only) begin
      for (i = 2; i < NSCAL; i++) vals[i] = 0.0;   // not in a pump-only file, and not used
    end else begin
      for (i = 0; i < NTRIM; i++) if (t_seen[i] == 0) die(line_no, $sformatf("no lpf_rc record for trim code %0d", i));
      for (i = 0; i < dtc_codes; i++) if (d_seen[i] == 0) die(line_no, $sformatf("no dtc_delay record for code %0d", i));
      for (i = dtc_codes; i < NDTC; i++)
        if (d_seen[i] != 0)
          die(d_seen[i], $sformatf("dtc_delay code %0d outside the table (dtc_codes %0d: codes 0..%0d)",
                                   i, dtc_codes, dtc_codes - 1));
      k = 0;
      for (i = 0; i < 32; i++) if (vf_k[i] != 0) k++;
      if (k == 0) die(line_no, "no vco_f record");
    end
    if (nq == 0) die(line_no, "no cp_q record");
    fref      = vals[0];
    vdd       = vals[1];
    vpre      = vals[2];
    r_pre     = vals[3];
    tau_vpre  = vals[4];
    vco_start = vals[5];
    div_delay = vals[6];
    restart_setup = vals[7];
    vpre_lo   = vals[8];
    dtc_early_offset = vals[9];
    if (fref <= 0 || vdd <= 0 || (!pump_only && r_pre <= 0))
      die(line_no, "fref, vdd and r_pre must be positive");
    if (tau_vpre < 0 || vco_start < 0 || div_delay < 0 || restart_setup < 0)
      die(line_no, "tau_vpre, vco_start, div_delay and restart_setup must not be negative");
    if (!pump_only && !(vpre_lo < vpre && vpre_lo > 0))
      die(line_no, "vpre_lo must lie between 0 and vpre (PSTEP lowers the preset)");
    // pump tables in ascending VC (insertion sort)
    for (i = 1; i < nq; i++) begin
      for (j = i; j > 0 && q_vc[j-1] > q_vc[j]; j--) begin
        real tv; int tk;
        tv = q_vc[j]; q_vc[j] = q_vc[j-1]; q_vc[j-1] = tv;
        tk = q_k[j];  q_k[j]  = q_k[j-1];  q_k[j-1]  = tk;
        for (b = 0; b < MAXD; b++) begin
          tv = q_d[j][b]; q_d[j][b] = q_d[j-1][b]; q_d[j-1][b] = tv;
          tv = q_q[j][b]; q_q[j][b] = q_q[j-1][b]; q_q[j-1][b] = tv;
        end
      end
    end
    // the pump's capacitance seen from its largest packets: up q / (VDD - VC), down -q / VC, over
    // every point (a table over the whole period peaks inside it, not at its ends)
    cs_up = 0.0;
    cs_dn = 0.0;
    q_lo = 0.0;
    q_hi = 0.0;
    for (i = 0; i < nq; i++) begin
      for (k = 0; k < q_k[i]; k++) begin
        if (vdd > q_vc[i] && q_q[i][k] / (vdd - q_vc[i]) > cs_up) cs_up = q_q[i][k] / (vdd - q_vc[i]);
        if (q_vc[i] > 0.0 && -q_q[i][k] / q_vc[i] > cs_dn) cs_dn = -q_q[i][k] / q_vc[i];
      end
      if (i == 0 || q_d[i][0] < q_lo) q_lo = q_d[i][0];
      if (i == 0 || q_d[i][q_k[i]-1] > q_hi) q_hi = q_d[i][q_k[i]-1];
    end
    loaded = 1'b1;
  endtask

  // The DTC's delay at code (s): the run stops where the file's table lacks the code (dtc_codes).
  function automatic real dtc_delay_at(input int code);
    if (code < 0 || code >= dtc_codes) begin
      $display("MODEL_ERROR params %s: DTC code %0d read, outside the file's table (dtc_codes %0d: codes 0..%0d)",
               file_name, code, dtc_codes, dtc_codes - 1);
      $fatal(1, "DTC code %0d outside the parameter file's table (dtc_codes %0d)", code, dtc_codes);
    end
    return dtc_delay[code];
  endfunction

  // Load from the plusarg +params=FILE ($fatal without it).
  task automatic load_plusarg();
    string fname;
    if (!$value$plusargs("params=%s", fname)) begin
      $display("MODEL_ERROR no +params=FILE given");
      $fatal(1, "no +params=FILE given");
    end
    load(fname);
  endtask

  function automatic bit band_listed(input int b);
    if (b < 0 || b > 31) return 0;
    return (vf_k[b] != 0);
  endfunction

  // Tuning: frequency of band b at control voltage v, Hz (linear between points, clamped).
  function automatic real vco_freq(input real v, input int b);
    int i, k;
    if (!band_listed(b)) begin
      $display("MODEL_ERROR band %0d selected but not in the parameter file", b);
      $fatal(1, "band %0d not in the parameter file", b);
    end
    k = vf_k[b];
    if (k == 1 || v <= vf_v[b][0]) return vf_f[b][0];
    if (v >= vf_v[b][k-1]) return vf_f[b][k-1];
    for (i = 0; i < k - 1; i++)
      if (v <= vf_v[b][i+1])
        return vf_f[b][i] + (vf_f[b][i+1] - vf_f[b][i]) * (v - vf_v[b][i]) / (vf_v[b][i+1] - vf_v[b][i]);
    return vf_f[b][k-1];
  endfunction

  // Segment of v in band b: 0 below the first point, i between points i-1 and i, k above the last.
  function automatic int vco_seg(input real v, input int b);
    int i, k;
    k = vf_k[b];
    for (i = 0; i < k; i++) if (v < vf_v[b][i]) return i;
    return k;
  endfunction

  // f = a + s v on segment seg of band b (s = 0 on the clamped ends): slope s and intercept a
  function automatic real vco_slope(input int seg, input int b);
    int k;
    k = vf_k[b];
    if (seg <= 0 || seg >= k || k == 1) return 0.0;
    return (vf_f[b][seg] - vf_f[b][seg-1]) / (vf_v[b][seg] - vf_v[b][seg-1]);
  endfunction

  function automatic real vco_icpt(input int seg, input int b);
    int k;
    k = vf_k[b];
    if (seg <= 0 || k == 1) return vf_f[b][0];
    if (seg >= k) return vf_f[b][k-1];
    return vf_f[b][seg-1] - vco_slope(seg, b) * vf_v[b][seg-1];
  endfunction

  function automatic real table_q(input int t, input real d);
    int i, k;
    k = q_k[t];
    if (k == 1 || d <= q_d[t][0]) return q_q[t][0];
    if (d >= q_d[t][k-1]) return q_q[t][k-1];
    for (i = 0; i < k - 1; i++)
      if (d <= q_d[t][i+1])
        return q_q[t][i] + (q_q[t][i+1] - q_q[t][i]) * (d - q_d[t][i]) / (q_d[t][i+1] - q_d[t][i]);
    return q_q[t][k-1];
  endfunction

  // Pump: net charge into the filter in one cycle at offset d (s) and control voltage vc (V), C.
  // d is first clamped to q_lo..q_hi (the widest tables' ends); the tables whose offsets span it
  // are then interpolated linearly in vc (clamped to the first and last of them).
  // Beyond the tables' VC range the clamped table would let a saturated packet push VCTRL past a
  // rail; the charge-transfer pump can't (it shares Cp with the filter, so it gives at most
  // Cp (VDD - VC) up and Cp VC down): the result is bounded by cs_up (VDD - vc) and -cs_dn vc, with
  // cs_up and cs_dn the largest such capacitance the tables show.
  function automatic bit spans(input int t, input real d);
    return (q_d[t][0] <= d && d <= q_d[t][q_k[t]-1]);
  endfunction

  function automatic real cp_table(input real d, input real vc);
    int  i, lo, hi;
    real w;
    if (d < q_lo) d = q_lo;
    if (d > q_hi) d = q_hi;
    lo = -1;                                   // the last spanning table at or below vc
    hi = -1;                                   // the first spanning table above vc
    for (i = 0; i < nq; i++)
      if (spans(i, d)) begin
        if (q_vc[i] <= vc) lo = i;
        else if (hi < 0) hi = i;
      end
    if (lo < 0 && hi < 0) begin
      $display("MODEL_ERROR cp_table: no pump table spans d = %g s", d);
      $fatal(1, "no pump table spans d");
    end
    if (lo < 0) return table_q(hi, d);
    if (hi < 0) return table_q(lo, d);
    w = (vc - q_vc[lo]) / (q_vc[hi] - q_vc[lo]);
    return (1.0 - w) * table_q(lo, d) + w * table_q(hi, d);
  endfunction

  function automatic real cp_charge(input real d, input real vc);
    real qq, lim;
    qq  = cp_table(d, vc);
    lim = cs_up * (vdd - vc);
    if (qq > 0.0 && qq > lim) qq = (lim > 0.0) ? lim : 0.0;
    lim = -cs_dn * vc;
    if (qq < 0.0 && qq < lim) qq = (lim < 0.0) ? lim : 0.0;
    return qq;
  endfunction
endpackage
