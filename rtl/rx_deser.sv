// rx_deser: one slice's seven decisions, captured on CKR's fall and held eight at a time for clk_w.
`default_nettype none
module rx_deser #(
    parameter logic [2:0] PRESET = 3'd0     // divider value held while this domain is in reset
) (
    input  wire logic        ckr,           // this slice's retiming clock (decisions captured on its fall)
    input  wire logic        rst_n,         // asynchronous reset, asserted low
    input  wire logic        rel_in,        // reset release from the previous domain of the chain
    input  wire logic [6:0]  d,             // latched comparator outputs, comparator j on d[j-1]
    output logic             rel,           // this domain's release, passed to the next domain
    output logic [55:0]      hold_raw       // eight raw decisions, oldest in [6:0]
);
    logic [6:0]  dq;                        // decisions captured on CKR's fall
    logic [2:0]  cnt;                       // 1:8 divider
    logic [48:0] sr_raw;                    // the seven decisions before the current one

    always_ff @(negedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            rel <= 1'b0;
            cnt <= PRESET;
        end else begin
            rel <= rel_in;
            cnt <= rel ? cnt + 3'd1 : PRESET;
        end
    end

    // The load is decoded a cycle early into four registered copies, each enabling 14 of the 56 holding
    // flops, so the enable's path is a flop and a mux (note "Flow: the holding registers' load enable").
    // Two copies hold the complement and two have a reset, so synthesis keeps four distinct flops; every
    // copy reads "no load" in reset.
    logic load_next;
    logic ld0, ld1_n, ld2, ld3_n;
    assign load_next = rel_in && (rel ? cnt == 3'd6 : PRESET == 3'd7);
    always_ff @(negedge ckr) begin
        ld0   <= load_next;
        ld1_n <= !load_next;
    end
    always_ff @(negedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            ld2   <= 1'b0;
            ld3_n <= 1'b1;
        end else begin
            ld2   <= load_next;
            ld3_n <= !load_next;
        end
    end

    // raw decisions only: no logic between two flops of this 4 GHz domain but the load's enable
    always_ff @(negedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            dq       <= 7'd0;
            sr_raw   <= 49'd0;
            hold_raw <= 56'd0;
        end else begin
            dq     <= d;
            sr_raw <= {dq, sr_raw[48:7]};
            if (ld0)    hold_raw[13:0]  <= sr_raw[13:0];
            if (!ld1_n) hold_raw[27:14] <= sr_raw[27:14];
            if (ld2)    hold_raw[41:28] <= sr_raw[41:28];
            if (!ld3_n) hold_raw[55:42] <= {dq, sr_raw[48:42]};
        end
    end
endmodule
`default_nettype wire
