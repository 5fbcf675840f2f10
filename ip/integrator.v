// Port view of the integrator macro for a digital top level that places its GDS and LEF.
(* blackbox *)
module integrator (
`ifdef USE_POWER_PINS
    inout  wire vdda,    // analog supply
    inout  wire vddd,    // clock and logic supply
    inout  wire vss,
`endif
    inout  wire inp,     // signal input pair, 0.45-1.05 V
    inout  wire inn,
    inout  wire outp,    // integrator output pair
    inout  wire outn,
    inout  wire vcmi,    // input common mode, 0.75 V
    inout  wire vcmo,    // output common mode, 0.6 V
    inout  wire vrefp,   // DAC references, 0.9 / 0.3 V
    inout  wire vrefn,
    inout  wire ibias,   // 10 uA sunk from the chip's reference
    input  wire dfb,     // quantiser feedback bit, latched while CLK is high
    input  wire clk,     // 4 MHz sampling clock
    input  wire pd,      // power-down, active high
    output wire ready    // steps are accurate from the next integrate phase
);
endmodule
