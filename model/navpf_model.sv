// Real-number model of NAVPF: the bank's paths, the held taps and the summing amplifier, per side, in volts.
`timescale 1ns / 1fs
module navpf_model #(
    parameter string PARAMS = ""      // parameter file; the plusarg +params=FILE takes precedence
) (
    input  real        vinp,          // pin voltages about the 0.5 V input common mode
    input  real        vinn,
    input  logic       gclk,
    input  logic       phase_en,
    input  logic       assist,
    input  logic       bias_en,
    input  logic       cmfb_en,
    input  logic [5:0] wtc,
    input  logic [5:0] wto,
    input  logic [4:0] bwt,
    output real        vout           // differential output
);
    localparam real PHASE = 62.5e-9;  // one gclk period
    localparam int  STEPS = 64;       // integration steps a phase
    localparam real STEP_NS = PHASE / STEPS * 1e9;
    localparam real TWO_PI = 6.283185307179586;
    localparam real COMMON = 0.5;

    // PARAMETERS
    real r_source, ron, r_assist;
    real rin [0:31];
    real c_p [0:7];
    real c_n [0:7];
    real ct [0:2];
    real gm_plus [0:63];
    real gm_zero [0:63];
    real gm_minus, zt, f_pole, t_rise, t_gap, gap_w;

    // STATE
    real v_p [0:7];                   // path capacitors
    real v_n [0:7];
    real tap_p [0:2];                 // tap nodes: Gm+, Gm0, Gm-
    real tap_n [0:2];
    real v_out;
    real t_last, in_p_last, in_n_last;
    int  line;                        // the phase line that is high, -1 for none
    int  last_line;                   // the line that rose last since the release, -1 for none
    int  pending;                     // the line due to rise after this edge, -1 for none
    int  edge_id;
    bit  released;                    // phase_en as sampled at gclk's falling edge
    bit  loaded;

    // PARAMETER FILE
    integer fd;

    function automatic void fail(input string message);
        $fatal(1, "navpf_model: %s", message);
    endfunction

    function automatic real read_value(input string name);
        string found;
        real value;
        integer count;
        count = $fscanf(fd, "%s %f", found, value);
        if (count <= 0) fail($sformatf("the parameter file ends before %s", name));
        if (found != name) fail($sformatf("expected %s in the parameter file, found %s", name, found));
        if (count != 2) fail($sformatf("%s has no number", name));
        if (value != value || value > 1e300 || value < -1e300) fail($sformatf("%s is not finite", name));
        return value;
    endfunction

    function automatic real positive(input string name);
        real value;
        value = read_value(name);
        if (!(value > 0)) fail($sformatf("%s must be positive", name));
        return value;
    endfunction

    function automatic real not_negative(input string name);
        real value;
        value = read_value(name);
        if (value < 0) fail($sformatf("%s must not be negative", name));
        return value;
    endfunction

    task automatic load(input string path);
        string extra;
        fd = $fopen(path, "r");
        if (fd == 0) fail($sformatf("cannot open the parameter file %s", path));
        r_source = not_negative("r_source");
        ron = not_negative("ron");
        r_assist = not_negative("r_assist");
        for (int k = 0; k < 32; k++) rin[k] = not_negative($sformatf("rin_%0d", k));
        for (int k = 0; k < 8; k++) c_p[k] = positive($sformatf("c_p%0d", k));
        for (int k = 0; k < 8; k++) c_n[k] = positive($sformatf("c_n%0d", k));
        for (int j = 0; j < 3; j++) ct[j] = not_negative($sformatf("ct_%0d", j));
        for (int k = 0; k < 64; k++) gm_plus[k] = read_value($sformatf("gm_plus_%0d", k));
        for (int k = 0; k < 64; k++) gm_zero[k] = read_value($sformatf("gm_zero_%0d", k));
        gm_minus = read_value("gm_minus");
        zt = read_value("zt");
        f_pole = positive("f_pole");
        t_rise = positive("t_rise");
        t_gap = not_negative("t_gap");
        gap_w = positive("gap_w");
        if ($fscanf(fd, "%s", extra) == 1) fail($sformatf("the parameter file goes on after gap_w with %s", extra));
        $fclose(fd);
        if (!(t_gap + gap_w < t_rise && t_rise < PHASE))
            fail("the tap reset must end before the next line rises, within the phase");
        if (r_source + ron + r_assist == 0) fail("the assisted input has no resistance");
    endtask

    // EQUATIONS
    function automatic real series_r();
        if ($isunknown(bwt) || $isunknown(assist)) fail("bwt or assist is unknown while a path charges");
        return r_source + ron + (assist === 1'b1 ? r_assist : rin[bwt]);
    endfunction

    // RC charged from an input linear from u0 to u1 over h: exact
    function automatic real charge(input real v, input real u0, input real u1, input real h, input real tau);
        real slope, decay;
        slope = (u1 - u0) / h;
        decay = $exp(-h / tau);
        return u1 - slope * tau + (v - u0 + slope * tau) * decay;
    endfunction

    function automatic real tap_current();
        if ($isunknown(wtc) || $isunknown(wto)) fail("wtc or wto is unknown while the output runs");
        return gm_plus[wto] * (tap_p[0] - tap_n[0]) + gm_zero[wtc] * (tap_p[1] - tap_n[1])
             + gm_minus * (tap_p[2] - tap_n[2]);
    endfunction

    task automatic equalise();
        real mean;
        for (int k = 0; k < 8; k++) begin
            mean = (c_p[k] * v_p[k] + c_n[k] * v_n[k]) / (c_p[k] + c_n[k]);
            v_p[k] = mean;
            v_n[k] = mean;
        end
    endtask

    // Bring the state up to now. Between two calls the taps and the line stay put, so the summing current is
    // constant and the charging path sees the input as a ramp.
    task automatic advance();
        real now, h, r, target;
        now = $realtime * 1e-9;
        h = now - t_last;
        if (h > 0) begin
            if (line >= 0) begin
                r = series_r();
                v_p[line] = charge(v_p[line], in_p_last, vinp, h, r * c_p[line]);
                v_n[line] = charge(v_n[line], in_n_last, vinn, h, r * c_n[line]);
            end
            if (bias_en === 1'b1 && cmfb_en === 1'b1) begin
                target = zt * tap_current();
                v_out = target + (v_out - target) * $exp(-TWO_PI * f_pole * h);
            end else
                v_out = 0.0;
        end
        if (phase_en !== 1'b1) equalise();
        t_last = now;
        in_p_last = vinp;
        in_n_last = vinn;
        vout = v_out;
    endtask

    // Tap j reads path k-1-j when line k rises: tap node and path share their charge on each side.
    task automatic read_taps(input int k);
        int path;
        for (int j = 0; j < 3; j++) begin
            path = (k + 7 - j) % 8;
            tap_p[j] = (c_p[path] * v_p[path] + ct[j] * tap_p[j]) / (c_p[path] + ct[j]);
            tap_n[j] = (c_n[path] * v_n[path] + ct[j] * tap_n[j]) / (c_n[path] + ct[j]);
            v_p[path] = tap_p[j];
            v_n[path] = tap_n[j];
        end
    endtask

    task automatic reset_taps();
        real mean;
        for (int j = 0; j < 3; j++) begin
            mean = 0.5 * (tap_p[j] + tap_n[j]);
            tap_p[j] = mean;
            tap_n[j] = mean;
        end
    endtask

    // START
    initial begin
        string path;
        path = PARAMS;
        void'($value$plusargs("params=%s", path));
        if (path == "") fail("no parameter file (parameter PARAMS or +params=FILE)");
        load(path);
        for (int k = 0; k < 8; k++) begin
            v_p[k] = COMMON;
            v_n[k] = COMMON;
        end
        for (int j = 0; j < 3; j++) begin
            tap_p[j] = COMMON;
            tap_n[j] = COMMON;
        end
        v_out = 0.0;
        vout = 0.0;
        t_last = 0.0;
        in_p_last = vinp;
        in_n_last = vinn;
        line = -1;
        last_line = -1;
        pending = -1;
        edge_id = 0;
        released = 0;
        loaded = 1;
    end

    // INTEGRATION STEPS
    initial begin : steps
        longint count;
        wait (loaded);
        count = 0;
        forever begin
            count++;
            #(count * STEP_NS - $realtime);
            advance();
        end
    end

    // RING
    // At each rising gclk edge the high line falls at once, the tap reset starts at t_gap and the next line rises
    // at t_rise. Nothing moves a tap during its reset, so gap_w enters only the timing check. A later edge or
    // phase_en low cancels a rise still due.
    always @(negedge gclk) released = (phase_en === 1'b1);

    always @(posedge gclk) if (loaded) begin
        advance();
        line = -1;
        edge_id++;
        pending = released ? (last_line < 0 ? 0 : (last_line + 1) % 8) : -1;
        fork
            tap_reset_after();
            rise_after(edge_id);
        join_none
    end

    task automatic tap_reset_after();
        #(t_gap * 1e9);
        advance();
        reset_taps();
    endtask

    task automatic rise_after(input int id);
        #(t_rise * 1e9);
        if (id == edge_id && pending >= 0) begin
            advance();
            line = pending;
            last_line = pending;
            pending = -1;
            read_taps(line);
        end
    endtask

    // phase_en low clears the ring and equalises every path at once
    always @(negedge phase_en) if (loaded) begin
        advance();
        line = -1;
        last_line = -1;
        pending = -1;
        released = 0;
        equalise();
    end

    // CONTROLS
    // The state is brought up to each change, so a new resistance, code or enable applies from its own time.
    always @(assist or bias_en or cmfb_en or wtc or wto or bwt or posedge phase_en) if (loaded) advance();
endmodule
