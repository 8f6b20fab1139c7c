// tcam_core_model: the real-number model of tcam_core (tenon-match, 16 words x 16 bits ternary CAM).
//
// Each search follows the architecture's search cycle (section 3) with the per-corner figures that
// tools/model_fit.py fits from the block benches of benches/model/ (params file, `name value` lines):
//
//   searchline edge   t_sl   = the last KEY/KMASK change in the open phase of the key latches + key_sl_ns
//   EVAL              t_ev   = CLK rise + clk_eval_ns;   every charge source on at t_ch = t_ev + chgb_fall_ns
//   STOP (dummy)      the dummy's ML1 charges at I1/C_D until its sense threshold:
//                     t_stop = t_ev + dummy_t0_ns + dummy_vth_v / dummy_slope_v_per_ns
//                     every charge source off at t_off = t_stop + stop_chgb_ns
//   word ML1          ML1(t) = (I1/C1) (t - t_ch - ml1_t0_ns), I1/C1 = ml1_slope_v_per_ns, until STOP;
//                     with n1 mismatches in segment 1 it is held at ml1_mis_v / n1 (I1 R_stack / n1)
//   MLSO              set when ML1 reaches the sense threshold ml1_vth_v; a word whose ML1 does not reach it
//                     before t_off is cut in segment 1
//   sharing           ML1 and ML2 joined from MLSO: a matched word ends at
//                     V2 = C1/(C1 + C2) (I1/C1) (t_off - t_ch - ml1_t0_ns),  C1/(C1 + C2) = share_ratio
//   ML2 mismatch      n2 mismatching stacks (R_stack / n2) on C1 + C2: from MLSO the joined node moves from
//                     share_ratio ml1_vth_v towards V_inf = share_ratio (I1/C1) tau / n2 with tau / n2, and
//                     decays after t_off with tau / n2 (tau = ml2_tau_ns, a single mismatch)
//   STROBE            t_str = t_stop + stop_strobe_ns (the dummy's second segment and the guard)
//   decision          MATCH[w] = MLSO and (V2 > VREF) at t_str; MATCH moves at t_str + t_dec(|V2 - VREF|),
//                     t_dec = dec_{up,down}_t0_ns + dec_{up,down}_k_ns ln(1 V / |V2 - VREF|); a word cut
//                     in segment 1 is cleared at t_str + clear_ns
//   VALID             t_str + strobe_valid_ns, low at the next CLK rise
//   t_search_ns       the later of VALID and the last MATCH edge, from the searchline edge (from the CLK rise
//                     when no searchline moved)
//   e_search_pj       e_front_pj + e_line_pj per moved searchline (SL and SLB counted apart) + e_fixed_pj
//                     (timing and the dummy) + 16 e_word_cut_pj + (e_word_match_pj - e_word_cut_pj) per
//                     surviving matched word + (e_word_mis2_pj - e_word_cut_pj) per surviving word with a
//                     segment-2 mismatch + p_bias_uw x the cycle (IBIAS branch included)
//   bias_ok           wake_ns after PD fell (and after time 0)
//
// Ports and timing are tcam_core's (datasheet, "Ports"); inputs are latched at the CLK rise. A search or
// write started while PD is high or before bias_ok gives MATCH = 'x and VALID = 'x for that cycle; a write
// then leaves its word unknown (its MATCH bit 'x) until it is written again. PD high keeps the table.
`timescale 1ns / 1ps

module tcam_core_model #(
  // the fitted parameter file (model/params_CORNER.txt); +model_params=FILE on the simulator's command line
  // takes precedence, and one of the two must name a file. Untyped: Icarus 13 cannot bind a `string`
  // parameter in an expression.
  parameter PARAMS = ""
) (
  input  logic        CLK, SEARCH, WE, PD,
  input  logic [3:0]  WADDR,
  input  logic [15:0] WD, WX, KEY, KMASK,
  output logic [15:0] MATCH,
  output logic        VALID,
  output real         e_search_pj,   // supply energy of the last search (IBIAS branch included)
  output real         t_search_ns,   // searchline edge to all outputs valid, last search
  output logic        bias_ok        // 1 once the wake time since PD fell has passed
);
  localparam int NW = 16, NB = 16, SEG1 = 6;    // bits 15..10 are segment 1, 9..0 segment 2

  // ---------------------------------------------------------------- fitted parameters
  localparam int NP = 29;
  // parameter names by index: a function, since an array literal of strings does not compile in Icarus 12
  function automatic string pname(input int i);
    case (i)
      0: return "key_sl_ns";
      1: return "clk_eval_ns";
      2: return "chgb_fall_ns";
      3: return "dummy_t0_ns";
      4: return "dummy_slope_v_per_ns";
      5: return "dummy_vth_v";
      6: return "stop_chgb_ns";
      7: return "stop_strobe_ns";
      8: return "strobe_valid_ns";
      9: return "ml1_t0_ns";
      10: return "ml1_slope_v_per_ns";
      11: return "ml1_vth_v";
      12: return "ml1_mis_v";
      13: return "share_ratio";
      14: return "ml2_tau_ns";
      15: return "vref_v";
      16: return "dec_up_t0_ns";
      17: return "dec_up_k_ns";
      18: return "dec_down_t0_ns";
      19: return "dec_down_k_ns";
      20: return "clear_ns";
      21: return "e_front_pj";
      22: return "e_line_pj";
      23: return "e_fixed_pj";
      24: return "e_word_cut_pj";
      25: return "e_word_match_pj";
      26: return "e_word_mis2_pj";
      27: return "p_bias_uw";
      28: return "wake_ns";
      default: return "";
    endcase
  endfunction
  real pval [NP];
  bit  pseen [NP];
  bit params_done = 0;
  real key_sl_ns, clk_eval_ns, chgb_fall_ns, dummy_t0_ns, dummy_slope_v_per_ns, dummy_vth_v, stop_chgb_ns, stop_strobe_ns, strobe_valid_ns, ml1_t0_ns,
       ml1_slope_v_per_ns, ml1_vth_v, ml1_mis_v, share_ratio, ml2_tau_ns, vref_v, dec_up_t0_ns, dec_up_k_ns, dec_down_t0_ns, dec_down_k_ns,
       clear_ns, e_front_pj, e_line_pj, e_fixed_pj, e_word_cut_pj, e_word_match_pj, e_word_mis2_pj, p_bias_uw, wake_ns;

  function automatic real p(input string name);
    for (int i = 0; i < NP; i++) if (pname(i) == name) return pval[i];
    $fatal(1, "tcam_core_model: no parameter %s", name);
    return 0.0;
  endfunction

  initial begin : read_params
    string fname, name, text;
    reg [8*256-1:0] line;         // a vector, not a string: Icarus 12's $fgets takes only a reg; 256 characters a line at most (Verilator's limit)
    int fd, n, lineno;
    real v;
    bit known;
    if (!$value$plusargs("model_params=%s", fname)) fname = PARAMS;
    if (fname.len() == 0)
      $fatal(1, "tcam_core_model: no parameter file: set PARAMS or +model_params=FILE");
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "tcam_core_model: cannot open %s", fname);
    lineno = 0;
    line = '0;
    while ($fgets(line, fd)) begin
      lineno++;
      if (line[7:0] != 8'h0a && !$feof(fd))
        $fatal(1, "tcam_core_model: %s line %0d is longer than 255 characters", fname, lineno);
      name = "";
      text = $sformatf("%0s", line);   // the characters read, without the vector's leading zero bytes
      n = $sscanf(text, "%s %f", name, v);
      // a blank line or a comment (`#` first) is skipped; every other line is `name value`
      if (n > 0 && name.len() > 0 && name.substr(0, 0) != "#") begin
        if (n != 2) $fatal(1, "tcam_core_model: %s line %0d is not `name value`: %s", fname, lineno, text);
        known = 0;
        for (int i = 0; i < NP; i++)
          if (pname(i) == name) begin pval[i] = v; pseen[i] = 1; known = 1; end
        if (!known) $fatal(1, "tcam_core_model: %s line %0d: unknown parameter %s", fname, lineno, name);
      end
      line = '0;
    end
    $fclose(fd);
    for (int i = 0; i < NP; i++)
      if (!pseen[i]) $fatal(1, "tcam_core_model: %s has no parameter %s", fname, pname(i));
    key_sl_ns = p("key_sl_ns");
    clk_eval_ns = p("clk_eval_ns");
    chgb_fall_ns = p("chgb_fall_ns");
    dummy_t0_ns = p("dummy_t0_ns");
    dummy_slope_v_per_ns = p("dummy_slope_v_per_ns");
    dummy_vth_v = p("dummy_vth_v");
    stop_chgb_ns = p("stop_chgb_ns");
    stop_strobe_ns = p("stop_strobe_ns");
    strobe_valid_ns = p("strobe_valid_ns");
    ml1_t0_ns = p("ml1_t0_ns");
    ml1_slope_v_per_ns = p("ml1_slope_v_per_ns");
    ml1_vth_v = p("ml1_vth_v");
    ml1_mis_v = p("ml1_mis_v");
    share_ratio = p("share_ratio");
    ml2_tau_ns = p("ml2_tau_ns");
    vref_v = p("vref_v");
    dec_up_t0_ns = p("dec_up_t0_ns");
    dec_up_k_ns = p("dec_up_k_ns");
    dec_down_t0_ns = p("dec_down_t0_ns");
    dec_down_k_ns = p("dec_down_k_ns");
    clear_ns = p("clear_ns");
    e_front_pj = p("e_front_pj");
    e_line_pj = p("e_line_pj");
    e_fixed_pj = p("e_fixed_pj");
    e_word_cut_pj = p("e_word_cut_pj");
    e_word_match_pj = p("e_word_match_pj");
    e_word_mis2_pj = p("e_word_mis2_pj");
    p_bias_uw = p("p_bias_uw");
    wake_ns = p("wake_ns");
    params_done = 1;
  end

  // ---------------------------------------------------------------- state
  logic [NB-1:0] d   [NW];      // stored data (1 or 0) where x_ is 0
  logic [NB-1:0] x_  [NW];      // stored X
  logic [NW-1:0] unknown;       // written while the bias was not settled: content not known
  logic [NB-1:0] sl, slb;       // searchline levels
  realtime t_pd_fall = 0.0;
  realtime t_key_edge, t_clk_fall, t_clk_rise;
  logic [15:0] key_l, kmask_l;  // the key latches' content
  bit seen_rise;
  logic [NW-1:0] m_next;        // each word's decision of the last search, and when it moves MATCH
  real m_delay [NW];
  event decided;

  initial begin
    for (int w = 0; w < NW; w++) begin d[w] = '0; x_[w] = '0; end
    unknown = '1;               // power-up: the cells' content is not known until written
    sl = '0; slb = '0;
    MATCH = 'x; VALID = 1'b0; bias_ok = 1'b0;
    e_search_pj = 0.0; t_search_ns = 0.0;
    t_key_edge = 0.0; t_clk_fall = 0.0; t_clk_rise = 0.0; seen_rise = 0;
    key_l = '0; kmask_l = '0;
  end

  // the bias settles wake_ns after PD falls (and after power-up with PD low)
  always @(PD or params_done) begin
    if (PD !== 1'b0) bias_ok = 1'b0;
    else if (params_done) begin
      t_pd_fall = $realtime;
      fork
        begin : settle
          realtime t0;
          t0 = t_pd_fall;
          #(wake_ns);
          if (PD === 1'b0 && t_pd_fall == t0) bias_ok = 1'b1;
        end
      join_none
    end
  end

  // the key latches are open in the low phase of a cycle that asks for a search: the searchlines move then
  always @(KEY or KMASK or SEARCH or CLK) begin
    if (CLK === 1'b0 && SEARCH === 1'b1 && (KEY !== key_l || KMASK !== kmask_l)) begin
      key_l = KEY; kmask_l = KMASK; t_key_edge = $realtime;
    end
  end
  always @(negedge CLK) t_clk_fall = $realtime;

  // ---------------------------------------------------------------- one cycle
  function automatic real t_dec(input real dv);
    real a = (dv < 0.0) ? -dv : dv;
    if (a < 1e-4) a = 1e-4;                    // a latch at zero overdrive: bounded, not infinite
    if (dv > 0.0) return dec_up_t0_ns + dec_up_k_ns * $ln(1.0 / a);
    else          return dec_down_t0_ns + dec_down_k_ns * $ln(1.0 / a);
  endfunction

  always @(posedge CLK) begin : cycle
    logic s, we;
    logic [3:0] addr;
    logic [15:0] wd, wx, key, kmask;
    logic [NB-1:0] nsl, nslb;
    logic [NW-1:0] newm, xm;
    real tch, tstop, toff, tstr, tval, tsl, period, e, tlast;
    real tw [NW];
    int n1, n2, nlines, nsurv_m, nsurv_s;
    bit settled;
    s = SEARCH; we = WE; addr = WADDR; wd = WD; wx = WX; key = KEY; kmask = KMASK;
    period = seen_rise ? ($realtime - t_clk_rise) : 25.0;
    t_clk_rise = $realtime; seen_rise = 1;
    VALID <= 1'b0;                                       // low from every CLK rise
    settled = (PD === 1'b0) && (bias_ok === 1'b1);
    // ---- write (done also when a search is asked in the same cycle)
    if (we === 1'b1) begin
      if (PD === 1'b1) begin
        // clocks gated inside: nothing is written, the table is kept
        if (s === 1'b1) begin MATCH <= 'x; VALID <= 1'bx; end
      end else if (!settled || (^addr === 1'bx || ^wd === 1'bx || ^wx === 1'bx)) begin
        if (^addr !== 1'bx) unknown[addr] = 1'b1; else unknown = '1;
        MATCH <= 'x; VALID <= 1'bx;
      end else begin
        d[addr] = wd & ~wx; x_[addr] = wx; unknown[addr] = 1'b0;
      end
    end else if (s === 1'b1 && (!settled || (^key === 1'bx || ^kmask === 1'bx))) begin
      MATCH <= 'x; VALID <= 1'bx;
    end else if (s === 1'b1) begin
      // ---- searchlines: KMASK = 1 drives SL = SLB = 0
      nsl = key & ~kmask; nslb = ~key & ~kmask;
      nlines = 0;
      for (int b = 0; b < NB; b++) nlines += (nsl[b] != sl[b]) + (nslb[b] != slb[b]);
      sl = nsl; slb = nslb;
      if (nlines > 0) tsl = ((t_key_edge > t_clk_fall) ? t_key_edge : t_clk_fall) + key_sl_ns - $realtime;
      else tsl = 0.0;                                    // relative to this CLK rise
      // ---- the race: every time relative to this CLK rise
      tch = clk_eval_ns + chgb_fall_ns;
      tstop = clk_eval_ns + dummy_t0_ns + dummy_vth_v / dummy_slope_v_per_ns;
      toff = tstop + stop_chgb_ns;
      tstr = tstop + stop_strobe_ns;
      tval = tstr + strobe_valid_ns;
      nsurv_m = 0; nsurv_s = 0;
      for (int w = 0; w < NW; w++) begin
        logic [NB-1:0] mis;
        real tml, v2, vinf, tau, dv;
        bit surv;
        mis = ~x_[w] & ((d[w] & slb) | (~d[w] & sl));    // a stack conducts: stored 1 and SLB, or 0 and SL
        n1 = 0; n2 = 0;
        for (int b = 0; b < NB; b++) if (mis[b]) begin if (b >= NB - SEG1) n1++; else n2++; end
        tml = tch + ml1_t0_ns + ml1_vth_v / ml1_slope_v_per_ns;   // ML1 reaches the threshold
        // cut when ML1 does not reach the threshold before the sources stop: held by n1 stacks at I1 R / n1
        surv = (tml < toff) && (n1 == 0 || ml1_mis_v / n1 >= ml1_vth_v);
        if (!surv) begin
          newm[w] = 1'b0; tw[w] = tstr + clear_ns;
        end else begin
          if (n2 == 0) begin
            v2 = share_ratio * ml1_slope_v_per_ns * (toff - tch - ml1_t0_ns);
            nsurv_m++;
          end else begin
            tau = ml2_tau_ns / n2;
            vinf = share_ratio * ml1_slope_v_per_ns * tau;
            v2 = vinf + (share_ratio * ml1_vth_v - vinf) * $exp(-(toff - tml) / tau);
            v2 = v2 * $exp(-(tstr - toff) / tau);
            nsurv_s++;
          end
          dv = v2 - vref_v;
          newm[w] = (dv > 0.0);
          tw[w] = tstr + t_dec(dv);
        end
      end
      // ---- outputs: each MATCH bit moves at its own decision, VALID after the dummy's
      tlast = tval;
      for (int w = 0; w < NW; w++) begin
        xm[w] = unknown[w];
        if (MATCH[w] !== newm[w] && tw[w] > tlast) tlast = tw[w];
      end
      t_search_ns = tlast - tsl;
      e = e_front_pj + nlines * e_line_pj + e_fixed_pj + NW * e_word_cut_pj
          + nsurv_m * (e_word_match_pj - e_word_cut_pj)
          + nsurv_s * (e_word_mis2_pj - e_word_cut_pj)
          + p_bias_uw * 1e-6 * period * 1e-9 * 1e12;
      e_search_pj = e;
      for (int w = 0; w < NW; w++) begin
        m_next[w] = xm[w] ? 1'bx : newm[w];
        m_delay[w] = tw[w];
      end
      -> decided;
      VALID <= #(tval) 1'b1;
    end
  end

  // each MATCH bit moves at its own decision time: one process a bit (an intra-assignment delay on
  // MATCH[w] inside the loop above moved only MATCH[15] under Verilator 5, which reads w after the delay)
  for (genvar g = 0; g < NW; g++) begin : match_bit
    always @(decided) begin : move
      logic v;
      real dly;
      v = m_next[g];
      dly = m_delay[g];
      MATCH[g] <= #(dly) v;
    end
  end
endmodule
