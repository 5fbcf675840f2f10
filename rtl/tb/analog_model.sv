// Behavioural model of the analog part that the wake-up sequencer drives, for the logic bench:
// the clock generator (ip/clkgen.spice) and the reset ties (ip/scnet.spice, ip/cmfb.spice).
// Delays are the schematic's at tt (bench clkgen): a phase's core rises T_NO after the other's
// delayed core falls (non-overlap, 2-5 ns), its delayed core T_LAG later (plate side, 1-3 ns).
//
//   a1 = NOR3(a2d, clkb, pd) -> T_NO -> a1x -> T_LAG -> a1d      phase 1 (CLK high, sampling)
//   a2 = NOR3(a1d, clki, pd) -> T_NO -> a2x -> T_LAG -> a2d      phase 2 (CLK low, integrate)
//   en1 = NOT rst, taken only while a1x and a1d are both low (a latch), so p1 is whole or absent;
//   p1 = a1x & en1, p1d = a1d & en1 (p2 likewise); c1 = a1x, c2 = a2x run during rst, stop in PD.
//   tie: the reset ties (outputs to VCMO, summing nodes to VCMI, vcmfb to vbcm) close on rst.
// Inertial delays, like the RC delay cells: a pulse shorter than the delay does not pass.
`timescale 1ns/1ps
module analog_model #(
    parameter real T_INV = 0.05,  // CLK input inverters
    parameter real T_NO  = 3.0,   // non-overlap delay cell
    parameter real T_LAG = 1.8    // plate-side lag delay cell
) (
    input  logic clk,
    input  logic pd,
    input  logic rst,
    output logic p1, p1d, p2, p2d,  // integrator phases (OTA side, plate side)
    output logic c1, c2,            // CMFB phases
    output logic tie                // reset ties closed
);
    logic clkb, clki;
    logic a1, a1x, a1d, a2, a2x, a2d;
    logic en1, en2;

    assign #(T_INV) clkb = ~clk;
    assign #(T_INV) clki = ~clkb;

    assign a1 = ~(a2d | clkb | pd);
    assign #(T_NO)  a1x = a1;
    assign #(T_LAG) a1d = a1x;
    assign a2 = ~(a1d | clki | pd);
    assign #(T_NO)  a2x = a2;
    assign #(T_LAG) a2d = a2x;

    // enable latches: follow NOT rst while the branch is idle, hold otherwise
    always_latch if (!a1x && !a1d) en1 = ~rst;
    always_latch if (!a2x && !a2d) en2 = ~rst;

    assign p1  = a1x & en1;
    assign p1d = a1d & en1;
    assign p2  = a2x & en2;
    assign p2d = a2d & en2;
    assign c1  = a1x;
    assign c2  = a2x;
    assign tie = rst;
endmodule
