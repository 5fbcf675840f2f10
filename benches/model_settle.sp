model_settle: the integrator's blocks, 0.6 V differential steps up and down in stretched integrate phases
* Run twice a corner by meas/ota_model.py: with the core as drawn, and with core_va in its place.
.include blocks.inc
.include front.inc
.include stim/slew.inc
* Supplies ramp from 0 V in 100 ns with PD high, and the transient starts from there (uic), as in
* the settle bench.
Vdda  vdda 0 PWL(0 0 100n {vdd})
Vcore vcore 0 PWL(0 0 100n {vdd})
Vddd  vddd 0 PWL(0 0 100n {vddd})
Vsib  vsib 0 PWL(0 0 100n {vdd})
Xref  vcmi vcmo vrefp vrefn 0 tb_refs
Xib   ibias_s vsib tb_ibias
Vib   ibias_s ibias 0
Xdut  inp inn outp outn vcmi vcmo vrefp vrefn dfb clk pd rst ibias vdda vcore vddd 0 tb_blocks
Xnp   outp ns2 ns2b ns1 ns1b vddd 0 tb_next
Xnn   outn ns2 ns2b ns1 ns1b vddd 0 tb_next
.control
set num_threads=1
save v(clk) v(pd) v(outp) v(outn) v(xdut.p2d)
tran 0.2n 3.6u uic
let clk = v(clk)
let pd = v(pd)
let outp = v(outp)
let outn = v(outn)
let p2d = v(xdut.p2d)
set wr_singlescale
set wr_vecnames
wrdata settle.dat clk pd outp outn p2d
.endc
.end
