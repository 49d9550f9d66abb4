// tb_logic: the logic bench's testbench (bench/logic.py builds it with Verilator --timing).
//
// Slice model (not part of the IP): slice k integrates UI 4n+k in its cycle n. Its held value at trim
// code c is slice k's own cursors in the table (its clock skew included) at code c + shift (`shift`
// moves the eye for the cases that need it) on the transmitted symbols, plus Gaussian noise of noise_mv,
// plus a fixed integrator offset (cancelled by IOS, 2.7 mV a step) and per-comparator offsets (cancelled by OS,
// 3.3 mV a step, or steps of unequal size where a case sets them), a higher code lowering the comparator's
// input as the cells do; comparator j outputs held > (j-4) LSB, with its own noise where a case sets it. With
// CAL high the CTLE inputs are shorted behind the termination, which leaves 62 % of a live signal (S1), and
// the ladder collapses: every threshold goes to zero and comes back after CAL falls, settling with
// tau = 44 ns (P4). The clocks are the lane's at tt (note "logic: the clock phases of the lane"): CKRk rises
// (k+1) UI + 143.6 ps + 0.88 ps * (TRIMk - 32) into each 250 ps cycle of PH0 and falls 105.5 ps later; D
// changes 40 ps after the rise. CKW rises 27.9 ps into each cycle and is never trimmed.
//
// One case a run (+case=NAME). Each check prints `CHECK PASS name` or `CHECK FAIL name: why`; figures
// print as `FIG name = value`; the run ends with `END name`. A run without END is a failure.
`timescale 1ps / 1fs
module tb_logic;
    // ------------------------------------------------------------------ table and model parameters
    // the lane's clock path at tt (python3 bench/lane.py --clock-path --corner tt, and CKW's two inverters)
    localparam real CKR_RISE_PS = 143.6, CKR_STEP_PS = 0.88, CKR_HIGH_PS = 105.5, CKW_RISE_PS = 27.9;
    real    hc [4][64][5];                  // slice k's cursors h_m1, h_0, h_1, h_2, h_3 (mV) at each trim code
    real    lsb_mv = 60.0, noise_mv = 2.5;
    int     centre_code [4] = '{31, 31, 31, 31};    // the table's (the model's) centre code of each slice
    int     shift = 0;                      // table code = trim + shift
    real    oint [4];                       // integrator offsets, mV
    real    ocmp [4][7];                    // comparator offsets, mV
    real    ios_step = 2.7, os_step = 3.3, leak = 0.62, tau_ps = 44000.0;
    real    os_mv [4][7][64];               // comparator kj's trip moved up by its OS code: os_step (code - 32)
                                            // unless a case sets unequal steps (q2_model)
    real    cmp_sigma [4][7];               // comparator kj's own noise, rms (mV); 0 unless a case sets it
    real    dither_mv = 0.0;                // > 0: that noise as the 16 quantiles below, one a decision in turn
    real    q16 [16] = '{-1.8627, -1.3180, -1.0100, -0.7764, -0.5791, -0.4023, -0.2372, -0.0784,
                         0.0784, 0.2372, 0.4023, 0.5791, 0.7764, 1.0100, 1.3180, 1.8627};  // Phi^-1((i + 0.5) / 16)
    int     trim_force = -1;                // >= 0: the clock model uses this code, not TRIMk
    int     tx_mode = 0;                    // 0 quiet, 1 PRBS7, 2 all zero, 3 all one
    bit     prbs [127];
    longint unsigned rng = 64'h9E37_79B9_7F4A_7C15;
    longint unsigned rng_off = 64'h2545_F491_4F6C_DD1D;
    longint unsigned rng_cmp = 64'hD1B5_4A32_D192_ED03;
    real    t_cal_rise = -1.0e12, t_cal_fall = -1.0e12;
    int     flip_ui = -1;                   // a UI whose symbol is inverted (one bit error)
    int     burst_from = -1, burst_to = -1; // UIs whose symbols are inverted (a burst)
    longint sp_from = -1;                   // sp_n inverted symbols sp_step UIs apart from UI sp_from
    int     sp_step = 7, sp_n = 0;
    int     cal_live = 0;                   // decisions taken with CAL high while the far end sent
    bit     tx_inv = 1'b0;                  // the far end's pair swapped: every symbol inverted

    // ------------------------------------------------------------------ DUT
    logic        rst_n = 1'b1, presetn = 1'b1, pclk = 1'b0, ckw = 1'b0, ckw_run = 1'b1;
    logic [3:0]  ckr = 4'd0;
    logic [27:0] d = 28'd0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = 8'd0;
    logic [31:0] pwdata = 32'd0;
    wire  [31:0] prdata;
    wire         pready, pslverr;
    wire  [1:0]  eq, g, ls;
    wire         cal;
    wire  [23:0] trim;
    wire  [19:0] ios;
    wire  [167:0] os;
    wire         clk_w, locked, ready, data_ok;
    wire  [95:0] word;
    wire  [31:0] bits, errs;

    rx_logic dut (.rst_n, .ckr, .ckw, .d, .eq, .g, .ls, .cal, .trim, .ios, .os, .clk_w, .word, .bits, .errs,
                  .locked, .ready, .data_ok, .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata,
                  .prdata, .pready, .pslverr);

    // ------------------------------------------------------------------ checks
    int     n_checks = 0, n_fail = 0;
    string  case_name;
    function automatic void check(string name, bit ok, string why);
        n_checks++;
        if (ok) $display("CHECK PASS %s", name);
        else begin
            n_fail++;
            $display("CHECK FAIL %s: %s", name, why);
        end
    endfunction
    function automatic void fig(string name, real v);
        $display("FIG %s = %0.4f", name, v);
    endfunction

    // ------------------------------------------------------------------ random numbers (fixed seeds)
    // xorshift64; three streams: `rng` for the noise, `rng_off` for the offsets, `rng_cmp` for the comparators'
    // own noise and trim steps (cases q2_nearer and q2_tie only, so the other cases draw as before)
    function automatic longint unsigned xs(longint unsigned s);
        longint unsigned x;
        x = s;
        x = x ^ (x << 13); x = x ^ (x >> 7); x = x ^ (x << 17);
        return x;
    endfunction
    function automatic real u01(longint unsigned s);
        return (real'(s >> 11) + 0.5) / 9007199254740992.0;
    endfunction
    function automatic real gauss(int stream);     // Box-Muller
        real u1, u2;
        if (stream == 0) begin
            rng = xs(rng); u1 = u01(rng); rng = xs(rng); u2 = u01(rng);
        end else if (stream == 2) begin
            rng_cmp = xs(rng_cmp); u1 = u01(rng_cmp); rng_cmp = xs(rng_cmp); u2 = u01(rng_cmp);
        end else begin
            rng_off = xs(rng_off); u1 = u01(rng_off); rng_off = xs(rng_off); u2 = u01(rng_off);
        end
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction
    function automatic real ucmp();
        rng_cmp = xs(rng_cmp);
        return u01(rng_cmp);
    endfunction

    // ------------------------------------------------------------------ the table
    task automatic read_table(string path);
        int fd, code, got, c0, c1, c2, c3;
        string line, key;
        real h [20];
        real v;
        bit seen [64];
        bit have_centre;
        have_centre = 1'b0;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("CHECK FAIL table: cannot open %s", path);
            $display("END %s", case_name);
            $finish;
        end
        for (int c = 0; c < 64; c++) seen[c] = 0;
        while ($fgets(line, fd) > 0) begin
            bit blank;
            blank = 1'b1;
            for (int i = 0; i < line.len(); i++)
                if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r") blank = 1'b0;
            if (blank) continue;
            if (line.substr(0, 0) == "#") begin
                if ($sscanf(line, "# lsb_mv %f", v) == 1) lsb_mv = v;
                else if ($sscanf(line, "# noise_mv %f", v) == 1) noise_mv = v;
                else if ($sscanf(line, "# centre_code %d %d %d %d", c0, c1, c2, c3) == 4) begin
                    centre_code = '{c0, c1, c2, c3};
                    have_centre = 1'b1;
                end
                continue;
            end
            // code, then h_m1 .. h_3 of slice 0, 1, 2, 3
            got = $sscanf(line, "%d %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f", code,
                          h[0], h[1], h[2], h[3], h[4], h[5], h[6], h[7], h[8], h[9], h[10], h[11], h[12],
                          h[13], h[14], h[15], h[16], h[17], h[18], h[19]);
            if (got != 21 || code < 0 || code > 63) begin
                $display("CHECK FAIL table: unreadable row '%s' in %s (want a code 0..63 and 20 cursors)",
                         line.substr(0, line.len() - 2), path);
                $display("END %s", case_name);
                $finish;
            end
            for (int k = 0; k < 4; k++) for (int m = 0; m < 5; m++) hc[k][code][m] = h[5 * k + m];
            seen[code] = 1;
        end
        $fclose(fd);
        if (!have_centre) begin
            $display("CHECK FAIL table: no '# centre_code' line with four codes in %s", path);
            $display("END %s", case_name);
            $finish;
        end
        for (int c = 0; c < 64; c++)
            if (!seen[c]) begin
                $display("CHECK FAIL table: code %0d missing in %s", c, path);
                $display("END %s", case_name);
                $finish;
            end
    endtask

    // inner eye of slice k's cursors at a code (mV): h_0 minus every other cursor
    function automatic real inner_eye(int k, int c);
        real e;
        e = hc[k][c][1];
        for (int m = 0; m < 5; m++) if (m != 1) e -= (hc[k][c][m] < 0 ? -hc[k][c][m] : hc[k][c][m]);
        return e;
    endfunction

    // ------------------------------------------------------------------ transmitted symbols
    function automatic int sym(longint i);
        int s;
        case (tx_mode)
            1: s = prbs[int'(i % 127)] ? 1 : -1;
            2: s = -1;
            3: s = 1;
            default: s = 0;
        endcase
        if (i == flip_ui || (i >= burst_from && i <= burst_to)) s = -s;
        if (tx_inv) s = -s;
        if (sp_n > 0 && i >= sp_from && i <= sp_from + sp_step * (sp_n - 1) && (i - sp_from) % sp_step == 0) s = -s;
        return s;
    endfunction
    function automatic bit txbit(longint i);
        return sym(i) > 0;
    endfunction

    // ------------------------------------------------------------------ slice model
    int     nk [4] = '{0, 0, 0, 0};         // cycle index of each slice
    int     fall_n [4] = '{0, 0, 0, 0};     // cycle index of each slice's last CKR fall
    // history of each slice's decisions, by cycle index (ring)
    localparam int HN = 4096;
    byte    code_hist [4][HN];
    byte    trim_hist [4][HN];
    byte    raw_hist  [4][HN];
    int     load_n [4] = '{-1, -1, -1, -1}; // newest cycle index in the holding register
    real    load_t [4] = '{-1.0, -1.0, -1.0, -1.0};

    function automatic int trim_of(int k);
        return trim_force >= 0 ? trim_force : int'(trim[6 * k +: 6]);
    endfunction

    function automatic void decide(int k, int n, int tc);
        real held, v, thr, f, now;
        int  c, code;
        longint i;
        bit  [6:0] out;
        i = 4 * longint'(n) + k;
        c = tc + shift;
        held = 0.0;
        // beyond the table nothing is known of the pulse: no signal there, a closed eye
        if (c >= 0 && c <= 63)
            for (int m = -1; m <= 3; m++) held += hc[k][c][m + 1] * sym(i - m);
        if (cal) begin
            held = leak * held;
            if (tx_mode != 0) cal_live++;
        end
        now = $realtime;
        f = cal ? $exp(-(now - t_cal_rise) / tau_ps) : 1.0 - $exp(-(now - t_cal_fall) / tau_ps);
        v = held + oint[k] - ios_step * (real'(ios[5 * k +: 5]) - 16.0) + noise_mv * gauss(0);
        code = 0;
        for (int j = 1; j <= 7; j++) begin
            real vj;
            thr = real'(j - 4) * lsb_mv * f;
            vj = v + ocmp[k][j - 1] - os_mv[k][j - 1][int'(os[42 * k + 6 * (j - 1) +: 6])];
            if (cmp_sigma[k][j - 1] > 0.0) vj += cmp_sigma[k][j - 1] * gauss(2);
            if (dither_mv > 0.0) vj += dither_mv * q16[(n + j) % 16];
            out[j - 1] = vj > thr;
            code += out[j - 1];
        end
        d[7 * k +: 7] = out;
        code_hist[k][n % HN] = byte'(code);
        trim_hist[k][n % HN] = byte'(tc);
        raw_hist[k][n % HN]  = byte'(out);
    endfunction

    for (genvar k = 0; k < 4; k++) begin : g_slice
        initial begin
            real tr;
            int  tc;
            #1000;
            forever begin
                tc = trim_of(k);
                tr = 250.0 * nk[k] + (k + 1) * 62.5 + CKR_RISE_PS + CKR_STEP_PS * (tc - 32);
                if (tr > $realtime) #(tr - $realtime);
                ckr[k] = 1'b1;
                #40;
                decide(k, nk[k], tc);
                #(CKR_HIGH_PS - 40.0);
                fall_n[k] = nk[k];
                ckr[k] = 1'b0;
                nk[k]++;
            end
        end
    end

    // CKW: PH0 buffered, 25 ps after each cycle starts, never trimmed; ckw_run = 0 stops it
    initial begin
        #(1000.0 + CKW_RISE_PS);
        forever begin
            if (ckw_run) ckw = 1'b1;
            #125;
            ckw = 1'b0;
            #125;
        end
    end
    initial forever #5000 pclk = ~pclk;     // PCLK 100 MHz

    // watchers switched on by the cases
    bit watch = 1'b0;
    int w_locked = 0, w_unlocked = 0, w_cal_rises = 0;
    always @(posedge clk_w) if (watch) begin
        if (locked) w_locked++;
        else w_unlocked++;
    end
    always @(posedge cal) if (watch) w_cal_rises++;

    // time spent in each sequencer state (the last visit), for the time-out defaults
    real t_state_in [8] = '{8{0.0}};
    real dur_state [8] = '{8{-1.0}};
    int  st_last = 0;
    always @(dut.state) begin
        if (t_state_in[st_last] > 0.0) dur_state[st_last] = $realtime - t_state_in[st_last];
        st_last = int'(dut.state);
        t_state_in[st_last] = $realtime;
    end

    // the release's hops from CKW into each CKR domain: the CKW edge that launches it (rel_w on the rise for
    // slices 2 and 3 (rel_w2 and rel_w), rel_wf and rel_wf2 on the fall for slices 0 and 1) to the CKRk fall
    // that takes it (u_desK.rel)
    real t_relw = -1.0, t_relwf = -1.0, t_relwf2 = -1.0;
    real t_relk [4] = '{-1.0, -1.0, -1.0, -1.0};
    always @(posedge dut.rel_w) t_relw = $realtime;
    always @(posedge dut.rel_wf) t_relwf = $realtime;
    always @(posedge dut.rel_wf2) t_relwf2 = $realtime;
    real t_relw2 = -1.0;
    always @(posedge dut.rel_w2) t_relw2 = $realtime;
    always @(posedge dut.u_des0.rel) t_relk[0] = $realtime;
    always @(posedge dut.u_des1.rel) t_relk[1] = $realtime;
    always @(posedge dut.u_des2.rel) t_relk[2] = $realtime;
    always @(posedge dut.u_des3.rel) t_relk[3] = $realtime;

    // the checker's lock drop against its window: clk_w edges from the first word whose window holds more
    // than 4 errors (the checker's own errs, as its window sees them) to the first edge with the lock down
    bit  drop_watch = 1'b0;
    int  edge_n = 0, v_edge = -1, drop_edges = -1;
    logic [31:0] errs_prev = 32'd0;
    always @(posedge clk_w) if (drop_watch) begin
        bit tm;
        edge_n++;
        tm = 1'b0;
        for (int i = 0; i < 32; i++) begin
            int c;
            c = 0;
            for (int j = 0; j < 32; j++) c += (j <= i) ? int'(errs[j]) : int'(errs_prev[j]);
            if (c > 4) tm = 1'b1;
        end
        if (tm && locked && v_edge < 0) v_edge = edge_n;
        if (!locked && v_edge >= 0 && drop_edges < 0) drop_edges = edge_n - v_edge;
        errs_prev = errs;
    end

    real t_ready = -1.0;
    always @(posedge ready) if (t_ready < 0.0) t_ready = $realtime;
    always @(posedge cal) t_cal_rise = $realtime;
    always @(negedge cal) t_cal_fall = $realtime;

    // the holding-register loads, seen on each CKRk fall (before the DUT's flops update)
    always @(negedge ckr[0]) if (dut.u_des0.ld[0]) begin load_n[0] = fall_n[0] - 1; load_t[0] = $realtime; end
    always @(negedge ckr[1]) if (dut.u_des1.ld[0]) begin load_n[1] = fall_n[1] - 1; load_t[1] = $realtime; end
    always @(negedge ckr[2]) if (dut.u_des2.ld[0]) begin load_n[2] = fall_n[2] - 1; load_t[2] = $realtime; end
    always @(negedge ckr[3]) if (dut.u_des3.ld[0]) begin load_n[3] = fall_n[3] - 1; load_t[3] = $realtime; end

    // R6: a trim moves at most one code a clk_w cycle
    int trim_jumps = 0;
    logic [23:0] trim_prev = {4{6'd32}};
    always @(negedge clk_w) begin
        for (int k = 0; k < 4; k++) begin
            int a, b;
            a = int'(trim[6 * k +: 6]); b = int'(trim_prev[6 * k +: 6]);
            if (rst_n && (a - b > 1 || b - a > 1)) trim_jumps++;
        end
        trim_prev = trim;
    end

    // ------------------------------------------------------------------ clk_w monitors
    // R6: clk_w reads each holding register >= 0.75 ns after it loads and before it loads again.
    real    margin_after = 1.0e9, margin_before = 1.0e9;
    int     wn0 [4], wn1 [4], wn2 [4];      // newest cycle index of each slice in codes0/1/2
    int     map_bad = 0, s4_bad = 0, s4_words = 0;
    int     vote_bad = 0, vote_split = 0, vote_steps = 0;
    // the nearer code (design review Q2): each OS step's count by its trial code, from the model's record
    int     rec_n [4][7][64];               // decisions high at each trial code of the last OS search, -1 none
    int     near_c [4][7], near_exp [4][7]; // the search's code c; the code the rule keeps of c and c + 1
    int     near_cmp = 0, near_bad = 0, near_missing = 0, near_up = 0, near_stay = 0, near_tie = 0, near_end = 0;
    int     nq, ncode;                      // 28 comparators, 64 codes: loop bounds set at run time (near_step)
    int     cal_ones_s [4], cal_ones_c [4][7], cal_words = 0;
    int     first_cal_take = 0;  real t_first_cal_take = -1.0;
    real    t_first_eye_use = -1.0;
    bit     monitor_on = 1'b0;

    always @(posedge clk_w) begin
        if (monitor_on) begin
            real lo, hi;
            lo = 1.0e12; hi = -1.0e12;
            for (int k = 0; k < 4; k++) begin
                if (load_t[k] < lo) lo = load_t[k];
                if (load_t[k] > hi) hi = load_t[k];
            end
            if (lo > 0.0) begin
                if ($realtime - hi < margin_after) margin_after = $realtime - hi;
                if (lo + 2000.0 - $realtime < margin_before) margin_before = lo + 2000.0 - $realtime;
            end
        end
        // word alignment: the cycle indices behind codes0, codes1, codes2
        for (int k = 0; k < 4; k++) begin
            wn2[k] <= wn1[k];
            wn1[k] <= wn0[k];
            wn0[k] <= load_n[k];
        end
        // S4: every decision of a collected word was taken at the trim code the eye scan files it under
        if (dut.u_eye.take) begin
            int k;
            k = int'(dut.u_eye.cur_slice);
            s4_words++;
            for (int m = 0; m < 8; m++) begin
                int n;
                n = wn2[k] - 7 + m;
                if (int'(code_hist[k][n % HN]) != int'(dut.codes2[3 * (4 * m + k) +: 3])) map_bad++;
                if (int'(trim_hist[k][n % HN]) != int'(dut.u_eye.cur_code)) s4_bad++;
            end
        end
        if (t_first_eye_use < 0.0 && (dut.u_eye.st == 4'd3)) t_first_eye_use = $realtime;  // C_WAIT
        // R10: count the 16 decisions of each step from the model's own record; the kept bit is their majority
        if (dut.u_cal.take) begin
            if (t_first_cal_take < 0.0) t_first_cal_take = $realtime;
            if (cal_words == 0) begin
                for (int k = 0; k < 4; k++) begin
                    cal_ones_s[k] = 0;
                    for (int j = 0; j < 7; j++) cal_ones_c[k][j] = 0;
                end
            end
            for (int k = 0; k < 4; k++)
                for (int m = 0; m < 8; m++) begin
                    int n, r, h;
                    n = wn0[k] - 7 + m;
                    r = int'(raw_hist[k][n % HN]);
                    h = 0;
                    for (int j = 0; j < 7; j++) begin
                        h += (r >> j) & 1;
                        cal_ones_c[k][j] += (r >> j) & 1;
                    end
                    cal_ones_s[k] += (h >= 4) ? 1 : 0;
                    if (int'(code_hist[k][n % HN]) != int'(dut.codes0[3 * (4 * m + k) +: 3])) begin
                        map_bad++;
                    end
                end
            cal_words++;
            if (cal_words == 2) begin
                cal_words = 0;
                vj_phase = int'(dut.u_cal.phase);
                vj_ios = ios; vj_os = os;
                vj_ones_s = cal_ones_s; vj_ones_c = cal_ones_c;
                fork vote_judge(); join_none
            end
        end
    end

    // the step's trial codes and votes, taken before the step's last clock edge; its results just after
    int vj_phase;
    logic [19:0] vj_ios;
    logic [167:0] vj_os;
    int vj_ones_s [4], vj_ones_c [4][7];
    task automatic vote_judge();
        int phase;
        logic [19:0] ios_t;
        logic [167:0] os_t;
        int ones_s [4], ones_c [4][7];
        phase = vj_phase;
        ios_t = vj_ios; os_t = vj_os;
        ones_s = vj_ones_s; ones_c = vj_ones_c;
        #1;
        vote_steps++;
        for (int k = 0; k < 4; k++) begin
            if (phase == 1) begin
                int t, b, now_c;
                t = int'(ios_t[5 * k +: 5]);
                b = 0; while (b < 5 && ((t >> b) & 1) == 0) b++;
                now_c = int'(ios[5 * k +: 5]);
                if (((now_c >> b) & 1) != ((ones_s[k] >= 9) ? 1 : 0)) vote_bad++;
                if (ones_s[k] > 0 && ones_s[k] < 16) vote_split++;
            end else begin
                for (int j = 0; j < 7; j++) begin
                    int t, b, now_c;
                    t = int'(os_t[42 * k + 6 * j +: 6]);
                    b = 0; while (b < 6 && ((t >> b) & 1) == 0) b++;
                    now_c = int'(os[42 * k + 6 * j +: 6]);
                    if (((now_c >> b) & 1) != ((ones_c[k][j] >= 9) ? 1 : 0)) vote_bad++;
                    if (ones_c[k][j] > 0 && ones_c[k][j] < 16) vote_split++;
                end
            end
        end
        // the nearer code, set one clk_w cycle after the last step (the loops run over nq, a variable: Verilator
        // unrolls a loop over constants, and unrolled these cost the build more than it had cost in all)
        if (phase != 1)
            for (int q = 0; q < nq; q++) near_step(q / 7, q % 7, int'(os_t[6 * q +: 6]), ones_c[q / 7][q % 7]);
        if (phase != 1 && (int'(os_t[5:0]) & 1) == 1) begin
            @(posedge clk_w);
            #1;
            for (int q = 0; q < nq; q++) begin
                int k, j;
                k = q / 7; j = q % 7;
                if (int'(os[6 * q +: 6]) != near_exp[k][j]) begin
                    near_bad++;
                    $display("# nearer s%0d c%0d: search %0d, counts %0d / %0d, code %0d (want %0d)", k, j + 1,
                             near_c[k][j], rec_n[k][j][near_c[k][j]],
                             near_c[k][j] < 63 ? rec_n[k][j][near_c[k][j] + 1] : -1, os[6 * q +: 6], near_exp[k][j]);
                end
            end
        end
    endtask

    // one OS step of comparator kj at trial code t with n decisions high; after the last step (t odd), the code
    // that the rule keeps: of c (the search's code) and c + 1 the one whose count lies nearer 8, c on a tie;
    // c = 63 has no c + 1; c = 0 has no count (0 is never a trial code), and 1 is kept only on a count of
    // exactly 8, nearer than any count that keeps a bit (>= 9)
    function automatic void near_step(int k, int j, int t, int n);
        int c, n0, n1, d0, d1;
        if (t == 32) for (int x = 0; x < ncode; x++) rec_n[k][j][x] = -1;
        rec_n[k][j][t] = n;
        if ((t & 1) == 0) return;
        c = (t & 62) | ((n >= 9) ? 1 : 0);
        n0 = rec_n[k][j][c];
        n1 = c < 63 ? rec_n[k][j][c + 1] : -1;
        if ((c > 0 && n0 < 0) || (c < 63 && n1 < 0)) near_missing++;
        near_c[k][j] = c;
        near_cmp++;
        if (c == 63) begin near_exp[k][j] = c; near_end++; end
        else if (c == 0) begin near_exp[k][j] = (n1 == 8) ? 1 : 0; near_end++; end
        else begin
            d0 = n0 >= 8 ? n0 - 8 : 8 - n0;
            d1 = n1 >= 8 ? n1 - 8 : 8 - n1;
            near_exp[k][j] = d1 < d0 ? c + 1 : c;
            if (d1 < d0) near_up++;
            else near_stay++;
            if (d1 == d0) near_tie++;
        end
    endfunction

    // ------------------------------------------------------------------ APB3 master
    bit apb_lock = 1'b0;
    task automatic apb(input bit wr, input logic [7:0] a, input logic [31:0] wv, output logic [31:0] rv,
                       output bit err);
        while (apb_lock) @(posedge pclk);
        apb_lock = 1'b1;
        // driven on PCLK's fall, sampled by the slave on its rise
        @(negedge pclk);
        psel = 1'b1; pwrite = wr; paddr = a; pwdata = wv; penable = 1'b0;
        @(negedge pclk);
        penable = 1'b1;
        @(posedge pclk);
        rv = prdata; err = pslverr;
        @(negedge pclk);
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
        apb_lock = 1'b0;
    endtask
    task automatic wr(input logic [7:0] a, input logic [31:0] v);
        logic [31:0] r; bit e;
        apb(1'b1, a, v, r, e);
    endtask
    task automatic rd(input logic [7:0] a, output logic [31:0] v);
        bit e;
        apb(1'b0, a, 32'd0, v, e);
    endtask

    localparam logic [7:0] A_ID = 8'h00, A_CTRL = 8'h04, A_STATUS = 8'h08, A_SETTLE = 8'h0C,
                           A_TO_BIAS = 8'h10, A_TO_OCAL = 8'h14, A_TO_EYE = 8'h18, A_TO_DFE = 8'h1C,
                           A_TO_CHECK = 8'h20, A_ERRCNT = 8'h24, A_RELOCK = 8'h28, A_DFE = 8'h2C,
                           A_TRIM = 8'h30, A_IOS = 8'h34, A_SEL = 8'h38, A_EYE = 8'h3C, A_OS = 8'h40,
                           A_CENTRE = 8'h44, A_SCAN = 8'h48;
    localparam logic [31:0] CTRL_RUN = 32'h0000_00AD;     // LS 2, G 2, EQ 3, START; FE_QUIET clear
    localparam logic [31:0] CTRL_QUIET = 32'h0000_00AF;   // the same with FE_QUIET

    // ------------------------------------------------------------------ the far end's side (S1)
    // Polls STATUS: when the sequencer waits in BIAS_WAIT, the far end goes quiet and confirms it
    // (FE_QUIET); when the data-may-start flag rises it sends PRBS7. `agent_send` = 0 keeps it quiet.
    bit agent_on = 1'b0, agent_send = 1'b1, agent_confirm = 1'b1;
    int send_mode = 1;
    int agent_delay_ns = 0;                 // the far end starts this long after it sees DATA_OK
    bit ctrl_pol = 1'b0;                    // RXPOL kept by the agent's writes of CTRL
    real t_data_ok = -1.0, t_sent = -1.0;
    logic [31:0] last_status;
    task automatic agent();
        logic [31:0] s;
        forever begin
            repeat (50) @(posedge pclk);
            if (!agent_on) continue;
            rd(A_STATUS, s);
            last_status = s;
            if (s[2:0] == 3'd1 && agent_confirm && !s[9]) begin
                if (tx_mode != 0) begin
                    tx_mode = 0;
                    repeat (20) @(posedge pclk);
                end
                wr(A_CTRL, CTRL_QUIET | {23'd0, ctrl_pol, 8'd0});
            end
            if (s[9] && tx_mode == 0 && agent_send) begin
                if (t_data_ok < 0.0) t_data_ok = $realtime;
                if (agent_delay_ns > 0) #(1000.0 * agent_delay_ns);
                tx_mode = send_mode;
                t_sent = $realtime;
            end
        end
    endtask

    // ------------------------------------------------------------------ trace for the plot
    int trace_fd = 0;
    task automatic tracer();
        forever begin
            #20000;
            if (trace_fd != 0)
                $fdisplay(trace_fd, "%0.4f %0d %0d %0d %0d %0d %0d", $realtime / 1.0e6, dut.state,
                          $signed(dut.h1), trim[5:0], trim[11:6], trim[17:12], trim[23:18]);
        end
    endtask

    // ------------------------------------------------------------------ helpers
    task automatic reset_all();
        #1;
        rst_n = 1'b0; presetn = 1'b0;           // a falling edge, so the asynchronous resets act at once
        #20000;
        presetn = 1'b1;
        #3000;
        rst_n = 1'b1;
    endtask

    // wait for a STATUS state (polling), at most `us` microseconds; returns the last STATUS
    task automatic wait_state(input int st, input int us, output logic [31:0] s);
        int n;
        n = 0;
        forever begin
            rd(A_STATUS, s);
            if (int'(s[2:0]) == st || n >= us) break;
            #1000000;
            n++;
        end
    endtask

    function automatic string hx(logic [31:0] v);
        return $sformatf("0x%08x", v);
    endfunction

    // expected eye centre of slice k: given by the bench script (+expcK: the middle of the widest span of
    // codes whose noise-free pattern eye of slice k's cursors is open in codes, read through shift), else
    // the table's centre of slice k read through shift
    int expc [4] = '{-99, -99, -99, -99};
    function automatic int model_centre(int k);
        return expc[k] != -99 ? expc[k] : centre_code[k] - shift;
    endfunction

    // training from reset to READY with the far end's handshake; returns 1 on READY
    task automatic train(input int max_us, output logic [31:0] s);
        agent_on = 1'b1;
        wr(A_CTRL, CTRL_RUN);
        wait_state(6, max_us, s);
    endtask

    // S2 / R6: the recovered bits against the transmitted pattern at one latency, over `words` words
    task automatic word_order(input string tag, input int words, output int bad, output int lat);
        int found;
        lat = -1; bad = 0; found = 0;
        // the latency: bits of the word at clk_w (cycle 1) against UIs of the model's record
        repeat (8) @(posedge clk_w);
        #1;
        for (int c = 0; c < 127 && !found; c++) begin
            longint base;
            int miss;
            base = 4 * longint'(wn1[0] - 7);        // UI of position 0 of the word now in `bits`
            miss = 0;
            for (int p = 0; p < 32; p++) if (bits[p] != txbit(base + p + c - 64)) miss++;
            if (miss == 0) begin found = 1; lat = c - 64; end
        end
        if (!found) begin
            longint base;
            base = 4 * longint'(wn1[0] - 7);
            $display("# %s: no latency found; bits %b, wn1 %0d %0d %0d %0d, nk %0d", tag, bits, wn1[0], wn1[1],
                     wn1[2], wn1[3], nk[0]);
            for (int p = 31; p >= 0; p--) $write("%0d", txbit(base + p));
            $display(" sent at the word's UIs");
            bad = 32 * words;
            return;
        end
        repeat (words) begin
            longint base;
            @(posedge clk_w); #1;
            base = 4 * longint'(wn1[0] - 7);
            for (int p = 0; p < 32; p++) if (bits[p] != txbit(base + p + lat)) bad++;
        end
    endtask

    // the lowest code decided 1 after a 1, for a tap h (LSB): (c - 3.5) > h
    function automatic int thr_code(real h);
        int c;
        c = 0;
        while (c < 8 && !(real'(c) - 3.5 > h)) c++;
        return c;
    endfunction

    // ------------------------------------------------------------------ the cases
    initial begin
        string path, tr_path;
        int    seed;
        logic [31:0] s, v;
        bit    e;
        nq = 28;
        ncode = 64;
        if (!$value$plusargs("case=%s", case_name)) case_name = "train_tt";
        if (case_name == "to_noclk") ckw_run = 1'b0;       // CKW dead from the start
        if (!$value$plusargs("table=%s", path)) path = "bench/logic/slice_tt.tsv";
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        void'($value$plusargs("shift=%d", shift));
        void'($value$plusargs("expc0=%d", expc[0]));
        void'($value$plusargs("expc1=%d", expc[1]));
        void'($value$plusargs("expc2=%d", expc[2]));
        void'($value$plusargs("expc3=%d", expc[3]));
        rng = xs(64'h9E37_79B9_7F4A_7C15 + 64'(seed) * 64'hBF58_476D_1CE4_E5B9);
        if (rng == 64'd0) rng = 64'h9E37_79B9_7F4A_7C15;
        if ($value$plusargs("offseed=%d", seed)) rng_off = xs(rng_off + 64'(seed) * 64'h94D0_49BB_1331_11EB);
        read_table(path);
        for (int k = 0; k < 4; k++) begin
            oint[k] = 15.0 * gauss(1);
            for (int j = 0; j < 7; j++) ocmp[k][j] = 15.0 * gauss(1);
        end
        for (int k = 0; k < 4; k++)
            for (int j = 0; j < 7; j++) begin
                cmp_sigma[k][j] = 0.0;
                for (int c = 0; c < 64; c++) os_mv[k][j][c] = os_step * (real'(c) - 32.0);
            end
        // PRBS7 x^7 + x^6 + 1, seeded all-ones (bench/prbs.py)
        for (int i = 0; i < 7; i++) prbs[i] = 1'b1;
        for (int i = 7; i < 127; i++) prbs[i] = prbs[i - 6] ^ prbs[i - 7];
        if ($value$plusargs("trace=%s", tr_path)) trace_fd = $fopen(tr_path, "w");
        fork agent(); tracer(); join_none
        $display("case %s table %s shift %0d centre_code %0d %0d %0d %0d", case_name, path, shift, centre_code[0],
                 centre_code[1], centre_code[2], centre_code[3]);
        reset_all();
        monitor_on = 1'b1;
        // TB_TRAIN_ONLY (bench/train.py): case train_tt alone is compiled; any other case is then unknown and fails
        case (case_name)
`ifndef TB_TRAIN_ONLY
            "apb":        case_apb();
            "r2_stuck":   case_r2_stuck();
            "s2_order":   case_s2_order();
            "s4_sweep":   case_s4_sweep();
            "p2_closed":  case_p2_closed();
            "r10_vote":   case_r10_vote();
            "q2_nearer":  case_q2_nearer();
            "q2_tie":     case_q2_tie();
            "s1_v4":      case_s1_v4();
            "to_bias":    case_timeout(1);
            "to_ocal":    case_timeout(2);
            "to_eye":     case_timeout(3);
            "to_dfe":     case_timeout(4);
            "to_check":   case_timeout(5);
            "to_clkstop": case_timeout(9);
            "to_noclk":   case_noclk();
            "relock":     case_relock();
            "p2_start":   case_p2_start();
            "reset_mid":  case_reset_mid();
