// rx_dfe: one-tap decision feedback on the codes, 32 decisions a word, and sign-sign LMS on h1 and the
// data level (architecture, section 5).
//
// A code c (0..7) says the held value lies between thresholds (c-4) and (c-3) LSB; its estimate is
// y = (c - 3.5) LSB, kept here as Y = (2c - 7) * 32 in units of LSB/64. With s = 2*bit - 1 the decision is
//     d[i] = (Y[i] - h1 * s[i-1]) > 0,
// unrolled over the word: both outcomes of each position are compared at once and the chain only selects,
// so the 32 decisions are 32 multiplexers deep. Sign-sign LMS on the error e[i] = Y[i] - a*s[i] - h1*s[i-1]:
//     h1 += mu * sum_i sign(e[i]) * s[i-1],    a += mu * sum_i sign(e[i]) * s[i],
// once a word, mu = 2^-MU_SHIFT LSB/64, while `adapt` is high. h1 and a are signed, in LSB/64.
// The codes are one LSB wide, so where the held values split evenly between two codes the sign of the error
// balances over a whole LSB and h1 would rest anywhere in it, at a point set by how it got there
// (docs/notes: logic, DFE h1 quantised). h1 therefore leaks towards zero by LEAK accumulator units a word
// (half an LSB in 512 words, 1 us): inside such a dead zone it settles at its smallest value the codes
// allow, while a real imbalance (a few signs a word) holds it where the codes put it. The
// adaptation works on the registered word and decisions, one clk_w cycle after the decisions, so the
// decision chain and the error sums are two separate clk_w paths.
`default_nettype none
module rx_dfe #(
    parameter int MU_SHIFT = 6,             // fraction bits of the accumulators beyond LSB/64
    parameter int LEAK     = 4              // h1's leak towards zero, accumulator units a word
) (
    input  wire logic        clk,           // clk_w
    input  wire logic        rst_n,
    input  wire logic [95:0] codes,         // 32 codes, position i in [3i+2:3i], position 0 first
    input  wire logic        adapt,         // sign-sign LMS on
    output logic [31:0]      bits,          // decisions of the word, bit 0 first
    output logic signed [11:0] h1,          // LSB/64
    output logic signed [11:0] level        // data level a, LSB/64
);
    localparam int W = 12 + MU_SHIFT;

    logic              s_last;              // last decision of the word before
    logic              s_last_q;            // the same, for the registered word
    logic [95:0]       codes_q;             // the word whose decisions are in `bits`
    logic signed [W-1:0] h1_acc, lv_acc;
    logic signed [9:0] y     [32];
    logic [31:0]       d_hi, d_lo, d;       // decision if the bit before was 1 / 0; chosen decision
    logic signed [6:0] sum_h, sum_a;
    logic signed [9:0] yq    [32];
    logic [31:0]       pq;                  // decision before each position, registered word
    logic signed [13:0] e    [32];

    assign h1    = h1_acc[W-1:MU_SHIFT];
    assign level = lv_acc[W-1:MU_SHIFT];

    always_comb begin
        for (int i = 0; i < 32; i++) begin
            y[i]    = 10'sd32 * ($signed({7'd0, codes[3*i +: 3]}) * 10'sd2 - 10'sd7);
            d_hi[i] = 12'(y[i]) > h1;       // bit before was 1: Y - h1 > 0
            d_lo[i] = 12'(y[i]) > -h1;      // bit before was 0: Y + h1 > 0
        end
        for (int i = 0; i < 32; i++) begin
            if (i == 0) d[i] = s_last ? d_hi[i] : d_lo[i];
            else        d[i] = d[i - 1] ? d_hi[i] : d_lo[i];
        end
        sum_h = 7'sd0;
        sum_a = 7'sd0;
        for (int i = 0; i < 32; i++) begin
            yq[i] = 10'sd32 * ($signed({7'd0, codes_q[3 * i +: 3]}) * 10'sd2 - 10'sd7);
            pq[i] = (i == 0) ? s_last_q : bits[i - 1];
            e[i]  = 14'(yq[i]) - (bits[i] ? 14'(level) : -14'(level)) - (pq[i] ? 14'(h1) : -14'(h1));
            // sign(e) * s: +1 when e >= 0 and s = +1, or e < 0 and s = -1
            sum_h = sum_h + (((e[i] >= 0) == pq[i]) ? 7'sd1 : -7'sd1);
            sum_a = sum_a + (((e[i] >= 0) == bits[i]) ? 7'sd1 : -7'sd1);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s_last <= 1'b0;
            s_last_q <= 1'b0;
            codes_q <= '0;
            bits   <= 32'd0;
            h1_acc <= '0;
            lv_acc <= '0;
        end else begin
            s_last <= d[31];
            s_last_q <= s_last;
            codes_q <= codes;
            bits   <= d;
            if (adapt) begin
                h1_acc <= h1_acc + W'(sum_h) - (h1_acc > 0 ? W'(LEAK) : h1_acc < 0 ? -W'(LEAK) : '0);
                lv_acc <= lv_acc + W'(sum_a);
            end
        end
    end
endmodule
`default_nettype wire
