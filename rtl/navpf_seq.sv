// NAVPF wake-up sequencer.
//
// en is asynchronous. en low resets every flop at once and stops clk16 at a static NAND2 whose controlling
// input is en (design review R3: nothing behind the pin toggles in power-down). en high opens the gate; the
// reset is released through a two-flop synchroniser, and then, counted in gclk cycles (16 MHz, 62.5 ns):
//   bias_en   at once after the synchroniser (bias mirrors settle in about 1 us),
//   cmfb_en   CMFB_AT cycles later (common-mode loop of the summing amplifier),
//   phase_en  and assist PHASE_AT cycles after the synchroniser (phases run, input resistors bypassed),
//   assist    ends ASSIST_LEN cycles after it began (settle assist, R11),
//   ready     READY_AT cycles after the synchroniser.
// phase_en moves on a rising edge of gclk like every other output; the phase generator releases its ring's
// clear through a flop on the falling edge, half a period away from the ring's own edges (navpf_phasegen).
// Every output comes straight from a flop, so none glitches.
module navpf_seq #(
    parameter int unsigned CMFB_AT    = 16,   // 1 us of bias settling: the bias lines settle in 0.56 us (bias block deck)
    parameter int unsigned PHASE_AT   = 24,   // 0.5 us more for the common-mode loop (unity gain near 19 MHz)
    parameter int unsigned ASSIST_LEN = 72,   // 4.5 us of assist: the bank charges through about 40% of Rin
    parameter int unsigned READY_AT   = 224   // 14 us: above the settling (about 10 us at tt), below 25 us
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

    // Clock gate at the pin: a static NAND2 with en as its controlling input, then a clock inverter.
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

    // One counter, saturating at READY_AT.
    logic [W-1:0] count;
    always_ff @(posedge gclk or negedge en) begin
        if (!en) count <= '0;
        else if (run && count != W'(READY_AT)) count <= count + 1'b1;
    end

    always_ff @(posedge gclk or negedge en) begin
        if (!en) begin
            bias_en    <= 1'b0;
            cmfb_en    <= 1'b0;
            phase_en   <= 1'b0;
            assist     <= 1'b0;
            ready      <= 1'b0;
        end else begin
            bias_en    <= run;
            cmfb_en    <= run && count >= W'(CMFB_AT);
            phase_en   <= run && count >= W'(PHASE_AT);
            assist     <= run && count >= W'(PHASE_AT) && count < W'(ASSIST_END);
            ready      <= run && count >= W'(READY_AT);
        end
    end
endmodule
