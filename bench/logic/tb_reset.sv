// tb_reset: rx_logic's outputs through a power-up reset with every clock running (bench/logic_reset.py).
`timescale 1ps / 1fs
module tb_reset;
    // no initial value: the initial block's assignment at time zero is the falling edge of the reset
    logic        rst_n, presetn;
    logic        pclk = 1'b0, ckw = 1'b0;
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

    // ------------------------------------------------------------------ clocks, as the logic bench has them
    // CKRk rises (k+1) UI + 143.6 ps into each 250 ps cycle (trim code 32) and falls 105.5 ps later; D of
    // slice k changes 40 ps after its rise. CKW rises 27.9 ps into each cycle. PCLK 100 MHz.
    bit prbs [127];
    initial begin
        logic [6:0] s;
        s = 7'h7F;
        for (int i = 0; i < 127; i++) begin     // PRBS7, x^7 + x^6 + 1
            prbs[i] = s[6];
            s = {s[5:0], s[6] ^ s[5]};
        end
    end

    // slice k's comparators in its cycle n: a thermometer code whose comparator 4 is PRBS7 bit 4n + k
    function automatic logic [6:0] thermo(int k, longint n);
        int i, code, m;
        i = int'((4 * n + k) % 127);
        m = 2 * prbs[(i + 40) % 127] + prbs[(i + 80) % 127];
        code = prbs[i] ? 4 + m : 3 - m;
        for (int j = 1; j <= 7; j++) thermo[j - 1] = (j <= code);
    endfunction

    for (genvar k = 0; k < 4; k++) begin : g_ckr
        initial begin
            longint n;
            n = 0;
            forever begin
                #(250.0 * n + (k + 1) * 62.5 + 143.6 - $realtime);
                ckr[k] = 1'b1;
                #40;
                d[7 * k +: 7] = thermo(k, n);
                #65.5;
                ckr[k] = 1'b0;
                n++;
            end
        end
    end
    initial begin
        #27.9;
        forever begin
            ckw = 1'b1; #125;
            ckw = 1'b0; #125;
        end
    end
    initial forever #5000 pclk = ~pclk;

    // ------------------------------------------------------------------ the unknown-output checks
    localparam int NP = 17;
    string  pname [NP];
    int     n_unk [NP];
    real    t_first [NP], t_last_unk [NP];
    int     n_checks = 0;
    real    t_from = 100000.0, t_to = -1.0;    // the window, ps (t_to set by the run)
    string  run_name;

    task automatic sample();
        bit u [NP];
        if ($realtime >= t_from && t_to >= 0.0 && $realtime <= t_to) begin
            u[0] = $isunknown(eq);      u[1] = $isunknown(g);        u[2] = $isunknown(ls);
            u[3] = $isunknown(cal);     u[4] = $isunknown(trim);     u[5] = $isunknown(ios);
            u[6] = $isunknown(os);      u[7] = $isunknown(clk_w);    u[8] = $isunknown(word);
            u[9] = $isunknown(bits);    u[10] = $isunknown(errs);    u[11] = $isunknown(locked);
            u[12] = $isunknown(ready);  u[13] = $isunknown(data_ok); u[14] = $isunknown(prdata);
            u[15] = $isunknown(pready); u[16] = $isunknown(pslverr);
            n_checks++;
            for (int p = 0; p < NP; p++)
                if (u[p]) begin
                    if (n_unk[p] == 0) t_first[p] = $realtime;
                    n_unk[p]++;
                    t_last_unk[p] = $realtime;
                end
        end
    endtask

    // read 1 ps after each edge, once that edge's flops have taken their values
    always @(posedge clk_w or negedge clk_w) begin #1; sample(); end
    always @(posedge pclk or negedge pclk) begin #1; sample(); end

    // ------------------------------------------------------------------ APB write, driven on PCLK's fall
    task automatic wr(logic [7:0] a, logic [31:0] v);
        @(negedge pclk);
        psel = 1'b1; pwrite = 1'b1; paddr = a; pwdata = v;
        @(negedge pclk);
        penable = 1'b1;
        @(negedge pclk);
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    // ------------------------------------------------------------------ the run (+run=NAME)
    initial begin
        real   t_rst, t_pre, t_last;
        string ports;
        rst_n = 1'b0;                           // unknown to 0 at time zero: the power-up reset
        presetn = 1'b0;
        pname[0] = "eq";      pname[1] = "g";       pname[2] = "ls";      pname[3] = "cal";
        pname[4] = "trim";    pname[5] = "ios";     pname[6] = "os";      pname[7] = "clk_w";
        pname[8] = "word";    pname[9] = "bits";    pname[10] = "errs";   pname[11] = "locked";
        pname[12] = "ready";  pname[13] = "data_ok"; pname[14] = "prdata"; pname[15] = "pready";
        pname[16] = "pslverr";
        for (int p = 0; p < NP; p++) begin n_unk[p] = 0; t_first[p] = -1.0; t_last_unk[p] = -1.0; end
        if (!$value$plusargs("run=%s", run_name)) run_name = "";
        // rst_n released 1 us + a quarter UI into UI u of a 250 ps cycle (CKR0 falls 61.6 ps into it)
        t_rst = 1.0e6 + 31.0;
        t_pre = t_rst;
        if (run_name == "ui1") begin t_rst = 1.0e6 + 93.5; t_pre = t_rst; end
        else if (run_name == "ui2") begin t_rst = 1.0e6 + 156.0; t_pre = t_rst; end
        else if (run_name == "ui3") begin t_rst = 1.0e6 + 218.5; t_pre = t_rst; end
        else if (run_name == "pre_before") t_pre = t_rst - 2.0e5;
        else if (run_name == "pre_after") t_pre = t_rst + 2.0e5;
        else if (run_name != "ui0") begin
            $display("BADRUN %s", run_name);
            $finish(0);
        end
        t_last = t_rst > t_pre ? t_rst : t_pre;
        t_to = t_last + 5.0e6;
        $display("# run %s: rst_n released at %0.4f ns, PRESETn at %0.4f ns, checked %0.1f to %0.4f ns",
                 run_name, t_rst / 1000.0, t_pre / 1000.0, t_from / 1000.0, t_to / 1000.0);
        fork
            begin #(t_rst - $realtime); rst_n = 1'b1; end
            begin #(t_pre - $realtime); presetn = 1'b1; end
        join
        // START and FE_QUIET with the default analog settings, so the sequencer leaves IDLE
        #(t_last + 2.0e5 - $realtime);
        wr(8'h04, 32'h0000_00AF);
        #(t_to + 1000.0 - $realtime);
        for (int p = 0; p < NP; p++)
            if (n_unk[p] > 0) begin
                $display("UNKNOWN %s %s first %0.4f edges %0d", run_name, pname[p], t_first[p] / 1000.0,
                         n_unk[p]);
                $display("# %s %s last unknown at %0.4f ns", run_name, pname[p], t_last_unk[p] / 1000.0);
            end
        ports = "";
        for (int p = 0; p < NP; p++) ports = {ports, " ", pname[p]};
        $display("PORTS%s", ports);
        $display("CHECKS %s %0d", run_name, n_checks);
        $display("END %s", run_name);
        $finish(0);
    end
endmodule
