* core_va: the core (ip/core.spice) with its OTA replaced by the Verilog-A model (model/ota.va,
* module ota_va), on the core's pins, so that a deck can put it in the core's place (bench model).
* The CMFB (its schematic, ip/cmfb.spice) and the vbcm replica (tb_rep, benches/cmdc.inc: the
* core's three devices) stay, so the outputs keep Cc, Cr and Cr's switches (the switch in series
* with Cr slows the last part of a step); the deck defines cmfb and tb_rep. The model card ota_fit
* comes from the fit at the deck's corner (meas/ota_fit.py --model), its cout the output
* capacitance that the core has beyond this CMFB. The model's common mode is held at vcmo, so the
* CMFB's output vcmfb (joined to vcmg outside, as in the integrator) drives nothing; the bias
* lines vbn, vbcn, vbcp and pd drive nothing either (the model has no supply and no power-down).
.subckt core_va inp inn outp outn vcmo ibcm vbn vbcn vbcp pd c1 c1b c2 c2b rst vcmfb vcmg vdda vss
NOTA  inp inn outp outn vcmo vss ota_fit
Xcmfb outp outn vcmfb vcmo ibcm c1 c1b c2 c2b rst vdda vss cmfb
Xrep  ibcm vbcn pd vss tb_rep
.ends core_va
