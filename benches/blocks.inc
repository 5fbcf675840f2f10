* Bench wiring of the analog blocks without the sequencer (bench, not IP): the integrator's
* blocks joined as in the top, with rst from the bench and the core on its own supply pin vcore
* so that the OTA's current can be read. Used by the cm, startup and slew benches.
.subckt tb_blocks inp inn outp outn vcmi vcmo vrefp vrefn dfb clk pd rst ibias vdda vcore vddd vss
Xclk  clk pd rst p1 p1b p1d p1db p2 p2b p2d p2db c1 c1b c2 c2b vddd vss clkgen
Xbias ibias pd vbn vbcn vbcp ibcm vdda vss bias
* core's vcmfb and vcmg pins joined as in the integrator (net vcmfb)
Xcore vinp vinn outp outn vcmo ibcm vbn vbcn vbcp pd c1 c1b c2 c2b rst vcmfb vcmfb vcore vss core
Xsc   inp inn vinp vinn outp outn vcmi vcmo vrefp vrefn dfb p1 p1b p1d p1db p2 p2b p2d p2db rst
+     vdda vddd vss scnet
.ends tb_blocks
