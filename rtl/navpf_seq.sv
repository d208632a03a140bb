// NAVPF wake-up sequencer: gates clk16 with en and raises the enables in order, counted in gclk cycles.
module navpf_seq #(
    parameter int unsigned CMFB_AT    = 24,   // 1.5 us of bias settling: the lines settle in 1.07 us at ss_cold (bias block deck)
    parameter int unsigned PHASE_AT   = 32,   // 0.5 us more for the common-mode loop (unity gain near 19 MHz)
    parameter int unsigned ASSIST_LEN = 48,   // 3 us of assist through 3.5 units of Rin: ends near the settled amplitude at ss_cold
    parameter int unsigned READY_AT   = 232   // about 14.6 us after en at every corner, inside the 25 us wake-up
) (
    input  logic clk16,     // bench clock, 16 MHz
    input  logic en,        // enable, asynchronous, active high
    output logic gclk,      // gated clock to the phase generator
    output logic bias_en,   // bias mirrors on
    output logic cmfb_en,   // common-mode feedback on
    output logic phase_en,  // phase generator runs
    output logic assist,    // input resistors bypassed (settle assist)
    output logic ready      // output settled
);
    localparam int unsigned ASSIST_END = PHASE_AT + ASSIST_LEN;
    localparam int unsigned W = $clog2(READY_AT + 1);

    // Clock gate at the pin. A static NAND2 with en as its controlling input keeps everything behind the pin
    // still in power-down; a latch clock gate would toggle with clk16.
    logic gclk_n;
    sky130_fd_sc_hd__nand2_1 u_clk_gate (.A(en), .B(clk16), .Y(gclk_n));
    sky130_fd_sc_hd__clkinv_2 u_clk_drv (.A(gclk_n), .Y(gclk));

    // Reset release through two flops; assertion is asynchronous.
    logic sync1, run;
    always_ff @(posedge gclk or negedge en) begin
        if (!en) begin
            sync1 <= 1'b0;
            run   <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            run   <= sync1;
        end
    end

    // Counter, saturating at READY_AT. The compare is "less than", so an upset that lifts the count past
    // READY_AT stops it there instead of letting it wrap and restart the sequence.
    logic [W-1:0] count;
    always_ff @(posedge gclk or negedge en) begin
        if (!en) count <= '0;
        else if (run && !ready && count < W'(READY_AT)) count <= count + 1'b1;
    end

    // Outputs, each straight from a flop and held once ready. phase_en moves on a rising gclk edge; the
    // phase generator releases its ring on the falling edge, half a period away from the ring's own edges.
    always_ff @(posedge gclk or negedge en) begin
        if (!en) begin
            bias_en    <= 1'b0;
            cmfb_en    <= 1'b0;
            phase_en   <= 1'b0;
            assist     <= 1'b0;
            ready      <= 1'b0;
        end else if (!ready) begin
            bias_en    <= run;
            cmfb_en    <= run && count >= W'(CMFB_AT);
            phase_en   <= run && count >= W'(PHASE_AT);
            assist     <= run && count >= W'(PHASE_AT) && count < W'(ASSIST_END);
            ready      <= run && count >= W'(READY_AT);
        end
    end
endmodule
