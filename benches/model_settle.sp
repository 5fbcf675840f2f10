model_settle: the integrator's blocks, a 0.6 V differential step up in one stretched integrate phase
* Run by the model bench (meas/ota_model.py) twice at each corner: as it stands, with the core's
* transistors (its extraction), and with blocks.inc's core replaced by core_va (model/core_va.spice:
* the OTA's Verilog-A model with the parameters fitted there), so that both runs have the same
* bias, switches, clock generator, next stage and stimulus. The blocks without the sequencer
* (blocks.inc, rst from the bench, as the slew and cm benches run them): the settle bench's rising
* step (-0.3 -> +0.3 V, references 0.9/0.3 V) in one integrate phase stretched to 1 us, in a
* record that ends as it does. meas/figures.py (settle, the rising step) reads settle.dat.
.include blocks.inc
.include front.inc
.include stim/model.inc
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
tran 0.2n 2.45u uic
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
