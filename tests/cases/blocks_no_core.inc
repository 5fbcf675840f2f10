* Test input of tests/test_ota_model.py: a blocks file with no core instance.
.subckt tb_blocks inp inn outp outn vdda vss
Xbias ibias pd vbn vbcn vbcp ibcm vdda vss bias
Xsc   inp inn vinp vinn outp outn vss scnet
.ends tb_blocks
