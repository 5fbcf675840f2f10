startup: first wake-up after power-on with every node at 0 V
* The analog blocks (blocks.inc) with the sequencer's gate netlist: the supplies ramp from 0 to
* their corner's value in 20 ns with every node at 0 V (uic) and PD high; PD falls at 120 ns.
* meas/figures.py (startup) prints t_us: from PD falling until the OTA's supply current (the core
* on its own supply pin, its mean over the clock period before each time point) stays within 10 %
* of its settled value and the output common mode, at every time point from rst's fall on (rst
* ties the outputs to VCMO before), within 25 mV of 0.6 V.
.include blocks.inc
.include ../build/rtl/wake_seq.spice
.include front.inc
.include stim/startup.inc
Vdda  vdda  0 PWL(0 0 20n {vdd})
Vcore vcore 0 PWL(0 0 20n {vdd})
Vddd  vddd  0 PWL(0 0 20n {vddd})
Vsib  vsib  0 PWL(0 0 20n {vdd})
Xref  vcmi vcmo vrefp vrefn 0 tb_refs
Xib   ibias_s vsib tb_ibias
Vib   ibias_s ibias 0
Xseq  clk pd rst ready vddd 0 wake_seq
Xdut  inp inn outp outn vcmi vcmo vrefp vrefn dfb clk pd rst ibias vdda vcore vddd 0 tb_blocks
Xnp   outp ns2 ns2b ns1 ns1b vddd 0 tb_next
Xnn   outn ns2 ns2b ns1 ns1b vddd 0 tb_next
.control
set num_threads=1
save v(clk) v(pd) v(rst) v(outp) v(outn) i(vcore)
* steps of at most 2 ns between the edges (the stimulus paces them near the edges)
tran 0.5n 3.6u 0 2n uic
let clk = v(clk)
let pd = v(pd)
let rst = v(rst)
let outp = v(outp)
let outn = v(outn)
let iota = -i(vcore)
set wr_singlescale
set wr_vecnames
wrdata startup.dat clk pd rst outp outn iota
.endc
.end
