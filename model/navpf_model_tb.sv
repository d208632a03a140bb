// Testbench of the NAVPF model: clk16, en and the sequencer as in the whole circuit, tones in, the output record out.
`timescale 1ns / 1fs
module navpf_model_tb;
    localparam real PERIOD_NS = 62.5;            // clk16
    localparam real CLOCK_DELAY_NS = 20.5;       // clk16 crosses half swing at 20.5 ns + n x 62.5 ns
    localparam real STEP_NS = PERIOD_NS / 64;    // the model's step, and the record's
    localparam real INPUT_NS = STEP_NS / 4;
    localparam real LEAD_NS = 0.001;             // input set just ahead of the model's step
    localparam real WRITE_NS = 0.01;             // record read just after it
    localparam real COMMON = 0.5;
    localparam real TWO_PI = 6.283185307179586;
    localparam int  TONES = 5;

    logic       clk16, en;
    logic       gclk, bias_en, cmfb_en, phase_en, assist, ready;
    logic [5:0] wtc, wto;
    logic [4:0] bwt;
    real        vinp, vinn, vout;

    real   freq [0:TONES-1];
    real   amp [0:TONES-1];
    real   delay [0:TONES-1];
    real   t_en, stop;
    string out_path;
    bit    set_up;

    navpf_seq seq (
        .clk16(clk16), .en(en), .gclk(gclk), .bias_en(bias_en), .cmfb_en(cmfb_en),
        .phase_en(phase_en), .assist(assist), .ready(ready)
    );

    navpf_model dut (
        .vinp(vinp), .vinn(vinn), .gclk(gclk), .phase_en(phase_en), .assist(assist), .bias_en(bias_en),
        .cmfb_en(cmfb_en), .wtc(wtc), .wto(wto), .bwt(bwt), .vout(vout)
    );

    // Tones as ngspice SIN sources: zero before the delay, then amp sin(2 pi f (t - delay)).
    function automatic real differential(input real t);
        real sum;
        sum = 0.0;
        for (int k = 0; k < TONES; k++)
            if (amp[k] != 0.0 && t >= delay[k]) sum += amp[k] * $sin(TWO_PI * freq[k] * (t - delay[k]));
        return sum;
    endfunction

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "navpf_model_tb: no +%s=", name);
        return value;
    endfunction

    function automatic real optional(input string name, input real default_value);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) value = default_value;
        return value;
    endfunction

    function automatic int code(input string name, input int top);
        int value;
        if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "navpf_model_tb: no +%s=", name);
        if (value < 0 || value > top) $fatal(1, "navpf_model_tb: %s = %0d is outside 0..%0d", name, value, top);
        return value;
    endfunction

    // SET-UP
    initial begin
        wtc = code("wtc", 63);
        wto = code("wto", 63);
        bwt = code("bwt", 31);
        t_en = required("t_en");
        stop = required("stop");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "navpf_model_tb: no +out=");
        if (!(t_en >= 1e-9 && stop > t_en)) $fatal(1, "navpf_model_tb: t_en must be at least 1 ns and stop after it");
        for (int k = 0; k < TONES; k++) begin
            freq[k] = optional($sformatf("f%0d", k + 1), 1e6);
            amp[k] = optional($sformatf("a%0d", k + 1), 0.0);
            delay[k] = optional($sformatf("d%0d", k + 1), 0.0);
            if (!(freq[k] > 0.0 && delay[k] >= 0.0)) $fatal(1, "navpf_model_tb: tone %0d needs f > 0 and d >= 0", k + 1);
        end
        vinp = COMMON;
        vinn = COMMON;
        set_up = 1;
    end

    // CLOCK AND ENABLE
    // en starts unknown and falls after 0.5 ns, so the sequencer's reset edge fires.
    initial begin
        clk16 = 1'b0;
        #(CLOCK_DELAY_NS);
        forever begin
            clk16 = 1'b1;
            #(PERIOD_NS / 2);
            clk16 = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    initial begin
        en = 1'bx;
        #0.5 en = 1'b0;
        wait (set_up);
        #(t_en * 1e9 - $realtime) en = 1'b1;
    end

    // INPUT
    initial begin : input_drive
        longint count;
        real value;
        wait (set_up);
        count = 0;
        forever begin
            value = differential(count * INPUT_NS * 1e-9);
            vinp = COMMON + 0.5 * value;
            vinn = COMMON - 0.5 * value;
            count++;
            #(count * INPUT_NS - LEAD_NS - $realtime);
        end
    end

    // RECORD
    initial begin : record
        integer fd;
        longint count;
        real t;
        wait (set_up);
        fd = $fopen(out_path, "w");
        if (fd == 0) $fatal(1, "navpf_model_tb: cannot write %s", out_path);
        count = 0;
        t = 0.0;
        while (t <= stop * (1 + 1e-12)) begin
            #(count * STEP_NS + WRITE_NS - $realtime);
            $fdisplay(fd, "%.12e %.9e %.9e %0d", t, differential(t), vout, ready === 1'b1);
            count++;
            t = count * STEP_NS * 1e-9;
        end
        t = (count - 1) * STEP_NS * 1e-9;
        if (t < stop * (1 - 1e-12)) begin
            #(stop * 1e9 + WRITE_NS - $realtime);
            $fdisplay(fd, "%.12e %.9e %.9e %0d", stop, differential(stop), vout, ready === 1'b1);
        end
        $fclose(fd);
        $finish;
    end
endmodule
