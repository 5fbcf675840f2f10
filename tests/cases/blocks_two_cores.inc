* Test input of tests/test_ota_model.py: a blocks file with two core instances.
.subckt tb_blocks inp inn outp outn vdda vss
Xcore  vinp vinn outp outn vcmo ibcm vbn vbcn vbcp pd c1 c1b c2 c2b rst vcmfb vcmfb vdda vss core
Xcore2 vinp vinn outp outn vcmo ibcm vbn vbcn vbcp pd c1 c1b c2 c2b rst vcmfb vcmfb vdda vss core
.ends tb_blocks
