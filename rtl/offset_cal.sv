// offset_cal: the offset calibration with CAL high, IOSk then each OSkj, ending on the nearer code (architecture, section 3).
`default_nettype none
module offset_cal #(
    parameter  int DISCARD = 4,             // words in flight after a trim step (trim -> decision -> word)
    localparam int OSW = 6                  // OSkj bits
) (
    input  wire logic              clk,     // clk_w
    input  wire logic              rst_n,
    input  wire logic              start,   // one-cycle pulse: search from the top
    input  wire logic [223:0]      raw,     // slice k sample m comparator j at [56k + 7m + j-1]
    output logic                   busy,
    output logic                   done,    // one-cycle pulse at the end of the search
    output logic                   take,    // this cycle's word is one of the 16 decisions of a step
    output logic [19:0]            ios,     // IOSk at [5k+4:5k]
    output logic [28 * OSW - 1:0]  os       // OSkj at [OSW (7k + j-1) +: OSW]
);
    localparam int N_WORDS = 2;             // 2 words x 8 decisions = 16 decisions a step

    typedef enum logic [1:0] {IDLE, IOS_STEP, OS_STEP, NEAR} phase_t;
    localparam int BW = $clog2(OSW > 5 ? OSW : 5);
    localparam logic [OSW - 1:0] OS_MID = {1'b1, {(OSW - 1){1'b0}}};
    phase_t      phase;
    logic [BW - 1:0] bitn;                  // bit under trial
    logic [3:0]  wait_cnt;                  // words left to discard, then to take
    logic        taking;
    logic [4:0]  ones_s [4];                // decisions high, slice majority
    logic [4:0]  ones_c [28];               // decisions high, comparator
    logic [4:0]  ones_s_n [4];
    logic [4:0]  ones_c_n [28];
    logic        last;                      // the step's last word
    logic [27:0] keep;                      // the step's count keeps the trial bit
    // the nearer code: c is the last kept OS step's trial code and c + 1 the last cleared one's, and
    // |n(c+1) - 8| < |n(c) - 8| is highs at c + 1 > lows at c
    logic [2:0]  lo_q [28];                 // decisions low at the last kept step (0..7)
    logic [3:0]  hi_q [28];                 // decisions high at the last cleared step (0..8)
    logic [27:0] up;                        // take c + 1; a tie keeps c
    logic [28 * OSW - 1:0] tog;             // the bits that take c to c + 1 where up

    always_comb begin
        for (int k = 0; k < 4; k++) begin
            ones_s_n[k] = ones_s[k];
            for (int m = 0; m < 8; m++) begin
                logic [2:0] h;
                h = 3'd0;
                for (int j = 0; j < 7; j++) h = h + {2'd0, raw[56 * k + 7 * m + j]};
                ones_s_n[k] = ones_s_n[k] + {4'd0, h >= 3'd4};
            end
            for (int j = 0; j < 7; j++) begin
                ones_c_n[7 * k + j] = ones_c[7 * k + j];
                for (int m = 0; m < 8; m++)
                    ones_c_n[7 * k + j] = ones_c_n[7 * k + j] + {4'd0, raw[56 * k + 7 * m + j]};
            end
        end
    end

    assign last = taking && wait_cnt == 4'd1;
    always_comb
        for (int c = 0; c < 28; c++) begin
            keep[c] = ones_c_n[c] >= 5'd9;
            up[c]   = hi_q[c] > {1'b0, lo_q[c]};
            tog[OSW * c] = up[c];
            for (int i = 1; i < OSW; i++) tog[OSW * c + i] = tog[OSW * c + i - 1] & os[OSW * c + i - 1];
        end

    assign busy = (phase != IDLE);
    assign take = taking;

    // the counts have no reset: cleared before the first word of each step is taken
    always_ff @(posedge clk)
        if (!taking) begin
            for (int k = 0; k < 4; k++) ones_s[k] <= 5'd0;
            for (int c = 0; c < 28; c++) ones_c[c] <= 5'd0;
        end else begin
            for (int k = 0; k < 4; k++) ones_s[k] <= ones_s_n[k];
            for (int c = 0; c < 28; c++) ones_c[c] <= ones_c_n[c];
        end

    // no reset: loaded in IDLE as if code 0 had read 7 low (c = 0 takes 1 only on 8 high) and code 2^OSW none
    // high (c = 2^OSW - 1 stays)
    always_ff @(posedge clk)
        if (phase == IDLE) begin
            for (int c = 0; c < 28; c++) begin
                lo_q[c] <= 3'd7;
                hi_q[c] <= 4'd0;
            end
        end else if (phase == OS_STEP && last) begin
            for (int c = 0; c < 28; c++)
                if (keep[c]) lo_q[c] <= 3'(5'd16 - ones_c_n[c]);
                else hi_q[c] <= ones_c_n[c][3:0];
        end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= IDLE;
            bitn     <= '0;
            wait_cnt <= 4'd0;
            taking   <= 1'b0;
            done     <= 1'b0;
            ios      <= {4{5'd16}};
            os       <= {28{OS_MID}};
        end else begin
            done <= 1'b0;
            case (phase)
                NEAR: begin
                    for (int i = 0; i < 28 * OSW; i++) if (tog[i]) os[i] <= ~os[i];
                    phase <= IDLE;
                    done  <= 1'b1;
                end
                IDLE: if (start) begin
                    phase    <= IOS_STEP;
                    bitn     <= BW'(4);
                    ios      <= {4{5'b10000}};      // trial: MSB set, the rest clear
                    os       <= {28{OS_MID}};
                    wait_cnt <= 4'(DISCARD);
                    taking   <= 1'b0;
                end
                default: begin
                    if (!taking) begin
                        if (wait_cnt == 4'd1) begin
                            taking   <= 1'b1;
                            wait_cnt <= 4'(N_WORDS);
                        end else wait_cnt <= wait_cnt - 4'd1;
                    end else if (!last) begin
                        wait_cnt <= wait_cnt - 4'd1;
                    end else begin
                        // last word of the step: keep or clear the trial bit, set the next trial bit
                        taking   <= 1'b0;
                        wait_cnt <= 4'(DISCARD);
                        if (phase == IOS_STEP) begin
                            for (int k = 0; k < 4; k++) begin
                                if (ones_s_n[k] < 5'd9) ios[5 * k + 32'(bitn)] <= 1'b0;
                                if (bitn != '0) ios[5 * k + 32'(bitn) - 1] <= 1'b1;
                            end
                            if (bitn == '0) begin
                                phase <= OS_STEP;
                                bitn  <= BW'(OSW - 1);
                            end else bitn <= bitn - 1'b1;
                        end else begin
                            for (int c = 0; c < 28; c++) begin
                                if (!keep[c]) os[OSW * c + 32'(bitn)] <= 1'b0;
                                if (bitn != '0) os[OSW * c + 32'(bitn) - 1] <= 1'b1;
                            end
                            if (bitn == '0) phase <= NEAR;     // os holds c; the next cycle c or c + 1
                            else bitn <= bitn - 1'b1;
                        end
                    end
                end
            endcase
        end
    end
endmodule
`default_nettype wire
