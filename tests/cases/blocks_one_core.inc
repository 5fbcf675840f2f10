* Test input of tests/test_ota_model.py: a blocks file with one core instance (the word core in
* this comment must stay).
.subckt tb_blocks inp inn outp outn vdda vcore vss
Xbias ibias pd vbn vbcn vbcp ibcm vdda vss bias
Xcore vinp vinn outp outn vcmo ibcm vbn vbcn vbcp pd c1 c1b c2 c2b rst vcmfb vcmfb vcore vss core
Xsc   inp inn vinp vinn outp outn vss scnet
.ends tb_blocks
