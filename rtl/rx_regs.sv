// rx_regs: the APB3 register block on PCLK; the map is the table in rtl/README.md.
`default_nettype none
module rx_regs #(
    parameter int SW = 176                  // width of the clk_w status bundle
) (
    input  wire logic          pclk,
    input  wire logic          presetn,
    input  wire logic          psel,
    input  wire logic          penable,
    input  wire logic          pwrite,
    input  wire logic [7:0]    paddr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  wire logic [31:0]   pwdata,      // bits 31:24 are in no writable field
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0]        prdata,
    output logic               pready,
    output logic               pslverr,
    // clk_w status
    input  wire logic          clk_w,
    input  wire logic          rst_w_n,
    input  wire logic [SW-1:0] st_w,        // see the bundle's layout in rx_logic
    // PCLK-domain status of the sequencer's time-outs
    input  wire logic          to_err,
    input  wire logic [3:0]    to_cause,
    // configuration (PCLK domain)
    output logic               start,
    output logic               fe_quiet,
    output logic               rxpol,       // receive polarity: invert the decisions before DFE and checker
    output logic [1:0]         eq,
    output logic [1:0]         g,
    output logic [1:0]         ls,
    output logic [15:0]        settle,
    output logic [119:0]       timeout,
    output logic [1:0]         sel_slice,
    output logic [2:0]         sel_comp,
    output logic [5:0]         sel_code
);
    localparam logic [7:0] A_ID = 8'h00, A_CTRL = 8'h04, A_STATUS = 8'h08, A_SETTLE = 8'h0C,
                           A_TO0 = 8'h10, A_TO4 = 8'h20, A_ERRCNT = 8'h24, A_RELOCK = 8'h28,
                           A_DFE = 8'h2C, A_TRIM = 8'h30, A_IOS = 8'h34, A_SEL = 8'h38, A_EYE = 8'h3C,
                           A_OS = 8'h40, A_CENTRE = 8'h44, A_SCAN = 8'h48;
    localparam logic [31:0] ID_VALUE = 32'hBAD5_0100;
    // time-out defaults, PCLK cycles: at most ten times each state's training time at 100 MHz (rtl/README.md)
    localparam logic [23:0] TO_BIAS_DEF = 24'd400, TO_OCAL_DEF = 24'd1000, TO_EYE_DEF = 24'd12000,
                            TO_DFE_DEF = 24'd4000, TO_CHECK_DEF = 24'd500;

    // ---- status handshake ----
    logic          req, ack;
    logic [1:0]    req_s, ack_s;
    logic [SW-1:0] shadow, st_p;
    always_ff @(posedge clk_w or negedge rst_w_n) begin
        if (!rst_w_n) begin
            req_s <= 2'b00; ack <= 1'b0; shadow <= '0;
        end else begin
            req_s <= {req_s[0], req};
            if (req_s[1] != ack) begin
                shadow <= st_w;
                ack    <= req_s[1];
            end
        end
    end
    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            ack_s <= 2'b00; req <= 1'b0; st_p <= '0;
        end else begin
            ack_s <= {ack_s[0], ack};
            if (ack_s[1] == req) begin
                st_p <= shadow;
                req  <= ~req;
            end
        end
    end

    // bundle fields (layout in rx_logic)
    logic [2:0]  s_state;  logic [3:0] s_cause; logic s_cal, s_data_ok, s_locked; logic [1:0] s_fail;
    logic [31:0] s_err;    logic [15:0] s_relock; logic [11:0] s_h1, s_level;
    logic [23:0] s_trim;   logic [19:0] s_ios; logic [23:0] s_centre; logic [7:0] s_eye; logic [5:0] s_os;
    logic [9:0]  s_scan;
    assign {s_scan, s_os, s_eye, s_centre, s_ios, s_trim, s_level, s_h1, s_relock, s_err, s_fail, s_locked,
            s_data_ok, s_cal, s_cause, s_state} = st_p;

    logic [2:0] state_v;
    logic [3:0] cause_v;
    assign state_v = to_err ? 3'd7 : s_state;
    assign cause_v = to_err ? to_cause : s_cause;

    // ---- decode ----
    logic        mapped;
    logic [31:0] rd;
    always_comb begin
        mapped = (paddr[1:0] == 2'b00) && (paddr <= A_SCAN);
        rd = 32'd0;
        case (paddr)
            A_ID:     rd = ID_VALUE;
            A_CTRL:   rd = {23'd0, rxpol, ls, g, eq, fe_quiet, start};
            A_STATUS: rd = {18'd0, s_fail, (state_v == 3'd6), s_locked, s_data_ok, s_cal, cause_v,
                            (state_v == 3'd7), state_v};
            A_SETTLE: rd = {16'd0, settle};
            A_TO0:    rd = {8'd0, timeout[23:0]};
            8'h14:    rd = {8'd0, timeout[47:24]};
            8'h18:    rd = {8'd0, timeout[71:48]};
            8'h1C:    rd = {8'd0, timeout[95:72]};
            A_TO4:    rd = {8'd0, timeout[119:96]};
            A_ERRCNT: rd = s_err;
            A_RELOCK: rd = {16'd0, s_relock};
            A_DFE:    rd = {4'd0, s_level, 4'd0, s_h1};
            A_TRIM:   rd = {2'd0, s_trim[23:18], 2'd0, s_trim[17:12], 2'd0, s_trim[11:6], 2'd0, s_trim[5:0]};
            A_IOS:    rd = {3'd0, s_ios[19:15], 3'd0, s_ios[14:10], 3'd0, s_ios[9:5], 3'd0, s_ios[4:0]};
            A_SEL:    rd = {18'd0, sel_code, 1'b0, sel_comp, 2'd0, sel_slice};
            A_EYE:    rd = {22'd0, s_eye[7:6], 1'b0, s_eye[5:3], 1'b0, s_eye[2:0]};
            A_OS:     rd = {26'd0, s_os};
            A_CENTRE: rd = {2'd0, s_centre[23:18], 2'd0, s_centre[17:12], 2'd0, s_centre[11:6], 2'd0,
                            s_centre[5:0]};
            A_SCAN:   rd = {22'd0, s_scan};
            default:  rd = 32'd0;
        endcase
    end

    assign pready  = 1'b1;
    assign pslverr = psel && penable && !mapped;
    assign prdata  = (psel && !pwrite && mapped) ? rd : 32'd0;

    // ---- writes ----
    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            start <= 1'b0; fe_quiet <= 1'b0; eq <= 2'd3; g <= 2'd2; ls <= 2'd2; rxpol <= 1'b0;
            settle <= 16'd256;
            timeout <= {TO_CHECK_DEF, TO_DFE_DEF, TO_EYE_DEF, TO_OCAL_DEF, TO_BIAS_DEF};
            sel_slice <= 2'd0; sel_comp <= 3'd1; sel_code <= 6'd0;
        end else if (psel && penable && pwrite && mapped) begin
            // (FE_QUIET is cleared below once the calibration has released CAL)
            case (paddr)
                A_CTRL:   {rxpol, ls, g, eq, fe_quiet, start} <= pwdata[8:0];
                A_SETTLE: settle <= pwdata[15:0];
                A_TO0:    timeout[23:0]   <= pwdata[23:0];
                8'h14:    timeout[47:24]  <= pwdata[23:0];
                8'h18:    timeout[71:48]  <= pwdata[23:0];
                8'h1C:    timeout[95:72]  <= pwdata[23:0];
                A_TO4:    timeout[119:96] <= pwdata[23:0];
                A_SEL:    begin sel_slice <= pwdata[1:0]; sel_comp <= pwdata[6:4]; sel_code <= pwdata[13:8]; end
                default:  ;                 // read-only registers: a write changes nothing
            endcase
        end else if (s_data_ok) begin
            fe_quiet <= 1'b0;               // S1: one confirmation a calibration; the far end may now send
        end
    end
endmodule
`default_nettype wire
