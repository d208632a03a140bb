// Top of the NAVPF sequencer for ngspice's d_cosim: its inputs, then its outputs, in a fixed order.
`timescale 1ns / 1ps
module navpf_seq_cosim (
    input  wire clk16,
    input  wire en,
    output wire gclk,
    output wire bias_en,
    output wire cmfb_en,
    output wire phase_en,
    output wire assist,
    output wire ready
);
    navpf_seq u_seq (
        .clk16(clk16), .en(en), .gclk(gclk), .bias_en(bias_en), .cmfb_en(cmfb_en),
        .phase_en(phase_en), .assist(assist), .ready(ready)
    );
endmodule
