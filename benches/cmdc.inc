* Bench fixtures for the OTA's DC and AC benches (bench, not IP; architecture, section Benches).
*
* tb_cmdc: the DC effect of the switched-capacitor CMFB's refresh. 100 Mohm from each output, in
* series with a noiseless bench source of vcmo - vbcm, into vcmfb: at DC vcmfb = Vocm - (vcmo -
* vbcm), as the refreshed Cc holds it; at AC (above ~50 kHz with the sense caps and the CM devices'
* gates, ~0.35 pF) the path is open. It is the refresh's DC effect only, no part of the IP.
* 100 Mohm, not 1 Tohm: the CM devices' gate leakage (~0.6 pA at tt) and the off CMFB switches'
* leakage (tens of pA) through 1 Tohm moved vcmfb by 0.6 V; through 1 Gohm still by 35 mV.
.subckt tb_cmdc outp outn vcmfb vcmo vbcm
Rdp outp a 100Meg
Edp a vcmfb vcmo vbcm 1
Rdn outn b 100Meg
Edn b vcmfb vcmo vbcm 1
.ends tb_cmdc

* tb_rep: the vbcm replica as core draws it (a copy of its three devices, for the one bench that
* takes the ota alone, ota_op, whose device probes need the ota schematic; gain, pm and cmloop
* run the core, whose own replica gives vbcm): 8.9u/1u diode through a 3.2u/0.6u cascode on vbcn,
* fed by ibcm from bias; vbcm is the ibcm node.
.subckt tb_rep ibcm vbcn pd vss
XRK   ibcm vbcn rd  vss sg13_lv_nmos w=3.2u l=0.6u
XR    rd   ibcm vss vss sg13_lv_nmos w=8.9u l=1u ng=2
XRpd  ibcm pd   vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends tb_rep

* tb_pd: PD held low, from a 50 ohm source (the level only: these benches never toggle it)
.subckt tb_pd pd vss
Vpd pds vss 0
Rpd pds pd 50
.ends tb_pd
