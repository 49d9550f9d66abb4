// tb_eye_scan: rtl/eye_scan alone, replaying slice 0's recorded flash codes (built and run by bench/eyescan.py).
`timescale 1ps / 1ps
module tb_eye_scan;
    localparam int MAX_CYCLES = 40000;      // clk_w cycles to done (a whole scan takes about 6,500)

    logic        clk = 1'b0, rst_n = 1'b1, start = 1'b0;
    logic [95:0] codes = '0;
    logic [31:0] ref_bits = '0;
    logic        ref_valid = 1'b0;
    logic [1:0]  sel_slice = 2'd0;
    logic [5:0]  sel_code = 6'd0;
    wire  [7:0]  map_data;
    wire  [23:0] trim, centre;
    wire         hold, chk_restart, busy, done, fail, take;
    wire  [1:0]  fail_slice, cur_slice;
    wire  [5:0]  cur_code;

    // the parameters as rx_logic instantiates it (its defaults); `locked` high: the checker's generator runs
    // free after lock (design review P2); chk_restart is left open
    eye_scan dut (.clk, .rst_n, .start, .codes, .ref_bits, .ref_valid, .locked(1'b1), .sel_slice, .sel_code,
                  .map_data, .trim, .centre, .hold, .chk_restart, .busy, .done, .fail, .fail_slice, .take,
                  .cur_slice, .cur_code);

    // slice 0's samples by trim code: the first COLLECT * 8 of each code, in order
    localparam int NS_MAX = 1024;
    bit     sref  [64][NS_MAX];
    byte    scode [64][NS_MAX];
    int     ns [64];
    int     words_at [64];                  // words collected from slice 0 at each code
    bit     prbs [127];

    task automatic read_samples(string path, int need);
        int fd, got, c, r, f;
        string line;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("ERROR cannot open %s", path);
            $finish;
        end
        while ($fgets(line, fd) > 0) begin
            got = $sscanf(line, "%d %d %d", c, r, f);
            if (got != 3 || c < 0 || c > 63 || r < 0 || r > 1 || f < 0 || f > 7) begin
                $display("ERROR unreadable sample line in %s", path);
                $finish;
            end
            if (ns[c] >= NS_MAX) begin
                $display("ERROR more than %0d samples at code %0d", NS_MAX, c);
                $finish;
            end
            sref[c][ns[c]] = 1'(r);
            scode[c][ns[c]] = byte'(f);
            ns[c]++;
        end
        $fclose(fd);
        for (int k = 0; k < 64; k++)
            if (ns[k] != 0 && ns[k] < need) begin
                $display("ERROR code %0d has %0d samples, fewer than COLLECT * 8 = %0d", k, ns[k], need);
                $finish;
            end
    endtask

    always #1000 clk = ~clk;                // clk_w (the period does not matter here)

    // The word for the next rising edge, made on the falling edge from eye_scan's registered state. A word
    // collected from slice 0 takes the next 8 samples at its trim code into positions 4m (m = 0..7), the
    // pointer restarting at each code; with no samples at that code ref_valid is low. Every other position,
    // and every other word, is a clean code on a PRBS7 reference (1 -> code 6, 0 -> code 1).
    longint widx = 0;
    int     ptr = 0, last_code = -1;
    always @(negedge clk) begin
        logic [95:0] cw;
        logic [31:0] rw;
        bit rv;
        rv = 1'b1;
        for (int p = 0; p < 32; p++) begin
            rw[p] = prbs[int'((32 * widx + p) % 127)];
            cw[3 * p +: 3] = rw[p] ? 3'd6 : 3'd1;
        end
        if (take && cur_slice == 2'd0) begin
            int c;
            c = int'(cur_code);
            if (c != last_code) begin
                ptr = 0;
                last_code = c;
            end
            words_at[c]++;
            if (ns[c] == 0) rv = 1'b0;
            else begin
                for (int m = 0; m < 8; m++) begin
                    if (ptr + m >= ns[c]) begin
                        $display("ERROR code %0d: more words collected than its %0d samples fill", c, ns[c]);
                        $finish;
                    end
                    rw[4 * m] = sref[c][ptr + m];
                    cw[12 * m +: 3] = 3'(scode[c][ptr + m]);
                end
                ptr += 8;
            end
        end
        codes <= cw;
        ref_bits <= rw;
        ref_valid <= rv;
    end
    always @(posedge clk) widx <= widx + 1;

    initial begin
        string path;
        int cycles;
        int need;
        need = dut.COLLECT * 8;
        for (int k = 0; k < 64; k++) begin ns[k] = 0; words_at[k] = 0; end
        for (int i = 0; i < 7; i++) prbs[i] = 1'b1;               // x^7 + x^6 + 1, seeded all-ones
        for (int i = 7; i < 127; i++) prbs[i] = prbs[i - 6] ^ prbs[i - 7];
        if (!$value$plusargs("samples=%s", path)) begin
            $display("ERROR no +samples=FILE");
            $finish;
        end
        $display("PARAM COLLECT %0d DISCARD %0d LOCK_WAIT %0d", dut.COLLECT, dut.DISCARD, dut.LOCK_WAIT);
        read_samples(path, need);
        #1;
        rst_n = 1'b0;                       // a falling edge: the asynchronous reset acts at once
        repeat (4) @(posedge clk);
        #100 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #100 start = 1'b1;
        @(posedge clk);
        #100 start = 1'b0;
        cycles = 0;
        while (!done && cycles < MAX_CYCLES) begin
            @(posedge clk);
            #100;
            cycles++;
        end
        if (!done) begin
            $display("TIMEOUT no done in %0d clk_w cycles", MAX_CYCLES);
            $finish;
        end
        repeat (2) @(posedge clk);
        #100;
        for (int c = 0; c < 64; c++) begin
            sel_slice = 2'd0;
            sel_code = 6'(c);
            #1;
            $display("MAP %0d valid %0d open %0d hi0 %0d lo1 %0d words %0d", c, map_data[7], map_data[6],
                     map_data[5:3], map_data[2:0], words_at[c]);
        end
        $display("CENTRE %0d FAIL %0d FAIL_SLICE %0d CENTRES %0d %0d %0d %0d TRIM %0d CYCLES %0d", centre[5:0],
                 fail, fail_slice, centre[5:0], centre[11:6], centre[17:12], centre[23:18], trim[5:0], cycles);
        $display("END");
        $finish;
    end
endmodule