`endif
            "train_tt":   case_train_tt();
`ifndef TB_TRAIN_ONLY
            "pol_swap":   case_pol_swap();
`endif
            default: check("case", 1'b0, {"unknown case ", case_name});
        endcase
        check("cal_never_live", cal_live == 0,
              $sformatf("%0d decisions taken with CAL high while the far end sent (S1)", cal_live));
        if (trace_fd != 0) $fclose(trace_fd);
        $display("RESULT %s checks %0d failures %0d", case_name, n_checks, n_fail);
        $display("END %s", case_name);
        $finish;
    end

    // ---- 5: APB ----
    task automatic case_apb();
        logic [31:0] v0, v1;
        bit e;
        logic [7:0] unmapped [5] = '{8'h4C, 8'h50, 8'h80, 8'hFC, 8'h05};
        logic [7:0] ro [8] = '{A_ID, A_STATUS, A_ERRCNT, A_RELOCK, A_TRIM, A_IOS, A_EYE, A_CENTRE};
        #2000000;
        for (int i = 0; i < 5; i++) begin
            apb(1'b0, unmapped[i], 32'd0, v0, e);
            check($sformatf("apb_unmapped_read_%02x", unmapped[i]), e == 1'b1, "no PSLVERR");
            apb(1'b1, unmapped[i], 32'hFFFF_FFFF, v0, e);
            check($sformatf("apb_unmapped_write_%02x", unmapped[i]), e == 1'b1, "no PSLVERR");
        end
        apb(1'b0, A_SETTLE, 32'd0, v0, e);
        check("apb_mapped_no_error", e == 1'b0 && v0 == 32'd256, $sformatf("err %0d SETTLE %s", e, hx(v0)));
        for (int i = 0; i < 8; i++) begin
            apb(1'b0, ro[i], 32'd0, v0, e);
            apb(1'b1, ro[i], ~v0, v1, e);
            #100000;
            apb(1'b0, ro[i], 32'd0, v1, e);
            check($sformatf("apb_ro_write_%02x", ro[i]), v1 == v0, $sformatf("read %s, then %s", hx(v0), hx(v1)));
        end
        // read-only fields inside writable registers
        apb(1'b1, A_CTRL, 32'hFFFF_FE00, v1, e);
        apb(1'b0, A_CTRL, 32'd0, v0, e);
        check("apb_ctrl_reserved", v0 == 32'd0, $sformatf("CTRL reads %s after writing ones to bits 31:9", hx(v0)));
        apb(1'b1, A_CTRL, 32'h0000_0100, v1, e);
        apb(1'b0, A_CTRL, 32'd0, v0, e);
        check("apb_ctrl_rxpol", v0 == 32'h0000_0100, $sformatf("CTRL reads %s after writing RXPOL", hx(v0)));
        apb(1'b1, A_SETTLE, 32'hABCD_0100, v1, e);
        apb(1'b0, A_SETTLE, 32'd0, v0, e);
        check("apb_settle_field", v0 == 32'h0000_0100, $sformatf("SETTLE reads %s", hx(v0)));
        apb(1'b1, A_TO_EYE, 32'hFF12_3456, v1, e);
        apb(1'b0, A_TO_EYE, 32'd0, v0, e);
        check("apb_timeout_field", v0 == 32'h0012_3456, $sformatf("TO_EYE reads %s", hx(v0)));
        apb(1'b0, A_ID, 32'd0, v0, e);
        check("apb_id", v0 == 32'hBAD5_0100, hx(v0));
        // the analog controls follow CTRL
        wr(A_CTRL, 32'h0000_0054);
        #1;
        check("apb_ctrl_pins", eq == 2'd1 && g == 2'd1 && ls == 2'd1, $sformatf("EQ %0d G %0d LS %0d", eq, g, ls));
    endtask

    // ---- 1, R2: all-zero and all-one streams never lock ----
    task automatic case_r2_stuck();
        logic [31:0] s;
        int ever;
        for (int mode = 2; mode <= 3; mode++) begin
            string nm;
            nm = mode == 2 ? "zero" : "one";
            if (mode == 3) begin
                rst_n = 1'b0; #10000; rst_n = 1'b1;
            end
            send_mode = mode;
            wr(A_TO_EYE, 32'd3000);                 // 30 us in EYE_SCAN
            agent_on = 1'b1;
            wr(A_CTRL, CTRL_RUN);
            w_locked = 0; watch = 1'b1;
            wait_state(7, 200, s);
            watch = 1'b0; ever = w_locked;
            check({"r2_never_locks_all_", nm}, ever == 0, $sformatf("the checker was locked in %0d words", ever));
            check({"r2_ends_in_error_all_", nm}, s[2:0] == 3'd7 && s[7:4] == 4'd3,
                  $sformatf("STATUS %s (want ERROR, cause 3: time-out in EYE_SCAN)", hx(s)));
            agent_on = 1'b0;
            wr(A_CTRL, 32'h0000_00AC);              // START low
            tx_mode = 0;
            #200000;
        end
    endtask

    // ---- 1, S2 and R6: reset release in each UI; the read window at trims 32, 0 and 63 ----
    // Every release comes at trim 32 (the trims' reset value); the trims then walk one code a clk_w cycle to
    // the code under test, as the eye scan moves them, and the words and the read window are checked there.
    // The release's four hops from CKW into the CKR domains are measured at each release; the shortest must
    // leave the platform's plain flop's clock to output and setup at the slow corner (about 110 + 15 ps) and
    // the SDC's 23.2 ps of uncertainty from CKW into a CKR domain: 150 ps (the flow times them with the trees).
    task automatic case_s2_order();
        int trims [3] = '{32, 0, 63};
        tx_mode = 1;
        for (int t = 0; t < 3; t++) begin
            for (int u = 0; u < 4; u++) begin
                real t0, hop;
                int bad, lat, dir;
                trim_force = 32;
                shift = centre_code[0] - 32;        // keep the model's eye open at the forced code
                rst_n = 1'b0;
                #3000;
                // release one quarter cycle into UI u of the next few cycles
                t0 = 250.0 * $ceil(($realtime + 2000.0) / 250.0) + 62.5 * u + 31.0;
                #(t0 - $realtime);
                t_relw = -1.0; t_relwf = -1.0; t_relwf2 = -1.0; t_relw2 = -1.0;
                for (int k = 0; k < 4; k++) t_relk[k] = -1.0;
                rst_n = 1'b1;
                for (int k = 0; k < 4; k++) begin load_t[k] = -1.0; end
                #30000;
                hop = 1.0e9;
                for (int k = 0; k < 4; k++) begin
                    real tl;
                    tl = (k == 0) ? t_relwf : (k == 1) ? t_relwf2 : (k == 2) ? t_relw2 : t_relw;
                    if (tl <= 0.0 || t_relk[k] <= tl) hop = -1.0;          // a release not seen: fails
                    else if (hop >= 0.0 && t_relk[k] - tl < hop) hop = t_relk[k] - tl;
                end
                dir = trims[t] > 32 ? 1 : -1;
                while (trim_force != trims[t]) begin
                    @(posedge clk_w);
                    trim_force += dir;
                    shift -= dir;
                end
                repeat (4) @(posedge clk_w);
                margin_after = 1.0e9; margin_before = 1.0e9;
                word_order($sformatf("t%0d_u%0d", trims[t], u), 64, bad, lat);
                check($sformatf("s2_word_order_trim%0d_ui%0d", trims[t], u), bad == 0,
                      $sformatf("%0d wrong bits in 64 words (latency %0d)", bad, lat));
                check($sformatf("r6_read_margin_trim%0d_ui%0d", trims[t], u),
                      margin_after >= 750.0 && margin_before >= 250.0,
                      $sformatf("clk_w reads %0.1f ps after the last load and %0.1f ps before the next",
                                margin_after, margin_before));
                check($sformatf("s2_release_hop_trim%0d_ui%0d", trims[t], u), hop >= 150.0,
                      $sformatf("the shortest hop of the release from CKW into a CKR domain: %0.1f ps (want >= 150)", hop));
                fig($sformatf("s2_read_after_ps_trim%0d_ui%0d", trims[t], u), margin_after);
                fig($sformatf("s2_read_before_ps_trim%0d_ui%0d", trims[t], u), margin_before);
                fig($sformatf("s2_release_hop_ps_trim%0d_ui%0d", trims[t], u), hop);
            end
        end
        trim_force = -1;
    endtask

    // ---- 1, S4: the eye scan's sweep with the real word latency ----
    task automatic case_s4_sweep();
        logic [31:0] s;
        map_bad = 0; s4_bad = 0; s4_words = 0;
        train(400, s);
        check("s4_trained", s[2:0] == 3'd6, $sformatf("STATUS %s", hx(s)));
        check("s4_words_collected", s4_words >= 4 * 64 * 16,
              $sformatf("%0d words collected (want >= 16 at each of 64 codes on 4 slices)", s4_words));
        check("s4_word_map", map_bad == 0, $sformatf("%0d collected codes not found at their place", map_bad));
        check("s4_no_word_in_flight", s4_bad == 0,
              $sformatf("%0d collected decisions were taken at another trim code", s4_bad));
        fig("s4_words_collected", s4_words);
    endtask

    // ---- 1, P2: training from a closed eye at code 32 on every slice ----
    task automatic case_p2_closed();
        logic [31:0] s, c;
        int closed;
        closed = 0;
        for (int k = 0; k < 4; k++) begin
            int tc;
            tc = 32 + shift;
            if (tc < 0 || tc > 63 || inner_eye(k, tc) < 0.0) closed++;
        end
        check("p2_code32_closed_in_model", closed == 4,
              $sformatf("code 32 closed on %0d of 4 slices (shift %0d)", closed, shift));
        train(400, s);
        check("p2_ready", s[2:0] == 3'd6, $sformatf("STATUS %s", hx(s)));
        check("p2_trims_one_code_a_cycle", trim_jumps == 0, $sformatf("%0d trim moves of more than one code", trim_jumps));
        rd(A_CENTRE, c);
        for (int k = 0; k < 4; k++) begin
            int got;
            got = int'(c[8 * k +: 6]);
            check($sformatf("p2_centre_s%0d", k), got - model_centre(k) <= 4 && model_centre(k) - got <= 4,
                  $sformatf("centre %0d against the model's %0d", got, model_centre(k)));
        end
    endtask

    // ---- 1, P2: the far end starts at different times in the coarse sweep; the slices must end on their
    //      own eye, never on a neighbouring bit's edge of the trim span ----
    task automatic case_p2_start();
        logic [31:0] s, c;
        int bad, lat;
        for (int dl = 0; dl < 8; dl++) begin
            agent_delay_ns = 150 * dl;
            wr(A_CTRL, 32'h0000_00AC);              // START low: back to IDLE
            tx_mode = 0;
            #1000000;
            t_data_ok = -1.0;
            train(400, s);
            check($sformatf("p2_start_ready_%0dns", agent_delay_ns), s[2:0] == 3'd6, $sformatf("STATUS %s", hx(s)));
            rd(A_CENTRE, c);
            for (int k = 0; k < 4; k++) begin
                int got;
                got = int'(c[8 * k +: 6]);
                check($sformatf("p2_start_centre_%0dns_s%0d", agent_delay_ns, k),
                      got - model_centre(k) <= 4 && model_centre(k) - got <= 4,
                      $sformatf("centre %0d against the model's %0d", got, model_centre(k)));
            end
            word_order("p2_start", 64, bad, lat);
            check($sformatf("p2_start_own_bit_%0dns", agent_delay_ns), bad == 0 && lat == 0,
                  $sformatf("latency %0d UI, %0d wrong bits", lat, bad));
        end
    endtask

    // ---- 1, R10: the kept bit is the majority of 16 noisy decisions; the residue after calibration ----
    task automatic case_r10_vote();
        logic [31:0] s;
        real worst, r;
        agent_on = 1'b1;
        wr(A_CTRL, CTRL_RUN);
        wait_state(3, 100, s);
        check("r10_reached_eye_scan", s[2:0] == 3'd3, $sformatf("STATUS %s", hx(s)));
        check("r10_steps", vote_steps == 11, $sformatf("%0d search steps (want 5 IOS + 6 OS)", vote_steps));
        check("r10_kept_bit_is_majority", vote_bad == 0, $sformatf("%0d kept bits differ from the majority", vote_bad));
        check("r10_votes_were_noisy", vote_split >= 10,
              $sformatf("only %0d split votes: the noise does not exercise the vote", vote_split));
        check("r10_word_map", map_bad == 0, $sformatf("%0d decisions not found at their place", map_bad));
        check("r10_nearer_rule", near_cmp == 28 && near_bad == 0 && near_missing == 0,
              $sformatf("%0d comparators judged, %0d final codes not the nearer by the counts, %0d counts missing",
                        near_cmp, near_bad, near_missing));
        worst = 0.0;
        for (int k = 0; k < 4; k++)
            for (int j = 0; j < 7; j++) begin
                r = oint[k] - ios_step * (real'(ios[5 * k +: 5]) - 16.0) + ocmp[k][j]
                    - os_mv[k][j][int'(os[42 * k + 6 * j +: 6])];
                $display("# residue s%0d c%0d: %0.2f mV (IOS %0d OS %0d, offsets %0.1f %0.1f)", k, j + 1, r,
                         ios[5 * k +: 5], os[42 * k + 6 * j +: 6], oint[k], ocmp[k][j]);
                if (r < 0) r = -r;
                if (r > worst) worst = r;
            end
        // one OS step (the search's resolution) plus two standard errors of a 16-decision vote (noise / 2)
        check("r10_residue", worst <= os_step + noise_mv / 2.0,
              $sformatf("worst residue %0.2f mV (want <= %0.2f)", worst, os_step + noise_mv / 2.0));
        fig("cal_residue_worst_mv", worst);
        fig("cal_split_votes", vote_split);
    endtask

    // ---- Q2: the nearer code on comparators with their own noise and trim steps of unequal size ----
    // The comparator model of these cases (architecture, section 3): each OS step moves comparator kj's trip by
    // 0.5 to 2 nominal steps (uniform, so every trip lies within twice the nominal step of its neighbour's, the
    // rule without gaps), and the held value has no noise of its own (in step 1 the comparator decides on
    // calmux's held pair): comparator kj's own noise decides, a seeded Gaussian of 1.8 to 2.3 mV rms
    // (dither = 0), or 2 mV as 16 fixed quantiles, one a decision in turn (dither = 1: every step's count is
    // then a function of the input alone).
    task automatic q2_model(bit dither);
        noise_mv = 0.0;
        dither_mv = dither ? 2.0 : 0.0;
        for (int q = 0; q < nq; q++) begin
            int k, j;
            k = q / 7; j = q % 7;
            cmp_sigma[k][j] = dither ? 0.0 : 1.8 + 0.5 * ucmp();
            os_mv[k][j][32] = 0.0;
            for (int c = 32; c < ncode - 1; c++)
                os_mv[k][j][c + 1] = os_mv[k][j][c] + os_step * (0.5 + 1.5 * ucmp());
            for (int c = ncode / 2 - 1; c >= 0; c--)
                os_mv[k][j][c] = os_mv[k][j][c + 1] - os_step * (0.5 + 1.5 * ucmp());
        end
    endtask

    // comparator kj's input at OS code x with CAL high and the far end quiet, the thresholds settled (mV)
    function automatic real cal_input(int k, int j, int x);
        return oint[k] - ios_step * (real'(ios[5 * k +: 5]) - 16.0) + ocmp[k][j] - os_mv[k][j][x];
    endfunction

    function automatic real absr(real x);
        return x < 0.0 ? -x : x;
    endfunction

    // one calibration from IDLE to EYE_SCAN: START low, the far end quiet, START
    task automatic q2_start();
        wr(A_CTRL, 32'h0000_00AC);
        tx_mode = 0;
        #1000000;
        agent_on = 1'b1;
        wr(A_CTRL, CTRL_RUN);
    endtask

    // Noise: four calibrations with fresh offsets; each final code is the rule on the counts the model recorded,
    // both outcomes occur, and against the model's own trips the chosen code is the nearer one but for votes
    // within the noise.
    task automatic case_q2_nearer();
        int   PASSES = 4;
        logic [31:0] s;
        int   n_true, n_bound, n_sigma, n_pairs;
        real  w_search, w_final, m_search, m_final, m_ideal, s_min, s_max;
        q2_model(1'b0);
        n_true = 0; n_bound = 0; n_sigma = 0; n_pairs = 0;
        w_search = 0.0; w_final = 0.0; m_search = 0.0; m_final = 0.0; m_ideal = 0.0; s_min = 1.0e9; s_max = 0.0;
        for (int p = 0; p < PASSES; p++) begin
            if (p > 0)
                for (int q = 0; q < nq; q++) begin
                    if (q % 7 == 0) oint[q / 7] = 15.0 * gauss(1);
                    ocmp[q / 7][q % 7] = 15.0 * gauss(1);
                end
            q2_start();
            wait_state(3, 100, s);
            check($sformatf("q2_reached_eye_scan_%0d", p), s[2:0] == 3'd3, $sformatf("STATUS %s", hx(s)));
            for (int q = 0; q < nq; q++) begin
                int k, j, c, f;
                real r0, r1, rf, st;
                k = q / 7; j = q % 7;
                c = near_c[k][j];
                f = int'(os[6 * q +: 6]);
                r0 = absr(cal_input(k, j, c));
                rf = absr(cal_input(k, j, f));
                if (r0 > w_search) w_search = r0;
                if (rf > w_final) w_final = rf;
                if (c == 0 || c == 63) continue;
                r1 = absr(cal_input(k, j, c + 1));
                st = os_mv[k][j][c + 1] - os_mv[k][j][c];
                n_pairs++;
                m_search += r0;
                m_final += rf;
                m_ideal += r0 < r1 ? r0 : r1;
                if (st < s_min) s_min = st;
                if (st > s_max) s_max = st;
                if (rf <= (r0 < r1 ? r0 : r1)) n_true++;
                // half the local step and two sigma of the comparator's noise: at the largest step and least
                // noise of this model a code further out is kept with a probability below 2e-6 (binomial counts
                // of 16 at both codes; at one sigma up to 0.03)
                if (rf > st / 2.0 + cmp_sigma[k][j]) n_sigma++;
                if (rf > st / 2.0 + 2.0 * cmp_sigma[k][j]) n_bound++;
                if (rf > st / 2.0 + cmp_sigma[k][j]) begin
                    $display("# q2 s%0d c%0d: search %0d (%0d high), code %0d, residue %0.2f mV, at c + 1 %0.2f mV",
                             k, j + 1, c, rec_n[k][j][c], f, cal_input(k, j, f), cal_input(k, j, c + 1));
                    $display("#    (%0d high), step %0.2f mV, sigma %0.2f mV", rec_n[k][j][c + 1], st, cmp_sigma[k][j]);
                end
            end
        end
        check("q2_nearer_rule", near_cmp == 28 * PASSES && near_bad == 0 && near_missing == 0,
              $sformatf("%0d comparators judged, %0d final codes not the nearer by the counts, %0d counts missing",
                        near_cmp, near_bad, near_missing));
        check("q2_took_c_plus_1", near_up >= 5, $sformatf("c + 1 taken %0d times (want >= 5)", near_up));
        check("q2_kept_c", near_stay >= 5, $sformatf("c kept %0d times with c + 1 there (want >= 5)", near_stay));
        check("q2_residue_half_step", n_bound == 0,
              $sformatf("%0d comparators more than half their step and two sigma from their trip", n_bound));
        check("q2_residue_below_search", w_final < w_search && m_final < m_search,
              $sformatf("worst and mean residue %0.2f and %0.2f mV, the search's code alone %0.2f and %0.2f", w_final,
                        m_final / n_pairs, w_search, m_search / n_pairs));
        fig("q2_comparators", near_cmp);
        fig("q2_took_c_plus_1", near_up);
        fig("q2_kept_c", near_stay);
        fig("q2_ties", near_tie);
        fig("q2_end_codes", near_end);
        fig("q2_truly_nearer", n_true);
        fig("q2_pairs", n_pairs);
        fig("q2_step_min_mv", s_min);
        fig("q2_step_max_mv", s_max);
        fig("q2_residue_search_worst_mv", w_search);
        fig("q2_residue_worst_mv", w_final);
        fig("q2_residue_search_mean_mv", m_search / n_pairs);
        fig("q2_residue_mean_mv", m_final / n_pairs);
        fig("q2_residue_nearer_mean_mv", m_ideal / n_pairs);
        fig("q2_beyond_half_step_1sigma", n_sigma);
    endtask

    // Ties and the end codes, with the noise as fixed quantiles: the offsets are placed once the IOS search is
    // done, from its codes. Pass 0: every trip midway between codes c and c + 1 (the counts sum to 16, a tie):
    // c is kept. Pass 1: trips above code 63 (63 kept); c = 0 with 8, 6 and 0 decisions high at code 1 (1 taken
    // on 8 only); trips 0.3 of the step from c + 1 (c + 1 taken) and from c (c kept).
    task automatic case_q2_tie();
        int tie_c [28] = '{1, 2, 3, 4, 6, 7, 8, 12, 15, 16, 19, 23, 24, 28, 30, 31, 32, 33, 35, 39, 40, 43, 47, 48,
                           51, 55, 56, 62};
        int near_cs [12] = '{5, 13, 26, 31, 41, 58, 9, 21, 32, 37, 46, 60};
        logic [31:0] s;
        int   want [4][7];
        int   n_tie, n_kept, n_wrong;
        string tie_counts;
        q2_model(1'b1);
        n_tie = 0; n_kept = 0; n_wrong = 0; tie_counts = "";
        for (int p = 0; p < 2; p++) begin
            q2_start();
            while (int'(dut.u_cal.phase) != 2) @(posedge clk_w);
            #1;
            for (int q = 0; q < nq; q++) begin
                int k, j, c;
                real at, st;
                k = q / 7; j = q % 7;
                ocmp[k][j] = 0.0;
                if (p == 0) begin
                    c = tie_c[q]; st = os_mv[k][j][c + 1] - os_mv[k][j][c];
                    at = st / 2.0; want[k][j] = c;           // input +s/2 at c, -s/2 at c + 1
                end else if (q < 4) begin
                    c = 63; at = 8.0; want[k][j] = 63;       // every trial reads 16 high
                end else if (q < 16) begin
                    c = 1; at = q < 8 ? 0.0 : (q < 12 ? -0.6 : -10.0);
                    want[k][j] = q < 8 ? 1 : 0;              // 8, 6 and 0 high at code 1
                end else begin
                    c = near_cs[q - 16]; st = os_mv[k][j][c + 1] - os_mv[k][j][c];
                    at = q < 22 ? 0.7 * st : 0.3 * st;
                    want[k][j] = q < 22 ? c + 1 : c;
                end
                ocmp[k][j] = at - cal_input(k, j, c);       // cal_input with ocmp = 0
            end
            wait_state(3, 100, s);
            check($sformatf("q2_tie_reached_eye_scan_%0d", p), s[2:0] == 3'd3, $sformatf("STATUS %s", hx(s)));
            for (int q = 0; q < nq; q++) begin
                int k, j, c, f, n0, n1;
                k = q / 7; j = q % 7;
                c = near_c[k][j];
                f = int'(os[6 * q +: 6]);
                n0 = rec_n[k][j][c];
                n1 = c < 63 ? rec_n[k][j][c + 1] : -1;
                if (p == 0) begin
                    if (c == tie_c[q] && n0 + n1 == 16) n_tie++;
                    if (f == c) n_kept++;
                end
                tie_counts = {tie_counts, $sformatf(" %0d:%0d/%0d->%0d", c, n0, n1, f)};
                if (f != want[k][j]) begin
                    n_wrong++;
                    $display("# q2_tie pass %0d s%0d c%0d: search %0d, counts %0d / %0d, code %0d (want %0d)", p,
                             k, j + 1, c, n0, n1, f, want[k][j]);
                end
            end
            $display("# q2_tie pass %0d, c: counts at c / c + 1 -> code:%s", p, tie_counts);
            tie_counts = "";
        end
        check("q2_tie_counts", n_tie == 28,
              $sformatf("%0d of 28 searches ended on the placed c with counts summing to 16", n_tie));
        check("q2_tie_keeps_c", n_kept == 28, $sformatf("%0d of 28 ties kept c", n_kept));
        check("q2_tie_codes", n_wrong == 0,
              $sformatf("%0d final codes not the placed ones (ties and end codes)", n_wrong));
        check("q2_tie_rule", near_cmp == 56 && near_bad == 0 && near_missing == 0,
              $sformatf("%0d comparators judged, %0d final codes not the nearer by the counts, %0d counts missing",
                        near_cmp, near_bad, near_missing));
        fig("q2_tie_kept_c", n_kept);
    endtask

    // ---- 1, S1 and V4: far-end handshake, data-may-start flag, settling after each CAL edge ----
    task automatic case_s1_v4();
        logic [31:0] s;
        int settle;
        bit cal_seen;
        // the far end sends and has not confirmed: the sequencer must wait in BIAS_WAIT with CAL low
        tx_mode = 1;
        agent_on = 1'b0;
        settle = 100;
        wr(A_SETTLE, settle);
        wr(A_TO_BIAS, 32'h00FF_FFFF);               // this case waits 20 us in BIAS_WAIT on purpose
        wr(A_CTRL, CTRL_RUN);
        w_cal_rises = 0; watch = 1'b1;
        #20000000;
        watch = 1'b0; cal_seen = w_cal_rises != 0;
        rd(A_STATUS, s);
        check("s1_waits_for_quiet", s[2:0] == 3'd1 && !cal_seen && !s[9],
              $sformatf("STATUS %s, CAL rose %0d", hx(s), cal_seen));
        // now the far end goes quiet and confirms; it starts when the flag rises
        agent_on = 1'b1;
        wait_state(6, 400, s);
        check("s1_trained", s[2:0] == 3'd6, $sformatf("STATUS %s", hx(s)));
        check("s1_sent_after_flag", t_sent > t_cal_fall && t_data_ok > 0.0,
              $sformatf("far end sent at %0.1f ns, CAL fell at %0.1f ns", t_sent / 1000.0, t_cal_fall / 1000.0));
        check("v4_wait_after_cal_rise", t_first_cal_take - t_cal_rise >= settle * 2000.0
              && t_first_cal_take - t_cal_rise <= (settle + 16) * 2000.0,
              $sformatf("first decision used %0.1f ns after CAL rose (SETTLE %0d cycles = %0d ns)",
                        (t_first_cal_take - t_cal_rise) / 1000.0, settle, 2 * settle));
        check("v4_wait_after_cal_fall", t_first_eye_use - t_cal_fall >= settle * 2000.0,
              $sformatf("first word used %0.1f ns after CAL fell (SETTLE %0d cycles)",
                        (t_first_eye_use - t_cal_fall) / 1000.0, settle));
        fig("v4_rise_to_first_decision_ns", (t_first_cal_take - t_cal_rise) / 1000.0);
        fig("v4_fall_to_first_word_ns", (t_first_eye_use - t_cal_fall) / 1000.0);
    endtask

    // ---- 2: each state's time-out ends in ERROR with its cause; and one with clk_w stopped (R6) ----
    task automatic case_timeout(input int which);
        logic [31:0] s, s2;
        string nm;
        int want;
        want = which == 9 ? 3 : which;
        case (which)
            1: begin nm = "bias"; wr(A_TO_BIAS, 32'd2000); agent_confirm = 1'b0; end
            2: begin nm = "ocal"; wr(A_TO_OCAL, 32'd1000); wr(A_SETTLE, 32'hFFFF); end
            3: begin nm = "eye"; wr(A_TO_EYE, 32'd3000); agent_send = 1'b0; end
            4: begin nm = "dfe"; wr(A_TO_DFE, 32'd100); end
            5: begin nm = "check"; wr(A_TO_CHECK, 32'd10); end
            default: begin nm = "clkstop"; wr(A_TO_EYE, 32'd3000); end
        endcase
        agent_on = 1'b1;
        wr(A_CTRL, CTRL_RUN);
        if (which == 9) begin
            wait_state(3, 100, s);
            #3000000;
            ckw_run = 1'b0;                         // CKW stops: clk_w stops, PCLK runs on
            #1000000;
            rd(A_STATUS, s);
            check("to_clkstop_in_eye_scan", s[2:0] == 3'd3, $sformatf("STATUS %s before the time-out", hx(s)));
        end
        wait_state(7, 300, s);
        check({"to_", nm, "_error"}, s[2:0] == 3'd7 && s[3], $sformatf("STATUS %s (want ERROR)", hx(s)));
        check({"to_", nm, "_cause"}, int'(s[7:4]) == want, $sformatf("cause %0d, want %0d", s[7:4], want));
        if (which != 9) begin
            // the clk_w state machine itself stops in ERROR and stays there
            #2000000;
            check({"to_", nm, "_fsm_error"}, dut.state == 3'd7 && cal == 1'b0,
                  $sformatf("sequencer state %0d, CAL %0d", dut.state, cal));
        end else begin
            check("to_clkstop_fsm_frozen", dut.state == 3'd3, $sformatf("sequencer state %0d", dut.state));
            ckw_run = 1'b1;
            #4000000;
            rd(A_STATUS, s2);
            check("to_clkstop_error_after_restart", s2[2:0] == 3'd7 && int'(s2[7:4]) == 3 && dut.state == 3'd7,
                  $sformatf("STATUS %s, state %0d after CKW runs again", hx(s2), dut.state));
        end
    endtask

    // ---- 2: START with no word clock at all: the IDLE watch (cause 8) ----
    task automatic case_noclk();
        logic [31:0] s;
        wr(A_TO_BIAS, 32'd500);
        agent_on = 1'b1;
        wr(A_CTRL, CTRL_RUN);
        wait_state(7, 50, s);
        check("to_noclk_error", s[2:0] == 3'd7 && s[3], $sformatf("STATUS %s (want ERROR)", hx(s)));
        check("to_noclk_cause", int'(s[7:4]) == 8, $sformatf("cause %0d, want 8 (no word clock)", s[7:4]));
        check("to_noclk_no_cal", cal == 1'b0, "CAL rose with no word clock");
    endtask

    // ---- 3: loss of lock and relock; one wrong bit counts once ----
    task automatic case_relock();
        logic [31:0] s, e0, e1, r0, r1;
        longint ui;
        int lost;
        train(400, s);
        check("relock_trained", s[2:0] == 3'd6, $sformatf("STATUS %s", hx(s)));
        rd(A_ERRCNT, e0); rd(A_RELOCK, r0);
        ui = 4 * longint'(nk[0]) + 4000;
        flip_ui = int'(ui);
        #3000000;
        rd(A_ERRCNT, e1); rd(A_RELOCK, r1);
        check("relock_one_bit_counts_once", e1 - e0 == 1 && r1 == r0 && locked,
              $sformatf("errors %0d -> %0d, relocks %0d -> %0d, locked %0d", e0, e1, r0, r1, locked));
        // spread errors across a word boundary: four in 22 bits keep the lock; five in 29 bits (two in one
        // word, three in the next) drop it: the window slides over words
        for (int n = 4; n <= 5; n++) begin
            rd(A_ERRCNT, e0); rd(A_RELOCK, r0);
            sp_from = 4 * longint'(load_n[0] - 7) + 32 * 200 - 14;     // 14 UIs before a word boundary
            sp_n = n;
            v_edge = -1; drop_edges = -1; errs_prev = 32'd0; drop_watch = (n == 5);
            #3000000;
            drop_watch = 1'b0;
            rd(A_ERRCNT, e1); rd(A_RELOCK, r1);
            if (n == 4)
                check("relock_four_in_32_keeps_lock", e1 - e0 == 4 && r1 == r0,
                      $sformatf("errors %0d -> %0d, relocks %0d -> %0d", e0, e1, r0, r1));
            else
                check("relock_five_in_32_across_words", r1 == r0 + 1,
                      $sformatf("errors %0d -> %0d, relocks %0d -> %0d", e0, e1, r0, r1));
            if (n == 5) begin
                // the verdict is registered: the lock may drop one word after the word that fills the window
                check("relock_drop_within_a_word", drop_edges >= 1 && drop_edges <= 2,
                      $sformatf("lock seen down %0d clk_w edges after the window held 5 errors (want 1..2)",
                                drop_edges));
                fig("relock_drop_edges", drop_edges);
            end
            sp_n = 0;
            #2000000;
        end
        check("relock_locked_after_spread", locked == 1'b1, "not locked again after the spread errors");
        rd(A_RELOCK, r0);
        w_unlocked = 0; watch = 1'b1;
        ui = 4 * longint'(nk[0]) + 4000;
        burst_from = int'(ui); burst_to = int'(ui) + 300;   // a burst: every bit of ~10 words wrong
        #6000000;
        watch = 1'b0; lost = w_unlocked;
        rd(A_RELOCK, r1); rd(A_STATUS, s);
        check("relock_lost_lock", lost > 0, "the checker never lost lock in the burst");
        check("relock_counted", r1 == r0 + 1, $sformatf("relocks %0d -> %0d", r0, r1));
        check("relock_locked_again", locked && s[10], $sformatf("locked %0d STATUS %s", locked, hx(s)));
        fig("relock_words_unlocked", lost);
    endtask

    // ---- 4: a reset in the middle of training ----
    task automatic case_reset_mid();
        logic [31:0] s;
        agent_on = 1'b1;
        wr(A_CTRL, CTRL_RUN);
        wait_state(3, 100, s);
        #4000000;                                   // well into the eye scan
        rd(A_STATUS, s);
        check("reset_mid_in_eye_scan", s[2:0] == 3'd3, $sformatf("STATUS %s", hx(s)));
        rst_n = 1'b0;
        #50000;
        check("reset_mid_outputs_reset", cal == 1'b0 && trim == {4{6'd32}} && !locked,
              $sformatf("CAL %0d TRIM %06x locked %0d during reset", cal, trim, locked));
        rst_n = 1'b1;
        t_data_ok = -1.0;
        #2000000;
        rd(A_STATUS, s);
        check("reset_mid_waits_for_quiet_again", t_data_ok < 0.0 || cal_live == 0,
              $sformatf("STATUS %s", hx(s)));
        wait_state(6, 400, s);
        check("reset_mid_ready", s[2:0] == 3'd6, $sformatf("STATUS %s", hx(s)));
    endtask

    // ---- 6: full training at tt ----
    task automatic case_train_tt();
        logic [31:0] s, c, dfe, e0, e1, tv;
        int bad, lat, cmax;
        real h1m;
        train(400, s);
        check("train_ready", s[2:0] == 3'd6, $sformatf("STATUS %s", hx(s)));
        fig("train_time_us", (t_ready - 23000.0) / 1.0e6);     // from the reset's release
        // the trims the analog gets (TRIM over APB, what bench/train.py hands to the lane's decks)
        rd(A_TRIM, tv);
        rd(A_CENTRE, c);
        rd(A_DFE, dfe);
        for (int k = 0; k < 4; k++) fig($sformatf("trim_apb_s%0d", k), tv[8 * k +: 6]);
        check("train_trim_at_centre", tv == c, $sformatf("TRIM %s, CENTRE %s after READY", hx(tv), hx(c)));
        fig("model_centre_code", centre_code[0]);
        for (int k = 0; k < 4; k++) fig($sformatf("table_centre_code_s%0d", k), centre_code[k]);
        cmax = 0;
        for (int k = 0; k < 4; k++) begin
            int got, gap;
            got = int'(c[8 * k +: 6]);
            gap = got - model_centre(k);
            if (gap < 0) gap = -gap;
            if (gap > cmax) cmax = gap;
            fig($sformatf("centre_code_s%0d", k), got);
            fig($sformatf("model_centre_code_s%0d", k), model_centre(k));
        end
        // a centre more than 8 codes (7 ps, a quarter of the open span) from the model's is a broken scan
        check("train_centres", cmax <= 8, $sformatf("a slice's centre is %0d codes from the model's", cmax));
        // one h1 and one level serve the four slices: the model's are the mean of the slices' own cursors,
        // each at its table centre
        h1m = 0.0;
        begin
            real h0m;
            h0m = 0.0;
            for (int k = 0; k < 4; k++) begin
                h1m += hc[k][centre_code[k]][2] / lsb_mv / 4.0;
                h0m += hc[k][centre_code[k]][1] / lsb_mv / 4.0;
            end
            fig("h1_lsb", real'($signed(dfe[11:0])) / 64.0);
            fig("model_h1_lsb", h1m);
            fig("level_lsb", real'($signed(dfe[27:16])) / 64.0);
            fig("model_h0_lsb", h0m);
        end
        // The DFE decides on codes: after the bit before was 1 it needs (c - 3.5) > h1, so any h1 between
        // two half-integers picks the same flash threshold. The adapted h1 is broken if it picks another
        // threshold than the model's h1 would (either, when the model's h1 is within 0.05 LSB of the edge).
        begin
            int ta, tlo, thi;
            real ha;
            ha = real'($signed(dfe[11:0])) / 64.0;
            ta = thr_code(ha); tlo = thr_code(h1m - 0.05); thi = thr_code(h1m + 0.05);
            check("train_h1_thresholds", ta == tlo || ta == thi,
                  $sformatf("h1 %0.3f LSB picks code %0d, the model's %0.3f picks %0d (%0d within 0.05 LSB)", ha, ta,
                            h1m, thr_code(h1m), tlo == thi ? tlo : thi));
        end
        check("r6_trims_one_code_a_cycle", trim_jumps == 0, $sformatf("%0d trim moves of more than one code", trim_jumps));
        check("v4_default_wait", t_first_cal_take - t_cal_rise >= 512000.0,
              $sformatf("first decision used %0.1f ns after CAL rose (default SETTLE 256 cycles)",
                        (t_first_cal_take - t_cal_rise) / 1000.0));
        rd(A_ERRCNT, e0);
        word_order("ready", 512, bad, lat);
        rd(A_ERRCNT, e1);
        check("train_own_bit", lat == 0, $sformatf("the slices decide the bit %0d UI from their own", lat));
        check("train_bits_error_free", bad == 0 && e1 == e0,
              $sformatf("%0d wrong bits against the sent pattern, checker errors %0d -> %0d", bad, e0, e1));
        fig("ready_bits_checked", 512 * 32);
        // each working state's training time (PCLK cycles at 100 MHz) against its time-out default
        begin
            string nm [5] = '{"bias", "ocal", "eye", "dfe", "check"};
            for (int q = 1; q <= 5; q++) begin
                logic [31:0] v;
                real meas;
                meas = dur_state[q] / 10000.0;
                rd(8'(A_TO_BIAS + 4 * (q - 1)), v);
                fig({"train_", nm[q - 1], "_pclk"}, meas);
                fig({"to_", nm[q - 1], "_default_pclk"}, real'(v));
                check({"to_", nm[q - 1], "_default_le_10x"}, meas > 0.0 && real'(v) <= 10.0 * meas,
                      $sformatf("default %0d PCLK cycles, training time %0.1f (want <= 10x)", v, meas));
                check({"to_", nm[q - 1], "_default_ge_2x"}, meas > 0.0 && real'(v) >= 2.0 * meas,
                      $sformatf("default %0d PCLK cycles, training time %0.1f (want >= 2x)", v, meas));
            end
        end
        // the eye map over APB at each slice's centre: valid and open, with the lowest 1-code (EYE[2:0]) above
        // the highest 0-code (EYE[6:4]), the register map's order (note "logic: the eye map's store")
        for (int k = 0; k < 4; k++) begin
            logic [31:0] ev;
            wr(A_SEL, {18'd0, c[8 * k +: 6], 1'b0, 3'd1, 2'd0, 2'(k)});
            #300000;                                // SEL into clk_w, the status bundle back to PCLK
            rd(A_EYE, ev);
            check($sformatf("train_eye_map_s%0d", k), ev[9] && ev[8] && ev[2:0] > ev[6:4],
                  $sformatf("EYE %s at slice %0d, code %0d (want valid, open, [2:0] above [6:4])", hx(ev), k,
                            c[8 * k +: 6]));
        end
    endtask

    // ---- F3: the far end's pair swapped (inverted PRBS7), with the default time-outs ----
    task automatic case_pol_swap();
        logic [31:0] s, e0, e1;
        real t0;
        int n;
        tx_inv = 1'b1;
        agent_on = 1'b1;
        t0 = $realtime;
        wr(A_CTRL, CTRL_RUN);
        n = 0;
        forever begin
            rd(A_STATUS, s);
            if (s[2:0] == 3'd6 || s[2:0] == 3'd7 || n >= 2000) break;
            #1000000;
            n++;
        end
        check("pol_off_error", s[2:0] == 3'd7 && s[3] && s[7:4] != 4'd0,
              $sformatf("STATUS %s without RXPOL (want ERROR with a cause)", hx(s)));
        check("pol_off_within_1ms", s[2:0] == 3'd7 && $realtime - t0 <= 1.0e9,
              $sformatf("ERROR shown %0.1f us after START (want <= 1000)", ($realtime - t0) / 1.0e6));
        fig("pol_off_cause", real'(s[7:4]));
        fig("pol_off_error_us", ($realtime - t0) / 1.0e6);
        agent_on = 1'b0;
        wr(A_CTRL, 32'h0000_00AC);                  // START low
        tx_mode = 0;
        #1000000;
        ctrl_pol = 1'b1;
        agent_on = 1'b1;
        wr(A_CTRL, CTRL_RUN | 32'h0000_0100);
        wait_state(6, 400, s);
        check("pol_on_ready", s[2:0] == 3'd6, $sformatf("STATUS %s with RXPOL", hx(s)));
        rd(A_ERRCNT, e0);
        #4000000;
        rd(A_ERRCNT, e1); rd(A_STATUS, s);
        check("pol_on_error_free", e1 == e0 && locked && s[2:0] == 3'd6,
              $sformatf("checker errors %0d -> %0d in 4 us, locked %0d, STATUS %s", e0, e1, locked, hx(s)));
    endtask
endmodule
