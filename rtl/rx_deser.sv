// rx_deser: one slice's seven decisions, captured on CKR's fall and held eight at a time for clk_w.
`default_nettype none
module rx_deser #(
    parameter logic [2:0] PRESET = 3'd0     // divider value held while this domain is in reset
) (
    input  wire logic        ckr,           // this slice's retiming clock (decisions captured on its fall)
    input  wire logic        rel_in,        // the reset's release from CKW (rx_logic)
    input  wire logic [6:0]  d,             // latched comparator outputs, comparator j on d[j-1]
    output logic [55:0]      hold_raw       // eight raw decisions, oldest in [6:0]
);
    logic [6:0]  dq;                        // decisions captured on CKR's fall
    logic [3:0]  jc;                        // 1:8 divider, a Johnson counter: state k of 8
    localparam logic [3:0] JPRE = PRESET == 3'd0 ? 4'b0000 : PRESET == 3'd1 ? 4'b0001 : PRESET == 3'd2 ? 4'b0011 :
                                  PRESET == 3'd3 ? 4'b0111 : PRESET == 3'd4 ? 4'b1111 : PRESET == 3'd5 ? 4'b1110 :
                                  PRESET == 3'd6 ? 4'b1100 : 4'b1000;
    logic [48:0] sr_raw;                    // the seven decisions before the current one

    // The release's flop has no reset: rx_logic's rel_w and rel_wf fall with rst_n and this flop follows on
    // the next fall, as the clocks run through the reset. The platform's only reset flop takes the rising
    // edge, and as a falling-edge flop it sat behind a clock inverter whose branch the tree builder balanced
    // with delay buffers (note "Flow: the clock trees of the CKR domains after CTS"); so every flop of a CKR
    // domain is a plain falling-edge flop. The divider and the load's decode hold the preset on every edge
    // while `rel_q` is low.
    // `rel` drives only `rel_q`, so the placement can put it beside CKW's flops and keep the hop from CKW
    // (158.7-223.2 ps) short; the divider works from `rel_q`, a period later (note "Flow: the release from
    // CKW into each CKR domain").
    logic        rel;                       // the release, taken from CKW on this clock's fall
    logic        rel_q;                     // the same, a period later
    always_ff @(negedge ckr) begin
        rel   <= rel_in;
        rel_q <= rel;
        jc    <= rel_q ? {jc[2:0], !jc[3]} : JPRE;  // 0000 0001 0011 0111 1111 1110 1100 1000
    end

    // The load is decoded early into eight registered copies, one a decision's seven holding flops, so the
    // enable's path is a flop and a mux (note "Flow: the holding registers' load enable"). Synthesis merges
    // flops of equal input, so copies 2m and 2m+1 are the load and its complement decoded m cycles earlier
    // and passed down m flops: the same load at every edge once released (the release only rises, the
    // presets are 0 to 2), a different cell for each copy.
    logic [7:0] ld;                         // copy g enables decision g: even g the load, odd g its complement
    logic [1:0] p1;                         // m = 1: one flop
    logic [3:0] p2;                         // m = 2: two flops
    logic [5:0] p3;                         // m = 3: three flops
    logic [3:0] early;                      // the load decoded m cycles before its edge
    // states 3, 4, 5, 6 of the divider, each from two neighbouring bits of the Johnson counter; from the
    // divider alone, as while `rel_q` is low it holds its preset (0 to 2), which none of them decodes
    assign early = {jc[2] && !jc[3], jc[3] && jc[0], jc[1] && !jc[0], jc[2] && !jc[1]};
    always_ff @(negedge ckr) begin
        ld[1:0] <= {!early[0], early[0]};
        p1      <= {!early[1], early[1]};
        ld[3:2] <= p1;
        p2      <= {p2[1:0], !early[2], early[2]};
        ld[5:4] <= p2[3:2];
        p3      <= {p3[3:0], !early[3], early[3]};
        ld[7:6] <= p3[5:4];
    end

    // Raw decisions only: no logic between two flops of this 4 GHz domain but the load's enable. No reset:
    // clk_w reads the holding flops only after every slice has loaded them (its own reset ends later), and
    // a reset flop of the platform comes only at x1.
    logic [55:0] raw8;                      // the eight decisions a load takes
    assign raw8 = {dq, sr_raw};
    always_ff @(negedge ckr) begin
        dq     <= d;
        sr_raw <= {dq, sr_raw[48:7]};
        for (int g = 0; g < 8; g++)
            if (ld[g] ^ (g % 2 == 1)) hold_raw[7 * g +: 7] <= raw8[7 * g +: 7];
    end
endmodule
`default_nettype wire
