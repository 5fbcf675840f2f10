* integrator: first integrator of a switched-capacitor delta-sigma modulator (top of the macro)
* Blocks (architecture, section Blocks): wake_seq (sg13g2_stdcell netlist built from
* rtl/wake_seq.sv), clkgen, bias, core (ota + cmfb + vbcm replica), scnet.
* Pins: VDDA, VDDD (both 1.08-1.32 V), VSS (one ground), INP/INN, OUTP/OUTN, VCMI 0.75 V,
* VCMO 0.6 V, VREFP/VREFN 0.9/0.3 V, DFB, IBIAS 10 uA in, CLK 4 MHz, PD (1 = power-down), READY.
* The top holds no device of its own. This is the macro's LVS schematic: devices only. The decks
* include build/layout/integrator_wired.spice, the same subcircuit with the top wiring's loads
* measured on the macro's extraction (layout/wire_loads.py).
.include core.spice
.include scnet.spice
.include bias.spice
.include clkgen.spice
.include ../build/rtl/wake_seq.spice

.subckt integrator inp inn outp outn vcmi vcmo vrefp vrefn dfb clk pd ready ibias vdda vddd vss
Xseq  clk pd rst ready vddd vss wake_seq
Xclk  clk pd rst p1 p1b p1d p1db p2 p2b p2d p2db c1 c1b c2 c2b vddd vss clkgen
Xbias ibias pd vbn vbcn vbcp ibcm vdda vss bias
* core's vcmfb and vcmg pins joined here: the common-mode loop is closed in the top
Xcore vinp vinn outp outn vcmo ibcm vbn vbcn vbcp pd c1 c1b c2 c2b rst vcmfb vcmfb vdda vss core
Xsc   inp inn vinp vinn outp outn vcmi vcmo vrefp vrefn dfb p1 p1b p1d p1db p2 p2b p2d p2db rst
+     vdda vddd vss scnet
.ends integrator
