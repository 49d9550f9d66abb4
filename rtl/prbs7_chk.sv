// prbs7_chk: PRBS7 (x^7 + x^6 + 1) checker, 32 bits a word (architecture, section 5; design review R2, P2).
//
// Unlocked, the checker is self-synchronising: it predicts each bit from the received bits six and seven
// before it. A bit counts as clean only if its prediction holds and the seven bits it was predicted from
// are not all zero, so an all-zero stream (which predicts zeros for ever) and an all-one stream (which
// mispredicts every bit) never lock (R2). After 32 clean bits in a row it locks: the reference generator
// is seeded from the last seven received bits and from then on runs free, so a wrong received bit counts
// once and never spoils the reference (P2). Locked, more than 4 errors in any 32 consecutive bits drop the
// lock and the checker seeds again (a relock, counted); the window slides bit by bit over the last two
// checked words, one clk_w cycle after the errors are found. While `hold` is high (the eye scan sweeps one
// slice through its closed region) the lock is kept whatever the errors.
//
// Bit 0 of a word is the earliest. `ref_bits` is the reference for the word checked in the same cycle
// as `err_bits`; `ref_valid` says it came from the locked generator. `restart` (the eye scan, scoring
// its coarse codes) drops the lock without counting a relock.
`default_nettype none
module prbs7_chk (
    input  wire logic        clk,           // clk_w
    input  wire logic        rst_n,
    input  wire logic [31:0] bits,          // received bits, bit 0 first
    input  wire logic        hold,          // keep the lock whatever the errors (eye scan, P2)
    input  wire logic        clr,           // clear the error count
    input  wire logic        restart,       // drop the lock and seed again (not counted as a relock)
    output logic             locked,
    output logic [31:0]      ref_bits,      // reference of the word last checked
    output logic             ref_valid,     // ref_bits came from the locked generator
    output logic [31:0]      err_bits,      // errors of the word last checked (zero when unlocked)
    output logic [31:0]      err_count,     // errors counted while locked, saturating
    output logic [15:0]      relocks        // times the lock was lost and the checker seeded again
);
    localparam int LOCK_BITS = 32;
    localparam int RELOCK_ERRORS = 4;

    logic [6:0]  last;                      // the last seven received bits, last[6] the latest
    logic [6:0]  gen;                       // generator state: the last seven reference bits
    logic [5:0]  run;                       // clean bits in a row while unlocked (saturates at 32)

    logic [38:0] x;                         // received: x[0..6] the bits before this word, x[7+i] = bits[i]
    logic [38:0] y;                         // reference from the generator, laid out like x
    logic [31:0] clean;                     // unlocked: prediction held from a non-zero state
    logic [31:0] gerr;                      // locked: received bit differs from the generator
    logic [5:0]  nerr;
    logic [5:0]  tail;                      // clean bits at the end of the word
    logic [6:0]  run_next;
    logic [31:0] err_prev;                  // errors of the word before err_bits
    logic        too_many;                  // some 32-bit window over err_prev, err_bits has > 4 errors

    always_comb begin
        x = {bits, last};
        y = {32'd0, gen};
        for (int i = 0; i < 32; i++) y[7 + i] = y[i + 1] ^ y[i];
        for (int i = 0; i < 32; i++) begin
            clean[i] = ((x[i + 1] ^ x[i]) == x[7 + i]) && (x[i +: 7] != 7'd0);
            gerr[i]  = x[7 + i] ^ y[7 + i];
        end
        nerr = 6'd0;
        for (int i = 0; i < 32; i++) nerr = nerr + {5'd0, gerr[i]};
        tail = 6'd0;
        for (int i = 0; i < 32; i++) tail = clean[i] ? tail + 6'd1 : 6'd0;
        run_next = (&clean) ? {1'b0, run} + 7'd32 : {1'b0, tail};
    end

    // sliding window: the 32 bits ending at err_bits[i] are err_prev[31:i+1] and err_bits[i:0];
    // counts saturate at 5, all that matters is "more than 4"
    always_comb begin
        logic [2:0] suf [32];
        logic [2:0] pre;
        logic [3:0] both;
        suf[31] = 3'd0;
        for (int i = 30; i >= 0; i--)
            suf[i] = (suf[i + 1] == 3'd5) ? 3'd5 : suf[i + 1] + {2'd0, err_prev[i + 1]};
        pre = 3'd0;
        too_many = 1'b0;
        for (int i = 0; i < 32; i++) begin
            pre = (pre == 3'd5) ? 3'd5 : pre + {2'd0, err_bits[i]};
            both = {1'b0, suf[i]} + {1'b0, pre};
            if (both > 4'(RELOCK_ERRORS)) too_many = 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last      <= 7'd0;
            gen       <= 7'd0;
            run       <= 6'd0;
            locked    <= 1'b0;
            ref_bits  <= 32'd0;
            ref_valid <= 1'b0;
            err_bits  <= 32'd0;
            err_count <= 32'd0;
            relocks   <= 16'd0;
            err_prev  <= 32'd0;
        end else begin
            err_prev <= err_bits;
            last <= x[38:32];
            if (restart) begin
                locked    <= 1'b0;
                run       <= 6'd0;
                ref_valid <= 1'b0;
                err_bits  <= 32'd0;
            end else if (!locked) begin
                ref_bits  <= bits;
                ref_valid <= 1'b0;
                err_bits  <= 32'd0;
                if (run_next >= 7'(LOCK_BITS)) begin
                    locked <= 1'b1;
                    gen    <= x[38:32];     // seed from the last seven received bits, all clean
                    run    <= 6'd0;
                end else begin
                    run <= run_next[5:0];
                end
            end else begin
                gen       <= y[38:32];
                ref_bits  <= y[38:7];
                ref_valid <= 1'b1;
                err_bits  <= gerr;
                if (!clr && err_count <= 32'hFFFF_FFFF - 32'(nerr)) err_count <= err_count + 32'(nerr);
                else if (!clr) err_count <= 32'hFFFF_FFFF;
                if (too_many && !hold) begin
                    locked  <= 1'b0;
                    err_bits <= 32'd0;
                    relocks <= (relocks == 16'hFFFF) ? relocks : relocks + 16'd1;
                end
            end
            if (clr) err_count <= 32'd0;
        end
    end
endmodule
`default_nettype wire
