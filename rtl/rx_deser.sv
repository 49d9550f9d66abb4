// rx_deser: one slice's capture, thermometer-to-code conversion and 1:8 holding register
// (architecture, section 5; design review R6 and second review S2).
//
// The seven latched comparator outputs D[6:0] (comparator j on bit j-1) are captured on CKR's fall, where
// they are valid (about (k+1) UI + 90 ps after PHk's rise until 250 ps later). The code is the number of
// comparators high (0..7): a bubble in the thermometer moves the code by one at most. A 3-bit divider on
// CKR's fall loads the holding register with the last eight codes (and raw decisions, for the offset
// calibration) once every eight decisions. clk_w (CKW / 8) reads the holding register as a multicycle
// path at least 0.75 ns after it loads.
//
// Reset (S2): the release enters on CKR0 only and is passed CKR0 -> CKR3 -> CKR2 -> CKR1, one flop a
// domain (187.5 ps hops, each a forward hop of three UI). Each divider is preset for the hops before it,
// so the four holding registers load the same eight decision times and the 32-code word keeps its order
// whatever UI the reset is released in: PRESET = 0 (slice 0), 2 (slice 1), 1 (slice 2), 0 (slice 3).
`default_nettype none
module rx_deser #(
    parameter logic [2:0] PRESET = 3'd0     // divider value held while this domain is in reset
) (
    input  wire logic        ckr,           // this slice's retiming clock (decisions captured on its fall)
    input  wire logic        rst_n,         // asynchronous reset, asserted low
    input  wire logic        rel_in,        // reset release from the previous domain of the chain
    input  wire logic [6:0]  d,             // latched comparator outputs, comparator j on d[j-1]
    output logic             rel,           // this domain's release, passed to the next domain
    output logic [23:0]      hold_code,     // eight codes, oldest in [2:0]
    output logic [55:0]      hold_raw       // eight raw decisions, oldest in [6:0]
);
    logic [6:0]  dq;                        // decisions captured on CKR's fall
    logic [2:0]  cnt;                       // 1:8 divider
    logic [20:0] sr_code;                   // the seven codes before the current one
    logic [48:0] sr_raw;
    logic [2:0]  code;

    // Number of comparators high: bubble-tolerant thermometer to binary.
    always_comb begin
        code = 3'd0;
        for (int j = 0; j < 7; j++) code = code + {2'b00, dq[j]};
    end

    always_ff @(negedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            rel <= 1'b0;
            cnt <= PRESET;
        end else begin
            rel <= rel_in;
            cnt <= rel ? cnt + 3'd1 : PRESET;
        end
    end

    always_ff @(negedge ckr) begin
        dq      <= d;
        sr_code <= {code, sr_code[20:3]};
        sr_raw  <= {dq, sr_raw[48:7]};
        if (rel && cnt == 3'd7) begin
            hold_code <= {code, sr_code};
            hold_raw  <= {dq, sr_raw};
        end
    end
endmodule
`default_nettype wire
