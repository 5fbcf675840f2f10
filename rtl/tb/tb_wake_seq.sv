// Self-checking bench of the wake-up sequencer, run on its RTL (rtl/wake_seq.sv) and on the flow's
// gate netlist (the one the whole-circuit benches simulate), with the behavioural model of
// the analog part it drives (rtl/tb/analog_model.sv). CLK runs at 4 MHz; PD pulses fall and rise
// at every phase of CLK, and include pulses shorter than a period, high and low. Rules checked:
//   R1 PD rising sets rst and clears READY at once (within 1 ps, with no clock edge);
//   R2 rst falls on the 4th rising CLK edge after PD falls, and on no other;
//   R3 READY rises on the next rising edge (the 5th), at the end of the first integrate phase:
//      by then exactly one p1 and one p2 have started since rst fell, and p1 first;
//   R4 no integrator phase (p1, p1d, p2, p2d) starts while rst is high or the ties are closed,
//      and a phase in progress when PD rises ends within 10 ns while PD stays high (a PD pulse
//      shorter than the clock generator's delay cells lets that phase end whole, as in clkgen);
//   R5 READY is low while PD is high;
//   R6 rst and READY change only at a rising CLK edge or at PD's rise, and every integrator phase
//      while PD is low is whole (no runt at the release of rst).
// Edges are counted from a fixed clock (first rising edge at T/2, then every T). A PD fall at the
// very instant of a rising edge is inside the first flop's recovery window: that edge may count or
// not, and both readings are accepted (the READY check still wants READY one edge after rst).
// Prints "checks = N" and "failures = N"; each failure is printed with its time.
`timescale 1ns/1ps
module tb_wake_seq;
    localparam real T = 250.0;            // CLK period, ns (4 MHz)
    localparam longint TPS = 250_000;     // the same in ps
    localparam real T_SETTLE = 0.003;     // checks 3 ps after an event (PD moves on a 10 ps grid
                                          // near the edges: never at a check's instant)
    localparam real MIN_PHASE = T / 2 - 10.0;  // shortest whole phase (model: ~120 ns)

    logic clk = 1'b0;
    logic pd;                             // unknown until the bench sets it, as at power-up
    wire  rst, ready;
    wire  p1, p1d, p2, p2d, c1, c2, tie;

    wake_seq dut (.clk(clk), .pd(pd), .rst(rst), .ready(ready));
    analog_model ana (.clk(clk), .pd(pd), .rst(rst), .p1(p1), .p1d(p1d), .p2(p2), .p2d(p2d),
                      .c1(c1), .c2(c2), .tie(tie));

    // CLK: rising edges at T/2 + k T
    always begin
        #(T / 2) clk = 1'b1;
        #(T / 2) clk = 1'b0;
    end

    // ---- bookkeeping ----
    int failures = 0;
    int checks = 0;
    longint t_pd_fall = 0;      // ps
    longint t_pd_rise = 0;      // ps
    longint t_rst_fall = -1;    // ps
    int p1_since_rst = 0, p2_since_rst = 0;
    int ready_rises = 0;

    function automatic longint now_ps();
        return longint'($realtime * 1000.0);  // the cast rounds
    endfunction

    // rising CLK edges at times <= t (ps)
    function automatic longint edges_to(longint t);
        return (t < TPS / 2) ? 0 : (t - TPS / 2) / TPS + 1;
    endfunction

    function automatic bit is_edge(longint t);
        return t >= TPS / 2 && (t - TPS / 2) % TPS == 0;
    endfunction

    task automatic fail(string what);
        failures++;
        if (failures <= 30) $display("FAIL at %0.3f ns: %s (pd=%b rst=%b ready=%b)",
                                     $realtime, what, pd, rst, ready);
    endtask

    // R1, R2, R3, R5: the outputs against the edges counted since PD fell
    task automatic check_outputs(string where);
        longint now, n_lo, n_hi;
        bit ok_lo, ok_hi;
        checks++;
        if (pd === 1'b1) begin
            if (rst !== 1'b1 || ready !== 1'b0) fail({where, ": PD high, rst not 1 or READY not 0"});
            return;
        end
        now = now_ps();
        n_lo = edges_to(now) - edges_to(t_pd_fall);      // edges strictly after PD fell
        n_hi = edges_to(now) - edges_to(t_pd_fall - 1);  // and the one at the same instant
        ok_lo = rst === (n_lo < 4) && ready === (n_lo >= 5);
        ok_hi = rst === (n_hi < 4) && ready === (n_hi >= 5);
        if (!ok_lo && !ok_hi)
            fail($sformatf("%s: %0d rising edges since PD fell (%0d counting one at its fall)",
                           where, n_lo, n_hi));
    endtask

    always @(negedge pd) t_pd_fall = now_ps();
    always @(posedge pd) begin
        t_pd_rise = now_ps();
        #(0.001) begin  // R1: at once (1 ps), before any clock edge could act
            checks++;
            if (rst !== 1'b1) fail("R1: rst not high 1 ps after PD rose");
            if (ready !== 1'b0) fail("R1/R5: READY not low 1 ps after PD rose");
        end
    end
    always @(pd) #(T_SETTLE) check_outputs("after a PD edge");
    always @(posedge clk) #(T_SETTLE) check_outputs("after a rising CLK edge");
    always @(negedge clk) #(T_SETTLE) check_outputs("mid-period");
    always @(negedge clk) #(T / 2 - T_SETTLE) check_outputs("before a rising CLK edge");

    // R6: changes only at a rising CLK edge or at PD's rise
    always @(rst or ready) begin
        longint now;
        now = now_ps();
        checks++;
        if (!is_edge(now) && !(pd === 1'b1 && now == t_pd_rise))
            fail("R6: rst or READY changed off a rising CLK edge and off PD's rise");
    end

    // R3: READY one edge after rst fell, at the end of the first integrate phase
    always @(negedge rst) begin
        t_rst_fall = now_ps();
        p1_since_rst = 0;
        p2_since_rst = 0;
    end
    always @(posedge p1) p1_since_rst++;
    always @(posedge p2) begin
        p2_since_rst++;
        checks++;
        if (rst === 1'b0 && p1_since_rst == 0) fail("R3: the first phase after rst fell is p2");
    end
    always @(posedge ready) begin
        ready_rises++;
        checks++;
        if (t_rst_fall < 0 || edges_to(now_ps()) - edges_to(t_rst_fall) != 1)
            fail("R3: READY not on the rising edge after rst fell");
        if (p1_since_rst != 1 || p2_since_rst != 1)
            fail($sformatf("R3: READY rose after %0d p1 and %0d p2 phases since rst fell (1 and 1)",
                           p1_since_rst, p2_since_rst));
        if (pd !== 1'b0) fail("R5: READY rose with PD high");
    end

    // R4: no integrator phase starts in reset; one in progress ends within 10 ns of PD rising
    always @(posedge p1 or posedge p1d or posedge p2 or posedge p2d) begin
        checks++;
        if (rst !== 1'b0 || tie !== 1'b0) fail("R4: an integrator phase started while rst was high");
    end
    always @(posedge pd) begin
        #10 if (pd === 1'b1) begin
            checks++;
            if (p1 || p1d || p2 || p2d) fail("R4: an integrator phase still on 10 ns after PD rose");
        end
    end

    // R6: whole phases while PD is low (a phase cut by PD's rise is not judged)
    task automatic check_width(string name, longint t_rise);
        checks++;
        if (t_pd_rise > t_rise) return;
        if ((now_ps() - t_rise) < longint'(MIN_PHASE * 1000.0))
            fail($sformatf("R6: %s lasted %0.3f ns (a runt)", name, (now_ps() - t_rise) / 1000.0));
    endtask
    longint t_p1 = 0, t_p1d = 0, t_p2 = 0, t_p2d = 0;
    always @(posedge p1)  t_p1 = now_ps();
    always @(posedge p1d) t_p1d = now_ps();
    always @(posedge p2)  t_p2 = now_ps();
    always @(posedge p2d) t_p2d = now_ps();
    always @(negedge p1)  check_width("p1", t_p1);
    always @(negedge p1d) check_width("p1d", t_p1d);
    always @(negedge p2)  check_width("p2", t_p2);
    always @(negedge p2d) check_width("p2d", t_p2d);

    // ---- stimulus ----
    // PD to a value at a phase (ns after a rising CLK edge) of the next period
    task automatic pd_at(logic value, real phase);
        @(posedge clk);
        #(phase) pd = value;
    endtask

    real phases[$];
    int long_pulses = 0;

    initial begin
        // phases across a period: every 5 ns (off the grid by 1.234 ns), the edges themselves,
        // and 10 ps either side of each edge
        for (int i = 0; i < 50; i++) phases.push_back(i * T / 50 + 1.234);
        phases.push_back(0.0);
        phases.push_back(0.01);
        phases.push_back(T - 0.01);
        phases.push_back(T / 2);
        phases.push_back(T / 2 - 0.01);
        phases.push_back(T / 2 + 0.01);

        #1 pd = 1'b1;
        repeat (2) @(posedge clk);

        // 1. Whole wake-ups: PD falls at each phase, stays low 7 edges (READY after 5), rises at
        //    another phase, stays high over one edge.
        foreach (phases[i]) begin
            pd_at(1'b0, phases[i]);
            repeat (6) @(posedge clk);
            pd_at(1'b1, phases[(i * 7 + 3) % phases.size()]);
            long_pulses++;
            pd_at(1'b1, 0.0);
        end

        // 2. PD low for fewer edges than a wake-up (0 to 5 edges; under a period for 0), at
        //    several phases: rst must not fall before the 4th edge, READY not before the 5th.
        for (int g = 0; g <= 5; g++)
            for (int k = 0; k < 8; k++) begin
                pd_at(1'b0, phases[(k * 13 + g) % phases.size()]);
                repeat (g) @(posedge clk);
                #(phases[(k * 29 + 5) % phases.size()]) pd = 1'b1;
                pd_at(1'b1, 0.0);
            end

        // 3. PD high for less than a period, during READY and during the count, at every phase:
        //    rst at once, READY low at once, and the count starts again from PD's fall.
        foreach (phases[i]) begin
            real w;
            w = (i % 8 == 0) ? 0.02 : (i % 8 == 1) ? 0.5 : (i % 8 == 2) ? 3.0 :
                (i % 8 == 3) ? 30.0 : (i % 8 == 4) ? T / 2 - 0.1 : (i % 8 == 5) ? T / 2 + 0.1 :
                (i % 8 == 6) ? 200.0 : T - 0.1;
            pd_at(1'b0, phases[(i * 11) % phases.size()]);
            repeat ((i % 2 == 0) ? 7 : 2 + i % 3) @(posedge clk);   // READY up, or mid-count
            #(phases[i]) pd = 1'b1;
            #(w) pd = 1'b0;
            repeat (7) @(posedge clk);
            pd_at(1'b1, phases[(i * 5 + 1) % phases.size()]);
            pd_at(1'b1, 0.0);
        end

        repeat (2) @(posedge clk);
        checks++;
        if (ready_rises < long_pulses) fail($sformatf("READY rose %0d times over %0d whole wake-ups",
                                                      ready_rises, long_pulses));
        $display("ready_rises = %0d", ready_rises);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
