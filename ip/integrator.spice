* integrator: first integrator of a switched-capacitor delta-sigma modulator (top of the macro)
* Blocks (architecture, section Blocks): wake_seq (sg13g2_stdcell netlist built from
* rtl/wake_seq.sv), clkgen, bias, core (ota + cmfb + vbcm replica), scnet.
* Pins: VDDA, VDDD (both 1.08-1.32 V), VSS (one ground), INP/INN, OUTP/OUTN, VCMI 0.75 V,
* VCMO 0.6 V, VREFP/VREFN 0.9/0.3 V, DFB, IBIAS 10 uA in, CLK 4 MHz, PD (1 = power-down), READY.
* The top holds no device of its own: only the blocks and the wire-load estimates between them.
.subckt integrator inp inn outp outn vcmi vcmo vrefp vrefn dfb clk pd ready ibias vdda vddd vss
Xseq  clk pd rst ready vddd vss wake_seq
Xclk  clk pd rst p1 p1b p1d p1db p2 p2b p2d p2db c1 c1b c2 c2b vddd vss clkgen
Xbias ibias pd vbn vbcn vbcp ibcm vdda vss bias
* core's vcmfb and vcmg pins joined here: the common-mode loop is closed in the top
Xcore vinp vinn outp outn vcmo ibcm vbn vbcn vbcp pd c1 c1b c2 c2b rst vcmfb vcmfb vdda vss core
Xsc   inp inn vinp vinn outp outn vcmi vcmo vrefp vrefn dfb p1 p1b p1d p1db p2 p2b p2d p2db rst
+     vdda vddd vss scnet
* Wire-load estimates between blocks (delete each once the blocks it joins are drawn and
* extracted together): phase lines run ~100 um from clkgen across scnet (~0.1 fF/um on metal2),
* bias lines ~60 um, rst ~100 um to scnet, cmfb and clkgen.
Cw_p1   p1   vss 10f
Cw_p1b  p1b  vss 10f
Cw_p1d  p1d  vss 10f
Cw_p1db p1db vss 10f
Cw_p2   p2   vss 10f
Cw_p2b  p2b  vss 10f
Cw_p2d  p2d  vss 10f
Cw_p2db p2db vss 10f
Cw_c1   c1   vss 8f
Cw_c1b  c1b  vss 8f
Cw_c2   c2   vss 8f
Cw_c2b  c2b  vss 8f
Cw_rst  rst  vss 12f
Cw_vbn  vbn  vss 6f
Cw_vbcn vbcn vss 6f
Cw_vbcp vbcp vss 6f
Cw_ibcm ibcm vss 6f
* outputs: core to scnet's Ci and the pins, ~150 um
Cw_outp outp vss 15f
Cw_outn outn vss 15f
.ends integrator
