// Behavioural flying adder and TDC
`timescale 1ns/1fs

module letfa_fa_tdc(in_vec, out_vec);
    input wire [82:0] in_vec;
    output wire [45:0] out_vec;

    // Model delays in ns at tt
    localparam real clock_delay = 0.15;   // selected tap to clk_core, tree and toggle flop
    localparam real select_delay = 0.8;   // own edge to settled target, select and tree
    localparam real count_delay = 0.15;   // lap counter clock to output
    localparam real decision_delay = 0.3; // ref_int to held TDC word

    localparam B = 0, A = 1, QB = 2, QA = 3;

    // Unpack inputs
    wire [31:0] tap = in_vec[31:0];
    wire ref_int = in_vec[32];
    wire run = in_vec[33];
    wire ldclk = in_vec[34];
    wire [11:0] inc [0:3];
    assign inc[B] = in_vec[46:35];
    assign inc[A] = in_vec[58:47];
    assign inc[QB] = in_vec[70:59];
    assign inc[QA] = in_vec[82:71];

    // Pack outputs
    reg [31:0] code = 0;
    reg [5:0] lap0 = 0, lap16 = 0;
    reg clk_core = 0, clkq_core = 0;
    assign out_vec = {clkq_core, clk_core, lap16, lap0, code};

    // Ring state seen through the taps
    real rise_time [0:31];
    real spacing = 0.055;
    integer last_tap = -1;
    integer lap = 0;
    reg [5:0] count0 = 0, count16 = 0;

    // Flying adder state
    reg [11:0] word [0:3];
    reg [11:0] target [0:3];
    reg gate [0:3];
    real armed_at [0:3];
    reg toggle_i = 0, toggle_q = 0;

    reg [31:0] tap_last = 0;
    reg ref_last = 0, run_last = 0, ldclk_last = 0;
    integer i, k, p, first;

    function [5:0] gray(input integer value);
        gray = value[5:0] ^ (value[5:0] >> 1);
    endfunction

    function integer gate_tap(input [11:0] value);
        gate_tap = ((value[8:4] + 28) % 32) / 4;
    endfunction

    function integer gate_lead(input [11:0] value);
        gate_lead = (value[8:4] + 32 - 4 * gate_tap(value)) % 32;
    endfunction

    function allowed(input integer path);
        case (path)
            B: allowed = !toggle_i;
            A: allowed = toggle_i;
            QB: allowed = !toggle_q;
            default: allowed = toggle_q;
        endcase
    endfunction

    initial begin
        for (i = 0; i < 4; i = i + 1) begin
            word[i] = 0;
            target[i] = 0;
            gate[i] = 0;
            armed_at[i] = 0.0;
        end
        for (i = 0; i < 32; i = i + 1)
            rise_time[i] = 0.0;
    end

    // Advance a path at its own clock
    task advance(input integer path);
        begin
            target[path] = (run ? target[path] : 12'd0) + word[path];
            word[path] = inc[path];
        end
    endtask

    // Fire a path on its selected tap
    task fire(input integer path);
        begin
            gate[path] = 0;
            armed_at[path] = $realtime + select_delay;
            advance(path);
            if (path == B || path == A) begin
                toggle_i = !toggle_i;
                clk_core <= #(clock_delay) toggle_i;
            end else begin
                toggle_q = !toggle_q;
                clkq_core <= #(clock_delay) toggle_q;
            end
        end
    endtask

    // Handle one rising tap in ring order
    task tap_rise(input integer index);
        integer position;
        begin
            if (last_tap >= 0 && index == (last_tap + 1) % 32)
                spacing = $realtime - rise_time[last_tap];
            rise_time[index] = $realtime;
            last_tap = index;

            if (index == 0) begin
                lap = lap + 1;
                count0 <= #(count_delay) gray(lap);
            end
            if (index == 16)
                count16 <= #(count_delay) count0;

            for (p = 0; p < 4; p = p + 1)
                if (gate[p] && target[p][8:4] == index) begin
                    if (allowed(p))
                        fire(p);
                    else
                        $display("letfa_fa_tdc: path %0d held by its interlock at %0.3f ns",
                            p, $realtime);
                end

            // Open gates on the lap-logic taps
            if (index % 4 == 0) begin
                position = 32 * lap + index;
                for (p = 0; p < 4; p = p + 1)
                    if (run && !gate[p] && gate_tap(target[p]) == index / 4
                            && ((position + gate_lead(target[p])) % 256) == target[p][11:4]) begin
                        if ($realtime >= armed_at[p])
                            gate[p] = 1;
                        else
                            $display("letfa_fa_tdc: path %0d select late by %0.3f ns",
                                p, armed_at[p] - $realtime);
                    end
            end
        end
    endtask

    // Decide the TDC word from the ring phase
    task sample;
        real fraction, phase, offset;
        reg [31:0] decision;
        begin
            fraction = ($realtime - rise_time[last_tap]) / spacing;
            if (fraction < 0.0)
                fraction = 0.0;
            if (fraction > 0.999)
                fraction = 0.999;
            phase = last_tap + fraction;
            for (k = 0; k < 16; k = k + 1) begin
                offset = phase - k;
                if (offset < 0.0)
                    offset = offset + 32.0;
                decision[k] = offset > 0.0 && offset < 16.0;
                decision[16 + k] = offset > 0.5 && offset < 16.5;
            end
            code <= #(decision_delay) decision;
            lap0 <= #(decision_delay) count0;
            lap16 <= #(decision_delay) count16;
        end
    endtask

    // Process input events
    // Inputs settle from unknown at time zero, which must not count as edges.
    always @(in_vec) begin
        if ($realtime < 0.001) begin
            tap_last = tap;
            ref_last = ref_int;
            run_last = run;
            ldclk_last = ldclk;
        end
        if (!run && run_last) begin
            for (p = 0; p < 4; p = p + 1)
                gate[p] = 0;
            toggle_i = 0;
            toggle_q = 0;
            clk_core <= #(clock_delay) 1'b0;
            clkq_core <= #(clock_delay) 1'b0;
        end
        if (run && !run_last)
            for (p = 0; p < 4; p = p + 1)
                armed_at[p] = $realtime;

        if (ldclk && !ldclk_last)
            for (p = 0; p < 4; p = p + 1)
                advance(p);

        // Take simultaneous rises in ring order
        if (tap & ~tap_last) begin
            first = last_tap + 1;
            for (i = 0; i < 32; i = i + 1) begin
                k = (first + i + 32) % 32;
                if (tap[k] && !tap_last[k])
                    tap_rise(k);
            end
        end

        if (ref_int && !ref_last)
            sample;

        tap_last = tap;
        ref_last = ref_int;
        run_last = run;
        ldclk_last = ldclk;
    end
endmodule

// Behavioural logic top for d_cosim
// The Icarus shim passes at most 32 bits a port, so the top keeps its buses narrow.
module letfa_behavioural(tap, ref_int, cfg_word, cfg_n, rst_n, start, clk_core, clkq_core, pd);
    input wire [31:0] tap;
    input wire ref_int;
    input wire [10:0] cfg_word;
    input wire [8:0] cfg_n;
    input wire rst_n;
    input wire start;
    output wire clk_core;
    output wire clkq_core;
    output wire pd;

    wire [31:0] code;
    wire [5:0] lap0, lap16;
    wire [11:0] inc_b, inc_a, inc_qb, inc_qa;
    wire run, ldclk;

    letfa_fa_tdc fa_tdc(
        .in_vec({inc_qa, inc_qb, inc_a, inc_b, ldclk, run, ref_int, tap}),
        .out_vec({clkq_core, clk_core, lap16, lap0, code}));

    letfa_ctrl ctrl(
        .ref_int(ref_int), .clk_core(clk_core), .rst_n(rst_n), .start(start),
        .preset_lock(1'b0), .cfg_word(cfg_word), .cfg_n(cfg_n), .code(code), .lap0(lap0),
        .lap16(lap16),
        .inc_b(inc_b), .inc_a(inc_a), .inc_qb(inc_qb), .inc_qa(inc_qa),
        .run(run), .ldclk(ldclk), .pd(pd), .enhanced_on());
endmodule
