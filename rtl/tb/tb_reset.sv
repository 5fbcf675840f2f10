// Reset test of the wake-up sequencer from an unknown state: flops, CLK and PD all at X, as at
// power-up. PD rises with the clock stopped at X; the clock then starts with PD high; PD falls and
// the sequencer wakes up; then PD rises again with the clock running, in mid-period. On the RTL
// (WAKE_SEQ_RTL defined) every flop is first forced to X there, with READY up (an upset), so that
// this second rise of PD starts from an unknown state too; the gate netlist keeps its state in the
// kit's primitives, which cannot be forced, and runs the same sequence without the upset.
// From each rise of PD on (1 ps after it), rst and READY are sampled every 0.5 ns and at each
// event; the upset's window, from the forcing to PD's next rise, is not judged. Prints
// "unknown_outputs = N": how many of the two outputs were ever X or Z where judged.
`timescale 1ns/1ps
module tb_reset;
    localparam real T = 250.0;

    logic clk;
    logic pd;
    wire  rst, ready;
    bit   judged = 1'b0;
    bit   rst_unknown = 1'b0, ready_unknown = 1'b0;
    int   samples = 0;

    wake_seq dut (.clk(clk), .pd(pd), .rst(rst), .ready(ready));

    task automatic sample();
        if (!judged) return;
        samples++;
        if ($isunknown(rst) && !rst_unknown) begin
            rst_unknown = 1'b1;
            $display("UNKNOWN at %0.3f ns: rst = %b (pd=%b clk=%b)", $realtime, rst, pd, clk);
        end
        if ($isunknown(ready) && !ready_unknown) begin
            ready_unknown = 1'b1;
            $display("UNKNOWN at %0.3f ns: ready = %b (pd=%b clk=%b)", $realtime, ready, pd, clk);
        end
    endtask

    always #0.5 sample();
    always @(rst or ready or clk or pd) #0.001 sample();
    always @(posedge pd) #0.001 judged = 1'b1;

    initial begin
        clk = 1'bx;
        pd = 1'bx;
        #3 pd = 1'b1;                   // PD rises from X, CLK stopped at X
        #500 clk = 1'b0;                // CLK known but still
        #100;
        repeat (8) begin                // CLK running with PD high
            #(T / 2) clk = 1'b1;
            #(T / 2) clk = 1'b0;
        end
        fork
            repeat (12) begin           // wake-up: READY after 5 edges
                #(T / 2) clk = 1'b1;
                #(T / 2) clk = 1'b0;
            end
            #(T / 3) pd = 1'b0;
        join
`ifdef WAKE_SEQ_RTL
        // upset: every flop at X while PD is low and the clock runs
        judged = 1'b0;
        force dut.sync_q = 2'bxx;
        force dut.cnt_q = 'x;
        force dut.rst_q = 1'bx;
        force dut.ready_q = 1'bx;
        #1;
        release dut.sync_q;
        release dut.cnt_q;
        release dut.rst_q;
        release dut.ready_q;
`endif
        fork
            repeat (12) begin
                #(T / 2) clk = 1'b1;
                #(T / 2) clk = 1'b0;
            end
            #(T * 2.7) pd = 1'b1;       // PD rises in mid-period; judged again 1 ps later
            #(T * 6.2) pd = 1'b0;       // and falls: the wake-up again
        join
        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", int'(rst_unknown) + int'(ready_unknown));
        $finish;
    end
endmodule
